# ------------------------------------------------------------------------------
# model_runs.py: decks and simulator runs of the model bench
# ------------------------------------------------------------------------------
"""Write the model bench's decks into its run folder and run ngspice and Icarus there."""

import os
import subprocess
from pathlib import Path

from .waves import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches" / "model"
COSIM_IMAGE = ROOT / "build" / "cosim" / "model.vvp"
MODEL_SOURCES = [ROOT / "rtl" / "pj_mod.sv", ROOT / "model" / "pj_model.sv", DECKS / "pj_model_bench.sv"]
SPICE_MINUTES = 40
MODEL_MINUTES = 10


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasurementError(f"{name} is not set")
    return value


def write_deck(name, folder, corner_params, files=None):
    """Copy benches/model/NAME.sp into folder with its paths filled in and the corner's parameters last.

    files maps further $NAME placeholders to paths.

    The parameters go last because the whole-circuit rig holds defaults for runs by hand, and
    ngspice keeps the last definition.
    """
    source = DECKS / f"{name}.sp"
    if not source.is_file():
        raise MeasurementError(f"{source} is missing")
    text = source.read_text()
    for variable in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "PDK_ROOT"):
        path = environment(variable)
        if variable != "PDK_ROOT" and not Path(path).is_file():
            raise MeasurementError(f"{variable} names {path}, which is missing")
        text = text.replace(f"${variable}", path)
    for key, path in (files or {}).items():
        text = text.replace(f"${key}", str(path))
    text = text.replace("$ROOT", str(ROOT))
    params = " ".join(f"{key}={value}" for key, value in corner_params.items())
    deck = folder / f"{name}.sp"
    deck.write_text(f"{text.rstrip()}\n.param {params}\n.end\n")
    return deck


def link_image(folder):
    """Icarus image of pj_mod with the model bench's words, linked under a lower-case name.

    ngspice lowers the case of a path in sim_args, so the image is given by a relative path.
    """
    if not COSIM_IMAGE.is_file():
        raise MeasurementError(f"{COSIM_IMAGE} is missing; run make cosim")
    place = folder / "model.vvp"
    place.unlink(missing_ok=True)
    place.symlink_to(COSIM_IMAGE)


def start_spice(deck):
    log = deck.with_suffix(".log").open("w")
    process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=log, stderr=subprocess.STDOUT)
    return process, log


def finish_spice(deck, started):
    """Wait for one ngspice run and fail on a non-zero exit, an error line or an op by transient fallback."""
    process, log = started
    try:
        code = process.wait(timeout=SPICE_MINUTES * 60)
    except subprocess.TimeoutExpired:
        process.kill()
        process.wait()
        raise MeasurementError(f"{deck.name} ran longer than {SPICE_MINUTES} minutes") from None
    finally:
        log.close()
    text = deck.with_suffix(".log").read_text(errors="replace")
    if code != 0:
        raise MeasurementError(f"ngspice exited with {code} on {deck.name}; see {deck.with_suffix('.log')}")
    for line in text.splitlines():
        lowered = line.strip().lower()
        if lowered.startswith(("error", "fatal")) or "timestep too small" in lowered or "simulation(s) aborted" in lowered:
            raise MeasurementError(f"{deck.name}: {line.strip()}")
    if "Transient op started" in text:
        raise MeasurementError(f"{deck.name}: the operating point converged only through the transient fallback")
    return text


def compile_model(folder):
    image = folder / "pj_model_bench.vvp"
    for source in MODEL_SOURCES:
        if not source.is_file():
            raise MeasurementError(f"{source} is missing")
    done = subprocess.run(["iverilog", "-g2012", "-s", "pj_model_bench", "-o", str(image), *map(str, MODEL_SOURCES)],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise MeasurementError(f"iverilog failed: {done.stderr.strip()[:400]}")
    return image


def run_model(image, params, words_file, out_file):
    """Run the model on a word list; Icarus must finish cleanly and write its table."""
    out_file.unlink(missing_ok=True)
    try:
        done = subprocess.run(["vvp", "-n", str(image), f"+params={params}", f"+words={words_file}", f"+out={out_file}"],
                              capture_output=True, text=True, timeout=MODEL_MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise MeasurementError(f"the model ran longer than {MODEL_MINUTES} minutes on {words_file.name}") from None
    text = done.stdout + done.stderr
    if done.returncode != 0 or "FATAL" in text or "error" in text.lower():
        raise MeasurementError(f"the model failed on {words_file.name}: {text.strip()[:400]}")
    return out_file


def write_words(path, sequence):
    path.write_text("".join(f"{mode} {word}\n" for mode, word in sequence))
    return path
