"""nushift.characterise against ideal cells with closed-form tables, a converter and a VDDH
buffer, and its own checks on runs, pulses, inputs and repeated corners."""

import concurrent.futures
import math
from pathlib import Path

import pytest

from nushift import characterise as char
from nushift import circuit
from nushift import kit as kitmod
from nushift import spice
from nushift.characterise import CharError
from conftest import pending_keys

ROOT = Path(__file__).resolve().parents[1]
STAND_IN = ROOT / "tests" / "cases" / "characterise" / "rc_converter.sp"
CORNER = "tt_025C_1v20_vddl0v25"
# the stand-in's own values
RUP, RDN, COUT, CVDDL = 1e3, 2e3, 20e-12, 100e-12
BUFFER_STAND_IN = ROOT / "tests" / "cases" / "characterise" / "rc_buffer.sp"
BUFFER_RUP, BUFFER_RDN, BUFFER_COUT, BUFFER_CVDDL, BUFFER_CIN = 150.0, 300.0, 300e-15, 1e-12, 10e-15


@pytest.fixture(scope="module")
def stand_in(tmp_path_factory):
    corner = spice.corners(ROOT / char.LIMITS)[CORNER]
    folder = tmp_path_factory.mktemp("rc_converter")
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        found = char.characterise_corner("nu_lc_tcm", CORNER, corner, kitmod.load(), STAND_IN,
                                         folder / CORNER, pool, "VDDL")
    return corner, found


@pytest.fixture(scope="module")
def buffer_stand_in(tmp_path_factory):
    """At 250 mV VDDL, so a VDDL swing on IN would never reach the switches' VDDH / 2."""
    corner = spice.corners(ROOT / char.LIMITS)[CORNER]
    folder = tmp_path_factory.mktemp("rc_buffer")
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        found = char.characterise_corner("nu_clkbuf_x8", CORNER, corner, kitmod.load(),
                                         BUFFER_STAND_IN, folder / CORNER, pool, "VDDH")
    return corner, found


# Table points where the delay misses the closed form by more than 0.5 %, each a row of
# signoff/pending. ngspice closes the ideal switch at the first time point after IN's 50 % point,
# about 0.11 ns late at this slew, which the stand-in's short delays (14 to 28 ns) show.
LISTED_MISSES = {("rise", 10): "brief:test:rc_stand_in_delay_rise",
                 ("fall", 10): "brief:test:rc_stand_in_delay_fall"}


@pytest.mark.parametrize("edge, resistance", [("rise", RUP), ("fall", RDN)])
def test_delay_and_slew_tables_follow_the_rc_of_each_edge(stand_in, edge, resistance):
    _, found = stand_in
    pending = pending_keys()
    for i in range(len(found["slews_s"])):
        for j, load in enumerate(found["loads_f"]):
            tau = resistance * (COUT + load)
            delay = found[f"delay_{edge}_s"][i][j]
            if (edge, i) in LISTED_MISSES:
                # a listed miss must still miss, or its row goes
                assert delay != pytest.approx(tau * math.log(2), rel=5e-3), (edge, i, j)
                assert LISTED_MISSES[edge, i] in pending
            else:
                assert delay == pytest.approx(tau * math.log(2), rel=5e-3), (edge, i, j)
            assert found[f"slew_{edge}_s"][i][j] == pytest.approx(tau * math.log(9), rel=5e-3)


def test_internal_energy_is_the_supplies_less_the_load(stand_in):
    corner, found = stand_in
    for row in found["energy_rise_j"]:
        for value in row:
            assert value == pytest.approx(COUT * corner["vdd"] ** 2, rel=5e-3)
    for row in found["energy_fall_j"]:
        for value in row:
            assert value == pytest.approx(CVDDL * corner["vddl"] ** 2, rel=5e-3)


def test_min_pulse_is_rc_ln10_of_each_level(stand_in):
    _, found = stand_in
    load = found["pulse_load_f"]
    assert found["min_pulse_high_s"] == pytest.approx(RUP * (COUT + load) * math.log(10),
                                                      rel=5e-3)
    assert found["min_pulse_low_s"] == pytest.approx(RDN * (COUT + load) * math.log(10),
                                                     rel=5e-3)


def test_grid_spans_the_expected_edge(stand_in):
    _, found = stand_in
    slews = found["slews_s"]
    assert len(slews) >= 5 and len(found["loads_f"]) >= 5
    assert slews[0] < found["edge_s"] < slews[-1]


# a cell whose IN swings to VDDH

@pytest.mark.parametrize("edge, resistance", [("rise", BUFFER_RUP), ("fall", BUFFER_RDN)])
def test_a_vddh_input_gives_tables_that_follow_the_rc_of_each_edge(buffer_stand_in, edge,
                                                                  resistance):
    _, found = buffer_stand_in
    for i in range(len(found["slews_s"])):
        for j, load in enumerate(found["loads_f"]):
            tau = resistance * (BUFFER_COUT + load)
            assert found[f"delay_{edge}_s"][i][j] == pytest.approx(tau * math.log(2), rel=5e-3)
            assert found[f"slew_{edge}_s"][i][j] == pytest.approx(tau * math.log(9), rel=5e-3)


