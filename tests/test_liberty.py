"""Liberty and Verilog views: the writer's own checks, the slew axis, the Verilog's table entry,
the VDDH buffer and its repeated corners, and second simulations of delays, slews, input
capacitance and min_pulse_width."""

import copy
import json
import re
import shutil
from pathlib import Path

import pytest

from nushift import confirm
from nushift import kit as kitmod
from nushift import liberty, spice
from nushift.confirm import ConfirmError
from nushift.liberty import LibertyError
from nushift.spice import SpiceError
from conftest import CHARACTERISED, pending_keys

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "extracted" / "nu_lc_tcm.spice"
CORNER = "tt_025C_1v20_vddl0v25"
LIB = ROOT / "build" / "lib" / f"nushift_{CORNER}.lib"
EDGES = ROOT / "benches" / "edges.sp"
LIMITS = ROOT / "signoff" / "nushift.limits.toml"
CASES = ROOT / "tests" / "cases" / "liberty"
BUFFER = "nu_clkbuf_x8"
# every cell with views, and the converters among them, whose IN is on VDDL; the edge bench
# drives IN to VDDL, so it serves the converters only
VIEWS = list(dict.fromkeys(CHARACTERISED + [BUFFER]))
SUPPLIES = {cell: liberty.pin_supplies(cell, ROOT) for cell in VIEWS}
CONVERTERS = [cell for cell in VIEWS if SUPPLIES[cell]["IN"] == "VDDL"]


def netlist(cell):
    return ROOT / "build" / "extracted" / f"{cell}.spice"


def built_lib(corner):
    return ROOT / "build" / "lib" / f"nushift_{corner}.lib"


@pytest.fixture(scope="module", params=VIEWS)
def cell(request):
    return request.param


@pytest.fixture(scope="module")
def characterised(cell):
    return json.loads((ROOT / "build" / "char" / f"{cell}.json").read_text())


@pytest.fixture(scope="module")
def cell_text(cell):
    return confirm.cell_text(LIB.read_text(), cell)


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


def test_a_characterisation_lacking_a_table_fails(cell, characterised):
    broken = copy.deepcopy(characterised)
    del broken["corners"][CORNER]["slew_fall_s"]
    with pytest.raises(LibertyError, match="slew_fall_s"):
        liberty.converter(broken, CORNER, SUPPLIES[cell])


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


SHIFTER_ATTRIBUTES = ("is_level_shifter", "level_shifter_type", "input_signal_level",
                      "level_shifter_data_pin", "output_signal_level")


def related_power(cell_text):
    return dict(re.findall(r"pin \((\w+)\) \{\s*direction : \w+;\s*(?:function : \S+;\s*)?"
                           r"related_power_pin : (\w+);", cell_text))


def test_pins_and_supplies_follow_the_intent(cell, cell_text):
    assert related_power(cell_text) == SUPPLIES[cell]
    present = [a for a in SHIFTER_ATTRIBUTES if re.search(rf"\b{a} :", cell_text)]
    if SUPPLIES[cell]["IN"] == "VDDL":
        assert present == list(SHIFTER_ATTRIBUTES)
        assert "is_level_shifter : true;" in cell_text
        assert "level_shifter_type : LH;" in cell_text
    else:
        assert present == []
    # VDDL stays a pg_pin of every cell, which the LEF's strap pin needs, and is never the main rail
    assert re.search(r"pg_pin \(VDDL\) \{\s*voltage_name : VDDL;\s*pg_type : primary_power;\s*"
                     r"std_cell_main_rail : false;", cell_text)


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

def test_verilog_delays_are_the_typical_tables_at_their_own_grid_point(
        cell, characterised, cell_text):
    verilog = ROOT / "build" / "verilog" / f"{cell}.v"
    m = re.search(r"\(IN => OUT\) = \(([\d.e+-]+), ([\d.e+-]+)\);", verilog.read_text())
    assert m, "no specify delay IN => OUT"
    i, j = 3, 2
    assert liberty.SPECIFY_CORNER == CORNER and liberty.SPECIFY_POINT == (i, j)
    rise = confirm.table(cell_text, "cell_rise")
    fall = confirm.table(cell_text, "cell_fall")
    assert float(m.group(1)) == pytest.approx(rise.values[i][j], rel=1e-5)
    assert float(m.group(2)) == pytest.approx(fall.values[i][j], rel=1e-5)
    edge_ns = characterised["corners"][CORNER]["edge_s"] * 1e9
    # a converter's tenth of an edge and 10 fF; on the buffer's grid 56 ps and 50 fF
    factor, load = (0.0949, 0.010) if SUPPLIES[cell]["IN"] == "VDDL" else (0.1687, 0.050)
    assert rise.slews[i] == pytest.approx(factor * edge_ns, rel=1e-3)
    assert rise.loads[j] == pytest.approx(load)


