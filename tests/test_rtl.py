# ------------------------------------------------------------------------------
# test_rtl.py: figures of the modulator's Icarus benches
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

from pjmeas import rtl
from pjmeas.waves import MeasurementError

CASES = Path(__file__).parent / "cases"

# Stands in for vvp: prints the case file given as the image
REPLAY = (sys.executable, "-c", "import sys; print(open(sys.argv[1]).read(), end='')")
CRASH = (sys.executable, "-c", "import sys; print('failures = 0'); print('unknown_outputs = 0'); sys.exit(3)")


def text(name):
    return (CASES / name).read_text()


def test_figures_of_a_known_output():
    assert rtl.figures(text("rtl_unknowns.log"), "reset") == {"failures": 1, "unknown_outputs": 43}


def test_report_lines_leave_out_the_figures():
    lines = rtl.report_lines(text("rtl_two_failures.log"))
    assert lines[0].startswith("FAIL  density JW -512")
    assert not any(line.startswith(rtl.FIGURES) for line in lines)


@pytest.mark.parametrize("first, second", [
    ("rtl_two_failures.log", "rtl_unknowns.log"),
    ("rtl_unknowns.log", "rtl_two_failures.log"),
])
def test_figures_add_up_in_either_order(first, second):
    outputs = [(name, text(name)) for name in (first, second)]
    assert rtl.totals(outputs) == {"failures": 3, "unknown_outputs": 43}


@pytest.mark.parametrize("name, message", [
    ("rtl_garbled_count.log", "not a count"),
    ("rtl_fraction.log", "not a count"),
    ("rtl_negative.log", "not a count"),
    ("rtl_no_unknowns.log", "no unknown_outputs"),
    ("rtl_cut_short.log", "no failures, unknown_outputs"),
    ("rtl_twice.log", "second time"),
    ("rtl_stray_figure.log", "not a figure"),
])
def test_bad_outputs_fail(name, message):
    with pytest.raises(MeasurementError, match=message):
        rtl.figures(text(name), name)


def test_run_prints_the_bench_lines(capsys):
    output = rtl.run_image(CASES / "rtl_two_failures.log", [], runner=REPLAY)
    assert rtl.figures(output, "bench")["failures"] == 2
    assert "FAIL  density JW -512" in capsys.readouterr().out


def test_plusargs_reach_the_bench():
    runner = (sys.executable, "-c", "import sys; sys.exit(sys.argv[2:] != ['+params=nominal'])")
    rtl.run_image(CASES / "rtl_pass.log", ["+params=nominal"], runner=runner)
    with pytest.raises(MeasurementError, match="status 1"):
        rtl.run_image(CASES / "rtl_pass.log", [], runner=runner)


def test_missing_image_fails():
    with pytest.raises(MeasurementError, match="missing"):
        rtl.run_image(CASES / "no_such_bench.vvp", [], runner=REPLAY)


def test_non_zero_exit_fails_despite_its_figures():
    with pytest.raises(MeasurementError, match="status 3"):
        rtl.run_image(CASES / "rtl_pass.log", [], runner=CRASH)


def test_main_sums_and_strict_fails(monkeypatch, capsys):
    monkeypatch.setattr(rtl, "run_image", lambda image, plusargs: text(Path(image).name))
    images = [str(CASES / "rtl_pass.log"), str(CASES / "rtl_two_failures.log")]

    assert rtl.main(images + ["+params=x"]) == 0
    assert capsys.readouterr().out.splitlines()[-2:] == ["failures = 2", "unknown_outputs = 0"]
    assert rtl.main(["--strict"] + images) == 1
    assert rtl.main(["--strict", str(CASES / "rtl_pass.log")]) == 0


def test_main_fails_on_a_bad_output(monkeypatch, capsys):
    monkeypatch.setattr(rtl, "run_image", lambda image, plusargs: text(Path(image).name))
    assert rtl.main([str(CASES / "rtl_pass.log"), str(CASES / "rtl_cut_short.log")]) == 1
    captured = capsys.readouterr()
    assert "failures =" not in captured.out
    assert "no failures" in captured.err
