"""The energy and static benches against ideal stand-ins, and one point on the extracted cells.

The benches hold every converter, so each test gives each converter a stand-in of its own, with
other values for the PCCM4 than for the TCM, and reads each converter's figures by its name.
"""

import re
from pathlib import Path

import pytest

from nushift import kit as kitmod
from nushift import spice
from nushift.spice import SpiceError
from conftest import pending_keys

ROOT = Path(__file__).resolve().parents[1]
ENERGY = ROOT / "benches" / "energy.sp"
STATIC = ROOT / "benches" / "static.sp"
CASES = ROOT / "tests" / "cases" / "benches"
SWITCH = CASES / "tcm_switch_dut.sp"
SHAPE = CASES / "tcm_shape_dut.sp"
RESISTORS = CASES / "tcm_resistor_dut.sp"
STATIC_TRAN = CASES / "tcm_static_tran.sp"
CELLS = ["nu_lc_tcm", "nu_lc_pccm4"]
NETLISTS = [ROOT / "build" / "extracted" / f"{cell}.spice" for cell in CELLS]
LIMITS = ROOT / "signoff" / "nushift.limits.toml"
TT = "tt_025C_1v20_vddl0v25"
COLD_HIGH = "ss_m40C_1v08_vddl0v50"

ENERGY_FIGURES = ["energy_per_cycle_fj", "q_vddh_fc", "q_vddl_fc", "swing_high_pct",
                  "swing_low_pct"]
STATIC_FIGURES = ["static_power_in_low_nw", "static_power_in_high_nw"]
# the bench's own load on OUT, and the switch stand-in's VDDL capacitor
LOAD_F = 5e-15
CVDDL_F = 100e-12
# both swing rows are minimums of 90 %
SWING_MIN_PCT = 90


@pytest.fixture(scope="module")
def kit():
    return kitmod.load()


@pytest.fixture(scope="module")
def corners():
    return spice.corners(LIMITS)


def run(folder, bench, corner, kit, cells):
    cells = cells if isinstance(cells, list) else [cells]
    return spice.run(folder, spice.deck(bench.read_text() if isinstance(bench, Path) else bench,
                                        corner, kit, cells), kit)


def cell_figures(log, cell, names):
    """One converter's figures, without its name in front."""
    printed = spice.figures(log, [f"{cell}_{name}" for name in names])
    return {name: printed[f"{cell}_{name}"] for name in names}


def as_pccm4(text, models=()):
    """A stand-in for nu_lc_tcm renamed to nu_lc_pccm4, with its switch models renamed so that
    both can sit in one deck."""
    text = text.replace(".subckt nu_lc_tcm ", ".subckt nu_lc_pccm4 ")
    for model in models:
        text = re.sub(rf"\b{model}\b", f"{model}_pccm4", text)
    return text


SWITCH_MODELS = ("swup", "swdn", "swchg", "swdump")


def switch_dut(path, cout="20p", switch_at="{vddl/2}", pccm4_cout="10p"):
    """The TCM's stand-in loads OUT with cout, the PCCM4's with pccm4_cout."""
    base = SWITCH.read_text().replace("vt={vddl/2}", f"vt={switch_at}")
    texts = []
    for value, rename in ((cout, False), (pccm4_cout, True)):
        text, n = re.subn(r"cout=20p", f"cout={value}", base)
        assert n == 1
        texts.append(as_pccm4(text, SWITCH_MODELS) if rename else text)
    path.write_text("\n".join(texts))
    return path


def shape_dut(path, shape, pccm4_shape=(0, 0, 1, 1, 1, 0)):
    """OUT at s0..s5 of VDDH, as tcm_shape_dut.sp describes; the PCCM4 follows IN unless
    given a shape of its own."""
    texts = []
    for values, rename in ((shape, False), (pccm4_shape, True)):
        words = " ".join(f"s{i}={v:g}" for i, v in enumerate(values))
        text, n = re.subn(r"(?m)^(\.subckt nu_lc_tcm IN OUT VDDH VDDL VSS) s0=.*$",
                          rf"\1 {words}", SHAPE.read_text())
        assert n == 1
        texts.append(as_pccm4(text) if rename else text)
    path.write_text("\n".join(texts))
    return path


# energy per cycle