def test_verilog_without_a_delay_fails(cell, characterised):
    view = liberty.converter(characterised, CORNER, SUPPLIES[cell])
    with pytest.raises(LibertyError, match="fall"):
        liberty.verilog(view, ["t"], {"rise": 1.0})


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

@pytest.fixture(scope="module")
def edge_bench_run(tmp_path_factory):
    """benches/edges.sp with its PULSE edge set to the tables' fastest slew, which is the same
    for every cell of a corner."""
    corner = spice.corners(ROOT / "signoff" / "nushift.limits.toml")[CORNER]
    kit = kitmod.load()
    slews = {confirm.table(confirm.cell_text(LIB.read_text(), cell), "cell_rise").slews[0]
             for cell in CONVERTERS}
    assert len(slews) == 1
    slew_ns = slews.pop()
    bench, n = re.subn(r"(?m)^\.param tr=10n ", f".param tr={slew_ns / 0.8:.6g}n ",
                       EDGES.read_text())
    assert n == 1
    loads = re.findall(r"(?m)^CL_\w+ out_\w+ 0 (\S+)$", bench)
    assert len(loads) == len(CONVERTERS) and set(loads) == {"10f"}
    deck = spice.deck(bench, corner, kit, [netlist(cell) for cell in CONVERTERS])
    log = spice.run(tmp_path_factory.mktemp("edges") / "run", deck, kit)
    return slew_ns, log


# The tables start from the DC point. The PCCM4's x recovers over tens of microseconds after
# IN falls, so the edge bench's second cycle, a 2.7 us half period on, rises early.
EDGE_BENCH_MISSES = {("nu_lc_pccm4", "rise"): "brief:test:pccm4_edge_bench_rise_delay"}


@pytest.mark.parametrize("cell", CONVERTERS, scope="module")
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_characterised_delays_agree_with_the_edge_bench(cell, cell_text, edge_bench_run, edge):
    """The edge bench drives 10 fF and measures on its second cycle; the tables' entries at
    its slew agree within 2 %."""
    slew_ns, log = edge_bench_run
    simulated = spice.figures(log, [f"{cell}_tpd_{edge}_s"])[f"{cell}_tpd_{edge}_s"] * 1e9
    table = confirm.table(cell_text, f"cell_{edge}").at(slew_ns, 0.010)
    if (cell, edge) in EDGE_BENCH_MISSES:
        assert table != pytest.approx(simulated, rel=0.02)
        assert EDGE_BENCH_MISSES[cell, edge] in pending_keys()
    else:
        assert table == pytest.approx(simulated, rel=0.02)


# second simulation between grid points: benches/table_point.sp

POINT_CORNER = "ss_125C_1v08_vddl0v50"
POINT_SLEW_NS, POINT_LOAD_PF = 35.0, 0.035
OLD_AXIS = CASES / "old_axis_ss_125C_1v08_vddl0v50.lib"


def point_run(cell, folder):
    """The bench at 35 ns and 35 fF; its run length follows the built Liberty's delays."""
    body = confirm.cell_text(built_lib(POINT_CORNER).read_text(), cell)
    delay = confirm.slower_delay_ns(body, POINT_SLEW_NS, POINT_LOAD_PF)
    return body, confirm.simulate_point(cell, POINT_CORNER, netlist(cell), folder, POINT_SLEW_NS,
                                        POINT_LOAD_PF, delay, ROOT)


@pytest.fixture(scope="module")
def tcm_off_grid(tmp_path_factory):
    return point_run("nu_lc_tcm", tmp_path_factory.mktemp("point") / "run")[1]


@pytest.mark.parametrize("cell", CONVERTERS)
def test_tables_between_grid_points_agree_with_a_second_simulation(cell, tcm_off_grid, tmp_path):
    if cell == "nu_lc_tcm":
        body = confirm.cell_text(built_lib(POINT_CORNER).read_text(), cell)
        simulated = tcm_off_grid
    else:
        body, simulated = point_run(cell, tmp_path / "run")
    errors = confirm.point_errors(body, simulated, POINT_SLEW_NS, POINT_LOAD_PF)
    assert set(errors) == {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}
    assert confirm.point_misses(errors) == []


def test_the_old_axis_misses_the_same_simulation(tcm_off_grid):
    """Two slews a decade read the TCM's fall delay about 6 % under the simulation here."""
    body = confirm.cell_text(OLD_AXIS.read_text(), "nu_lc_tcm")
    errors = confirm.point_errors(body, tcm_off_grid, POINT_SLEW_NS, POINT_LOAD_PF)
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


def test_a_point_without_a_simulated_figure_fails():
    body = confirm.cell_text(built_lib(POINT_CORNER).read_text(), "nu_lc_tcm")
    with pytest.raises(ConfirmError, match="cell_fall"):
        confirm.point_errors(body, {"cell_rise": 14.0, "rise_transition": 0.5,
                                    "fall_transition": 0.4}, 35.0, 0.035)


