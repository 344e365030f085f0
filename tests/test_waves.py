# ------------------------------------------------------------------------------
# test_waves.py: record reading and crossings
# ------------------------------------------------------------------------------
import numpy as np
import pytest

import synthetic
from pjmeas import bench, transfer, waves
from pjmeas.waves import MeasurementError

CASES = __import__("pathlib").Path(__file__).parent / "cases"


def test_crossing_interpolates_both_directions():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 1.0, 1.0, 0.0])
    assert waves.crossings(time, values, 0.25) == pytest.approx([0.25])
    assert waves.crossings(time, values, 0.25, rising=False) == pytest.approx([2.75])


def test_average_of_a_known_ramp():
    time = np.linspace(0, 1, 11)
    assert waves.average(time, 2 * time, 0.0, 1.0) == pytest.approx(1.0)
    assert waves.average(time, 2 * time, 0.5, 1.0) == pytest.approx(1.5)


@pytest.mark.parametrize("name, message", [
    ("missing.dat", "missing"),
    ("garbled_line.dat", "not numbers"),
    ("short_line.dat", "every line"),
    ("no_header.dat", "first line"),
    ("time_backwards.dat", "does not rise"),
])
def test_bad_records_fail(name, message):
    with pytest.raises(MeasurementError, match=message):
        waves.read(CASES / name)


def test_missing_vector_fails():
    record = waves.read(CASES / "no_steer.dat")
    with pytest.raises(MeasurementError, match="no vector steer"):
        record["steer"]


def test_bench_exits_one_on_a_bad_record(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text("Note: Dynamic gmin stepping completed\n")
    (tmp_path / "transfer.dat").write_text("time clk\n0 0\n1e-9 x\n2e-9 1\n")
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_VDDD", "1.2")
    assert bench.run("transfer", transfer.measure, tmp_path) == 1
    assert "not numbers" in capsys.readouterr().err


def test_bench_needs_its_supply_setting(tmp_path, monkeypatch):
    (tmp_path / "run.log").write_text("Note: Dynamic gmin stepping completed\n")
    synthetic.write(tmp_path / "transfer.dat", synthetic.record([(0,) * 8] * 3, [None, 14e-9, 14e-9]))
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    monkeypatch.setenv("SIGNOFF_VDDD", "1.2")
    assert bench.run("transfer", transfer.measure, tmp_path) == 1


@pytest.mark.parametrize("log, message", [
    (None, "missing"),
    ("Note: Transient op started\nNote: Transient op finished successfully\n", "transient fallback"),
])
def test_bench_refuses_a_run_without_a_settled_operating_point(tmp_path, monkeypatch, capsys, log, message):
    if log is not None:
        (tmp_path / "run.log").write_text(log)
    synthetic.write(tmp_path / "transfer.dat", synthetic.record([(0,) * 8] * 3, [None, 14e-9, 14e-9]))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_VDDD", "1.2")
    assert bench.run("transfer", transfer.measure, tmp_path) == 1
    assert message in capsys.readouterr().err
