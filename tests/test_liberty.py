"""Liberty and Verilog views: the writer's own checks, the slew axis, the Verilog's table entry,
and second simulations of delays, slews and min_pulse_width."""

import copy
import json
import re
from pathlib import Path

import pytest

from nushift import confirm
from nushift import kit as kitmod
from nushift import liberty, spice
from nushift.confirm import ConfirmError
from nushift.liberty import LibertyError
from nushift.spice import SpiceError
from conftest import pending_keys

ROOT = Path(__file__).resolve().parents[1]
CHAR = ROOT / "build" / "char" / "nu_lc_tcm.json"
NETLIST = ROOT / "build" / "extracted" / "nu_lc_tcm.spice"
CORNER = "tt_025C_1v20_vddl0v25"
LIB = ROOT / "build" / "lib" / f"nushift_{CORNER}.lib"
VERILOG = ROOT / "build" / "verilog" / "nu_lc_tcm.v"
EDGES = ROOT / "benches" / "edges.sp"
LIMITS = ROOT / "signoff" / "nushift.limits.toml"
CASES = ROOT / "tests" / "cases" / "liberty"


@pytest.fixture(scope="module")
def characterised():
    return json.loads(CHAR.read_text())


@pytest.fixture(scope="module")
def cell_text():
    return confirm.cell_text(LIB.read_text(), "nu_lc_tcm")


# the writer

def small_table(values=((1.0, 2.0), (3.0, 4.0))):
    return liberty.Table([0.1, 1.0], [0.001, 0.01], [list(row) for row in values])


def test_a_table_that_is_not_increasing_or_not_finite_fails():
    with pytest.raises(LibertyError, match="increasing"):
        liberty.Table([1.0, 0.1], [0.001, 0.01], [[1, 2], [3, 4]]).check("t")
    with pytest.raises(LibertyError, match="finite"):
        small_table(((1.0, float("nan")), (3.0, 4.0))).check("t")
    with pytest.raises(LibertyError, match="2 by 2"):
        liberty.Table([0.1, 1.0], [0.001, 0.01], [[1.0, 2.0]]).check("t")


def test_a_characterisation_lacking_a_table_fails(characterised):
    broken = copy.deepcopy(characterised)
    del broken["corners"][CORNER]["slew_fall_s"]
    with pytest.raises(LibertyError, match="slew_fall_s"):
        liberty.converter(broken, CORNER)


def test_written_tables_read_back_as_characterised(characterised, cell_text):
    data = characterised["corners"][CORNER]
    for kind, key, scale in (("cell_rise", "delay_rise_s", 1e-9),
                             ("fall_transition", "slew_fall_s", 1e-9),
                             ("rise_power", "energy_rise_j", 1e-12)):
        table = confirm.table(cell_text, kind)
        assert table.slews == pytest.approx([s * 1e9 for s in data["slews_s"]], rel=1e-5)
        assert table.loads == pytest.approx([c * 1e12 for c in data["loads_f"]], rel=1e-5)
        for row, expected in zip(table.values, data[key]):
            assert row == pytest.approx([v / scale for v in expected], rel=1e-5)


def test_level_shifter_pins_and_supplies(cell_text):
    assert "is_level_shifter : true;" in cell_text
    assert "level_shifter_type : LH;" in cell_text
    pins = dict(re.findall(r"pin \((\w+)\) \{\s*direction : \w+;\s*(?:function : \S+;\s*)?"
                           r"related_power_pin : (\w+);", cell_text))
    assert pins == {"IN": "VDDL", "OUT": "VDDH"}


# the slew axis

@pytest.mark.parametrize("corner", list(spice.corners(LIMITS)))
def test_built_liberty_has_neighbouring_slews_at_most_2_apart(corner):
    text = (ROOT / "build" / "lib" / f"nushift_{corner}.lib").read_text()
    assert confirm.slew_axis_misses(text) == []


