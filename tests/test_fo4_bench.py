"""benches/fo4.sp against the kit's FO4 table in issue 15, its own arithmetic, and a cell that
never switches."""

import re
from pathlib import Path

import pytest

from nushift import kit as kitmod
from nushift import spice
from nushift.spice import SpiceError

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "fo4.sp"
STUCK_PCCM4 = ROOT / "tests" / "cases" / "benches" / "fo4_stuck_pccm4.sp"
TCM = ROOT / "build" / "extracted" / "nu_lc_tcm.spice"
PCCM4 = ROOT / "build" / "extracted" / "nu_lc_pccm4.spice"
STDCELLS = kitmod.STDCELL_SPICE

# The table holds slow n, fast p, -40 C at 250 mV, where the NMOS is 5 times slower than
# the PMOS, so a swap of rise and fall or a factor of 2 on either edge stands out. At the
# other corners of the table the two edges lie within 35 % of each other, and their order
# depends on how the chain's loads are loaded (README, "Delay against the VDDL logic").
SF_COLD = {"process": "sf", "temp": -40, "vdd": 1.32, "vddl": 0.25}
TABLE_RISE_S = 6.4e-6
TABLE_FALL_S = 32e-6
TT_HIGH = {"process": "tt", "temp": 25, "vdd": 1.2, "vddl": 0.5}

STAGE = ["fo4_rise_s", "fo4_fall_s", "fo4_s"]
SCALE = ["iref_n_a", "iref_p_a", "edge_expected_s", "tran_max_step_s"]
CELLS = ["nu_lc_tcm", "nu_lc_pccm4"]


def converter_figures(cell):
    return [f"{cell}_rise_s", f"{cell}_fall_s", f"{cell}_delay_over_fo4"]


@pytest.fixture(scope="module")
def kit():
    return kitmod.load()


def netlists(kit, pccm4=PCCM4):
    stdcells = kit.root / STDCELLS
    for path in (TCM, pccm4, stdcells):
        if not path.is_file():
            pytest.fail(f"{path} is missing: make layouts builds the extracted cells, and the "
                        f"kit must hold its stdcell netlist")
    return [TCM, pccm4, stdcells]


def run_bench(folder, kit, corner, bench=None, pccm4=PCCM4):
    deck = spice.deck(bench or BENCH.read_text(), corner, kit, netlists(kit, pccm4))
    return spice.run(folder, deck, kit)


@pytest.fixture(scope="module")
def sf_log(tmp_path_factory, kit):
    return run_bench(tmp_path_factory.mktemp("fo4_sf") / "run", kit, SF_COLD)


@pytest.fixture(scope="module")
def stuck_log(tmp_path_factory, kit):
    return run_bench(tmp_path_factory.mktemp("fo4_stuck") / "run", kit, TT_HIGH,
                     pccm4=STUCK_PCCM4)


def test_stage_delays_agree_with_the_kit_table(sf_log):
    """Mean and the slow edge within 15 %, and the fall at least 2.5 times the rise (the table
    has 5.0). The bench's rise reads about 1.5 times the table's, which the mean and the
    ratio allow; twice the table, or the two edges swapped, fails."""
    f = spice.figures(sf_log, STAGE)
    table_mean = 0.5 * (TABLE_RISE_S + TABLE_FALL_S)
    assert f["fo4_s"] == pytest.approx(table_mean, rel=0.15)
    assert f["fo4_fall_s"] == pytest.approx(TABLE_FALL_S, rel=0.15)
    assert 2.5 <= f["fo4_fall_s"] / f["fo4_rise_s"] <= 10


@pytest.mark.parametrize("cell", CELLS)
def test_ratio_is_the_converter_mean_over_the_stage_mean(sf_log, cell):
    """Recomputed from the printed delays. At this corner the TCM's OUT falls before its IN has
    crossed half of VDDL, so its fall delay is negative and counts as such."""
    f = spice.figures(sf_log, STAGE + converter_figures(cell))
    stage = 0.5 * (f["fo4_rise_s"] + f["fo4_fall_s"])
    assert f["fo4_s"] == pytest.approx(stage, rel=1e-5)
    hand = 0.5 * (f[f"{cell}_rise_s"] + f[f"{cell}_fall_s"]) / stage
    assert f[f"{cell}_delay_over_fo4"] == pytest.approx(hand, rel=1e-5)


def test_time_scale_follows_the_weaker_nmos_at_sf(sf_log):
    f = spice.figures(sf_log, SCALE)
    assert f["iref_n_a"] < f["iref_p_a"]
    assert f["edge_expected_s"] == pytest.approx(4e-15 / f["iref_n_a"], rel=1e-4)
    assert f["tran_max_step_s"] == pytest.approx(f["edge_expected_s"] / 10, rel=1e-4)


def test_time_scale_follows_the_weaker_pmos_at_tt_high(stuck_log):
    f = spice.figures(stuck_log, SCALE)
    assert f["iref_p_a"] < f["iref_n_a"]
    assert f["edge_expected_s"] == pytest.approx(4e-15 / f["iref_p_a"], rel=1e-4)


def test_a_converter_that_never_switches_has_no_figure(stuck_log):
    """Its delays and its ratio fail; the other converter's figures still read."""
    for name in converter_figures("nu_lc_pccm4"):
        with pytest.raises(SpiceError, match=f"measure {name} failed"):
            spice.figures(stuck_log, [name])
    assert spice.figures(stuck_log, ["nu_lc_tcm_delay_over_fo4"])["nu_lc_tcm_delay_over_fo4"] > 0


@pytest.mark.parametrize("cell", CELLS)
def test_a_missing_or_garbled_ratio_fails(sf_log, cell):
    name = f"{cell}_delay_over_fo4"
    missing, n = re.subn(rf"(?m)^{name}\s*=.*$", "", sf_log)
    assert n == 1
    with pytest.raises(SpiceError, match=f"figure {name} was not printed"):
        spice.figures(missing, [name])
    garbled, n = re.subn(rf"(?m)^({name}\s*=\s*)\S+", r"\g<1>1.2.3", sf_log)
    assert n == 1
    with pytest.raises(SpiceError, match=f"figure {name} is not a number"):
        spice.figures(garbled, [name])


def test_no_vddl_stops_the_run(tmp_path, kit):
    with pytest.raises(SpiceError, match="exited with 1"):
        run_bench(tmp_path / "run", kit, dict(TT_HIGH, vddl=0.0))
    assert "no current in the reference devices" in (tmp_path / "run" / "run.log").read_text()
