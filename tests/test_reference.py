# ------------------------------------------------------------------------------
# test_reference.py: reference record on made-up runs
# ------------------------------------------------------------------------------
import subprocess

import pytest

from pjmeas import reference

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| a | at least 0 | 90.1 | ps | tt | 90.1 | 90.1 | met on the schematic |
| b | at least 3 | 2.26 | ns | tt | 2.26 | 2.26 | missed on the schematic |
"""
VALUES = """row,where,value,unit,netlist
monotonic,tt,90.1,ps,schematic
edge_margin,tt,2.26,ns,schematic
"""


def finished(folder, table=TABLE, values=VALUES):
    spec = folder / "spec"
    spec.mkdir(parents=True)
    (spec / "table.md").write_text(table)
    (spec / "values.csv").write_text(values)


@pytest.fixture
def no_simulation(monkeypatch):
    """signoff sim replaced by a stub that records its command and writes nothing."""
    commands = []

    def stub(command, **_):
        commands.append(command)
        return subprocess.CompletedProcess(command, 1, "", "SIGNOFF ERROR: stub\n")

    monkeypatch.setattr(reference.subprocess, "run", stub)
    return commands


# ------------------------------------------------------------------------------
# Ratio
# ------------------------------------------------------------------------------
def test_ratio_ends():
    assert reference.ratio("0.40", "10.5u") == pytest.approx(38.095, abs=1e-3)
    assert reference.ratio("0.362", "9.5u") == pytest.approx(38.105, abs=1e-3)
    assert reference.ratio("0.40", "9.5u") == pytest.approx(42.105, abs=1e-3)
    assert reference.ratio("0.442", "10.5u") == pytest.approx(42.095, abs=1e-3)


def test_points_reach_each_end_twice():
    low = sorted(round(reference.ratio(*point), 1) for point in reference.POINTS)
    assert low == [38.1, 38.1, 42.1, 42.1]


def test_garbled_current_fails():
    with pytest.raises(ValueError):
        reference.amperes("9.5x")
    with pytest.raises(ValueError):
        reference.ratio("0.4", "0u")


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
def test_run_reads_rows_and_sets_both_parameters(tmp_path, no_simulation):
    finished(reference.folder_of(tmp_path, "ss_hot", "0.442", "10.5u"))
    rows = reference.run(tmp_path, "ss_hot", "0.442", "10.5u")
    assert rows == [("ss_hot", "0.442", "10.5u", "monotonic", "90.1", "ps", "met on the schematic"),
                    ("ss_hot", "0.442", "10.5u", "edge_margin", "2.26", "ns", "missed on the schematic")]
    command = no_simulation[0]
    assert "vref=0.442" in command and "iref=10.5u" in command
    assert command[command.index("--out") + 1] == str(tmp_path / "ss_hot_vref0.442_iref10.5u")


def test_missing_run_is_written_as_failed(tmp_path, no_simulation):
    rows = reference.run(tmp_path, "tt", "0.362", "9.5u")
    assert len(rows) == 1 and rows[0][3] == "(run)"
    assert rows[0][-1].startswith("failed") and "SIGNOFF ERROR" in rows[0][-1]


def test_garbled_table_is_written_as_failed(tmp_path, no_simulation):
    finished(reference.folder_of(tmp_path, "tt", "0.40", "9.5u"), table=TABLE.splitlines()[0] + "\n")
    rows = reference.run(tmp_path, "tt", "0.40", "9.5u")
    assert rows[0][-1].startswith("failed")


def test_record_keeps_failures_and_exits_non_zero(tmp_path, no_simulation):
    output = tmp_path / "reference.md"
    status = reference.main([str(output), "--folder", str(tmp_path / "runs"), "--corner", "tt",
                             "--point", "0.442,10.5u", "--jobs", "1"])
    assert status == 1
    text = output.read_text()
    assert "| tt | 0.442 | 10.5uA | 42.1 | (run) |" in text and "failed" in text
    assert len(no_simulation) == 1


def test_unknown_point_and_no_jobs_are_refused(tmp_path, no_simulation):
    with pytest.raises(SystemExit):
        reference.main([str(tmp_path / "out.md"), "--point", "0.5,10u"])
    with pytest.raises(SystemExit):
        reference.main([str(tmp_path / "out.md"), "--jobs", "0"])
    assert no_simulation == []