def test_the_point_bench_needs_its_param_line_and_a_half_period_past_the_edge():
    bench = (ROOT / confirm.POINT_BENCH).read_text()
    with pytest.raises(ConfirmError, match="0 '.param tr='"):
        confirm.point_bench(bench.replace(".param tr=", ".param edge="), 35e-9, 35e-15, 1e-6,
                            1e-10, "vddl")
    with pytest.raises(ConfirmError, match="no longer than the edge"):
        confirm.point_bench(bench, 35e-9, 35e-15, 40e-9, 1e-10, "vddl")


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
        confirm.simulate_point("nu_lc_tcm", POINT_CORNER, NETLIST, tmp_path / "run", 0.6,
                               POINT_LOAD_PF, 0.01, ROOT)


def test_a_point_at_an_unknown_corner_fails(tmp_path):
    with pytest.raises(ConfirmError, match="no corner ss_125C_1v08_vddl0v45"):
        confirm.simulate_point("nu_lc_tcm", "ss_125C_1v08_vddl0v45", NETLIST, tmp_path / "run",
                               POINT_SLEW_NS, POINT_LOAD_PF, 15.0, ROOT)


def test_a_point_bench_whose_input_slew_is_not_the_one_asked_for_fails(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "signoff").mkdir()
    shutil.copytree(ROOT / "cells" / "nu_lc_tcm", tmp_path / "cells" / "nu_lc_tcm")
    bench = (ROOT / confirm.POINT_BENCH).read_text()
    assert "{tr} {tr}" in bench
    (tmp_path / confirm.POINT_BENCH).write_text(bench.replace("{tr} {tr}", "{1.01*tr} {tr}"))
    (tmp_path / confirm.LIMITS).write_text(LIMITS.read_text())
    with pytest.raises(ConfirmError, match="input slew"):
        confirm.simulate_point("nu_lc_tcm", POINT_CORNER, NETLIST, tmp_path / "run",
                               POINT_SLEW_NS, POINT_LOAD_PF, 15.0, tmp_path)


# second simulation of min_pulse_width (nushift architecture, section 6)

def lib_with(tmp_path, corner, cell, changes):
    """A copy of a corner's built Liberty with text changes inside one cell."""
    text = built_lib(corner).read_text()
    body = confirm.cell_text(text, cell)
    changed = body
    for old, new in changes:
        assert changed.count(old) == 1, old
        changed = changed.replace(old, new)
    path = tmp_path / built_lib(corner).name
    path.write_text(text.replace(body, changed, 1))
    return path


def pulse_values(cell_text):
    return (confirm.attribute(cell_text, "min_pulse_width_high"),
            confirm.attribute(cell_text, "min_pulse_width_low"))


# IN's high level and OUT's load in the pulse bench, by IN's supply: the middle load of each
# grid, as in the characteriser's search
PULSE_DECKS = {"VDDL": ("vddl", "1e-14"), "VDDH": ("vdd", "1e-13")}


@pytest.mark.parametrize("cell", VIEWS, scope="module")
def test_min_pulse_widths_hold_at_1p1_and_fail_at_0p9(cell, tmp_path):
    misses = confirm.confirm_min_pulse(LIB, cell, CORNER, netlist(cell), tmp_path / "run", ROOT)
    assert misses == []
    swing, load = PULSE_DECKS[SUPPLIES[cell]["IN"]]
    for run in ("high_1.1", "high_0.9", "low_1.1", "low_0.9"):
        deck = (tmp_path / "run" / run / "run.sp").read_text()
        assert re.search(rf"(?m)^\.param width=\S+ vin=\{{{swing}\}} cl={load} ", deck), run


def swap_corner(cell, libs):
    """The corner whose two widths differ the most (libs: corner -> Liberty text). A swap
    shows only where they differ by more than the 10 % margins, so we ask for a quarter. A
    corner where 0.9 times the shorter width is no longer than the input edge is left out,
    because the bench cannot make that pulse."""
    ratios = {}
    for corner, text in libs.items():
        body = confirm.cell_text(text, cell)
        high, low = pulse_values(body)
        edge = confirm.table(body, "cell_rise").slews[0] * 100 / 80
        if min(confirm.FACTORS) * min(high, low) > edge:
            ratios[corner] = max(high, low) / min(high, low)
    corner = max(ratios, key=ratios.get, default=None)
    assert corner and ratios[corner] > 1.25, f"{cell}: the two widths are too close at every corner"
    return corner


