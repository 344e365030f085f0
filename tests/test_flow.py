# ------------------------------------------------------------------------------
# test_flow.py: flow report reading
# ------------------------------------------------------------------------------
import shutil
from pathlib import Path

import pytest

from pjmeas import flow
from pjmeas.waves import MeasurementError

CASES = Path(__file__).parent / "cases"


def corner(name, case=None):
    return flow.corner_figures((CASES / (case or f"flow_{name}.rpt")).read_text(), name)


def work_folder(root):
    """A flow folder laid out as the flow leaves it, from the hand-written cases."""
    logs = root / "logs" / flow.STAGES
    reports = root / "reports" / flow.STAGES
    for folder in (logs, reports, root / "sta"):
        folder.mkdir(parents=True)
    shutil.copy(CASES / "flow_route.log", logs / "5_2_route.log")
    shutil.copy(CASES / "flow_route_drc.rpt", reports / "5_route_drc.rpt")
    for name in ("slow", "fast", "typ"):
        shutil.copy(CASES / f"flow_{name}.rpt", root / "sta" / f"{name}.rpt")
    return root


# ------------------------------------------------------------------------------
# Known figures
# ------------------------------------------------------------------------------
def test_slack_is_read_with_its_sign():
    slow = corner("slow")
    fast = corner("fast")
    assert slow["setup_ns"] == pytest.approx(-0.4083)
    assert slow["hold_ns"] == pytest.approx(0.1183)
    assert fast["setup_ns"] == pytest.approx(0.5905)
    assert fast["hold_ns"] == pytest.approx(-0.0120)


def test_steer_skew_is_rise_less_fall():
    assert flow.steer_skew_ps(corner("slow")) == pytest.approx(8.5, abs=1e-6)
    assert flow.steer_skew_ps(corner("fast")) == pytest.approx(-10.0, abs=1e-6)


def test_power_total_in_watts():
    assert corner("typ")["power_w"] == pytest.approx(2.9425e-3)


# ------------------------------------------------------------------------------
# Worst of two corners
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_of_two_corners_in_either_order(order):
    found = flow.worst([corner(name) for name in order])
    assert found["setup_slack_ns"] == pytest.approx(-0.4083)
    assert found["hold_slack_ns"] == pytest.approx(-0.0120)
    assert found["steer_skew_ps"] == pytest.approx(10.0, abs=1e-6)


def test_no_corner_fails():
    with pytest.raises(MeasurementError, match="no corner"):
        flow.worst([])


# ------------------------------------------------------------------------------
# Detailed routing
# ------------------------------------------------------------------------------
def test_route_clean():
    log = (CASES / "flow_route.log").read_text()
    assert flow.route_violations(log, (CASES / "flow_route_drc.rpt").read_text()) == 0


def test_route_last_iteration_counts():
    log = (CASES / "flow_route_two.log").read_text()
    assert flow.route_violations(log, (CASES / "flow_route_two_drc.rpt").read_text()) == 2


@pytest.mark.parametrize("log, report, message", [
    ("flow_route_two.log", "flow_route_drc.rpt", "lists 0"),
    ("flow_route.log", "flow_route_two_drc.rpt", "lists 2"),
    ("flow_route_unfinished.log", "flow_route_drc.rpt", "completed"),
    ("flow_slow.rpt", "flow_route_drc.rpt", "completed"),
])
def test_route_reports_that_disagree_or_stop_fail(log, report, message):
    with pytest.raises(MeasurementError, match=message):
        flow.route_violations((CASES / log).read_text(), (CASES / report).read_text())


# ------------------------------------------------------------------------------
# Bad session reports
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("case, message", [
    ("flow_swapped_edge.rpt", "not '\\^'"),
    ("flow_cut.rpt", "lacks setup, hold, power, end"),
    ("flow_garbled_slack.rpt", "reads 'INF'"),
    ("flow_fast.rpt", "not the slow corner"),
])
def test_bad_session_reports_fail(case, message):
    with pytest.raises(MeasurementError, match=message):
        corner("slow", case)


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------
def test_bench_prints_figures_and_writes_skews(tmp_path, capsys):
    work = work_folder(tmp_path)
    assert flow.main([str(work)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["route_violations"]) == 0
    assert float(printed["setup_slack_ns"]) == pytest.approx(-0.4083)
    assert float(printed["hold_slack_ns"]) == pytest.approx(-0.012)
    assert float(printed["power_mw"]) == pytest.approx(2.9425)
    assert float(printed["steer_skew_slow_ps"]) == pytest.approx(8.5)
    assert float(printed["steer_skew_fast_ps"]) == pytest.approx(-10.0)
    assert float(printed["steer_skew_ps"]) == pytest.approx(10.0)
    assert (work / "steer_skew.txt").read_text().split() == ["slow_ps", "8.5000", "fast_ps", "-10.0000"]


@pytest.mark.parametrize("missing", ["sta/fast.rpt", "sta/typ.rpt", "reports", "logs"])
def test_bench_fails_on_a_missing_report(tmp_path, capsys, missing):
    work = work_folder(tmp_path)
    (work / "steer_skew.txt").write_text("slow_ps 1.0\nfast_ps 1.0\n")
    target = work / missing
    if target.is_dir():
        shutil.rmtree(target)
    else:
        target.unlink()

    assert flow.main([str(work)]) == 1
    assert capsys.readouterr().out == ""
    assert not (work / "steer_skew.txt").exists()
