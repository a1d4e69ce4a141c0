"""benches/clkbuf_edges.sp measures what it says.

The stand-ins (tests/cases/benches/clkbuf_switch_duts.sp) switch OUT between the rails through
two resistors into a known capacitance, so delays are R C ln 2, slews R C ln 9, the energy per
transition C V^2 / 2 of the cell's own capacitor, the input capacitance that of IN's capacitor
and the leakage V^2 over the off switch. One run on the extracted cell checks the printed
arithmetic and the kit buffer's anchor figures.
"""

import math
import re
from pathlib import Path

import pytest

from nushift import kit as kitmod
from nushift import spice
from nushift.spice import SpiceError

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "clkbuf_edges.sp"
STUB = ROOT / "tests" / "cases" / "benches" / "clkbuf_switch_duts.sp"
CELL = ROOT / "build" / "extracted" / "nu_clkbuf_x8.spice"
TT = {"process": "tt", "temp": 25, "vdd": 1.2, "vddl": 0.25}
PERIOD_S = 2e-9
LOAD_F = 100e-15
STEP_S = 1e-12

# stand-in capacitances, as in the case file
COUT = {"nu_clkbuf_x8": 0.5e-12, "sg13g2_buf_8": 0.25e-12}
CIN = {"nu_clkbuf_x8": 20e-15, "sg13g2_buf_8": 15e-15}
# off switches: (up switch, down switch), and nu_clkbuf_x8's resistor from VDDL
LEAK_OHM = {"nu_clkbuf_x8": (1e9, 2e9), "sg13g2_buf_8": (4e9, 8e9)}
VDDL_OHM = 1e9

# sg13g2_buf_8 behind sg13g2_buf_2 from a 50 ps edge with 100 fF, the kit's schematic netlist at
# tt, 25 C, 1.20 V: rise and fall delay, rise and fall slew (the issue's anchor table)
ANCHOR_TT_S = (94.1e-12, 94.7e-12, 86.5e-12, 69.6e-12)

EDGES = ["tpd_rise_s", "tpd_fall_s", "slew_rise_s", "slew_fall_s"]
MISMATCH = ["delay_mismatch_pct", "slew_mismatch_pct"]
CELLS = ["nu_clkbuf_x8", "sg13g2_buf_8"]


@pytest.fixture(scope="module")
def kit():
    return kitmod.load()


def stub_text(nu, kit_r, threshold=None):
    text = STUB.read_text()
    line = ".param nu_rup=100 nu_rdn=200 kit_rup=150 kit_rdn=100"
    assert line in text
    text = text.replace(line, f".param nu_rup={nu[0]} nu_rdn={nu[1]} kit_rup={kit_r[0]} "
                              f"kit_rdn={kit_r[1]}")
    if threshold:
        text, n = re.subn(r"(\.model nu_\w+ sw) vt=\{vdd/2\}", rf"\1 vt={{{threshold}}}", text)
        assert n == 2
    return text


def run_stub(folder, kit, nu=(100, 200), kit_r=(150, 100), bench=None, threshold=None):
    stub = folder / "stub.sp"
    folder.mkdir(parents=True, exist_ok=True)
    stub.write_text(stub_text(nu, kit_r, threshold))
    deck = spice.deck(bench or BENCH.read_text(), TT, kit, [stub])
    return spice.run(folder / "run", deck, kit)


def mismatch(a, b):
    return 100 * abs(a - b) / (0.5 * (a + b))


def named(log, prefix, names):
    found = spice.figures(log, [f"{prefix}{name}" for name in names])
    return {name: found[f"{prefix}{name}"] for name in names}


@pytest.mark.parametrize("nu, kit_r", [((100, 200), (150, 100)), ((200, 100), (100, 150))],
                         ids=["nu_fall_slower", "nu_rise_slower"])