@pytest.mark.parametrize("cell", CONVERTERS, scope="module")
def test_swapped_min_pulse_widths_are_caught(cell, tmp_path):
    corner = swap_corner(cell, {c: built_lib(c).read_text() for c in spice.corners(LIMITS)})
    high, low = pulse_values(confirm.cell_text(built_lib(corner).read_text(), cell))
    path = lib_with(tmp_path, corner, cell, [
        (f"min_pulse_width_high : {liberty._num(high)};", "min_pulse_width_high : SWAP;"),
        (f"min_pulse_width_low : {liberty._num(low)};",
         f"min_pulse_width_low : {liberty._num(high)};"),
        ("min_pulse_width_high : SWAP;", f"min_pulse_width_high : {liberty._num(low)};")])
    misses = confirm.confirm_min_pulse(path, cell, corner, netlist(cell), tmp_path / "run", ROOT)
    assert misses


def scaled_pulse_misses(tmp_path, cell, which, scale):
    body = confirm.cell_text(LIB.read_text(), cell)
    value = dict(zip(("high", "low"), pulse_values(body)))[which]
    path = lib_with(tmp_path, CORNER, cell, [
        (f"min_pulse_width_{which} : {liberty._num(value)};",
         f"min_pulse_width_{which} : {liberty._num(value * scale)};")])
    return confirm.confirm_min_pulse(path, cell, CORNER, netlist(cell), tmp_path / "run", ROOT)


@pytest.mark.parametrize("cell", VIEWS, scope="module")
@pytest.mark.parametrize("which", ["high", "low"])
def test_a_halved_min_pulse_width_is_caught(cell, tmp_path, which):
    misses = scaled_pulse_misses(tmp_path, cell, which, 0.5)
    assert len(misses) == 1 and misses[0].startswith(f"{which} pulse of 1.1 x")


def widths_lib(high, low, slew=0.6):
    return (f"cell (x) {{\n  min_pulse_width_high : {high:g};\n"
            f"  min_pulse_width_low : {low:g};\n"
            f'  cell_rise (t) {{ index_1 ("{slew:g}, 6"); index_2 ("0.001, 0.01"); '
            'values ("1, 2", "3, 4"); }\n}\n')


@pytest.mark.parametrize("libs, expected", [
    ({"a": widths_lib(100, 130), "b": widths_lib(126, 100)}, "a"),
    ({"a": widths_lib(100, 126), "b": widths_lib(130, 100)}, "b")])
def test_the_swap_corner_is_the_one_with_the_widths_furthest_apart(libs, expected):
    assert swap_corner("x", libs) == expected


def test_widths_a_quarter_apart_at_no_corner_leave_no_swap_test():
    with pytest.raises(AssertionError, match="too close at every corner"):
        swap_corner("x", {"a": widths_lib(100, 125), "b": widths_lib(124, 100)})


@pytest.mark.parametrize("slew, expected", [(71.9, "a"), (72.1, "b")])
def test_a_corner_whose_shorter_pulse_is_within_the_input_edge_is_left_out(slew, expected):
    """0.9 times 100 ns is 90 ns, the edge of a 72 ns slew (10 to 90 %)."""
    libs = {"a": widths_lib(100, 200, slew), "b": widths_lib(100, 130)}
    assert swap_corner("x", libs) == expected


def test_the_pulse_point_is_read_from_the_characterisation():
    assert confirm.pulse_point(BUFFER, CORNER, ROOT) == pytest.approx((9.91989e-12, 100e-15),
                                                                      rel=1e-5)
    assert confirm.pulse_point("nu_lc_tcm", CORNER, ROOT) == pytest.approx((8.05007e-9, 10e-15),
                                                                          rel=1e-5)


@pytest.mark.parametrize("change, message", [
    ("missing", "No such file"),
    ("garbled", "not JSON"),
    ("other cell", "not the characterisation of nu_clkbuf_x8"),
    ("no corner", f"no corner {CORNER}"),
    ("no load", f"corner {CORNER} has no pulse_load_f"),
    ("zero load", "pulse_load_f of .* is 0, not a positive number"),
    ("text slew", "pulse_slew_s of .* is '1e-11', not a positive number")])
def test_a_missing_or_garbled_pulse_point_fails(tmp_path, change, message):
    built = ROOT / "build" / "char" / f"{BUFFER}.json"
    data = json.loads(built.read_text())
    point = data["corners"][CORNER]
    path = tmp_path / "build" / "char" / built.name
    path.parent.mkdir(parents=True)
    text = None
    if change == "garbled":
        text = built.read_text()[:-40]
    elif change == "other cell":
        data["cell"] = "nu_lc_tcm"
    elif change == "no corner":
        del data["corners"][CORNER]
    elif change == "no load":
        del point["pulse_load_f"]
    elif change == "zero load":
        point["pulse_load_f"] = 0
    elif change == "text slew":
        point["pulse_slew_s"] = "1e-11"
    if change != "missing":
        path.write_text(text if text is not None else json.dumps(data))
    with pytest.raises(ConfirmError, match=message):
        confirm.pulse_point(BUFFER, CORNER, tmp_path)