def test_a_vddh_input_gives_energy_pulses_and_charge_over_vddh(buffer_stand_in):
    corner, found = buffer_stand_in
    assert all(v == pytest.approx(BUFFER_COUT * corner["vdd"] ** 2, rel=5e-3)
               for row in found["energy_rise_j"] for v in row)
    assert all(v == pytest.approx(BUFFER_CVDDL * corner["vddl"] ** 2, rel=5e-3)
               for row in found["energy_fall_j"] for v in row)
    c = BUFFER_COUT + found["pulse_load_f"]
    assert found["min_pulse_high_s"] == pytest.approx(BUFFER_RUP * c * math.log(10), rel=5e-3)
    assert found["min_pulse_low_s"] == pytest.approx(BUFFER_RDN * c * math.log(10), rel=5e-3)
    # IN's charge over VDDL would read 4.8 times CIN here
    assert found["input_cap_rise_f"] == pytest.approx(BUFFER_CIN, rel=5e-3)
    assert found["input_cap_fall_f"] == pytest.approx(BUFFER_CIN, rel=5e-3)


def test_a_vddh_input_has_its_own_time_scale_and_grid(buffer_stand_in):
    """70 fC over the PMOS reference at 1.2 V, 25 C: 331 ps, with no 20 ns floor."""
    _, found = buffer_stand_in
    assert found["edge_s"] == pytest.approx(331e-12, rel=0.01)
    slews = found["slews_s"]
    assert slews[0] == pytest.approx(10e-12, rel=0.02)
    assert slews[-1] == pytest.approx(1e-9, rel=0.02)
    assert all(a < b <= 1.78 * a for a, b in zip(slews, slews[1:]))
    assert found["loads_f"] == [5e-15, 20e-15, 50e-15, 100e-15, 200e-15, 500e-15]


def test_the_vddh_grid_has_four_slews_a_decade_and_loads_of_5_to_500_ff():
    slews = char.grid(1.0, "VDDH")
    assert slews[0] == pytest.approx(0.03) and slews[-1] == pytest.approx(3.0)
    assert all(a < b <= 1.78 * a for a, b in zip(slews, slews[1:]))
    loads = char.GRIDS["VDDH"].loads_f
    assert (loads[0], loads[-1], len(loads)) == (5e-15, 500e-15, 6)


def test_a_vddh_time_scale_has_no_floor_and_follows_the_weaker_device():
    assert char.expected_edge_s(1e-3, 2e-4, "VDDH") == pytest.approx(70e-15 / 2e-4)
    assert char.expected_edge_s(2e-4, 1e-3, "VDDH") == pytest.approx(70e-15 / 2e-4)
    assert char.expected_edge_s(1.0, 1.0, "VDDH") == pytest.approx(70e-15)
    with pytest.raises(CharError, match="is VDDH 0"):
        char.expected_edge_s(0.0, 1e-3, "VDDH")


def test_an_input_on_no_supply_with_a_grid_fails():
    with pytest.raises(CharError, match="no time scale for an input on VSS"):
        char.grid(1.0, "VSS")


def test_in_follows_the_intent():
    assert char.input_supply(circuit.load("nu_lc_tcm", ROOT)) == "VDDL"
    assert char.input_supply(circuit.load("nu_clkbuf_x8", ROOT)) == "VDDH"


# repeated corners

def test_only_a_cell_with_nothing_on_vddl_is_free_of_it():
    assert not char.uses_vddl(circuit.load("nu_clkbuf_x8", ROOT))
    assert char.uses_vddl(circuit.load("nu_lc_tcm", ROOT))


def some_corners(*names):
    return {name: {"process": name[:2], "temp": float(name[3:6].replace("m", "-")),
                   "vdd": 1.2, "vddl": float(name[-4:].replace("v", "."))}
            for name in names}


@pytest.mark.parametrize("order", [("tt_025_0v25", "tt_025_0v50"), ("tt_025_0v50", "tt_025_0v25")])
def test_the_first_corner_of_each_vddh_process_and_temperature_is_simulated(order):
    corners = some_corners(*order, "ss_m40_0v25", "ss_125_0v50", "ss_125_0v25")
    assert char.simulated_corners(corners, vddl_matters=False) == {
        order[0]: order[0], order[1]: order[0], "ss_m40_0v25": "ss_m40_0v25",
        "ss_125_0v50": "ss_125_0v50", "ss_125_0v25": "ss_125_0v50"}