def test_stand_in_figures_match_the_hand_figures(tmp_path, kit, nu, kit_r):
    """Both orders of the unequal edges in each cell, and a different mismatch in each, so that
    a swapped edge, a lost abs() or an inverted ratio shows."""
    log = run_stub(tmp_path, kit, nu, kit_r)
    vdd = TT["vdd"]
    resistors = {"nu_clkbuf_x8": nu, "sg13g2_buf_8": kit_r}
    hand_mismatch = {}
    for cell, (rup, rdn) in resistors.items():
        # third buffer: its own capacitor, the 100 fF and the fourth buffer's IN
        inner = COUT[cell] + LOAD_F + CIN[cell]
        f = named(log, f"{cell}_", EDGES + MISMATCH + ["dcd_chain4_ps", "dcd_chain4_pct",
                                                       "input_cap_ff", "leakage_in_low_nw",
                                                       "leakage_in_high_nw"])
        assert f["tpd_rise_s"] == pytest.approx(rup * inner * math.log(2), rel=0.01)
        assert f["tpd_fall_s"] == pytest.approx(rdn * inner * math.log(2), rel=0.01)
        assert f["slew_rise_s"] == pytest.approx(rup * inner * math.log(9), rel=0.01)
        assert f["slew_fall_s"] == pytest.approx(rdn * inner * math.log(9), rel=0.01)
        hand_mismatch[cell] = mismatch(rup, rdn)
        assert f["delay_mismatch_pct"] == pytest.approx(hand_mismatch[cell], abs=1.0)
        assert f["slew_mismatch_pct"] == pytest.approx(hand_mismatch[cell], abs=1.0)

        # each stage shifts OUT's high time by its fall delay less its rise delay
        last = COUT[cell] + LOAD_F
        dcd_s = abs(rdn - rup) * math.log(2) * (3 * inner + last)
        assert f["dcd_chain4_ps"] == pytest.approx(dcd_s * 1e12, rel=0.02)
        assert f["dcd_chain4_pct"] == pytest.approx(100 * dcd_s / PERIOD_S, rel=0.02)

        assert f["input_cap_ff"] == pytest.approx(CIN[cell] * 1e15, rel=0.002)
        up_off, down_off = LEAK_OHM[cell]
        vddl_w = TT["vddl"] ** 2 / VDDL_OHM if cell == "nu_clkbuf_x8" else 0.0
        assert f["leakage_in_low_nw"] == pytest.approx(1e9 * (vdd**2 / up_off + vddl_w), rel=1e-3)
        assert f["leakage_in_high_nw"] == pytest.approx(1e9 * (vdd**2 / down_off + vddl_w),
                                                        rel=1e-3)

        # anchor: 100 fF only, and the energy of the cell's own capacitor
        a = named(log, f"anchor_{cell}_", EDGES + MISMATCH + ["energy_per_transition_fj"])
        assert a["tpd_rise_s"] == pytest.approx(rup * last * math.log(2), rel=0.01)
        assert a["tpd_fall_s"] == pytest.approx(rdn * last * math.log(2), rel=0.01)
        assert a["slew_rise_s"] == pytest.approx(rup * last * math.log(9), rel=0.01)
        assert a["slew_fall_s"] == pytest.approx(rdn * last * math.log(9), rel=0.01)
        assert a["delay_mismatch_pct"] == pytest.approx(hand_mismatch[cell], abs=1.0)
        assert a["slew_mismatch_pct"] == pytest.approx(hand_mismatch[cell], abs=1.0)
        assert a["energy_per_transition_fj"] == pytest.approx(1e15 * COUT[cell] * vdd**2 / 2,
                                                              rel=0.005)

    ratios = named(log, "nu_clkbuf_x8_", ["delay_mismatch_over_kit", "slew_mismatch_over_kit"])
    hand = hand_mismatch["nu_clkbuf_x8"] / hand_mismatch["sg13g2_buf_8"]
    # The 1 ps step puts up to 0.4 ps on a 25 to 86 ps stand-in delay, so each mismatch may be
    # a point off (held above) and their ratio about 4 %; an inverted ratio is 0.6 against 1.67.
    assert ratios["delay_mismatch_over_kit"] == pytest.approx(hand, rel=0.05)
    assert ratios["slew_mismatch_over_kit"] == pytest.approx(hand, rel=0.05)
    points = spice.figures(log, ["tran_points"])["tran_points"]
    assert points >= (PERIOD_S * 2 + 100e-12) / STEP_S


def test_a_cell_that_never_switches_fails_its_measures(tmp_path, kit):
    """No edge: the delays, the mismatch, the DCD and the ratio fail, never a zero."""
    log = run_stub(tmp_path, kit, threshold="2*vdd")
    for name in ["nu_clkbuf_x8_tpd_rise_s", "nu_clkbuf_x8_delay_mismatch_pct",
                 "nu_clkbuf_x8_dcd_chain4_ps", "nu_clkbuf_x8_delay_mismatch_over_kit",
                 "anchor_nu_clkbuf_x8_tpd_fall_s"]:
        with pytest.raises(SpiceError, match=f"{name} failed"):
            spice.figures(log, [name])
    kit_mismatch = "sg13g2_buf_8_delay_mismatch_pct"
    assert spice.figures(log, [kit_mismatch])[kit_mismatch] > 0