@pytest.mark.parametrize("share, fails", [(0.9e-5, False), (1.1e-5, True),
                                          (-0.9e-5, False), (-1.1e-5, True)])
def test_a_pulse_slew_that_is_not_the_liberty_fastest_fails(share, fails):
    """The characterisation and the Liberty must come from the same run; the Liberty holds six
    digits."""
    body = confirm.cell_text(LIB.read_text(), BUFFER)
    fastest = confirm.table(body, "cell_rise").slews[0] * 1e-9
    if fails:
        with pytest.raises(ConfirmError, match="not the Liberty's fastest slew"):
            confirm.pulse_edge(body, fastest * (1 + share), CORNER)
    else:
        assert confirm.pulse_edge(body, fastest * (1 + share), CORNER) == \
            pytest.approx(fastest / 0.8)


@pytest.mark.parametrize("swing, load, message", [
    ("vddh", 1e-13, "no supply level 'vddh'; IN swings to vdd or vddl"),
    ("vdd", 0.0, "a load of 0 F is not positive"),
    ("vddl", -1e-14, "a load of -1e-14 F is not positive")])
def test_a_pulse_bench_on_an_unknown_level_or_without_a_load_fails(swing, load, message):
    bench = (ROOT / confirm.BENCH).read_text()
    with pytest.raises(ConfirmError, match=message):
        confirm.pulse_bench(bench, "high", 1e-10, 1e-11, 1e-9, 1e-12, swing, load)


def test_the_pulse_bench_takes_in_and_the_load_from_its_param_line():
    bench = (ROOT / confirm.BENCH).read_text()
    assert re.search(r"(?m)^CL out 0 \{cl\}$", bench)
    assert re.search(r"(?m)^VIN in 0 PULSE\(\{v0\} \{v1\} ", bench)
    text = confirm.pulse_bench(bench, "low", 1e-10, 1e-11, 1e-9, 1e-12, "vdd", 1e-13)
    assert re.search(r"(?m)^\.param width=1e-10 vin=\{vdd\} cl=1e-13 v0=\{vin\} v1=0 ", text)


def test_a_bench_without_its_one_dut_line_or_a_bad_cell_name_fails():
    bench = (ROOT / confirm.BENCH).read_text()
    assert confirm.with_cell(bench, "nu_lc_pccm4").count("XDUT in out vddh vddl 0 nu_lc_pccm4\n") == 1
    with pytest.raises(ConfirmError, match="0 'XDUT"):
        confirm.with_cell(bench.replace("XDUT", "XCELL"), "nu_lc_pccm4")
    with pytest.raises(ConfirmError, match="2 'XDUT"):
        confirm.with_cell(bench + "XDUT in out vddh vddl 0 nu_lc_tcm\n", "nu_lc_pccm4")
    with pytest.raises(ConfirmError, match="not a cell name"):
        confirm.with_cell(bench, "nu_lc_tcm vddh")


# second simulation of the input capacitance: IN's charge in the table-point bench

@pytest.fixture(scope="module")
def input_cap(cell, cell_text, tmp_path_factory):
    return confirm.confirm_input_cap(cell, cell_text, CORNER, netlist(cell),
                                     tmp_path_factory.mktemp("input_cap") / "run", ROOT)


def test_input_capacitance_agrees_with_a_second_simulation(input_cap):
    assert set(input_cap) == {"rise_capacitance", "fall_capacitance", "capacitance"}
    assert confirm.point_misses(input_cap, unit="pF") == []


def test_input_capacitance_is_charge_over_its_swing_at_the_fastest_slew_and_lightest_load(
        cell, characterised, input_cap):
    data = characterised["corners"][CORNER]
    assert input_cap["rise_capacitance"][0] == pytest.approx(data["input_cap_rise_f"] * 1e12,
                                                             rel=1e-5)
    assert input_cap["fall_capacitance"][0] == pytest.approx(data["input_cap_fall_f"] * 1e12,
                                                             rel=1e-5)


@pytest.mark.parametrize("rise, fall", [(0.020, 0.019), (0.019, 0.020)])
def test_input_capacitance_compares_the_larger_edge_in_either_order(rise, fall):
    body = ("pin (IN) {\n  capacitance : 0.02;\n  rise_capacitance : 0.02;\n"
            "  fall_capacitance : 0.02;\n}\n")
    errors = confirm.input_cap_errors(body, {"rise": rise, "fall": fall})
    assert errors["capacitance"][1] == 0.020
    assert confirm.point_misses({"capacitance": errors["capacitance"]}, unit="pF") == []


@pytest.mark.parametrize("percent, missed", [(2.01, True), (1.99, False), (-2.01, True),
                                             (-1.99, False)])