def test_slews_exactly_2_apart_pass():
    assert confirm.slew_axis_misses((CASES / "slew_ratio_2.lib").read_text()) == []


def test_slews_just_over_2_apart_fail():
    misses = confirm.slew_axis_misses((CASES / "slew_ratio_over_2.lib").read_text())
    assert len(misses) == 1 and misses[0].startswith("nu_lc_tcm cell_fall: input slews 1.2 and")


def test_the_old_axis_fails_in_every_table():
    misses = confirm.slew_axis_misses((CASES / "old_axis_ss_125C_1v08_vddl0v50.lib").read_text())
    assert len(misses) == 6 * 4


@pytest.mark.parametrize("case, message", [("no_slew_index.lib", "cell_fall has no index_1"),
                                           ("garbled_slew_index.lib", "not a list of numbers")])
def test_a_missing_or_garbled_slew_index_fails(case, message):
    with pytest.raises(ConfirmError, match=message):
        confirm.slew_axis_misses((CASES / case).read_text())


def test_a_slew_index_that_falls_or_a_liberty_without_cells_fails():
    text = (CASES / "slew_ratio_2.lib").read_text()
    with pytest.raises(ConfirmError, match="increasing"):
        confirm.slew_axis_misses(text.replace('"0.6, 1.2, 2.4"', '"0.6, 1.2, 1.2"', 1))
    with pytest.raises(ConfirmError, match="no cell"):
        confirm.slew_axis_misses("library (x) { }")


# the Verilog's delays

def test_verilog_delays_are_the_typical_tables_near_a_tenth_edge_and_middle_load(
        characterised, cell_text):
    m = re.search(r"\(IN => OUT\) = \(([\d.e+-]+), ([\d.e+-]+)\);", VERILOG.read_text())
    assert m, "no specify delay IN => OUT"
    i, j = 3, 2
    assert liberty.SPECIFY_CORNER == CORNER and liberty.SPECIFY_POINT == (i, j)
    rise = confirm.table(cell_text, "cell_rise")
    fall = confirm.table(cell_text, "cell_fall")
    assert float(m.group(1)) == pytest.approx(rise.values[i][j], rel=1e-5)
    assert float(m.group(2)) == pytest.approx(fall.values[i][j], rel=1e-5)
    edge_ns = characterised["corners"][CORNER]["edge_s"] * 1e9
    assert rise.slews[i] == pytest.approx(0.0949 * edge_ns, rel=1e-3)
    assert rise.loads[j] == pytest.approx(0.010)


def test_verilog_without_a_delay_fails(characterised):
    cell = liberty.converter(characterised, CORNER)
    with pytest.raises(LibertyError, match="fall"):
        liberty.verilog(cell, ["t"], {"rise": 1.0})


# reading Liberty back

def test_interpolation_between_points_and_outside_the_table():
    table = confirm.Table([1.0, 3.0], [10.0, 20.0], [[1.0, 2.0], [3.0, 6.0]])
    assert table.at(2.0, 15.0) == pytest.approx((1.5 + 4.5) / 2)
    assert table.at(3.0, 20.0) == pytest.approx(6.0)
    with pytest.raises(ConfirmError, match="outside"):
        table.at(0.5, 15.0)
    with pytest.raises(ConfirmError, match="outside"):
        table.at(2.0, 25.0)


def test_garbled_tables_and_attributes_fail(cell_text):
    with pytest.raises(ConfirmError, match="values for"):
        confirm.table(cell_text.replace('index_2 ("', 'index_2 ("0.0005, ', 1), "cell_rise")
    with pytest.raises(ConfirmError, match="0 tables"):
        confirm.table(cell_text, "cell_rize")
    with pytest.raises(ConfirmError, match="not a number"):
        confirm.attribute(re.sub(r"min_pulse_width_high : [^;]+;",
                                 "min_pulse_width_high : fast;", cell_text),
                          "min_pulse_width_high")
    with pytest.raises(ConfirmError, match="no cell"):
        confirm.cell_text("library (x) { }", "nu_lc_tcm")


