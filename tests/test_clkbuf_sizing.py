"""benches/clkbuf_sizing.py: sizes, the chain copies of the sign-off deck, and the reading and
choosing of a sweep, without ngspice."""

import math
import re
import sys
from pathlib import Path

import pytest

from nushift.circuit import read_subckt

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import clkbuf_sizing as script  # noqa: E402
from sizing import SizingError  # noqa: E402

from nushift.spice import SpiceError  # noqa: E402

BENCH_TEXT = script.BENCH.read_text()


# sizes

@pytest.mark.parametrize("width, fingers, finger", [(5.92, 2, 2.96), (14.5, 5, 2.9), (3.0, 1, 3.0),
                                                     (1.975, 1, 1.975), (12.425, 5, 2.485)])
def test_a_width_folds_into_as_few_fingers_as_the_limit_allows(width, fingers, finger):
    assert script.fold(width) == (fingers, pytest.approx(finger))


@pytest.mark.parametrize("width, said", [(2.003, "off the 5 nm grid"), (6.01, "off the 5 nm grid"),
                                         (0.25, "under 0.3 um"), (0.0, "width 0")])
def test_a_width_off_the_grid_or_under_a_finger_is_refused(width, said):
    with pytest.raises(SizingError, match=said):
        script.fold(width)


def test_foldable_widths_fold():
    for width in (1.9733, 13.32, 5.92 * 2.45, 0.7399):
        script.fold(script.foldable(width))
    assert script.foldable(13.32) == pytest.approx(13.325)