def test_an_input_capacitance_just_either_side_of_2_percent(percent, missed):
    body = (f"pin (IN) {{\n  capacitance : {0.02 * (1 + percent / 100):.8g};\n"
            "  rise_capacitance : 0.02;\n  fall_capacitance : 0.02;\n}\n")
    errors = confirm.input_cap_errors(body, {"rise": 0.02, "fall": 0.02})
    misses = confirm.point_misses(errors, unit="pF")
    assert (misses != []) is missed and all(line.startswith("capacitance:") for line in misses)


def test_an_input_capacitance_missing_from_the_liberty_or_the_run_fails():
    body = "pin (IN) {\n  capacitance : 0.02;\n  rise_capacitance : 0.02;\n}\n"
    with pytest.raises(ConfirmError, match="0 values of fall_capacitance"):
        confirm.input_cap_errors(body, {"rise": 0.02, "fall": 0.02})
    whole = body.replace("}", "  fall_capacitance : 0.02;\n}")
    with pytest.raises(ConfirmError, match="for the fall"):
        confirm.input_cap_errors(whole, {"rise": 0.02})
    with pytest.raises(ConfirmError, match="no pin IN"):
        confirm.input_cap_errors("pg_pin (VDDL) {\n}\n", {"rise": 0.02, "fall": 0.02})


def test_the_point_bench_without_its_one_control_line_fails():
    bench = (ROOT / confirm.POINT_BENCH).read_text()
    lines = confirm.charge_lines(1e-6, 0.5e-6)
    assert confirm.with_lines(bench, lines).count("INTEG i(vin)") == 2
    with pytest.raises(ConfirmError, match="0 '.control'"):
        confirm.with_lines(bench.replace(".control", "* control"), lines)


def test_a_charge_window_longer_than_the_half_period_fails():
    assert confirm.charge_lines(1e-6, 1e-6)[1].endswith("FROM=2e-06 TO=3e-06")
    with pytest.raises(ConfirmError, match="longer than the half period"):
        confirm.charge_lines(1e-6, 1.001e-6)


# the half period of the table-point bench against the cell's slowest node

def cycles(rise_first=100.0, fall_first=100.0, rise=100.0, fall=100.0):
    return {"first_delay_rise_s": rise_first, "first_delay_fall_s": fall_first,
            "delay_rise_s": rise, "delay_fall_s": fall, "slew_rise_s": 1.0, "slew_fall_s": 1.0}


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("second, settled", [(100.49, True), (100.51, False), (99.51, True),
                                             (99.49, False)])
def test_cycles_just_either_side_of_half_a_percent_apart(edge, second, settled):
    found = cycles(**{edge: second})
    assert (confirm.history(found) <= confirm.HISTORY_TOLERANCE) is settled


def test_history_is_the_larger_edge_in_either_order():
    assert confirm.history(cycles(rise=101.0, fall=100.2)) == pytest.approx(0.01)
    assert confirm.history(cycles(rise=100.2, fall=101.0)) == pytest.approx(0.01)


def fake_point(monkeypatch, settles_at_delays):
    """run_point replaced: the cycles agree once the half period holds settles_at_delays."""
    halves = []

    def run(cell, corner, netlist, folder, slew_ns, load_pf, half_s, step_s, lines, names,
            root):
        halves.append(half_s)
        delays = (half_s - slew_ns * 1e-9 / 0.8) / 10e-9
        return cycles(rise=100.0 if delays >= settles_at_delays - 1e-6 else 102.0)
    monkeypatch.setattr(confirm, "run_point", run)
    return halves


def test_the_half_period_doubles_until_the_cycles_agree(monkeypatch, tmp_path):
    halves = fake_point(monkeypatch, 160)
    reports = []
    found = confirm.simulate_point("x", CORNER, NETLIST, tmp_path / "run", 8.0, 0.001, 10.0,
                                   report=lambda delays, share: reports.append((delays, share)))
    assert found["cell_rise"] == pytest.approx(100.0e9)
    assert [round((h - 10e-9) / 10e-9) for h in halves] == [20, 40, 80, 160]
    assert reports == [(20, pytest.approx(0.02)), (40, pytest.approx(0.02)),
                       (80, pytest.approx(0.02)), (160, 0.0)]


def test_cycles_that_still_differ_after_the_last_doubling_fail(monkeypatch, tmp_path):
    halves = fake_point(monkeypatch, 1280)
    with pytest.raises(ConfirmError, match="half period of 640 delays .* 2.00 %"):
        confirm.simulate_point("x", CORNER, NETLIST, tmp_path / "run", 8.0, 0.001, 10.0)
    assert len(halves) == confirm.SETTLE_DOUBLINGS + 1