@pytest.mark.parametrize("name", [TT, COLD_HIGH])
@pytest.mark.parametrize("cout, pccm4_cout", [(2e-12, 30e-12), (30e-12, 2e-12)])
def test_energy_is_the_load_cv2_plus_the_vddl_charge(tmp_path, kit, corners, name, cout,
                                                     pccm4_cout):
    """VDDH charges COUT and the bench's load once a period, VDDL the stand-in's 100 pF. The
    two charges differ by at least 40 % in every case, so a swapped supply or voltage shows,
    and the two converters' loads differ fifteenfold, so a swapped instance shows."""
    corner = corners[name]
    vdd, vddl = corner["vdd"], corner["vddl"]
    log = run(tmp_path / "run", ENERGY, corner, kit,
              switch_dut(tmp_path / "dut.sp", f"{cout:g}", pccm4_cout=f"{pccm4_cout:g}"))
    energies = {}
    for cell, load in (("nu_lc_tcm", cout), ("nu_lc_pccm4", pccm4_cout)):
        f = cell_figures(log, cell, ENERGY_FIGURES)
        c = load + LOAD_F
        assert f["q_vddh_fc"] == pytest.approx(1e15 * c * vdd, rel=0.01)
        assert f["q_vddl_fc"] == pytest.approx(1e15 * CVDDL_F * vddl, rel=0.01)
        assert f["energy_per_cycle_fj"] == pytest.approx(
            1e15 * (c * vdd**2 + CVDDL_F * vddl**2), rel=0.01)
        assert f["swing_high_pct"] == pytest.approx(100, abs=0.1)
        assert f["swing_low_pct"] == pytest.approx(100, abs=0.1)
        energies[cell] = f["energy_per_cycle_fj"]
    ratio = spice.figures(log, ["energy_ratio_pccm4_tcm"])["energy_ratio_pccm4_tcm"]
    assert ratio == pytest.approx(energies["nu_lc_pccm4"] / energies["nu_lc_tcm"], rel=1e-4)


# swing

# s0..s5 (tcm_shape_dut.sp), then the hand figures swing_high_pct and swing_low_pct
SHAPES = {
    "follows": ([0, 0, 1, 1, 1, 0], 100, 100),
    "stuck_high": ([1, 1, 1, 1, 1, 1], 100, 0),
    "stuck_low": ([0, 0, 0, 0, 0, 0], 0, 100),
    # rises late: 89 % by the end of the IN-high half, 95 % only after IN has fallen
    "high_half_peaks_at_89": ([0, 0, 0.85, 0.89, 0.95, 0], 89, 100),
    "high_half_peaks_at_91": ([0, 0, 0.85, 0.91, 0.95, 0], 91, 100),
    # sags: 95 % early in the IN-high half, 89 % from its end into the IN-low half
    "low_half_peaks_at_89": ([0, 0.95, 0.95, 0.89, 0.89, 0], 89, 100),
    "low_half_peaks_at_91": ([0, 0.95, 0.95, 0.91, 0.91, 0], 91, 100),
    # falls late: 11 % by the end of the IN-low half, 5 % only after IN has risen
    "low_half_dips_to_11": ([0.11, 0.05, 1, 1, 1, 0.15], 100, 89),
    "low_half_dips_to_9": ([0.09, 0.05, 1, 1, 1, 0.15], 100, 91),
    # creeps up: 5 % in the IN-low half, 11 % at the end and through the IN-high half's start
    "high_half_dips_to_11": ([0.11, 0.11, 1, 1, 1, 0.05], 100, 89),
    "high_half_dips_to_9": ([0.09, 0.09, 1, 1, 1, 0.05], 100, 91),
}


