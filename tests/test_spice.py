"""ngspice helpers: corners from the limits file, deck headers and figures that must be read."""

from pathlib import Path

import pytest

from nushift import kit as kitmod
from nushift import spice
from nushift.spice import SpiceError

ROOT = Path(__file__).resolve().parents[1]
LOG = """
tpd_rise_s          =  1.856454e-07 targ=  5.691533e-06 trig=  5.505888e-06
edge_expected_s = 2.68336E-07
"""


@pytest.fixture(scope="module")
def kit():
    return kitmod.load()


def test_the_library_corners_are_read():
    corners = spice.corners(ROOT / "signoff" / "nushift.limits.toml")
    assert len(corners) == 6
    assert corners["ss_m40C_1v08_vddl0v25"] == {"process": "ss", "temp": -40.0, "vdd": 1.08,
                                                "vddl": 0.25}


@pytest.mark.parametrize("text, message", [
    ("", "no \\[\\[corner\\]\\]"),
    ('[[corner]]\nname = "a"\nprocess = "tt"\nvdd = 1.2\ntemp = 25\n', "lacks"),
    ("[[corner]\n", "nushift"),
])
def test_a_limits_file_without_whole_corners_fails(tmp_path, text, message):
    path = tmp_path / "nushift.limits.toml"
    path.write_text(text)
    with pytest.raises(SpiceError, match=message):
        spice.corners(path)


def test_a_missing_limits_file_fails(tmp_path):
    with pytest.raises(SpiceError, match="nushift.limits.toml"):
        spice.corners(tmp_path / "nushift.limits.toml")


def test_deck_puts_the_corner_after_the_title(kit, tmp_path):
    corner = {"process": "ss", "temp": -40.0, "vdd": 1.08, "vddl": 0.25}
    lines = spice.deck("title\nR1 a 0 1k\n.end\n", corner, kit, [tmp_path / "c.sp"]).splitlines()
    assert lines[0] == "title"
    assert lines[1] == f".lib {kit.model_lib()} mos_ss"
    assert lines[2:5] == [".temp -40", ".param vdd=1.08 vddl=0.25", f".include {tmp_path / 'c.sp'}"]
    assert lines[5:] == ["R1 a 0 1k", ".end"]


def test_deck_refuses_an_unknown_process_and_a_missing_title(kit):
    with pytest.raises(SpiceError, match="process 'xx'"):
        spice.deck("title\n.end\n", {"process": "xx", "temp": 25, "vdd": 1.2, "vddl": 0.25},
                   kit, [])
    with pytest.raises(SpiceError, match="title"):
        spice.deck(".tran 1n 1u\n.end\n",
                   {"process": "tt", "temp": 25, "vdd": 1.2, "vddl": 0.25}, kit, [])


def test_figures_are_read_by_name():
    assert spice.figures(LOG, ["tpd_rise_s", "edge_expected_s"]) == {
        "tpd_rise_s": 1.856454e-07, "edge_expected_s": 2.68336e-07}


@pytest.mark.parametrize("log, message", [
    (LOG.replace("edge_expected_s = 2.68336E-07", ""), "edge_expected_s was not printed"),
    (LOG.replace("2.68336E-07", "2.68.336"), "not a number"),
    (LOG.replace("2.68336E-07", "  failed"), "edge_expected_s failed"),
    (LOG + "edge_expected_s = 2.7E-07\n", "printed with 2 values"),
    (LOG + " .meas tran edge_expected_s trig v(in) val= 1 failed!\n", "edge_expected_s failed"),
])
def test_a_missing_garbled_or_failed_figure_is_an_error(log, message):
    with pytest.raises(SpiceError, match=message):
        spice.figures(log, ["tpd_rise_s", "edge_expected_s"])


def test_a_failed_run_is_an_error(kit, tmp_path):
    with pytest.raises(SpiceError, match="exited with 1"):
        spice.run(tmp_path / "run", "bad deck\n.control\nquit 1\n.endc\n.end\n", kit)
    assert (tmp_path / "run" / "run.log").is_file()
