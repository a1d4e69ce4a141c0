"""benches/edges.sp measures what it says, and its step follows the corner.

The stand-in (tests/cases/benches/switch_dut.sp) charges OUT through rup and discharges it
through rdn into 100 pF, so the delays are R C ln 2 and the slews R C ln 9 in closed form. The
bench's load (10 fF) is 1e-4 of that and is left out of the hand figures. The bench holds every
converter, so each gets a stand-in of its own, the PCCM4's with its resistors swapped.
"""

import math
import re
from pathlib import Path

import pytest

from nushift import kit as kitmod
from nushift import spice
from nushift.spice import SpiceError

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "edges.sp"
STUB = ROOT / "tests" / "cases" / "benches" / "switch_dut.sp"
CELLS = ["nu_lc_tcm", "nu_lc_pccm4"]
NETLISTS = [ROOT / "build" / "extracted" / f"{cell}.spice" for cell in CELLS]
C_F = 100e-12
TT = {"process": "tt", "temp": 25, "vdd": 1.2, "vddl": 0.25}
COLD = {"process": "ss", "temp": -40, "vdd": 1.08, "vddl": 0.25}
HOT = {"process": "ss", "temp": 125, "vdd": 1.08, "vddl": 0.25}
EDGES = ["tpd_rise_s", "tpd_fall_s", "slew_rise_s", "slew_fall_s"]
TCM_EDGES = [f"nu_lc_tcm_{name}" for name in EDGES]
SCALE = ["iref_n_a", "iref_p_a", "edge_expected_s", "tran_max_step_s"]


@pytest.fixture(scope="module")
def kit():
    return kitmod.load()


def run_bench(tmp_path, kit, rup=1e3, rdn=2e3, corner=TT, bench=None, stub=None):
    """The TCM's stand-in charges through rup and discharges through rdn, the PCCM4's the
    other way round."""
    text = stub or STUB.read_text()
    tcm = text.replace(".param rup=1k rdn=2k", f".param rup={rup} rdn={rdn}")
    body = text[text.index(".subckt"):]
    pccm4 = body.replace(".subckt nu_lc_tcm ", ".subckt nu_lc_pccm4 ")
    pccm4 = pccm4.replace("ron={rup}", "ron={rdn}").replace("roff={rdn}", "roff={rup}")
    pccm4 = pccm4.replace("swon ", "swon4 ").replace("swoff ", "swoff4 ").replace(
        "swon\n", "swon4\n").replace("swoff\n", "swoff4\n")
    stub_path = tmp_path / "stub.sp"
    stub_path.write_text(tcm + pccm4)
    deck = spice.deck(bench or BENCH.read_text(), corner, kit, [stub_path])
    return spice.run(tmp_path / "run", deck, kit)


@pytest.mark.parametrize("rup, rdn", [(1e3, 2e3), (2e3, 1e3)])
def test_delays_slews_and_mismatch_match_the_hand_figures(tmp_path, kit, rup, rdn):
    """Both orders: the slower edge may be either, and the mismatch is the same 66.7 %."""
    log = run_bench(tmp_path, kit, rup, rdn)
    hand = 100 * abs(rup - rdn) / (0.5 * (rup + rdn))
    for cell, (up, down) in (("nu_lc_tcm", (rup, rdn)), ("nu_lc_pccm4", (rdn, rup))):
        names = EDGES + ["delay_mismatch_pct", "slew_mismatch_pct"]
        f = {name: value for name, value in
             zip(names, spice.figures(log, [f"{cell}_{name}" for name in names]).values())}
        assert f["tpd_rise_s"] == pytest.approx(up * C_F * math.log(2), rel=0.02)
        assert f["tpd_fall_s"] == pytest.approx(down * C_F * math.log(2), rel=0.02)
        assert f["slew_rise_s"] == pytest.approx(up * C_F * math.log(9), rel=0.02)
        assert f["slew_fall_s"] == pytest.approx(down * C_F * math.log(9), rel=0.02)
        assert f["delay_mismatch_pct"] == pytest.approx(hand, abs=1.0)
        assert f["slew_mismatch_pct"] == pytest.approx(hand, abs=1.0)