# second simulation of a delay: the edge bench's own deck and driver

def test_characterised_delays_agree_with_the_edge_bench(cell_text, tmp_path):
    """benches/edges.sp, with its PULSE edge set to the table's fastest slew, drives 10 fF and
    measures on its second cycle; the tables' entries there agree within 2 %."""
    corner = spice.corners(ROOT / "signoff" / "nushift.limits.toml")[CORNER]
    kit = kitmod.load()
    rise = confirm.table(cell_text, "cell_rise")
    fall = confirm.table(cell_text, "cell_fall")
    slew_ns, load_pf = rise.slews[0], 0.010
    bench, n = re.subn(r"(?m)^\.param tr=10n ", f".param tr={slew_ns / 0.8:.6g}n ",
                       EDGES.read_text())
    assert n == 1 and re.search(r"(?m)^CL_TCM out_tcm 0 10f$", bench)
    netlists = [ROOT / "build" / "extracted" / f"{cell}.spice" for cell in ("nu_lc_tcm",
                                                                             "nu_lc_pccm4")]
    deck = spice.deck(bench, corner, kit, netlists)
    found = spice.figures(spice.run(tmp_path / "edges", deck, kit),
                          ["nu_lc_tcm_tpd_rise_s", "nu_lc_tcm_tpd_fall_s"])
    assert rise.at(slew_ns, load_pf) == pytest.approx(found["nu_lc_tcm_tpd_rise_s"] * 1e9,
                                                      rel=0.02)
    assert fall.at(slew_ns, load_pf) == pytest.approx(found["nu_lc_tcm_tpd_fall_s"] * 1e9,
                                                      rel=0.02)


# second simulation between grid points: benches/table_point.sp

POINT_CORNER = "ss_125C_1v08_vddl0v50"
POINT_SLEW_NS, POINT_LOAD_PF = 35.0, 0.035
OLD_AXIS = CASES / "old_axis_ss_125C_1v08_vddl0v50.lib"


@pytest.fixture(scope="module")
def point_cell_text():
    lib = ROOT / "build" / "lib" / f"nushift_{POINT_CORNER}.lib"
    return confirm.cell_text(lib.read_text(), "nu_lc_tcm")


@pytest.fixture(scope="module")
def off_grid(point_cell_text, tmp_path_factory):
    """The bench at 35 ns and 35 fF; its run length follows the built Liberty's delays."""
    delay = confirm.slower_delay_ns(point_cell_text, POINT_SLEW_NS, POINT_LOAD_PF)
    return confirm.simulate_point(POINT_CORNER, NETLIST, tmp_path_factory.mktemp("point") / "run",
                                  POINT_SLEW_NS, POINT_LOAD_PF, delay, ROOT)


def test_tables_between_grid_points_agree_with_a_second_simulation(point_cell_text, off_grid):
    errors = confirm.point_errors(point_cell_text, off_grid, POINT_SLEW_NS, POINT_LOAD_PF)
    assert set(errors) == {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}
    assert confirm.point_misses(errors) == []


def test_the_old_axis_misses_the_same_simulation(off_grid):
    """Two slews a decade read the fall delay about 6 % under the simulation here."""
    body = confirm.cell_text(OLD_AXIS.read_text(), "nu_lc_tcm")
    errors = confirm.point_errors(body, off_grid, POINT_SLEW_NS, POINT_LOAD_PF)
    misses = confirm.point_misses(errors)
    assert any(line.startswith("cell_fall:") for line in misses)
    assert errors["cell_fall"][2] < -2.0


@pytest.mark.parametrize("percent, missed", [(2.01, True), (1.99, False), (-2.01, True),
                                             (-1.99, False)])
def test_a_point_just_either_side_of_2_percent(percent, missed):
    errors = {"cell_rise": (1.0 + percent / 100, 1.0, percent), "cell_fall": (1.0, 1.0, 0.0)}
    misses = confirm.point_misses(errors)
    assert (misses != []) is missed and all(line.startswith("cell_rise:") for line in misses)