def test_a_cell_on_vddl_is_simulated_at_every_corner():
    corners = some_corners("tt_025_0v25", "tt_025_0v50")
    assert char.simulated_corners(corners, vddl_matters=True) == {n: n for n in corners}


def test_slews_run_from_0p03_to_3_edges_at_most_2_apart():
    slews = char.grid(1.0, "VDDL")
    assert slews[0] == pytest.approx(0.03) and slews[-1] == pytest.approx(3.0)
    assert all(a < b <= 2 * a for a, b in zip(slews, slews[1:]))


# the straight ramp and the pulse search

def test_ramp_of_a_slew_spends_it_between_10_and_90_percent():
    start, v0, end, v1 = char.ramp_points(0.0, 1.0, 1e-6, 8e-9)
    assert (start, v0, v1) == (1e-6, 0.0, 1.0)
    assert (end - start) * (0.9 - 0.1) == pytest.approx(8e-9)


def test_bisection_finds_the_threshold_from_either_side():
    for threshold in (0.3e-6, 0.7e-6):
        found = char.bisect_width(lambda w: w >= threshold, 0.0, 1e-6)
        assert threshold <= found <= threshold + 1e-6 / 2 ** char.PULSE_STEPS


def test_bisection_refuses_a_bracket_that_does_not_hold():
    with pytest.raises(CharError, match="already gives"):
        char.bisect_width(lambda w: True, 0.0, 1e-6)
    with pytest.raises(CharError, match="no full swing"):
        char.bisect_width(lambda w: False, 0.0, 1e-6)


@pytest.mark.parametrize("level, extreme, end, expected", [
    ("high", 1.081, 0.0, True), ("high", 1.079, 0.0, False),
    ("low", 0.119, 1.2, True), ("low", 0.121, 1.2, False)])
def test_full_swing_just_either_side_of_the_limit(level, extreme, end, expected):
    assert char.full_swing(level, 1.2, {"out_extreme": extreme, "out_end": end}) is expected


@pytest.mark.parametrize("level, end", [("high", 0.03), ("low", 1.17)])
def test_out_not_back_at_its_rail_is_an_error(level, end):
    with pytest.raises(CharError, match="settles"):
        char.full_swing(level, 1.2, {"out_extreme": 0.6, "out_end": end})


# inputs

def test_missing_netlist_fails(tmp_path):
    with pytest.raises(CharError):
        char.check_netlist(tmp_path / "nu_lc_tcm.spice", "nu_lc_tcm")


def test_netlist_with_other_ports_fails(tmp_path):
    path = tmp_path / "nu_lc_tcm.spice"
    path.write_text(".subckt nu_lc_tcm IN OUT VDDH VSS\n.ends\n")
    with pytest.raises(CharError, match="subckt"):
        char.check_netlist(path, "nu_lc_tcm")


def test_lef_area_and_a_garbled_lef(tmp_path):
    built = ROOT / "build" / "lef" / "nu_lc_tcm.lef"
    assert char.lef_area_um2(built, "nu_lc_tcm") == pytest.approx(80.0 * 30.24)
    path = tmp_path / "nu_lc_tcm.lef"
    path.write_text(built.read_text().replace("SIZE 80.000 BY 30.240 ;", "SIZE 80.000 BY ;"))
    with pytest.raises(CharError, match="SIZE"):
        char.lef_area_um2(path, "nu_lc_tcm")
    with pytest.raises(CharError):
        char.lef_area_um2(tmp_path / "missing.lef", "nu_lc_tcm")
    with pytest.raises(CharError, match="no MACRO"):
        char.lef_area_um2(built, "nu_lc_pccm1")


def test_failed_measure_in_a_control_block_is_an_error():
    log = ("d_0_0 = 1.2e-07 targ= 2e-07 trig= 8e-08\n"
           " meas tran s_0_0 trig v(out) val=0.12 rise=1 targ v(out) val=1.08 rise=1 failed!\n")
    assert spice.figures(log, ["d_0_0"]) == {"d_0_0": 1.2e-07}
    with pytest.raises(spice.SpiceError, match="s_0_0 failed"):
        spice.figures(log, ["s_0_0"])


# the time scale

def test_expected_edge_follows_the_weaker_device_in_either_order():
    assert char.expected_edge_s(10e-9, 5e-9, "VDDL") == pytest.approx(2e-15 / 5e-9)
    assert char.expected_edge_s(5e-9, 10e-9, "VDDL") == pytest.approx(2e-15 / 5e-9)


def test_expected_edge_is_never_under_20_ns():
    just_over = 2e-15 / 20e-9 * 1.01
    assert char.expected_edge_s(just_over, 1.0, "VDDL") == pytest.approx(20e-9)
    assert char.expected_edge_s(just_over / 1.02, 1.0, "VDDL") > 20e-9


def test_no_reference_current_is_an_error():
    with pytest.raises(CharError, match="reference"):
        char.expected_edge_s(0.0, 1e-9, "VDDL")
