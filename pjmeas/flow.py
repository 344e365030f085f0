# ------------------------------------------------------------------------------
# flow.py: routing, slack, power and STEER skew of pj_mod
# ------------------------------------------------------------------------------
"""Figures of the modulator's stock OpenROAD flow, read from its logs and the corner sessions."""

import re
import sys
from pathlib import Path

from .waves import MeasurementError, figure

WORK = Path("build/flow")
STAGES = Path("ihp-sg13g2/pj_mod/base")
CORNERS = ("slow", "fast")
POWER_CORNER = "typ"
SECTIONS = ("steer rise", "steer fall", "setup", "hold", "power", "end")

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


# ------------------------------------------------------------------------------
# Detailed routing
# ------------------------------------------------------------------------------
def route_violations(log_text, report_text):
    """Violations left after the last detailed-routing iteration, checked against the DRC report."""
    if "Complete detail routing." not in log_text:
        raise MeasurementError("the routing log does not show a completed detailed route")
    counts = re.findall(rf"Number of violations = ({NUMBER})\.", log_text)
    if not counts:
        raise MeasurementError("the routing log holds no violation count")
    count = float(counts[-1])
    if count != int(count) or count < 0:
        raise MeasurementError(f"the routing log gives {counts[-1]} violations, not a count")

    listed = len(re.findall(r"^\s*violation type:", report_text, flags=re.MULTILINE))
    if listed != count:
        raise MeasurementError(f"the routing log gives {int(count)} violations, the DRC report lists {listed}")
    return int(count)


# ------------------------------------------------------------------------------
# Corner sessions
# ------------------------------------------------------------------------------
def sections(text, corner):
    """Body of each '== name' section of one corner's session report."""
    found = {}
    name = None
    for line in text.splitlines():
        if line.startswith("== "):
            name = line[3:].strip()
            if name in found:
                raise MeasurementError(f"the {corner} report repeats section {name!r}")
            found[name] = []
        elif name is not None:
            found[name].append(line)

    if f"corner {corner}" not in found:
        raise MeasurementError(f"the report is not the {corner} corner's")
    missing = [name for name in SECTIONS if name not in found]
    if missing:
        raise MeasurementError(f"the {corner} report lacks {', '.join(missing)}")
    return {name: "\n".join(lines) for name, lines in found.items()}


def worst_slack(body, kind, corner):
    """The one 'worst slack max|min' figure of a section, in ns."""
    values = re.findall(rf"^worst slack {kind} (\S+)\s*$", body, flags=re.MULTILINE)
    if len(values) != 1:
        raise MeasurementError(f"the {corner} report has {len(values)} worst {kind} slack lines, not one")
    if not re.fullmatch(NUMBER, values[0]):
        raise MeasurementError(f"the {corner} worst {kind} slack reads {values[0]!r}")
    return float(values[0])


def steer_arrival(body, edge, corner):
    """Arrival of a STEER edge ('rise' or 'fall') after the launching CLK edge, in ns."""
    if not re.search(r"^Endpoint: STEER \(output port", body, flags=re.MULTILINE):
        raise MeasurementError(f"the {corner} STEER {edge} path does not end at STEER")

    marks = re.findall(rf"^\s*{NUMBER}\s+{NUMBER}\s+(\S)\s+STEER \(out\)\s*$", body, flags=re.MULTILINE)
    expected = "^" if edge == "rise" else "v"
    if marks != [expected]:
        raise MeasurementError(f"the {corner} STEER {edge} path shows edges {marks} at STEER, not {expected!r}")

    arrivals = re.findall(rf"^\s*({NUMBER})\s+data arrival time\s*$", body, flags=re.MULTILINE)
    if not arrivals:
        raise MeasurementError(f"the {corner} STEER {edge} path has no data arrival time")
    return float(arrivals[0])


def total_power(body, corner):
    """Total power of the design from report_power, in W."""
    totals = re.findall(rf"^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+{NUMBER}%\s*$",
                        body, flags=re.MULTILINE)
    if len(totals) != 1:
        raise MeasurementError(f"the {corner} power report has {len(totals)} total lines, not one")
    internal, switching, leakage, total = (float(value) for value in totals[0])
    if abs(internal + switching + leakage - total) > 0.01 * abs(total) + 1e-12:
        raise MeasurementError(f"the {corner} power report's total {total} is not the sum of its parts")
    return total


def corner_figures(text, corner):
    """Setup and hold slack, STEER edge arrivals (ns) and total power (W) of one corner."""
    parts = sections(text, corner)
    return {"corner": corner,
            "setup_ns": worst_slack(parts["setup"], "max", corner),
            "hold_ns": worst_slack(parts["hold"], "min", corner),
            "rise_ns": steer_arrival(parts["steer rise"], "rise", corner),
            "fall_ns": steer_arrival(parts["steer fall"], "fall", corner),
            "power_w": total_power(parts["power"], corner)}


def steer_skew_ps(corner):
    """Rise less fall arrival of STEER: positive widens a STEER pulse."""
    return (corner["rise_ns"] - corner["fall_ns"]) * 1e3


def worst(corners):
    """Least setup and hold slack and the STEER skew of largest magnitude, over the corners."""
    if not corners:
        raise MeasurementError("no corner to judge")
    skews = [steer_skew_ps(corner) for corner in corners]
    return {"setup_slack_ns": min(corner["setup_ns"] for corner in corners),
            "hold_slack_ns": min(corner["hold_ns"] for corner in corners),
            "steer_skew_ps": max(abs(skew) for skew in skews)}


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------
def read(path):
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    return path.read_text(errors="replace")


def measure(work):
    """Figure lines of the flow in folder WORK, and the STEER skews by corner."""
    violations = route_violations(read(work / "logs" / STAGES / "5_2_route.log"),
                                  read(work / "reports" / STAGES / "5_route_drc.rpt"))
    corners = [corner_figures(read(work / "sta" / f"{name}.rpt"), name) for name in CORNERS]
    typical = corner_figures(read(work / "sta" / f"{POWER_CORNER}.rpt"), POWER_CORNER)
    found = worst(corners)

    lines = [figure("route_violations", violations)]
    for corner in corners:
        name = corner["corner"]
        lines += [figure(f"setup_slack_{name}_ns", corner["setup_ns"]),
                  figure(f"hold_slack_{name}_ns", corner["hold_ns"])]
    lines += [figure("setup_slack_ns", found["setup_slack_ns"]),
              figure("hold_slack_ns", found["hold_slack_ns"]),
              figure("power_mw", typical["power_w"] * 1e3)]
    skews = {corner["corner"]: steer_skew_ps(corner) for corner in corners}
    lines += [figure(f"steer_skew_{name}_ps", skew) for name, skew in skews.items()]
    lines.append(figure("steer_skew_ps", found["steer_skew_ps"]))
    return lines, skews


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    work = Path(argv[0]) if argv else WORK
    output = work / "steer_skew.txt"

    # A failed run must not leave the skews of an earlier one for the model.
    output.unlink(missing_ok=True)
    try:
        lines, skews = measure(work)
    except MeasurementError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    output.write_text("".join(f"{name}_ps {skew:.4f}\n" for name, skew in skews.items()))
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