@pytest.mark.parametrize("slower", ["cell_rise", "cell_fall"])
def test_the_run_length_follows_the_slower_edge_in_either_order(slower):
    text = (CASES / "slew_ratio_2.lib").read_text()
    head, _, tail = text.partition(f"{slower} (table_3x2) {{")
    tail = tail.replace('values ( "1, 2", "3, 4", "5, 6" );',
                        'values ( "10, 20", "30, 40", "50, 60" );', 1)
    body = confirm.cell_text(head + f"{slower} (table_3x2) {{" + tail, "nu_lc_tcm")
    assert confirm.slower_delay_ns(body, 0.6, 0.001) == pytest.approx(10.0)


def test_a_point_without_a_simulated_figure_fails(point_cell_text):
    with pytest.raises(ConfirmError, match="cell_fall"):
        confirm.point_errors(point_cell_text, {"cell_rise": 14.0, "rise_transition": 0.5,
                                               "fall_transition": 0.4}, 35.0, 0.035)


def test_the_point_bench_needs_its_param_line_and_a_half_period_past_the_edge():
    bench = (ROOT / confirm.POINT_BENCH).read_text()
    with pytest.raises(ConfirmError, match="0 '.param tr='"):
        confirm.point_bench(bench.replace(".param tr=", ".param edge="), 35e-9, 35e-15, 1e-6,
                            1e-10)
    with pytest.raises(ConfirmError, match="no longer than the edge"):
        confirm.point_bench(bench, 35e-9, 35e-15, 40e-9, 1e-10)


@pytest.mark.parametrize("name", ["out_before_rise", "out_before_fall", "out_end"])
@pytest.mark.parametrize("off, settled", [(0.019, True), (0.021, False)])
def test_out_just_either_side_of_2_percent_from_its_rail(name, off, settled):
    vdd = 1.2
    found = {"out_before_rise": 0.0, "out_before_fall": vdd, "out_end": 0.0}
    found[name] += off * vdd * (-1 if name == "out_before_fall" else 1)
    if settled:
        confirm.check_settled(found, vdd)
    else:
        with pytest.raises(ConfirmError, match="too short"):
            confirm.check_settled(found, vdd)


def test_a_point_run_too_short_for_out_to_follow_fails(tmp_path):
    """A half period of one input edge and 0.2 ns at a 0.6 ns slew: no rising delay to measure."""
    with pytest.raises(SpiceError, match="delay_rise_s failed"):
        confirm.simulate_point(POINT_CORNER, NETLIST, tmp_path / "run", 0.6, POINT_LOAD_PF,
                               0.01, ROOT)


def test_a_point_at_an_unknown_corner_fails(tmp_path):
    with pytest.raises(ConfirmError, match="no corner ss_125C_1v08_vddl0v45"):
        confirm.simulate_point("ss_125C_1v08_vddl0v45", NETLIST, tmp_path / "run",
                               POINT_SLEW_NS, POINT_LOAD_PF, 15.0, ROOT)


def test_a_point_bench_whose_input_slew_is_not_the_one_asked_for_fails(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "signoff").mkdir()
    bench = (ROOT / confirm.POINT_BENCH).read_text()
    assert "{tr} {tr}" in bench
    (tmp_path / confirm.POINT_BENCH).write_text(bench.replace("{tr} {tr}", "{1.01*tr} {tr}"))
    (tmp_path / confirm.LIMITS).write_text(LIMITS.read_text())
    with pytest.raises(ConfirmError, match="input slew"):
        confirm.simulate_point(POINT_CORNER, NETLIST, tmp_path / "run", POINT_SLEW_NS,
                               POINT_LOAD_PF, 15.0, tmp_path)


# second simulation of min_pulse_width (nushift architecture, section 6)

def lib_with(tmp_path, cell_text_changes):
    text = LIB.read_text()
    for old, new in cell_text_changes:
        assert old in text
        text = text.replace(old, new)
    path = tmp_path / LIB.name
    path.write_text(text)
    return path