@pytest.mark.parametrize("case", SHAPES)
@pytest.mark.parametrize("shaped", CELLS)
def test_swing_is_the_worse_half_period(tmp_path, kit, corners, case, shaped):
    """The shaped converter gives the hand figures, and the other, which follows IN, 100 %."""
    shape, high, low = SHAPES[case]
    follows = SHAPES["follows"][0]
    dut = (shape_dut(tmp_path / "dut.sp", shape) if shaped == "nu_lc_tcm"
           else shape_dut(tmp_path / "dut.sp", follows, pccm4_shape=shape))
    log = run(tmp_path / "run", ENERGY, corners[TT], kit, dut)
    for cell in CELLS:
        f = cell_figures(log, cell, ENERGY_FIGURES)
        want_high, want_low = (high, low) if cell == shaped else (100, 100)
        assert f["swing_high_pct"] == pytest.approx(want_high, abs=0.05)
        assert f["swing_low_pct"] == pytest.approx(want_low, abs=0.05)
        assert (f["swing_high_pct"] >= SWING_MIN_PCT) == (want_high >= SWING_MIN_PCT)
        assert (f["swing_low_pct"] >= SWING_MIN_PCT) == (want_low >= SWING_MIN_PCT)


def test_a_cell_that_never_switches_fails_the_high_swing(tmp_path, kit, corners):
    """IN never reaches the switch stand-in's threshold, so OUT stays at 0 and the energy is
    next to nothing. Only the swing row catches that."""
    dut = switch_dut(tmp_path / "dut.sp", switch_at="{2*vddl}")
    f = cell_figures(run(tmp_path / "run", ENERGY, corners[TT], kit, dut), "nu_lc_tcm",
                     ENERGY_FIGURES)
    assert f["swing_high_pct"] == pytest.approx(0, abs=0.1)
    assert f["swing_low_pct"] == pytest.approx(100, abs=0.1)
    assert abs(f["energy_per_cycle_fj"]) < 1


# static power

@pytest.mark.parametrize("low, high", [(("10meg", "1meg"), ("4meg", "500k")),
                                       (("4meg", "500k"), ("10meg", "1meg"))])
def test_static_power_is_v2_over_r_in_each_state(tmp_path, kit, corners, low, high):
    """VDDH^2/R + VDDL^2/R of the state's two resistors, with the states in both orders. The
    PCCM4's stand-in has the TCM's states swapped."""
    base = RESISTORS.read_text()
    text = base.replace("rhl=10meg rll=1meg rhh=4meg rlh=500k",
                        f"rhl={low[0]} rll={low[1]} rhh={high[0]} rlh={high[1]}")
    swapped = base.replace("rhl=10meg rll=1meg rhh=4meg rlh=500k",
                           f"rhl={high[0]} rll={high[1]} rhh={low[0]} rlh={low[1]}")
    dut = tmp_path / "dut.sp"
    dut.write_text(text + "\n" + as_pccm4(swapped, ("swlow", "swhigh")))
    corner = corners[TT]
    ohms = {"10meg": 10e6, "1meg": 1e6, "4meg": 4e6, "500k": 500e3}

    def hand(pair):
        return 1e9 * (corner["vdd"]**2 / ohms[pair[0]] + corner["vddl"]**2 / ohms[pair[1]])

    log = run(tmp_path / "run", STATIC, corner, kit, dut)
    for cell, (in_low, in_high) in (("nu_lc_tcm", (low, high)), ("nu_lc_pccm4", (high, low))):
        f = cell_figures(log, cell, STATIC_FIGURES)
        assert f["static_power_in_low_nw"] == pytest.approx(hand(in_low), rel=0.001)
        assert f["static_power_in_high_nw"] == pytest.approx(hand(in_high), rel=0.001)


# failures

def test_a_transient_that_ends_early_stops_the_run(tmp_path, kit, corners):
    """The transient stops at t0. ngspice would integrate and search the period it never
    reached up to its last point and print zeros."""
    bench, n = re.subn(r"(?m)^\.tran \{tmax\} \{t0\+period\} ", ".tran {tmax} {t0} ",
                       ENERGY.read_text())
    assert n == 1
    with pytest.raises(SpiceError, match="exited with 1"):
        run(tmp_path / "run", bench, corners[TT], kit, switch_dut(tmp_path / "dut.sp"))
    assert "error: the transient ended at" in (tmp_path / "run" / "run.log").read_text()