def test_pin_capacitance_is_the_larger_edge_in_either_order(cell, characterised):
    for rise, fall in ((0.020, 0.019), (0.019, 0.020)):
        view = liberty.converter(characterised, CORNER, SUPPLIES[cell])
        view.input_cap_rise_pf, view.input_cap_fall_pf = rise, fall
        corner = liberty.Corner(CORNER, "tt", 25, 1.2, 0.25, cells=[view])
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
    errors = confirm.confirm_point("nu_lc_tcm", body, ARCS_CORNER, NETLIST, tmp_path / "run",
                                   slew_ns, load_pf, ROOT)
    assert confirm.point_misses(errors) == []
    assert "nushift:arcs:nu_lc_tcm/ss_m40C_1v08_vddl0v25/slew/IN-OUT/fall" in pending_keys()


@pytest.mark.parametrize("slew, load, edge", [(0.0, 0.001, 268.0), (8.0, -0.001, 268.0),
                                              (8.0, 0.001, float("nan"))])
def test_an_input_cap_run_without_a_positive_slew_load_or_edge_fails(tmp_path, slew, load, edge):
    with pytest.raises(ConfirmError, match="must all be positive"):
        confirm.simulate_input_cap("nu_lc_tcm", CORNER, NETLIST, tmp_path / "run", slew, load,
                                   edge, ROOT)


# the VDDH buffer: its grid, its attributes, its repeated corners and one point off its grid

@pytest.fixture(scope="module")
def buffer_char():
    return json.loads((ROOT / "build" / "char" / f"{BUFFER}.json").read_text())


def test_the_buffers_grid_has_slews_at_most_1p78_apart_and_loads_of_5_to_500_ff(buffer_char):
    for name, data in buffer_char["corners"].items():
        slews, loads = data["slews_s"], data["loads_f"]
        assert all(a < b <= 1.78 * a for a, b in zip(slews, slews[1:])), name
        assert (loads[0], loads[-1]) == (pytest.approx(5e-15), pytest.approx(500e-15)), name
        assert len(loads) >= 5, name
    tt = buffer_char["corners"][CORNER]["slews_s"]
    assert tt[0] == pytest.approx(10e-12, rel=0.02) and tt[-1] == pytest.approx(1e-9, rel=0.02)


@pytest.mark.parametrize("corner", list(spice.corners(LIMITS)))
def test_each_cell_carries_its_own_max_capacitance(corner):
    text = built_lib(corner).read_text()
    for cell, expected in ((BUFFER, 0.5), ("nu_lc_tcm", 0.05)):
        out = confirm.pin_text(confirm.cell_text(text, cell), "OUT")
        assert confirm.attribute(out, "max_capacitance") == pytest.approx(expected)


def test_a_max_load_off_the_grid_fails(buffer_char):
    broken = copy.deepcopy(buffer_char)
    broken["max_load_f"] = 50e-15
    with pytest.raises(LibertyError, match="not the largest load"):
        liberty.converter(broken, CORNER, SUPPLIES[BUFFER])


def one_cell_lib(cell):
    return liberty.write(liberty.Corner(CORNER, "tt", 25, 1.2, 0.25, cells=[cell]), ["t"])


def test_the_intent_not_the_cell_makes_a_level_shifter(buffer_char):
    """The TCM's figures written as a VDDH buffer and the buffer's as a converter."""
    tcm = json.loads((ROOT / "build" / "char" / "nu_lc_tcm.json").read_text())
    for char, supplies, shifter in ((tcm, {"IN": "VDDH", "OUT": "VDDH"}, False),
                                    (buffer_char, {"IN": "VDDL", "OUT": "VDDH"}, True)):
        text = one_cell_lib(liberty.converter(char, CORNER, supplies))
        body = confirm.cell_text(text, char["cell"])
        assert related_power(body) == supplies
        assert ("is_level_shifter : true;" in body) is shifter
        assert ("level_shifter_data_pin" in body) is shifter


@pytest.mark.parametrize("supplies, message", [
    ({"IN": "VDDH", "OUT": "VDDL"}, "IN on VDDH and OUT on VDDL"),
    ({"IN": "VSS", "OUT": "VDDH"}, "IN on VSS and OUT on VDDH"),
    ({"IN": "VDDH"}, "no supply for pin OUT")])
def test_pins_on_supplies_no_cell_of_the_library_has_fail(buffer_char, supplies, message):
    with pytest.raises(LibertyError, match=message):
        one_cell_lib(liberty.converter(buffer_char, CORNER, supplies))


def test_pin_supplies_come_from_the_intent(tmp_path):
    assert liberty.pin_supplies(BUFFER, ROOT) == {"IN": "VDDH", "OUT": "VDDH"}
    assert liberty.pin_supplies("nu_lc_tcm", ROOT) == {"IN": "VDDL", "OUT": "VDDH"}
    with pytest.raises(LibertyError, match=r"nu_clkbuf_x8\.spice: missing"):
        liberty.pin_supplies(BUFFER, tmp_path)