def pulse_values(cell_text):
    return (confirm.attribute(cell_text, "min_pulse_width_high"),
            confirm.attribute(cell_text, "min_pulse_width_low"))


def test_min_pulse_widths_hold_at_1p1_and_fail_at_0p9(tmp_path):
    misses = confirm.confirm_min_pulse(LIB, "nu_lc_tcm", CORNER, NETLIST, tmp_path / "run",
                                       ROOT)
    assert misses == []


def test_swapped_min_pulse_widths_are_caught(cell_text, tmp_path):
    high, low = pulse_values(cell_text)
    assert abs(high - low) > 0.25 * min(high, low), "too close to tell a swap at this corner"
    path = lib_with(tmp_path, [
        (f"min_pulse_width_high : {liberty._num(high)};", "min_pulse_width_high : SWAP;"),
        (f"min_pulse_width_low : {liberty._num(low)};",
         f"min_pulse_width_low : {liberty._num(high)};"),
        ("min_pulse_width_high : SWAP;", f"min_pulse_width_high : {liberty._num(low)};")])
    misses = confirm.confirm_min_pulse(path, "nu_lc_tcm", CORNER, NETLIST, tmp_path / "run",
                                       ROOT)
    assert misses


@pytest.mark.parametrize("which", ["high", "low"])
def test_a_halved_min_pulse_width_is_caught(cell_text, tmp_path, which):
    value = dict(zip(("high", "low"), pulse_values(cell_text)))[which]
    path = lib_with(tmp_path, [(f"min_pulse_width_{which} : {liberty._num(value)};",
                                f"min_pulse_width_{which} : {liberty._num(value / 2)};")])
    misses = confirm.confirm_min_pulse(path, "nu_lc_tcm", CORNER, NETLIST, tmp_path / "run",
                                       ROOT)
    assert len(misses) == 1 and misses[0].startswith(which)


def test_pin_capacitance_is_the_larger_edge_in_either_order(characterised):
    for rise, fall in ((0.020, 0.019), (0.019, 0.020)):
        cell = liberty.converter(characterised, CORNER)
        cell.input_cap_rise_pf, cell.input_cap_fall_pf = rise, fall
        corner = liberty.Corner(CORNER, "tt", 25, 1.2, 0.25, cells=[cell])
        text = liberty.write(corner, ["t"])
        assert "      capacitance : 0.02;" in text
        assert f"rise_capacitance : {rise:g};" in text and f"fall_capacitance : {fall:g};" in text


# The point where signoff's arcs check reads OUT's fall slew as 13.7 ns: its deck steps up to
# 10.2 us there, while a 10 ns step in the same deck gives 2.52 ns. Our own bench stands in
# for that item (signoff/pending, nushift:arcs:...slew/IN-OUT/fall).
ARCS_CORNER = "ss_m40C_1v08_vddl0v25"
ARCS_SLEW_INDEX, ARCS_LOAD_INDEX = 3, 1


def test_the_point_signoff_cannot_resolve_agrees_with_a_second_simulation(tmp_path):
    lib = ROOT / "build" / "lib" / f"nushift_{ARCS_CORNER}.lib"
    body = confirm.cell_text(lib.read_text(), "nu_lc_tcm")
    table = confirm.table(body, "fall_transition")
    slew_ns, load_pf = table.slews[ARCS_SLEW_INDEX], table.loads[ARCS_LOAD_INDEX]
    assert 7000 < slew_ns < 7200 and load_pf == pytest.approx(0.003)
    errors = confirm.confirm_point(body, ARCS_CORNER, NETLIST, tmp_path / "run", slew_ns, load_pf,
                                   ROOT)
    assert confirm.point_misses(errors) == []
    assert "nushift:arcs:nu_lc_tcm/ss_m40C_1v08_vddl0v25/slew/IN-OUT/fall" in pending_keys()