def test_a_failed_measure_fails_the_figures_that_use_it(tmp_path, kit, corners):
    """A measure of a node the bench lacks."""
    bench, n = re.subn(r"nu_lc_tcm_out_max_in_low_v MAX v\(out_tcm\)",
                       "nu_lc_tcm_out_max_in_low_v MAX v(outx)", ENERGY.read_text())
    assert n == 1
    log = run(tmp_path / "run", bench, corners[TT], kit, switch_dut(tmp_path / "dut.sp"))
    for name in ("nu_lc_tcm_out_max_in_low_v", "nu_lc_tcm_swing_high_pct"):
        with pytest.raises(SpiceError, match=f"measure {name} failed"):
            spice.figures(log, [name])
    for name in ("nu_lc_tcm_swing_low_pct", "nu_lc_pccm4_swing_high_pct"):
        assert spice.figures(log, [name])[name] == pytest.approx(100, abs=0.1)


@pytest.mark.parametrize("bench", [ENERGY, STATIC], ids=["energy", "static"])
def test_a_cell_with_no_solution_stops_the_run(tmp_path, kit, corners, bench):
    """Two sources fight on VDDH inside the cell, and ngspice would carry on and print nothing."""
    dut = tmp_path / "dut.sp"
    dut.write_text(".subckt nu_lc_tcm IN OUT VDDH VDDL VSS\nV1 VDDH VSS 1\nV2 VDDH VSS 2\n"
                   "ROUT OUT VSS 1meg\n.ends\n"
                   ".subckt nu_lc_pccm4 IN OUT VDDH VDDL VSS\nROUT OUT VSS 1meg\n.ends\n")
    with pytest.raises(SpiceError, match="exited with 1"):
        run(tmp_path / "run", bench, corners[TT], kit, dut)
    assert "error:" in (tmp_path / "run" / "run.log").read_text()


@pytest.mark.parametrize("bench", [ENERGY, STATIC], ids=["energy", "static"])
def test_a_missing_cell_stops_the_run(tmp_path, kit, corners, bench):
    with pytest.raises(SpiceError, match="exited with 1"):
        run(tmp_path / "run", bench, corners[TT], kit, tmp_path / "none.spice")


def test_a_figure_the_static_bench_no_longer_prints_is_an_error(tmp_path, kit, corners):
    bench, n = re.subn(r'(?m)^echo "nu_lc_tcm_static_power_in_high_nw = .*\n', "",
                       STATIC.read_text())
    assert n == 1
    dut = tmp_path / "dut.sp"
    dut.write_text(RESISTORS.read_text() + "\n" + as_pccm4(RESISTORS.read_text(),
                                                             ("swlow", "swhigh")))
    log = run(tmp_path / "run", bench, corners[TT], kit, dut)
    assert cell_figures(log, "nu_lc_pccm4", STATIC_FIGURES)
    with pytest.raises(SpiceError, match="nu_lc_tcm_static_power_in_high_nw was not printed"):
        cell_figures(log, "nu_lc_tcm", STATIC_FIGURES)


# the extracted cells

def extracted():
    for netlist in NETLISTS:
        if not netlist.is_file():
            pytest.fail(f"{netlist} is missing: make layouts builds it")
    return NETLISTS


# Converters whose energy step misses the hand bound, each a row of signoff/pending
LOAD_STEP_MISSES = {"nu_lc_pccm4": "brief:test:pccm4_energy_load_step"}


@pytest.mark.parametrize("cell, line", [("nu_lc_tcm", "CL_TCM out_tcm 0 5f"),
                                        ("nu_lc_pccm4", "CL_PCCM4 out_pccm4 0 5f")])