def test_a_cell_that_never_switches_fails_the_measure(tmp_path, kit):
    """No edge: the measure is an error, never a zero mismatch."""
    stub = STUB.read_text().replace("vt={vddl/2}", "vt={2*vddl}")
    log = run_bench(tmp_path, kit, stub=stub)
    with pytest.raises(SpiceError, match="nu_lc_tcm_tpd_rise_s failed"):
        spice.figures(log, TCM_EDGES)


def test_no_vddl_stops_the_run(tmp_path, kit):
    """VDDL at 0 leaves the reference devices without current, so there is no time scale."""
    with pytest.raises(SpiceError, match="exited with 1"):
        run_bench(tmp_path, kit, corner=dict(TT, vddl=0.0))
    assert "no current in the reference devices" in (tmp_path / "run" / "run.log").read_text()


def test_expected_edge_at_tt_matches_the_device_current_by_hand(tmp_path, kit):
    """2 fC over 7453 pA, the NMOS current per um at tt, 25 C, 250 mV in the first sizing's
    device table, is 268 ns; the step is a fiftieth of that."""
    f = spice.figures(run_bench(tmp_path, kit), SCALE)
    assert f["iref_n_a"] < f["iref_p_a"]
    assert f["edge_expected_s"] == pytest.approx(2e-15 / 7453e-12, rel=0.01)
    assert f["edge_expected_s"] == pytest.approx(2e-15 / f["iref_n_a"], rel=1e-4)
    assert f["tran_max_step_s"] == pytest.approx(f["edge_expected_s"] / 50, rel=1e-4)


def test_expected_edge_follows_the_pmos_when_it_is_the_weaker(tmp_path, kit):
    """The other order: a 10 um reference NMOS leaves the PMOS the weaker device."""
    bench = BENCH.read_text()
    widened, n = re.subn(r"(?m)^(XREFN .*) w=1u ", r"\1 w=10u ", bench)
    assert n == 1
    f = spice.figures(run_bench(tmp_path, kit, bench=widened), SCALE)
    assert f["iref_p_a"] < f["iref_n_a"]
    assert f["edge_expected_s"] == pytest.approx(2e-15 / f["iref_p_a"], rel=1e-4)


def test_expected_edge_is_at_least_two_input_edges(tmp_path, kit):
    """At 0.5 V the reference currents alone would give a few ps; the floor is 20 ns."""
    f = spice.figures(run_bench(tmp_path, kit, corner=dict(TT, vddl=0.5)), SCALE)
    assert 2e-15 / min(f["iref_n_a"], f["iref_p_a"]) < 20e-9
    assert f["edge_expected_s"] == pytest.approx(20e-9, rel=1e-4)


@pytest.mark.parametrize("corner", [TT, COLD, HOT], ids=["tt", "ss_m40C", "ss_125C"])
def test_step_rule_agrees_with_a_ten_times_shorter_step_on_the_extracted_cells(tmp_path, kit,
                                                                              corner):
    """The stated tolerance of the step rule: delays within 0.5 %, slews within 2 %, at each
    250 mV corner (at ss, -40 C the default chgtol and abstol once let a 4 ns edge read 97 ns),
    for every converter of the bench."""
    for netlist in NETLISTS:
        if not netlist.is_file():
            pytest.fail(f"{netlist} is missing: make layouts builds it")
    bench = BENCH.read_text()
    short, n = re.subn(r"(?m)^let tmax = edge / 50$", "let tmax = edge / 500", bench)
    assert n == 1
    names = [f"{cell}_{key}" for cell in CELLS for key in EDGES]
    runs = {}
    for name, text in [("rule", bench), ("short", short)]:
        deck = spice.deck(text, corner, kit, NETLISTS)
        runs[name] = spice.figures(spice.run(tmp_path / name, deck, kit), names)
    for cell in CELLS:
        for key, tol in [("tpd_rise_s", 0.005), ("tpd_fall_s", 0.005),
                         ("slew_rise_s", 0.02), ("slew_fall_s", 0.02)]:
            figure = f"{cell}_{key}"
            assert runs["rule"][figure] == pytest.approx(runs["short"][figure], rel=tol), figure