def test_a_chain_slower_than_the_half_period_fails_its_fall_measures(tmp_path, kit):
    """At 400 / 800 ohm a stand-in falls in 0.34 ns, so the third OUT falls 1.03 ns after the
    clock, past the half period. Measured from t0, the fall would be the first cycle's and the
    delay negative."""
    log = run_stub(tmp_path, kit, nu=(400, 800))
    for name in ["nu_clkbuf_x8_tpd_fall_s", "nu_clkbuf_x8_delay_mismatch_pct",
                 "nu_clkbuf_x8_chain4_high_s", "nu_clkbuf_x8_dcd_chain4_ps"]:
        with pytest.raises(SpiceError, match=f"{name} failed"):
            spice.figures(log, [name])
    rise = "nu_clkbuf_x8_tpd_rise_s"
    assert spice.figures(log, [rise])[rise] > 0


def test_a_transient_short_of_the_measured_cycle_stops_the_run(tmp_path, kit):
    bench, n = re.subn(r"(?m)^\.tran \{tmax\} \{t0\+period\} ", ".tran {tmax} {t0+period/2} ",
                       BENCH.read_text())
    assert n == 1
    with pytest.raises(SpiceError, match="exited with 1"):
        run_stub(tmp_path, kit, bench=bench)
    assert "before the measured period ends" in (tmp_path / "run" / "run.log").read_text()


@pytest.fixture(scope="module")
def cell_log(tmp_path_factory, kit):
    stdcells = kit.root / kitmod.STDCELL_SPICE
    for path in (CELL, stdcells):
        if not path.is_file():
            pytest.fail(f"{path} is missing: make build/extracted/nu_clkbuf_x8.spice builds the "
                        f"cell, and the kit must hold its stdcell netlist")
    deck = spice.deck(BENCH.read_text(), TT, kit, [CELL, stdcells])
    return spice.run(tmp_path_factory.mktemp("clkbuf_tt") / "run", deck, kit)


@pytest.mark.parametrize("prefix", ["nu_clkbuf_x8_", "sg13g2_buf_8_", "anchor_nu_clkbuf_x8_",
                                    "anchor_sg13g2_buf_8_"])
def test_printed_mismatch_follows_the_printed_edges_on_the_extracted_cell(cell_log, prefix):
    """The edges are printed to seven digits, so a mismatch of 0.2 % is known from them to
    about 1e-4 %."""
    f = named(cell_log, prefix, EDGES + MISMATCH)
    assert f["delay_mismatch_pct"] == pytest.approx(mismatch(f["tpd_rise_s"], f["tpd_fall_s"]),
                                                    rel=1e-4, abs=1e-3)
    assert f["slew_mismatch_pct"] == pytest.approx(mismatch(f["slew_rise_s"], f["slew_fall_s"]),
                                                   rel=1e-4, abs=1e-3)


def test_ratios_and_duty_cycle_follow_the_printed_figures(cell_log):
    f = spice.figures(cell_log, [f"{cell}_{name}" for cell in CELLS for name in MISMATCH]
                      + ["nu_clkbuf_x8_delay_mismatch_over_kit",
                         "nu_clkbuf_x8_slew_mismatch_over_kit"])
    for name in MISMATCH:
        ratio = f[f"nu_clkbuf_x8_{name}"] / f[f"sg13g2_buf_8_{name}"]
        over_kit = f"nu_clkbuf_x8_{name.replace('_pct', '')}_over_kit"
        assert f[over_kit] == pytest.approx(ratio, rel=1e-4)
    for cell in CELLS:
        d = named(cell_log, f"{cell}_", ["dcd_chain4_ps", "dcd_chain4_pct", "chain4_high_s"])
        high = spice.figures(cell_log, ["clk_high_s"])["clk_high_s"]
        assert high == pytest.approx(PERIOD_S / 2, rel=1e-6)
        assert d["dcd_chain4_ps"] == pytest.approx(1e12 * abs(d["chain4_high_s"] - high), rel=1e-4)
        assert d["dcd_chain4_pct"] == pytest.approx(100 * d["dcd_chain4_ps"] * 1e-12 / PERIOD_S,
                                                    rel=1e-4)


def test_kit_buffer_anchor_agrees_with_the_issue_table(cell_log):
    """Within 1 %, so a swapped edge (the slews differ by 24 %) or a factor of 2 fails."""
    f = named(cell_log, "anchor_sg13g2_buf_8_", EDGES)
    for name, table in zip(EDGES, ANCHOR_TT_S):
        assert f[name] == pytest.approx(table, rel=0.01), name


def test_a_missing_or_garbled_figure_fails(cell_log):
    name = "nu_clkbuf_x8_delay_mismatch_pct"
    missing, n = re.subn(rf"(?m)^{name}\s*=.*$", "", cell_log)
    assert n == 1
    with pytest.raises(SpiceError, match=f"figure {name} was not printed"):
        spice.figures(missing, [name])
    garbled, n = re.subn(rf"(?m)^({name}\s*=\s*)\S+", r"\g<1>1.2.3", cell_log)
    assert n == 1
    with pytest.raises(SpiceError, match=f"figure {name} is not a number"):
        spice.figures(garbled, [name])
