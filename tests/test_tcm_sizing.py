"""benches/tcm_sizing.py: the TCM's candidates, its worst row and its 1 MHz verdict, without layout
builds."""

import importlib.util
import re
import sys
from pathlib import Path

import pytest

from nushift import circuit
from nushift import kit as kitmod
from nushift import spice
from nushift.spice import SpiceError

ROOT = Path(__file__).resolve().parents[1]
STUB = ROOT / "tests" / "cases" / "benches" / "tcm_switch_dut.sp"


def load_script():
    sys.path.insert(0, str(ROOT / "benches"))
    spec = importlib.util.spec_from_file_location("tcm_sizing", ROOT / "benches" / "tcm_sizing.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


script = load_script()
sizing = sys.modules["sizing"]
TCM = script.CONVERTER
SCHEMATIC = TCM.schematic.read_text()
INTENT = TCM.intent.read_text()
RULES = [sizing.Criterion("delay_mismatch", "edges", "delay_mismatch_pct", "max", 10.0, "delay mismatch (%)"),
         sizing.Criterion("slew_mismatch", "edges", "slew_mismatch_pct", "max", 20.0, "slew mismatch (%)")]


@pytest.fixture(scope="module")
def kit():
    return kitmod.load()


def variant(sizes):
    return sizing.variant(SCHEMATIC, INTENT, sizes, TCM.finger_min_um)


def written(tmp_path, sizes):
    schematic, intent = variant(sizes)
    folder = tmp_path / "cells" / "nu_lc_tcm"
    folder.mkdir(parents=True)
    (folder / "nu_lc_tcm.spice").write_text(schematic)
    (folder / "nu_lc_tcm.toml").write_text(intent)
    return {d.name: d for d in circuit.load("nu_lc_tcm", tmp_path).devices}, schematic


# variants

def test_the_variant_carries_width_fingers_and_length_to_the_generator(tmp_path):
    before = {d.name: d for d in circuit.load("nu_lc_tcm", ROOT).devices}
    devices, schematic = written(tmp_path, {"XMN2": (4.5, 2), "XMP2": (0.45, 1, 0.26)})
    assert (devices["XMN2"].w_nm, devices["XMN2"].fingers, devices["XMN2"].l_nm) == (4500, 2, 130)
    assert (devices["XMP2"].w_nm, devices["XMP2"].fingers, devices["XMP2"].l_nm) == (450, 1, 260)
    for name in set(before) - {"XMN2", "XMP2"}:
        assert devices[name] == before[name]
    assert "XMN2 2 x 2.25 um" in schematic


def test_the_variant_changes_only_the_sized_lines():
    schematic, intent = variant(script.SIZINGS["first"])
    for before, after in [(SCHEMATIC, schematic), (INTENT, intent)]:
        lines = [(a, b) for a, b in zip(before.splitlines(), after.splitlines()) if a != b]
        assert len(before.splitlines()) == len(after.splitlines())
        assert all(re.match(r"(X\w+ .*w=|\* fingers:|X\w+ = \d)", b) for _, b in lines)


def test_an_empty_sizing_leaves_both_files_as_committed():
    assert variant({}) == (SCHEMATIC, INTENT)


def test_an_unknown_device_fails():
    with pytest.raises(sizing.SizingError, match="no device XMN9"):
        variant({"XMN2": 3.0, "XMN9": 1.0})


@pytest.mark.parametrize("value", [3.0, (6.0, 2), (9.0, 3)])
def test_three_um_a_finger_is_accepted(value):
    variant({"XMPI": value})


@pytest.mark.parametrize("value", [3.01, (6.02, 2), (9.0, 2)])
def test_a_finger_over_three_um_fails(value):
    with pytest.raises(sizing.SizingError, match="over 3.0 um"):
        variant({"XMPI": value})


@pytest.mark.parametrize("value, message", [
    ((1.25, 2), "off the 10 nm grid"), ((1.0, 0), "fingers"), ((1.0, 1.5), "fingers"),
    ("1.0", "not a width"), ((1.0, 1, 0.12), "under 0.13 um"), (0.0, "width 0")])
def test_a_garbled_size_fails(value, message):
    with pytest.raises(sizing.SizingError, match=message):
        variant({"XMN1": value})


def test_an_intent_without_the_device_fails():
    intent = re.sub(r"(?m)^XMN2 = \d+\n", "", INTENT)
    with pytest.raises(sizing.SizingError, match="XMN2: 0 lines"):
        sizing.variant(SCHEMATIC, intent, {"XMN2": 3.0})


def test_the_grid_names_each_row_and_folds_wide_devices_over_the_first_sizing():
    rows = sizing.grid(TCM, {"XMPI": [6.0, 9.0], "XMN2": [4.5]})
    assert list(rows) == ["pi-6_n2-4.5", "pi-9_n2-4.5"]
    assert rows["pi-9_n2-4.5"] == dict(script.FIRST, XMPI=(9.0, 3, 0.13), XMN2=(4.5, 2, 0.13))
    assert rows["pi-6_n2-4.5"]["XMPI"] == (6.0, 2, 0.13)


# picks

def edges(delay, slew):
    return {"delay_mismatch_pct": delay, "slew_mismatch_pct": slew}


def test_a_corner_just_past_a_limit_is_a_miss():
    found = sizing.misses({c: {"edges": e} for c, e in [
        ("a", edges(10.0, 20.0)), ("b", edges(10.01, 20.0)), ("c", edges(10.0, 20.01)),
        ("d", edges(None, 1.0))]}, RULES)
    assert found == ["delay_mismatch at b", "slew_mismatch at c", "delay_mismatch at d"]


def test_the_worst_row_names_the_corner_and_counts_the_misses():
    result = {"sizes": sizing.described(SCHEMATIC, INTENT, script.DEVICES),
              "corners": {"a": {"edges": dict(edges(4.0, 25.0), tpd_rise_s=1e-7, tpd_fall_s=1.1e-7,
                                              slew_rise_s=1e-9, slew_fall_s=1.2e-9)},
                          "b": {"edges": dict(edges(12.0, 3.0), tpd_rise_s=1e-7, tpd_fall_s=1.1e-7,
                                              slew_rise_s=1e-9, slew_fall_s=1.2e-9)}},
              "special": {"energy_ext_j": 3.4e-13, "energy_ratio": 0.66, "delay_ratio": 1.24,
                          "follows": True}}
    last = sizing.rows(TCM, "s", result, RULES)[-1]
    assert last[2:] == ["worst", "", "", "", "", "12.0 (b)", "25.0 (a)", "340.0", "0.660",
                        "1.240", "yes", "2"]
    assert sizing.rows(TCM, "s", result, RULES, summary=True) == [
        ["s", sizing.widths_text(TCM, result["sizes"])] + last[2:]]
    assert sizing.head(TCM, RULES)[-5:] == ["energy per cycle (fJ)", "energy ratio", "delay ratio",
                                            "follows 1 MHz", "misses"]


def test_the_rows_are_the_edge_benchs_mismatch_rows_of_the_limits_file():
    assert [(r.row, r.bound, r.limit) for r in sizing.criteria(TCM)] == [
        ("delay_mismatch", "max", 10.0), ("slew_mismatch", "max", 20.0)]


def test_the_candidates_are_the_first_sweeps():
    assert len(script.SIZINGS) == 111
    assert list(script.SIZINGS)[:3] == ["first", "p3-0.45", "p3-0.6"]


# the 1 MHz verdict

GOOD = {"tpd_rise_ext_s": 150e-9, "tpd_fall_ext_s": 170e-9, "out_ext_min_hi_v": 0.0,
        "out_ext_max_hi_v": 1.2, "out_ext_min_lo_v": 0.0, "out_ext_max_lo_v": 1.2}


@pytest.mark.parametrize("name, value, verdict", [
    ("out_ext_max_hi_v", 1.081, True), ("out_ext_max_hi_v", 1.079, False),
    ("out_ext_max_lo_v", 1.081, True), ("out_ext_max_lo_v", 1.079, False),
    ("out_ext_min_hi_v", 0.119, True), ("out_ext_min_hi_v", 0.121, False),
    ("out_ext_min_lo_v", 0.119, True), ("out_ext_min_lo_v", 0.121, False),
    ("tpd_rise_ext_s", 499e-9, True), ("tpd_rise_ext_s", 501e-9, False),
    ("tpd_fall_ext_s", 499e-9, True), ("tpd_fall_ext_s", 501e-9, False),
    ("tpd_rise_ext_s", None, False), ("tpd_fall_ext_s", None, False)])
def test_out_follows_only_with_both_swings_and_both_delays(name, value, verdict):
    assert script.follows(dict(GOOD, **{name: value}), 1.2, 500e-9) is verdict


def stand_in(path, switch_at="{vddl/2}"):
    path.write_text(STUB.read_text().replace("vt={vddl/2}", f"vt={switch_at}"))
    return path


def test_the_one_mhz_run_reads_a_stand_in_that_follows(tmp_path, kit):
    corner = spice.corners(sizing.LIMITS)[script.ENERGY_CORNER]
    f = script.one_mhz(tmp_path / "run", stand_in(tmp_path / "sch.sp"),
                       stand_in(tmp_path / "ext.sp"), corner, kit)
    assert f["follows"] is True
    assert f["out_ext_max_hi_v"] == pytest.approx(1.2, abs=0.01)
    assert f["out_ext_min_lo_v"] == pytest.approx(0.0, abs=0.01)


def test_a_stand_in_that_never_switches_does_not_follow(tmp_path, kit):
    corner = spice.corners(sizing.LIMITS)[script.ENERGY_CORNER]
    f = script.one_mhz(tmp_path / "run", stand_in(tmp_path / "sch.sp"),
                       stand_in(tmp_path / "ext.sp", "{2*vddl}"), corner, kit)
    assert f["tpd_rise_ext_s"] is None
    assert f["follows"] is False


# nushift.spice helpers the sweeps use

LOG = """tpd_rise = 1.5e-07
.meas tran tpd_fall when v(out)=0.6 failed!
tpd_mean            =   failed
energy = 3e-13
"""


def test_a_failed_measure_reads_none_and_a_missing_one_fails():
    assert spice.figures_or_failed(LOG, ["tpd_rise", "tpd_fall", "tpd_mean"]) == {
        "tpd_rise": 1.5e-7, "tpd_fall": None, "tpd_mean": None}
    with pytest.raises(SpiceError, match="slew_rise was not printed"):
        spice.figures_or_failed(LOG, ["tpd_rise", "slew_rise"])
    with pytest.raises(SpiceError, match="not a number"):
        spice.figures_or_failed(LOG.replace("3e-13", "3e-13x"), ["energy"])
    for extra, name in [("tpd_fall = 1e-7\n", "tpd_fall"), ("tpd_mean = 2e-7\n", "tpd_mean")]:
        with pytest.raises(SpiceError, match="as a value and as failed"):
            spice.figures_or_failed(LOG + extra, [name])


def test_run_all_returns_each_log_under_its_key_and_needs_a_worker(tmp_path, kit):
    jobs = {name: (tmp_path / name, f"{name}\nV1 a 0 {volts}\nR1 a 0 1k\n.control\nop\n"
                   f"let v = v(a)\necho \"va = $&v\"\nquit\n.endc\n.end\n")
            for name, volts in [("one", 1), ("two", 2)]}
    logs = spice.run_all(jobs, kit, 2)
    assert [spice.figures(logs[name], ["va"])["va"] for name in ("one", "two")] == [1.0, 2.0]
    with pytest.raises(SpiceError, match="at least one"):
        spice.run_all({}, kit, 0)
