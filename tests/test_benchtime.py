"""Bench times read from signoff's run folders; a log without its time fails."""

import shutil
from pathlib import Path

import pytest

from nushift import benchtime
from nushift.spice import SpiceError

CASES = Path(__file__).parent / "cases" / "benchtime"


def spec_folder(tmp_path, runs):
    """A spec folder as signoff leaves it: BENCH/CORNER/run.log, from case files."""
    for corner, case in runs.items():
        folder = tmp_path / "spec" / "edges" / corner
        folder.mkdir(parents=True)
        shutil.copy(CASES / case, folder / "run.log")
    return tmp_path / "spec"


def test_each_corner_gets_its_own_time(tmp_path, capsys):
    spec = spec_folder(tmp_path, {"tt_025C_1v20_vddl0v25": "tt_1v25s.txt",
                                  "ss_m40C_1v08_vddl0v25": "ss_0v75s.txt"})
    assert benchtime.times(spec) == [("edges", "ss_m40C_1v08_vddl0v25", 0.75),
                                     ("edges", "tt_025C_1v20_vddl0v25", 1.25)]
    assert benchtime.main([str(spec)]) == 0
    assert "bench total: 2.00 s over 2 runs" in capsys.readouterr().out


@pytest.mark.parametrize("case, message", [
    ("no_time.txt", "0 lines of analysis time"),
    ("garbled.txt", "not a number"),
    ("twice.txt", "2 lines of analysis time"),
])
def test_a_log_without_one_readable_time_fails(tmp_path, case, message):
    spec = spec_folder(tmp_path, {"tt_025C_1v20_vddl0v25": "tt_1v25s.txt",
                                  "ss_m40C_1v08_vddl0v25": case})
    with pytest.raises(SpiceError, match=message):
        benchtime.times(spec)
    assert benchtime.main([str(spec)]) == 1


def test_an_empty_or_missing_folder_fails(tmp_path):
    (tmp_path / "spec").mkdir()
    with pytest.raises(SpiceError, match="no bench run"):
        benchtime.times(tmp_path / "spec")
    with pytest.raises(SpiceError, match="no such folder"):
        benchtime.times(tmp_path / "nothing")


def test_a_command_bench_log_one_folder_down_is_read(tmp_path):
    spec = spec_folder(tmp_path, {"tt_025C_1v20_vddl0v25": "tt_1v25s.txt"})
    folder = spec / "tcm_parasitics" / "tt_025C_1v20_vddl0v25" / "run"
    folder.mkdir(parents=True)
    shutil.copy(CASES / "ss_0v75s.txt", folder / "run.log")
    assert benchtime.times(spec) == [("edges", "tt_025C_1v20_vddl0v25", 1.25),
                                     ("tcm_parasitics", "tt_025C_1v20_vddl0v25", 0.75)]


def test_a_run_folder_without_a_log_fails(tmp_path):
    spec = spec_folder(tmp_path, {"tt_025C_1v20_vddl0v25": "tt_1v25s.txt"})
    (spec / "tcm_parasitics" / "tt_025C_1v20_vddl0v25").mkdir(parents=True)
    with pytest.raises(SpiceError, match="tcm_parasitics/tt_025C_1v20_vddl0v25: 0 ngspice logs"):
        benchtime.times(spec)