def test_a_capacitor_on_out_adds_its_cv2_on_the_extracted_cells(tmp_path, kit, corners, cell,
                                                               line):
    """100 fF more on OUT must cost at least 100 fF * VDDH^2 = 144 fJ per cycle, all from
    VDDH. The slower OUT edge adds short-circuit current and coupling back into the core: on
    the TCM's first sizing (netlist sha256 04f866d88383) the step was 143 fJ, on the sized TCM
    (sha256 e5d21a3c28d9) 151 fJ, and adding 200 fF gave 1.04 times C VDDH^2. So the bound is
    C VDDH^2 less 2 % up to 10 % over it, which a factor of 2, VDDL in place of VDDH or a lost
    load still fail. The other converter's figures must not move."""
    corner = corners[TT]
    added = 100e-15
    bench = ENERGY.read_text()
    name, node = line.split()[:2]
    loaded, n = re.subn(rf"(?m)^{line}$", f"{name} {node} 0 {LOAD_F + added:g}", bench)
    assert n == 1
    other = next(c for c in CELLS if c != cell)
    base_log = run(tmp_path / "base", bench, corner, kit, extracted())
    more_log = run(tmp_path / "loaded", loaded, corner, kit, extracted())
    base = cell_figures(base_log, cell, ENERGY_FIGURES)
    more = cell_figures(more_log, cell, ENERGY_FIGURES)
    hand_fj = 1e15 * added * corner["vdd"]**2
    hand_fc = 1e15 * added * corner["vdd"]
    step_fj = more["energy_per_cycle_fj"] - base["energy_per_cycle_fj"]
    step_fc = more["q_vddh_fc"] - base["q_vddh_fc"]
    print(f"{cell}: {step_fj:.1f} fJ and {step_fc:.1f} fC for {hand_fj:.1f} fJ and "
          f"{hand_fc:.1f} fC from C VDDH^2 and C VDDH")
    within = (0.98 * hand_fj <= step_fj <= 1.10 * hand_fj
              and 0.98 * hand_fc <= step_fc <= 1.10 * hand_fc)
    if cell in LOAD_STEP_MISSES:
        # a listed miss must still miss, or its row goes
        assert not within
        assert LOAD_STEP_MISSES[cell] in pending_keys()
    else:
        assert within
    assert abs(more["q_vddl_fc"] - base["q_vddl_fc"]) < 0.01 * hand_fc
    unmoved = cell_figures(more_log, other, ENERGY_FIGURES)["energy_per_cycle_fj"]
    assert unmoved == pytest.approx(
        cell_figures(base_log, other, ENERGY_FIGURES)["energy_per_cycle_fj"], rel=0.005)


@pytest.mark.parametrize("cell", CELLS)
def test_static_power_agrees_with_a_transient_on_the_extracted_cells(tmp_path, kit, corners,
                                                                    cell):
    """The operating point against the power 100 us after an edge, in both states. The two
    states differ a hundredfold at tt, 25 C, 250 mV, so a swapped state fails too."""
    corner = corners[TT]
    op = cell_figures(run(tmp_path / "op", STATIC, corner, kit, extracted()), cell,
                      STATIC_FIGURES)
    case = STATIC_TRAN.read_text().replace(" nu_lc_tcm\n", f" {cell}\n")
    tran = spice.figures(run(tmp_path / "tran", case, corner, kit, extracted()),
                         STATIC_FIGURES)
    for name in STATIC_FIGURES:
        assert op[name] == pytest.approx(tran[name], rel=0.01), name


# Figures that move by more than 0.5 % against a tenth of the step, each a row of signoff/pending
STEP_MISSES = {("nu_lc_tcm", "q_vddl_fc"): "brief:test:energy_step_q_vddl",
               ("nu_lc_pccm4", "q_vddl_fc"): "brief:test:energy_step_q_vddl"}


def test_the_step_agrees_with_a_ten_times_shorter_one_on_the_extracted_cells(tmp_path, kit,
                                                                              corners):
    """At tt, 25 C, 250 mV every figure with the deck's step lies within 0.5 % of its value
    with a tenth of that step."""
    bench = ENERGY.read_text()
    short, n = re.subn(r"(?m)^(\.param .*\btmax=)(\S+)", r"\g<1>{\2/10}", bench)
    assert n == 1
    deck_log = run(tmp_path / "deck", bench, corners[TT], kit, extracted())
    fine_log = run(tmp_path / "fine", short, corners[TT], kit, extracted())
    steps = [spice.figures(log, ["tran_max_step_s"])["tran_max_step_s"]
             for log in (deck_log, fine_log)]
    assert steps[1] == pytest.approx(steps[0] / 10)
    pending = pending_keys()
    for cell in CELLS:
        deck = cell_figures(deck_log, cell, ENERGY_FIGURES)
        fine = cell_figures(fine_log, cell, ENERGY_FIGURES)
        for name in ENERGY_FIGURES:
            if (cell, name) in STEP_MISSES:
                # a listed miss must still miss, or its row goes
                assert deck[name] != pytest.approx(fine[name], rel=0.005), (cell, name)
                assert STEP_MISSES[cell, name] in pending
            else:
                assert deck[name] == pytest.approx(fine[name], rel=0.005), (cell, name)