REPEATS = {"tt_025C_1v20_vddl0v50": "tt_025C_1v20_vddl0v25",
           "ss_m40C_1v08_vddl0v50": "ss_m40C_1v08_vddl0v25",
           "ss_125C_1v08_vddl0v50": "ss_125C_1v08_vddl0v25"}


def test_the_buffer_is_simulated_once_for_each_process_vddh_and_temperature(buffer_char):
    found = {name: data["repeat_of"] for name, data in buffer_char["corners"].items()
             if "repeat_of" in data}
    assert found == REPEATS


@pytest.mark.parametrize("corner, source", list(REPEATS.items()))
def test_a_repeated_corner_has_the_same_tables_and_says_so(corner, source):
    own, simulated = (confirm.cell_text(built_lib(name).read_text(), BUFFER)
                      for name in (corner, source))
    for kind in confirm.TIMING_TABLES + confirm.POWER_TABLES:
        assert confirm.table(own, kind) == confirm.table(simulated, kind), kind
    for name in ("capacitance", "min_pulse_width_high", "min_pulse_width_low",
                 "cell_leakage_power"):
        assert confirm.attribute(own, name) == confirm.attribute(simulated, name), name
    assert f"repeat {source}, simulated at VDDL = 0.25 V" in own
    assert "repeat" not in simulated
    assert "repeat" not in confirm.cell_text(built_lib(corner).read_text(), "nu_lc_tcm")


@pytest.mark.parametrize("change, message", [
    ("drop", "repeats tt_025C_1v20_vddl0v25, which the characterisation lacks"),
    ("table", "but its delay_rise_s differ"),
    ("temp", "whose temp is 25.0, not 26.0"),
    ("chain", "itself a repeat of ss_m40C_1v08_vddl0v25")])
def test_a_repeat_without_its_simulated_pair_fails(buffer_char, change, message):
    broken = copy.deepcopy(buffer_char)
    corners = broken["corners"]
    repeat, source = "tt_025C_1v20_vddl0v50", "tt_025C_1v20_vddl0v25"
    if change == "drop":
        del corners[source]
    elif change == "table":
        corners[repeat]["delay_rise_s"][0][0] *= 1.01
    elif change == "temp":
        corners[repeat]["temp"] = 26.0
    else:
        corners[source]["repeat_of"] = "ss_m40C_1v08_vddl0v25"
    with pytest.raises(LibertyError, match=message):
        liberty.converter(broken, repeat, SUPPLIES[BUFFER])


@pytest.mark.parametrize("which", ["high", "low"])
def test_a_doubled_min_pulse_width_of_the_buffer_is_caught(tmp_path, which):
    misses = scaled_pulse_misses(tmp_path, BUFFER, which, 2)
    assert len(misses) == 1 and misses[0].startswith(f"{which} pulse of 0.9 x")


def test_an_input_supply_without_a_pulse_step_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(confirm, "STEPS_PER_PULSE", {"VDDL": 400})
    with pytest.raises(ConfirmError, match="no pulse bench step for an input on VDDH"):
        confirm.confirm_min_pulse(LIB, BUFFER, CORNER, netlist(BUFFER), tmp_path / "run", ROOT)
    assert not (tmp_path / "run").exists()


# A repeated corner, so the bench runs at the VDDL of 0.5 V that the characteriser left out;
# 130 ps and 150 fF lie between the grid's 97 and 173 ps and its 100 and 200 fF there.
BUFFER_POINT_CORNER = "ss_125C_1v08_vddl0v50"
BUFFER_POINT_SLEW_NS, BUFFER_POINT_LOAD_PF = 0.13, 0.15


def test_the_buffers_tables_between_grid_points_agree_with_a_second_simulation(tmp_path):
    body = confirm.cell_text(built_lib(BUFFER_POINT_CORNER).read_text(), BUFFER)
    grid = confirm.table(body, "cell_rise")
    below = [s for s in grid.slews if s < BUFFER_POINT_SLEW_NS][-1]
    assert below == pytest.approx(0.0973, rel=0.01)
    assert [c for c in grid.loads if c < BUFFER_POINT_LOAD_PF][-1] == pytest.approx(0.1)
    errors = confirm.confirm_point(BUFFER, body, BUFFER_POINT_CORNER, netlist(BUFFER),
                                   tmp_path / "run", BUFFER_POINT_SLEW_NS, BUFFER_POINT_LOAD_PF,
                                   ROOT)
    assert set(errors) == {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}
    assert confirm.point_misses(errors) == []
    # IN swung to VDDH, not to the 0.5 V of VDDL
    deck = (tmp_path / "run" / "half_20_delays" / "run.sp").read_text()
    assert re.search(r"(?m)^\.param tr=\S+ cl=\S+ half=\S+ tmax=\S+ vin=\{vdd\}$", deck)