def devices(text, tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(text)
    return {d["name"]: d for d in read_subckt(path)[2]}


def test_two_stages_wire_in_to_a_to_out(tmp_path):
    found = devices(script.schematic(script.CHOSEN, fingered=False), tmp_path)
    assert set(found) == {"XMN1", "XMP1", "XMN2", "XMP2"}
    assert (found["XMN1"]["d"], found["XMN1"]["g"], found["XMN1"]["s"]) == ("a", "IN", "VSS")
    assert (found["XMP2"]["d"], found["XMP2"]["g"], found["XMP2"]["s"]) == ("OUT", "a", "VDDH")
    assert found["XMP2"]["w_nm"] == round(script.CHOSEN[1][1] * 1000)


def test_drawn_in_fingers_each_device_is_its_fingers():
    text = script.schematic([(1.975, 4.94), (5.92, 14.5)])
    assert re.search(r"(?m)^XMP2 OUT a VDDH VDDH sg13_lv_pmos w=2\.900u l=0\.13u ng=1 m=5$", text)
    assert re.search(r"(?m)^XMN1 a IN VSS VSS sg13_lv_nmos w=1\.975u l=0\.13u ng=1 m=1$", text)


def test_four_stages_run_through_a_b_c():
    text = script.schematic(script.four_stage(2, 2.5, 2.3))
    gates = re.findall(r"(?m)^XMN\d (\w+) (\w+) ", text)
    assert gates == [("a", "IN"), ("b", "a"), ("c", "b"), ("OUT", "c")]
    with pytest.raises(SizingError, match="even number"):
        script.nodes(3)


def test_the_fault_halves_the_output_pmos_in_as_many_fingers():
    fault = script.halved(script.CHOSEN)
    assert fault[:-1] == script.CHOSEN[:-1]
    assert fault[-1] == (script.CHOSEN[-1][0], pytest.approx(script.CHOSEN[-1][1] / 2))
    text, intent = script.sized(script.SCHEMATIC.read_text(), script.INTENT.read_text(), fault,
                                {"XMP2": script.fold(script.CHOSEN[-1][1])[0]})
    assert re.search(rf"(?m)^XMP2 .* w={script.width_text(fault[-1][1])}u ", text)
    assert re.search(rf"(?m)^XMP2 = {script.fold(script.CHOSEN[-1][1])[0]}$", intent)
    with pytest.raises(SizingError, match="off the 5 nm grid"):
        script.halved([(1.0, 2.0), (5.92, 5.81)])


def test_sized_rewrites_widths_comments_and_finger_counts():
    text, intent = script.sized(script.SCHEMATIC.read_text(), script.INTENT.read_text(),
                                [(2.0, 3.6), (6.0, 11.4)])
    assert re.search(r"(?m)^XMP2 .* w=11\.40u ", text)
    assert "XMP2 4 x 2.85 um" in text
    assert re.search(r"(?m)^XMP2 = 4$", intent)
    with pytest.raises(SizingError, match="XMN3: 0 device lines"):
        script.sized(script.SCHEMATIC.read_text(), script.INTENT.read_text(),
                     script.four_stage(2, 2.5, 2.3))


# decks

def test_a_chain_copy_holds_each_sizing_and_the_sign_off_measures():
    deck = script.chain_deck(BENCH_TEXT, ["s0", "s1"], load="20f")
    for tag in ("s0", "s1"):
        assert f"XN1_{tag} clk {tag}_n1 vddh vddl 0 nu_clkbuf_x8_{tag}" in deck
        assert f"CN4_{tag} {tag}_n4 0 20f" in deck
        assert f".meas tran nu_clkbuf_x8_{tag}_tpd_rise_s TRIG v({tag}_n2)" in deck
    kept = [line for line in deck.splitlines() if not line.startswith("*")][1:]
    assert not [line for line in kept if "sg13g2_buf" in line or "anchor" in line]
    assert deck.index(".meas tran clk_high_s") < deck.index("_dcd_chain4_ps")
    assert ".param tmax=1p" in deck and "rusage time" in deck


def test_a_deck_without_its_chain_is_refused():
    bench = re.sub(r"(?m)^XN3 .*$", "", BENCH_TEXT)
    with pytest.raises(SizingError, match="7 chain lines"):
        script.chain_deck(bench, ["s0"])


def test_every_load_moves_with_the_load_range():
    text = script.loaded(BENCH_TEXT, "500f")
    assert "100f" not in text and text.count("500f") == 14
    with pytest.raises(SizingError, match="loads of 100f"):
        script.loaded(BENCH_TEXT.replace("CA_N an_out 0 100f", "CA_N an_out 0 50f"), "20f")


def test_the_period_is_set_in_one_place():
    assert script.period_of(BENCH_TEXT) == "2n"
    text = script.with_period(BENCH_TEXT, "4n")
    assert script.period_of(text) == "4n"
    assert text.replace(".param period=4n ", ".param period=2n ") == BENCH_TEXT
    deck = script.chain_deck(script.with_period(BENCH_TEXT, script.SLOW_PERIOD), ["s0"])
    assert ".param period=4n tr=50p" in deck


@pytest.mark.parametrize("period", ["4", "4ns", "4e-9", "n"])
def test_a_period_not_in_ns_is_refused(period):
    with pytest.raises(SizingError, match="not a number of ns"):
        script.with_period(BENCH_TEXT, period)


def test_a_deck_without_one_period_line_is_refused():
    line = next(line for line in BENCH_TEXT.splitlines() if line.startswith(".param period="))
    for bench, count in ((BENCH_TEXT.replace(line, "* no period"), 0),
                         (BENCH_TEXT.replace(line, line + "\n" + line), 2)):
        with pytest.raises(SizingError, match=f"{count} '.param period=' lines"):
            script.with_period(bench, "4n")
        with pytest.raises(SizingError, match=f"{count} '.param period=' lines"):
            script.period_of(bench)


# reading and choosing

def chain_log(values):
    """A log as a chain copy prints it, for tags s0 and s1."""
    lines = []
    for tag, (delay, slew) in values.items():
        for name in script.EDGES:
            value = {"delay_mismatch_pct": delay, "slew_mismatch_pct": slew}.get(name, 1e-10)
            lines.append(f"nu_clkbuf_x8_{tag}_{name}=  {value:e}")
    return "\n".join(lines) + "\n"


def test_a_chain_log_reads_per_sizing():
    found = script.read_chain(chain_log({"s0": (1.5, 3.0), "s1": (0.5, 8.0)}), ["s0", "s1"])
    assert found["s0"]["delay_mismatch_pct"] == 1.5
    assert found["s1"]["slew_mismatch_pct"] == 8.0


def test_a_garbled_or_missing_figure_fails_the_log():
    log = chain_log({"s0": (1.5, 3.0)})
    garbled = re.sub(r"(?m)^(nu_clkbuf_x8_s0_slew_mismatch_pct=\s*)\S+", r"\g<1>3.0.1", log)
    with pytest.raises(SpiceError, match="is not a number"):
        script.read_chain(garbled, ["s0"])
    missing = re.sub(r"(?m)^nu_clkbuf_x8_s0_dcd_chain4_ps=.*$", "", log)
    with pytest.raises(SpiceError, match="was not printed"):
        script.read_chain(missing, ["s0"])
    with pytest.raises(SpiceError, match="failed"):
        failed = log + "\n.meas tran nu_clkbuf_x8_s0_tpd_rise_s TRIG ... failed!\n"
        script.read_chain(failed, ["s0"])


@pytest.mark.parametrize("name", ["tpd_rise_s", "tpd_fall_s", "chain4_high_s"])
def test_a_chain_slower_than_the_half_period_is_refused(name):
    """A measure that took the first cycle's edge reads negative; 1 fs still passes."""
    log = chain_log({"s0": (1.5, 3.0)})
    for value, passes in ((1e-15, True), (0.0, False), (-1.6e-9, False)):
        changed, n = re.subn(rf"(?m)^(nu_clkbuf_x8_s0_{name}=\s*)\S+", rf"\g<1>{value:e}", log)
        assert n == 1
        if passes:
            assert script.read_chain(changed, ["s0"])["s0"][name] == value
        else:
            with pytest.raises(SizingError, match=f"nu_clkbuf_x8_s0_{name} is .* first cycle"):
                script.read_chain(changed, ["s0"])


@pytest.mark.parametrize("order", [["tt", "cold", "hot"], ["hot", "cold", "tt"]])
def test_the_worst_corner_is_the_greatest_in_either_order(order):
    values = {"tt": 1.0, "cold": 3.0, "hot": 2.0}
    assert script.worst({c: values[c] for c in order}) == ("cold", 3.0)


def test_a_tie_goes_to_the_first_and_a_corner_without_a_figure_fails():
    assert script.worst({"hot": 2.0, "tt": 2.0}) == ("hot", 2.0)
    for bad in (None, math.nan, "2.0"):
        with pytest.raises(SizingError, match="has no figure"):
            script.worst({"tt": 1.0, "hot": bad})
    with pytest.raises(SizingError, match="no corner"):
        script.worst({})


def figures(delay, slew):
    return {"delay_mismatch_pct": delay, "slew_mismatch_pct": slew}


def test_the_score_takes_the_greater_mismatch_at_the_worst_corner():
    by_corner = {"tt": figures(0.5, 3.0), "cold": figures(4.0, 1.0), "hot": figures(1.0, 2.0)}
    assert script.score(by_corner, ["tt", "cold", "hot"]) == ("cold", 4.0)
    assert script.score(by_corner, ["tt", "hot"]) == ("tt", 3.0)
    with pytest.raises(SizingError, match="no figures at sf"):
        script.score(by_corner, ["tt", "sf"])


@pytest.mark.parametrize("names", [["a", "b"], ["b", "a"]])
def test_the_least_worst_sizing_is_chosen_in_either_order(names):
    results = {"a": {"tt": figures(0.5, 3.5), "cold": figures(1.0, 1.0)},
               "b": {"tt": figures(2.0, 2.0), "cold": figures(2.5, 0.5)}}
    assert script.choose({n: results[n] for n in names}, ["tt", "cold"]) == "b"
    with pytest.raises(SizingError, match="no sizing"):
        script.choose({}, ["tt"])


def test_the_committed_choice_is_one_of_the_sweep():
    assert script.CHOSEN == script.SIZINGS[script.CHOSEN_NAME]
    assert len(script.SIZINGS) == len({repr(s) for s in script.SIZINGS.values()})
    for stages in script.SIZINGS.values():
        assert stages[-1][0] == pytest.approx(script.KIT_OUTPUT_NMOS_UM)
        for widths in stages:
            for width in widths:
                script.fold(width)


# the period check

def test_every_figure_is_named_as_the_deck_prints_it():
    result = {"nu_clkbuf_x8": {"tpd_rise_s": 1.0},
              "anchor_sg13g2_buf_8": {"energy_per_transition_fj": 2.0},
              "ratios": {"delay_mismatch_over_kit": 0.5}, "run": {"analysis_s": 12.0}}
    assert script.flat(result) == {"nu_clkbuf_x8_tpd_rise_s": 1.0,
                                   "anchor_sg13g2_buf_8_energy_per_transition_fj": 2.0,
                                   "nu_clkbuf_x8_delay_mismatch_over_kit": 0.5}


def test_times_and_percentages_are_held_but_not_what_scales_with_the_period():
    assert script.tolerance("nu_clkbuf_x8_tpd_rise_s") == pytest.approx(0.05e-12)
    assert script.tolerance("nu_clkbuf_x8_dcd_chain4_ps") == 0.05
    assert script.tolerance("anchor_nu_clkbuf_x8_slew_mismatch_pct") == 0.05
    for name in ("nu_clkbuf_x8_dcd_chain4_pct", "nu_clkbuf_x8_chain4_high_s",
                 "anchor_nu_clkbuf_x8_energy_per_transition_fj", "nu_clkbuf_x8_input_cap_ff",
                 "nu_clkbuf_x8_slew_mismatch_over_kit"):
        assert script.tolerance(name) is None


@pytest.mark.parametrize("corners", [["tt", "cold", "hot"], ["hot", "cold", "tt"]])
def test_the_largest_move_is_found_in_either_order(corners):
    reference = {"tt": 100e-12, "cold": 170e-12, "hot": 180e-12}
    other = {"tt": 100.01e-12, "cold": 169.97e-12, "hot": 180.02e-12}
    name = "nu_clkbuf_x8_tpd_fall_s"
    rows = script.largest_moves({c: {name: reference[c]} for c in corners},
                                {c: {name: other[c]} for c in corners})
    assert rows[0]["corner"] == "cold"
    assert rows[0]["move"] == pytest.approx(-0.03e-12)
    assert not rows[0]["over"]


def test_a_tie_goes_to_the_first_corner():
    name = "nu_clkbuf_x8_delay_mismatch_pct"
    rows = script.largest_moves({"hot": {name: 1.0}, "tt": {name: 2.0}},
                                {"hot": {name: 1.5}, "tt": {name: 1.5}})
    assert rows[0]["corner"] == "hot"


@pytest.mark.parametrize("name, reference, move, over", [
    ("nu_clkbuf_x8_tpd_rise_s", 111e-12, 0.049e-12, False),
    ("nu_clkbuf_x8_tpd_rise_s", 111e-12, 0.051e-12, True),
    ("nu_clkbuf_x8_tpd_rise_s", 111e-12, -0.051e-12, True),
    ("nu_clkbuf_x8_dcd_chain4_ps", 4.0, 0.049, False),
    ("nu_clkbuf_x8_dcd_chain4_ps", 4.0, -0.051, True),
    ("nu_clkbuf_x8_slew_mismatch_pct", 3.25, 0.049, False),
    ("nu_clkbuf_x8_slew_mismatch_pct", 3.25, 0.051, True),
    ("nu_clkbuf_x8_dcd_chain4_pct", 0.1, 0.1, False)])
def test_a_move_just_past_its_tolerance_is_over(name, reference, move, over):
    rows = script.largest_moves({"tt": {name: reference}}, {"tt": {name: reference + move}})
    assert rows[0]["over"] is over


def test_a_corner_or_figure_that_one_run_lacks_fails():
    a = {"tt": {"x_s": 1.0, "y_s": 2.0}, "hot": {"x_s": 1.0, "y_s": 2.0}}
    with pytest.raises(SizingError, match="corners"):
        script.largest_moves(a, {"tt": a["tt"]})
    with pytest.raises(SizingError, match="hot: the two runs print different figures"):
        script.largest_moves(a, {"tt": a["tt"], "hot": {"x_s": 1.0}})
    with pytest.raises(SizingError, match="no corner"):
        script.largest_moves({}, {})
    with pytest.raises(SizingError, match="hot: y_s is not a number"):
        script.largest_moves(a, {"tt": a["tt"], "hot": {"x_s": 1.0, "y_s": math.nan}})


def test_as_built_needs_a_finished_build(tmp_path, monkeypatch):
    monkeypatch.setattr(script, "TOP", tmp_path)
    with pytest.raises(SizingError, match="no finished build"):
        script.as_built("chosen", script.CHOSEN)
    netlist = tmp_path / "build" / "chosen" / "build" / "extracted" / "nu_clkbuf_x8.spice"
    netlist.parent.mkdir(parents=True)
    netlist.write_text("* netlist\n")
    with pytest.raises(SizingError, match="no finished build"):
        script.as_built("chosen", script.CHOSEN)
    (tmp_path / "build" / "chosen" / "inputs.sha256").write_text("0" * 64 + "\n")
    assert script.as_built("chosen", script.CHOSEN) == (netlist, False)


def test_as_built_goes_only_with_extracted(capsys):
    assert script.main(["--as-built"]) == 1
    assert "--as-built goes with --extracted" in capsys.readouterr().err
