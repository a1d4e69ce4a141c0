"""nushift.datasheet on the built views of every characterised cell, and its checks on broken
inputs."""

import dataclasses
import json
import re
from pathlib import Path

import pytest

from nushift import circuit
from nushift import datasheet as ds
from nushift import kit as kitmod
from nushift import spice
from nushift import template
from nushift.spice import SpiceError
from conftest import CHARACTERISED, pending_keys

ROOT = Path(__file__).resolve().parents[1]
# the broken-input cases edit the TCM's files
CELL = "nu_lc_tcm"
CHAR = ROOT / "build" / "char" / f"{CELL}.json"
LEF = ROOT / "build" / "lef" / f"{CELL}.lef"
TT = "tt_025C_1v20_vddl0v25"
JOBS = 2
# the characterised cells that have a converter's sheet
CONVERTERS = [c for c in CHARACTERISED if isinstance(ds.SHEETS.get(c), ds.Sheet)]


@pytest.fixture(scope="module", params=CONVERTERS)
def cell(request):
    return request.param


@pytest.fixture(scope="module")
def tcm_sheets(tmp_path_factory):
    """The TCM's datasheet built twice from the same inputs, each into its own folder."""
    folders = [tmp_path_factory.mktemp(f"tcm_sheet{n}") for n in (1, 2)]
    for folder in folders:
        ds.build(CELL, ROOT, folder, JOBS, plots=False)
    return folders


@pytest.fixture(scope="module")
def sheets(cell, tcm_sheets, tmp_path_factory):
    """The cell's datasheet; each build runs the FO4 bench at every corner (about 30 s a run),
    so the other cells are built once."""
    if cell == CELL:
        return tcm_sheets
    folder = tmp_path_factory.mktemp(f"sheet_{cell}")
    ds.build(cell, ROOT, folder, JOBS, plots=False)
    return [folder]


@pytest.fixture(scope="module")
def char(cell):
    return json.loads((ROOT / "build" / "char" / f"{cell}.json").read_text())


@pytest.fixture(scope="module")
def tcm_char():
    return json.loads(CHAR.read_text())


def bench_figures(folder, corner, bench, names, cell=CELL, sheet=None):
    """One converter's figures of one bench run of a sheet (by default the cell's own), without
    the converter's name in front."""
    log = (folder / "runs" / (sheet or cell) / "corners" / corner / bench / "run.log").read_text()
    printed = spice.figures(log, [f"{cell}_{name}" for name in names])
    return {name: printed[f"{cell}_{name}"] for name in names}


def other_cells(cell):
    return [c for c in ds.compared_cells(cell, ROOT, ds.library_cells(ROOT)) if c != cell]


def table_rows(text, heading):
    """The rows of the first table under a heading, keyed by the header less its limit."""
    section = text.split(f"## {heading}\n", 1)[1].split("\n## ", 1)[0]
    lines = [line for line in section.splitlines() if line.startswith("|")]
    header = [re.sub(r" \(.*\)$", "", c.strip()) for c in lines[0].strip("|").split("|")]
    return [dict(zip(header, (c.strip() for c in line.strip("|").split("|"))))
            for line in lines[2:]]


def seconds(text):
    value, unit = text.split()
    scale = {"ps": 1e-12, "ns": 1e-9, "us": 1e-6}
    return float(value) * scale[unit]


# the real build

def test_rebuild_gives_identical_bytes(tcm_sheets):
    first, second = (folder / f"{CELL}.md" for folder in tcm_sheets)
    assert first.read_bytes() == second.read_bytes()
    assert str(tcm_sheets[0]) not in first.read_text()


def test_timing_row_is_the_json_rounded(cell, sheets, char):
    rows = {r["corner"]: r for r in table_rows((sheets[0] / f"{cell}.md").read_text(), "Timing")}
    assert set(rows) == set(char["corners"])
    i, j = ds.SPECIFY_POINT
    data = char["corners"][TT]
    for edge in ("rise", "fall"):
        value = data[f"delay_{edge}_s"][i][j]
        assert seconds(rows[TT][f"{edge} delay"]) == pytest.approx(float(f"{value:.3g}"),
                                                                   rel=1e-9)
    rise, fall = data["delay_rise_s"][i][j], data["delay_fall_s"][i][j]
    by_hand = 200 * abs(rise - fall) / (rise + fall)
    assert float(rows[TT]["delay mismatch"].rstrip(" %")) == pytest.approx(by_hand, rel=5e-3)


def test_pin_table_holds_the_greatest_input_cap(cell, sheets, char):
    rows = {r["pin"]: r for r in table_rows((sheets[0] / f"{cell}.md").read_text(), "Pins")}
    greatest = max(c[f"input_cap_{e}_f"] for c in char["corners"].values() for e in ("rise",
                                                                                     "fall"))
    assert rows["IN"]["capacitance"].startswith(ds.si(greatest, "F"))
    assert rows["OUT"]["capacitance"].startswith(ds.si(char["max_load_f"], "F"))
    assert [rows[p]["direction"] for p in ("IN", "OUT")] == ["input", "output"]


def rows_by_corner_and_cell(text, heading):
    return {(r["corner"], r["cell"]): r for r in table_rows(text, heading)}


def test_power_rows_are_the_bench_rounded(cell, sheets):
    rows = rows_by_corner_and_cell((sheets[0] / f"{cell}.md").read_text(),
                                   "Energy and static power")
    compared = [cell] + other_cells(cell)
    corners = list(spice.corners(ROOT / ds.LIMITS))
    assert list(rows) == [(corner, c) for corner in corners for c in compared]
    followed = []
    for (corner, of), row in rows.items():
        energy = bench_figures(sheets[0], corner, "energy", ds.ENERGY_FIGURES, of, cell)
        static = bench_figures(sheets[0], corner, "static", ds.STATIC_FIGURES, of, cell)
        followed.append(ds.converts(energy))
        assert row["energy per cycle"] == (ds.si(energy["energy_per_cycle_fj"] * 1e-15, "J")
                                           if followed[-1] else "does not follow 1 MHz")
        assert row["static, IN low"] == ds.si(static["static_power_in_low_nw"] * 1e-9, "W")
        assert row["static, IN high"] == ds.si(static["static_power_in_high_nw"] * 1e-9, "W")
    assert any(followed)


def test_each_sheet_holds_the_other_converter_from_the_same_runs(sheets, cell):
    """The PCCM4's sheet gives the TCM's figures beside its own and the TCM's the PCCM4's,
    and both read the same converter's figures from their own runs."""
    others = other_cells(cell)
    assert others and set(others) | {cell} == set(CONVERTERS)
    text = (sheets[0] / f"{cell}.md").read_text()
    for heading in ("Edge matching", "Energy and static power"):
        rows = rows_by_corner_and_cell(text, heading)
        assert {of for _, of in rows} == {cell, *others}
    assert f"Each corner has a row for {cell} and one for {', '.join(others)}" in text


def test_static_power_is_the_characterised_leakage(cell, sheets, char):
    """Second simulation: the static bench's two states against the characteriser's
    operating points. IN low and IN high differ a hundredfold at tt, so a swap shows."""
    figures = bench_figures(sheets[0], TT, "static", ds.STATIC_FIGURES, cell)
    data = char["corners"][TT]
    assert figures["static_power_in_low_nw"] * 1e-9 == pytest.approx(data["leakage_low_w"],
                                                                     rel=0.01)
    assert figures["static_power_in_high_nw"] * 1e-9 == pytest.approx(data["leakage_high_w"],
                                                                      rel=0.01)


def energy_by_hand(data):
    """One 1 MHz cycle from the characterisation: both edges' internal energy at the fastest
    ramp (between the 3 fF and 10 fF columns, the bench has 5 fF), the bench load's C V^2
    once a period, and half a microsecond of static power in each state."""
    internal = sum((data[f"energy_{e}_j"][0][1] + data[f"energy_{e}_j"][0][2]) / 2
                   for e in ("rise", "fall"))
    static = (data["leakage_low_w"] + data["leakage_high_w"]) * 0.5e-6
    return internal + static + 5e-15 * data["vdd"] ** 2


def test_energy_per_cycle_by_hand(cell, sheets, char):
    figures = bench_figures(sheets[0], TT, "energy", ds.ENERGY_FIGURES, cell)
    assert ds.converts(figures)
    assert figures["energy_per_cycle_fj"] * 1e-15 == pytest.approx(
        energy_by_hand(char["corners"][TT]), rel=0.03)


# The sweep's edge bench, like the Liberty check of tests/test_liberty.py, runs a second cycle
# 2.7 us after the first, before the PCCM4's x has recovered, and reads its rise early.
SWEEP_MISSES = {("nu_lc_pccm4", "rise"): "brief:test:pccm4_edge_bench_rise_delay"}


def test_sweep_matches_the_characterisation(cell, tmp_path, char):
    """Second simulation of the sweep's ends at tt. At 250 mV the edge bench's 10 ns input
    edge (8 ns from 10 to 90 %) into 10 fF is the characteriser's fastest ramp and middle
    load. The energy at 250 mV and at 500 mV is the hand sum of the two corners."""
    kit = kitmod.load()
    corners = spice.corners(ROOT / ds.LIMITS)
    netlists = ds.bench_netlists(ROOT, ds.library_cells(ROOT))
    runs = ds.sweep_runs(cell, corners, netlists, tmp_path, kit, ROOT, points=[0.25, 0.5])
    runs = {key: run for key, run in runs.items()
            if key[0] == TT and (key[1] == 0.25 or key[2] == "energy")}
    found = ds.run_all(runs, kit, JOBS)
    data = char["corners"][TT]
    assert data["slews_s"][0] == pytest.approx(8e-9, rel=0.02)
    assert data["loads_f"][2] == pytest.approx(10e-15)
    edges = found[TT, 0.25, "edges"]
    for edge in ("rise", "fall"):
        agrees = edges[f"tpd_{edge}_s"] == pytest.approx(data[f"delay_{edge}_s"][0][2], rel=0.03)
        if (cell, edge) in SWEEP_MISSES:
            assert not agrees and SWEEP_MISSES[cell, edge] in pending_keys()
        else:
            assert agrees, edge
    for vddl, corner in ((0.25, TT), (0.5, "tt_025C_1v20_vddl0v50")):
        energy = found[TT, vddl, "energy"]
        assert ds.converts(energy)
        assert energy["energy_per_cycle_fj"] * 1e-15 == pytest.approx(
            energy_by_hand(char["corners"][corner]), rel=0.03)


# numbers

@pytest.mark.parametrize("value, unit, text", [
    (1.288274e-07, "s", "129 ns"), (3.1392e-05, "s", "31.4 us"), (2e-08, "s", "20.0 ns"),
    (9.996e-07, "s", "1.00 us"), (5.49431e-10, "W", "549 pW"), (6.2774e-17, "J", "62.8 aJ"),
    (0.0, "W", "0 W")])
def test_si(value, unit, text):
    assert ds.si(value, unit) == text


@pytest.mark.parametrize("value, text", [(100.008, "100"), (0.00307503, "0.00308"),
                                         (47.23, "47.2"), (999.6, "1000"), (5.0, "5.00")])
def test_sig3(value, text):
    assert ds.sig3(value) == text


@pytest.mark.parametrize("value", [float("nan"), float("inf"), "1.0", None, True])
def test_a_value_that_is_no_number_fails(value):
    with pytest.raises(ds.DatasheetError):
        ds.si(value, "s")


def test_mismatch_in_either_order():
    assert ds.mismatch_pct(1.0, 3.0) == ds.mismatch_pct(3.0, 1.0) == pytest.approx(100.0)
    with pytest.raises(ds.DatasheetError):
        ds.mismatch_pct(0.0, 0.0)


@pytest.mark.parametrize("high, low, follows", [
    (90.0, 100.0, True), (89.99, 100.0, False), (100.0, 89.99, False), (100.0, 90.0, True)])
def test_swing_limit(high, low, follows):
    assert ds.converts({"swing_high_pct": high, "swing_low_pct": low}) is follows


def test_energy_points_leave_out_a_vddl_that_does_not_follow():
    sweep = {(ds.PLOT_CORNERS[0], v, "energy"): {"energy_per_cycle_fj": 100 * v,
                                                 "swing_high_pct": 50.0 if v < 0.3 else 100.0,
                                                 "swing_low_pct": 100.0}
             for v in ds.SWEEP_VDDL}
    good, bad = ds.energy_points(sweep, ds.PLOT_CORNERS[0])
    assert bad == [0.25]
    assert [v for v, _ in good] == list(ds.SWEEP_VDDL[1:])


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
@pytest.mark.parametrize("rise_first", [True, False])
def test_greatest_input_cap_in_either_order(order, rise_first):
    small, large = (1e-15, 3e-15) if rise_first else (3e-15, 1e-15)
    caps = {"a": {"input_cap_rise_f": 2e-15, "input_cap_fall_f": 2e-15},
            "b": {"input_cap_rise_f": small, "input_cap_fall_f": large}}
    char = {"corners": {name: caps[name] for name in order}}
    assert ds.greatest_input_cap(char) == (3e-15, "b")


@pytest.mark.parametrize("values", [(1.08, 1.2), (1.2, 1.08)])
def test_supply_range_in_either_order(values):
    corners = {str(i): {"vdd": v} for i, v in enumerate(values)}
    assert ds.supply_range(corners, "vdd") == "1.08 to 1.20 V"


@pytest.mark.parametrize("values", [(0.5, 0.25), (0.25, 0.5)])
def test_a_converter_sheet_names_the_two_vddl_ends_in_either_order(tcm, values):
    corners = {str(i): {"vdd": 1.2, "vddl": v} for i, v in enumerate(values)}
    text = ds.supply_lines(ds.read_lef(LEF, CELL), tcm, corners, "x",
                           ds.vddl_ends(corners, "between."))[2]
    assert "at VDDL 0.25 and 0.50 V alone" in text
    assert text.endswith("not bounded by those at the ends: between.")
    assert "the ranges are those" not in text.lower()


@pytest.mark.parametrize("values, words", [((0.25, 0.4, 0.5), "0.25, 0.40, 0.50 V"),
                                           ((0.25, 0.25), "0.25 V")])
def test_corners_at_other_than_two_vddl_fail(values, words):
    corners = {str(i): {"vdd": 1.2, "vddl": v} for i, v in enumerate(values)}
    with pytest.raises(ds.DatasheetError, match=f"VDDL at {words}, and"):
        ds.vddl_ends(corners, "between.")


# broken inputs

@pytest.fixture
def fake_root(tmp_path):
    """A project root whose build/char is its own; every other input is the real one."""
    for name in ("signoff", "cells", "benches"):
        (tmp_path / name).symlink_to(ROOT / name)
    (tmp_path / "build").mkdir()
    for name in ("extracted", "lef", "gds"):
        (tmp_path / "build" / name).symlink_to(ROOT / "build" / name)
    (tmp_path / "build" / "char").mkdir()
    return tmp_path


def write_char(root, data):
    path = root / "build" / "char" / f"{CELL}.json"
    path.write_text(data if isinstance(data, str) else json.dumps(data))
    return path


def run_main(root, monkeypatch, capsys):
    monkeypatch.chdir(root)
    code = ds.main([CELL, "-j", "1", "--out", str(root / "out")])
    return code, capsys.readouterr().err


def test_missing_char_fails(fake_root, monkeypatch, capsys):
    code, err = run_main(fake_root, monkeypatch, capsys)
    assert code == 1 and f"{CELL}.json" in err
    assert not (fake_root / "out" / f"{CELL}.md").exists()


@pytest.mark.parametrize("where, key", [(None, "netlist_sha256"), (None, "max_load_f"),
                                        (TT, "min_pulse_low_s"), (TT, "delay_fall_s"),
                                        ("ss_m40C_1v08_vddl0v25", "leakage_high_w")])
def test_char_lacking_a_key_fails(fake_root, monkeypatch, capsys, tcm_char, where, key):
    data = json.loads(json.dumps(tcm_char))
    del (data if where is None else data["corners"][where])[key]
    write_char(fake_root, data)
    code, err = run_main(fake_root, monkeypatch, capsys)
    assert code == 1 and key in err


def edited(char, edit):
    data = json.loads(json.dumps(char))
    edit(data)
    return data


@pytest.mark.parametrize("edit, words", [
    (lambda d: d["corners"][TT]["delay_rise_s"][1].__setitem__(2, "fast"), "delay_rise_s"),
    (lambda d: d["corners"][TT]["slew_fall_s"].pop(), "slew_fall_s"),
    (lambda d: d["corners"][TT].__setitem__("vddl", 0.3), "vddl"),
    (lambda d: d["corners"].pop(TT), "corners"),
    (lambda d: d.__setitem__("netlist_sha256", "0" * 64), "another extracted netlist"),
    (lambda d: d.__setitem__("cell", "nu_lc_pccm4"), "nu_lc_pccm4")])
def test_garbled_char_fails(fake_root, monkeypatch, capsys, tcm_char, edit, words):
    write_char(fake_root, edited(tcm_char, edit))
    code, err = run_main(fake_root, monkeypatch, capsys)
    assert code == 1 and words in err


def test_char_that_is_not_json_fails(fake_root, monkeypatch, capsys):
    write_char(fake_root, '{"cell": "nu_lc_tcm", "corners": {')
    code, err = run_main(fake_root, monkeypatch, capsys)
    assert code == 1 and "not JSON" in err


def test_unknown_cell_fails(monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    assert ds.main(["nu_lc_unknown", "-j", "1", "--out", "/nonexistent"]) == 1
    assert "no datasheet" in capsys.readouterr().err


def test_failed_measure_is_an_error(tmp_path):
    deck = "\n".join(["failed measure", "V1 a 0 PULSE(0 1 1n 1n 1n 5n 10n)", "R1 a 0 1k",
                      ".tran 0.1n 20n", ".meas tran energy_per_cycle_fj WHEN v(a)=5",
                      ".control", "run", "quit", ".endc", ".end", ""])
    run = ds.Run(tmp_path / "run", deck, ["energy_per_cycle_fj"])
    with pytest.raises(SpiceError, match="energy_per_cycle_fj"):
        ds.run_all({"one": run}, kitmod.load(), 1)


# the frame against the template

@pytest.fixture(scope="module")
def frame():
    return template.load()


@pytest.fixture(scope="module")
def tcm():
    return circuit.load(CELL, ROOT)


def lef_with(tmp_path, old, new):
    text = LEF.read_text()
    assert text.count(old) == 1
    path = tmp_path / f"{CELL}.lef"
    path.write_text(text.replace(old, new))
    return ds.read_lef(path, CELL), path


def test_built_lef_matches_the_template(frame, tcm):
    ds.check_frame(ds.read_lef(LEF, CELL), frame, tcm, LEF)


@pytest.mark.parametrize("old, new", [
    ("SIZE 80.000 BY 30.240", "SIZE 80.000 BY 30.245"),
    ("RECT 0.000 19.320 80.000 21.000", "RECT 0.000 19.325 80.000 21.000"),
    ("RECT 6.380 0.000 7.060 1.300", "RECT 6.385 0.000 7.065 1.300"),
    ("RECT 14.060 23.620 14.740 30.240", "RECT 14.060 23.620 14.745 30.240"),
    ("RECT 14.060 23.620 14.740 30.240 ;\n        RECT 14.300 23.410 14.500 30.240",
     "RECT 14.060 23.620 14.740 30.235 ;\n        RECT 14.300 23.410 14.500 30.235")])
def test_lef_one_grid_off_the_template_fails(tmp_path, frame, tcm, old, new):
    lef, path = lef_with(tmp_path, old, new)
    with pytest.raises(ds.DatasheetError):
        ds.check_frame(lef, frame, tcm, path)


@pytest.mark.parametrize("old, new", [("  SIZE 80.000 BY 30.240 ;\n", ""),
                                      ("      LAYER Metal2 ;\n        RECT 6.380 0.000 7.060 1.300 ;\n", ""),
                                      ("MACRO nu_lc_tcm", "MACRO nu_lc_other")])
def test_garbled_lef_fails(tmp_path, old, new):
    path = tmp_path / f"{CELL}.lef"
    text = LEF.read_text()
    assert text.count(old) == 1
    path.write_text(text.replace(old, new))
    with pytest.raises(ds.DatasheetError):
        ds.read_lef(path, CELL)


def test_the_device_region_is_the_metal1_obs(frame):
    text = ds.device_region(ds.read_lef(LEF, CELL), LEF)
    assert text.startswith("x 1.30 to 25.82 um, y 1.30 to 23.62 um")


def test_a_split_metal1_obs_fails(tmp_path):
    lef, path = lef_with(tmp_path, "      RECT 1.300 1.300 25.820 23.620 ;\n    LAYER Via1",
                         "      RECT 1.300 1.300 25.820 20.000 ;\n      RECT 1.300 20.000 25.820 23.620 ;\n"
                         "    LAYER Via1")
    with pytest.raises(ds.DatasheetError, match="2 Metal1 OBS rectangles"):
        ds.device_region(lef, path)


@pytest.mark.parametrize("cell", sorted(ds.SHEETS))
def test_every_device_needs_a_role(cell):
    circ = circuit.load(cell, ROOT)
    roles = dict(ds.SHEETS[cell].roles)
    assert len(ds.sizing_rows(circ, roles)) == len(circ.devices)
    for broken in ({k: v for k, v in roles.items() if k != "XMN2"}, dict(roles, XMP9=("core", "x"))):
        with pytest.raises(ds.DatasheetError):
            ds.sizing_rows(circ, broken)


@pytest.mark.parametrize("cell", CONVERTERS)
def test_the_core_has_the_study_count_of_devices(cell):
    sheet = ds.SHEETS[cell]
    core = [name for name, (stage, _) in sheet.roles.items() if stage == "core"]
    assert len(core) == sheet.study.transistors


# plots

def test_plots_are_byte_stable(tmp_path):
    corners = spice.corners(ROOT / ds.LIMITS)
    sweep = {}
    for n, base in enumerate(ds.PLOT_CORNERS):
        for v in ds.SWEEP_VDDL:
            sweep[base, v, "edges"] = {"tpd_rise_s": (n + 1) * 1e-9 / v,
                                       "tpd_fall_s": (n + 2) * 1e-9 / v}
            sweep[base, v, "energy"] = {"energy_per_cycle_fj": 300 * v, "swing_low_pct": 100.0,
                                        "swing_high_pct": 10.0 if n and v < 0.4 else 100.0}
    limits = ds.read_limits(ROOT / ds.CONFIG)
    drives = {str(deck): ds.bench_drive(ROOT / deck, CELL) for deck in (ds.EDGE_BENCH,
                                                                        ds.ENERGY_BENCH)}
    paths = []
    for folder in (tmp_path / "a", tmp_path / "b"):
        folder.mkdir()
        paths.append(ds.plot_sweep(CELL, sweep, corners, folder, limits, drives))
    for first, second in zip(*paths):
        assert first.read_bytes() == second.read_bytes()
        assert re.search(rb"20\d\d-\d\d-\d\d", first.read_bytes()) is None


# limits beside the figures

ENERGY_BENCH = ds.ENERGY_BENCH
STATIC_BENCH = ds.STATIC_BENCH


def header_of(text, heading):
    section = text.split(f"## {heading}\n", 1)[1].split("\n## ", 1)[0]
    line = next(line for line in section.splitlines() if line.startswith("|"))
    return [c.strip() for c in line.strip("|").split("|")]


def expected_header(limits, deck, label, figure, cell=CELL):
    return ds.with_limit(label, ds.limit_text(limits.of_bench(deck, f"{cell}_{figure}"), figure))


def test_limits_stand_beside_the_judged_figures(cell, sheets):
    """Both converters have the same rows, so the header carries them."""
    text = (sheets[0] / f"{cell}.md").read_text()
    limits = ds.read_limits(ROOT / ds.CONFIG)
    edges = header_of(text, "Edge matching")
    for label, figure in (("delay mismatch", "delay_mismatch_pct"),
                          ("slew mismatch", "slew_mismatch_pct")):
        headers = {expected_header(limits, ds.EDGE_BENCH, label, figure, c)
                   for c in CONVERTERS}
        assert limits.of_bench(ds.EDGE_BENCH, f"{cell}_{figure}") and len(headers) == 1
        assert headers.pop() in edges
    power = header_of(text, "Energy and static power")
    for deck, label, figure in ((ENERGY_BENCH, "energy per cycle", "energy_per_cycle_fj"),
                                (ENERGY_BENCH, "swing high", "swing_high_pct"),
                                (ENERGY_BENCH, "swing low", "swing_low_pct"),
                                (STATIC_BENCH, "static, IN low", "static_power_in_low_nw"),
                                (STATIC_BENCH, "static, IN high", "static_power_in_high_nw")):
        assert limits.of_bench(deck, f"{cell}_{figure}")
        assert expected_header(limits, deck, label, figure, cell) in power
    assert "delay mismatch" in header_of(text, "Timing")
    assert "Limits of" not in text


def test_limits_that_differ_between_the_converters_are_listed(tmp_path, logged_runs):
    limits = str(ds.ADDED)
    root = edited_root(tmp_path, {limits: (ROOT / limits).read_text() + (
        '\n[[spec]]\nname = "pccm4_energy_tighter"\n'
        'figure = "energy.nu_lc_pccm4_energy_per_cycle_fj"\nmax = 500\nunit = "fJ"\n')})
    sheet = ds.build(CELL, root, tmp_path / "out", 1, plots=False)[0].read_text()
    power = header_of(sheet, "Energy and static power")
    assert "energy per cycle" in power and "swing high (min 90 %)" in power
    assert ("Limits of energy per cycle: nu_lc_tcm (max 1 pJ), nu_lc_pccm4 (max 1 pJ; "
            "max 500 fJ)." in sheet)


def test_edge_rows_are_the_bench_rounded(cell, sheets):
    rows = rows_by_corner_and_cell((sheets[0] / f"{cell}.md").read_text(), "Edge matching")
    corners = list(spice.corners(ROOT / ds.LIMITS))
    assert list(rows) == [(corner, c) for corner in corners for c in [cell] + other_cells(cell)]
    for (corner, of), row in rows.items():
        edges = bench_figures(sheets[0], corner, "edges", ds.EDGE_TABLE_FIGURES, of, cell)
        values = list(row.values())
        assert values[2:] == [ds.si(edges["tpd_rise_s"], "s"), ds.si(edges["tpd_fall_s"], "s"),
                              ds.sig3(edges["delay_mismatch_pct"]) + " %",
                              ds.si(edges["slew_rise_s"], "s"), ds.si(edges["slew_fall_s"], "s"),
                              ds.sig3(edges["slew_mismatch_pct"]) + " %"]


def test_fo4_rows_are_the_bench_rounded_and_the_ratio_by_hand(cell, sheets):
    rows = rows_by_corner_and_cell((sheets[0] / f"{cell}.md").read_text(),
                                   "Delay against the VDDL logic")
    corners = list(spice.corners(ROOT / ds.LIMITS))
    assert list(rows) == [(corner, c) for corner in corners for c in [cell] + other_cells(cell)]
    for (corner, of), row in rows.items():
        log = sheets[0] / "runs" / cell / "corners" / corner / "fo4" / "run.log"
        stage = spice.figures(log.read_text(), ds.FO4_STAGE_FIGURES)
        fo4 = bench_figures(sheets[0], corner, "fo4", ds.FO4_FIGURES, of, cell)
        assert fo4["delay_over_fo4"] == pytest.approx(
            (fo4["rise_s"] + fo4["fall_s"]) / 2 / stage["fo4_s"], rel=1e-4)
        assert stage["fo4_s"] == pytest.approx(
            (stage["fo4_rise_s"] + stage["fo4_fall_s"]) / 2, rel=1e-4)
        assert list(row.values())[2:] == [ds.si(stage["fo4_s"], "s"), ds.si(fo4["rise_s"], "s"),
                                          ds.si(fo4["fall_s"], "s"),
                                          ds.sig3(fo4["delay_over_fo4"])]
    limits = ds.read_limits(ROOT / ds.CONFIG)
    header = header_of((sheets[0] / f"{cell}.md").read_text(), "Delay against the VDDL logic")
    assert expected_header(limits, ds.FO4_BENCH, "delay over FO4", "delay_over_fo4",
                           cell) in header
    assert limits.of_bench(ds.FO4_BENCH, f"{cell}_delay_over_fo4")


def test_edge_bench_mismatch_by_hand(cell, sheets):
    edges = bench_figures(sheets[0], TT, "edges", ds.EDGE_TABLE_FIGURES, cell)
    assert edges["delay_mismatch_pct"] == pytest.approx(
        ds.mismatch_pct(edges["tpd_rise_s"], edges["tpd_fall_s"]), rel=1e-4)


def test_conditions_of_table_and_bench_are_stated(cell, sheets, char):
    text = (sheets[0] / f"{cell}.md").read_text()
    timing = text.split("## Timing\n", 1)[1].split("\n## ", 1)[0]
    drive = ds.bench_drive(ROOT / ds.EDGE_BENCH, cell)
    slews = [char["corners"][c]["slews_s"][ds.SPECIFY_POINT[0]] for c in char["corners"]]
    assert f"input slew is {ds.si(min(slews), 's')} to {ds.si(max(slews), 's')}" in timing
    assert f"edge bench has {ds.si(0.8 * drive.edge_s, 's')} at every corner" in timing
    plots = text.split("## Plots\n", 1)[1]
    energy = ds.bench_drive(ROOT / ENERGY_BENCH, cell)
    assert (f"{ds.si(drive.edge_s, 's')} input edge and {ds.si(drive.load_f, 'F')} on OUT"
            in plots)
    assert (f"{ds.si(energy.edge_s, 's')} input edges and {ds.si(energy.load_f, 'F')} on OUT"
            in plots)


def test_rings_are_at_least_the_edge_distance(cell, sheets, frame):
    rows = {r["item"]: r["value"] for r in table_rows((sheets[0] / f"{cell}.md").read_text(),
                                                       "Area and frame")}
    assert f"at least {ds.um(frame.edge_nm)} um from every cell edge" in rows["guard rings"]


def edited_root(tmp_path, edits):
    """A project root of links to the real one, with edited copies of some of its files."""
    for name in ("cells", "build"):
        (tmp_path / name).symlink_to(ROOT / name)
    for folder in ("signoff", "benches"):
        (tmp_path / folder).mkdir()
        for item in (ROOT / folder).iterdir():
            relative = f"{folder}/{item.name}"
            if relative in edits:
                if edits[relative] is not None:
                    (tmp_path / relative).write_text(edits[relative])
            else:
                (tmp_path / relative).symlink_to(item)
    return tmp_path


def replaced(relative, old, new):
    text = (ROOT / relative).read_text()
    assert text.count(old) == 1
    return text.replace(old, new)


@pytest.fixture
def logged_runs(tcm_sheets, monkeypatch):
    """run_all reads the figures of a real build of the TCM's sheet instead of running
    ngspice."""
    def from_logs(runs, kit, jobs):
        out = {}
        for key, run in runs.items():
            log = tcm_sheets[0] / "runs" / CELL / "corners" / key[0] / key[1] / "run.log"
            out[key] = spice.figures(log.read_text(), run.names)
        return out
    monkeypatch.setattr(ds, "run_all", from_logs)


def test_changed_limit_shows_the_changed_value(tmp_path, logged_runs):
    """The same change to both converters' rows moves the shared header."""
    limits = str(ds.LIMITS)
    text = (ROOT / limits).read_text()
    for cell in CONVERTERS:
        for old, new in ((f'figure = "energy.{cell}_energy_per_cycle_fj"\nmax = 1000\n',
                          f'figure = "energy.{cell}_energy_per_cycle_fj"\nmax = 800\n'),
                         (f'figure = "edges.{cell}_delay_mismatch_pct"\nmax = 10\n',
                          f'figure = "edges.{cell}_delay_mismatch_pct"\nmax = 12.5\n')):
            assert text.count(old) == 1
            text = text.replace(old, new)
    root = edited_root(tmp_path, {limits: text})
    sheet = ds.build(CELL, root, tmp_path / "out", 1, plots=False)[0].read_text()
    assert "energy per cycle (max 800 fJ)" in header_of(sheet, "Energy and static power")
    assert "delay mismatch (max 12.5 %)" in header_of(sheet, "Edge matching")
    study = {r["figure"]: r for r in table_rows(sheet, "Beside the study")}
    assert study["total energy per 1 MHz cycle"]["limit"] == "max 800 fJ"
    assert "The limit (max 800 fJ) is drawn across it." in sheet


def test_changed_bench_edge_shows_in_the_sheet(tmp_path, logged_runs):
    bench = str(ds.EDGE_BENCH)
    root = edited_root(tmp_path, {bench: replaced(bench, ".param tr=10n ", ".param tr=20n ")})
    sheet = ds.build(CELL, root, tmp_path / "out", 1, plots=False)[0].read_text()
    assert "edge bench has 16.0 ns at every corner" in sheet
    assert "with its 20.0 ns input edge and 10.0 fF on OUT" in sheet


def test_missing_limits_file_fails(tmp_path, monkeypatch, capsys):
    root = edited_root(tmp_path, {str(ds.LIMITS): None})
    code, err = run_main(root, monkeypatch, capsys)
    assert code == 1 and "nushift.limits.toml" in err
    assert not (root / "out" / f"{CELL}.md").exists()
    with pytest.raises(ds.DatasheetError, match="nushift.limits.toml"):
        ds.read_limits(root / ds.CONFIG, root)


LIMITS_CASE = """
[[bench]]
name = "edges"
deck = "benches/edges.sp"

[[spec]]
name = "delay_mismatch"
figure = "edges.delay_mismatch_pct"
max = 10
unit = "%"
"""


@pytest.mark.parametrize("old, new, words", [
    ('unit = "%"', 'unit = "%"\nmaxx = 5', "unknown key maxx"),
    ("max = 10", 'max = "10"', "max is not a number"),
    ("max = 10", "", "neither min nor max"),
    ('figure = "edges.delay_mismatch_pct"\n', "", "no figure"),
    ('deck = "benches/edges.sp"', 'deck = "benches/edges.sp"\ndek = "x"', "unknown key dek"),
    ("[[spec]]", "[spec", "not TOML")])
def test_garbled_limits_fail(tmp_path, old, new, words):
    assert LIMITS_CASE.count(old) == 1
    path = tmp_path / "limits.toml"
    path.write_text(LIMITS_CASE.replace(old, new))
    with pytest.raises(ds.DatasheetError, match=words):
        ds.read_limits(path)


def test_rows_come_from_every_included_file(tmp_path):
    """The configuration holds the benches, its included files the rows, and a second
    included file adds rows to the first."""
    (tmp_path / "signoff").mkdir()
    config = tmp_path / "signoff" / "config.toml"
    config.write_text('include = ["signoff/a.toml", "signoff/b.toml"]\n'
                      + LIMITS_CASE.split("[[spec]]")[0])
    (tmp_path / "signoff" / "a.toml").write_text("[[spec]]" + LIMITS_CASE.split("[[spec]]")[1])
    (tmp_path / "signoff" / "b.toml").write_text(
        '[[spec]]\nname = "tighter"\nfigure = "edges.delay_mismatch_pct"\nmax = 5\n')
    limits = ds.read_limits(config)
    rows = limits.of_bench(ds.EDGE_BENCH, "delay_mismatch_pct")
    assert [(row.row, row.high) for row in rows] == [("delay_mismatch", 10.0), ("tighter", 5.0)]


@pytest.mark.parametrize("include, words", [('"signoff/none.toml"', "none.toml"),
                                            ("3", "include is not a path")])
def test_a_missing_or_garbled_include_fails(tmp_path, include, words):
    (tmp_path / "signoff").mkdir()
    config = tmp_path / "signoff" / "config.toml"
    config.write_text(f"include = {include}\n" + LIMITS_CASE)
    with pytest.raises(ds.DatasheetError, match=words):
        ds.read_limits(config)


def test_the_benches_hold_every_converter():
    library = ds.library_cells(ROOT)
    for deck in (ds.EDGE_BENCH, ds.ENERGY_BENCH, ds.STATIC_BENCH):
        assert ds.deck_cells((ROOT / deck).read_text(), library) == ["nu_lc_tcm", "nu_lc_pccm4"]
    assert ds.deck_cells("t\nX1 a b nu_lc_pccm4\nX2 a b other\n", library) == ["nu_lc_pccm4"]


def test_row_under_other_conditions_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text(LIMITS_CASE + "at = { temp = [-40, 125] }\n")
    limits = ds.read_limits(path)
    with pytest.raises(ds.DatasheetError, match="delay_mismatch .* with at"):
        ds.limit_text(limits.of_bench(ds.EDGE_BENCH, "delay_mismatch_pct"), "delay mismatch")


def test_limit_of_a_bench_not_in_the_file_is_none(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text(LIMITS_CASE)
    limits = ds.read_limits(path)
    assert limits.of_bench(ds.ENERGY_BENCH, "energy_per_cycle_fj") == []
    assert ds.with_limit("energy per cycle", ds.limit_text([], "x")) == "energy per cycle"


@pytest.mark.parametrize("value, unit, text", [
    (1000, "fJ", "1 pJ"), (800, "fJ", "800 fJ"), (999.5, "fJ", "999.5 fJ"),
    (1234.5, "nW", "1.2345 uW"), (0.5, "fJ", "500 aJ"), (10, "%", "10 %"), (1.25, "x", "1.25 x"),
    (90, "", "90")])
def test_limit_value_is_not_rounded(value, unit, text):
    assert ds.limit_value(value, unit) == text


def test_limit_text_of_bounds_corners_and_goals():
    both = ds.Limit("a", 1.0, 2.0, "ns", (), False)
    some = ds.Limit("b", None, 5.0, "%", ("tt_025C_1v20_vddl0v25",), False)
    goal = ds.Limit("c", 90.0, None, "%", (), True)
    assert ds.limit_text([both], "f") == "min 1 ns and max 2 ns"
    assert ds.limit_text([some, goal], "f") == "max 5 % at tt_025C_1v20_vddl0v25; goal min 90 %"


# how a bench drives IN and loads OUT

def test_drives_of_the_benches():
    for cell in ("nu_lc_tcm", "nu_lc_pccm4"):
        edges = ds.bench_drive(ROOT / ds.EDGE_BENCH, cell)
        energy = ds.bench_drive(ROOT / ENERGY_BENCH, cell)
        assert (edges.edge_s, edges.load_f) == (1e-8, 1e-14)
        assert (energy.edge_s, energy.load_f) == (1e-9, 5e-15)


@pytest.mark.parametrize("old, new, words", [
    ("CL_TCM out_tcm 0 10f\n", "", "0 capacitors"),
    ("CL_TCM out_tcm 0 10f\n", "CL_TCM out_tcm 0 10f\nCL2 0 out_tcm 1f\n", "2 capacitors"),
    ("XTCM in out_tcm", "XTCM in_tcm out_tcm", "0 PULSE sources"),
    ("XPCCM4 in out_pccm4 vddh vddl 0 nu_lc_pccm4\n",
     "XPCCM4 in out_pccm4 vddh vddl 0 nu_lc_pccm4\nXTCM2 in out2 vddh vddl 0 nu_lc_tcm\n",
     "2 instances of nu_lc_tcm"),
    ("{tr} {tr}", "{tr} {tf}", "no .param tf"),
    ("{tr} {tr}", "{tr} 5n", "falls in 5e-09"),
    (".param tr=10n ", ".param tr=ten ", "not a SPICE number"),
    ("PULSE(0 {vddl} {period/40} {tr} {tr} {period/2-tr} {period})", "{vddl}",
     "not a PULSE")])
def test_garbled_bench_drive_fails(tmp_path, old, new, words):
    path = tmp_path / "edges.sp"
    path.write_text(replaced(str(ds.EDGE_BENCH), old, new))
    with pytest.raises(ds.DatasheetError, match=words):
        ds.bench_drive(path, CELL)


@pytest.mark.parametrize("text, value", [("10n", 1e-8), ("5f", 5e-15), ("1u", 1e-6),
                                         ("2meg", 2e6), ("3m", 3e-3), ("1.5e-9", 1.5e-9),
                                         ("10nF", 1e-8)])
def test_spice_number(text, value):
    assert ds.spice_number(text) == value


@pytest.mark.parametrize("color, expected", [(0x000000, 0x000000), (0x8c8cff, None),
                                             (0xffffff, None)])
def test_darker_keeps_dark_colours(color, expected):
    out = ds.darker(color)
    lum = lambda c: (0.299 * (c >> 16 & 255) + 0.587 * (c >> 8 & 255) + 0.114 * (c & 255)) / 255
    if expected is not None:
        assert out == expected
    else:
        assert lum(out) <= 0.55 + 1e-9 and out != color


@pytest.mark.parametrize("order", [(2e-9, 7.48e-6), (7.48e-6, 2e-9)])
def test_value_range_in_either_order(order):
    points = {str(i): {"slew_in_s": v} for i, v in enumerate(order)}
    assert ds.value_range(points, "slew_in_s", "s") == "2.00 ns to 7.48 us"


@pytest.mark.parametrize("loads, text", [
    ((1e-14, 1e-14), "Both load OUT with 10.0 fF."),
    ((1e-14, 3e-15), "This table loads OUT with 3.00 fF to 10.0 fF and the edge bench with "
                     "10.0 fF."),
    ((3e-15, 1e-14), "This table loads OUT with 3.00 fF to 10.0 fF and the edge bench with "
                     "10.0 fF.")])
def test_loads_compared(loads, text):
    points = {str(i): {"load_f": v} for i, v in enumerate(loads)}
    assert ds.loads_compared(points, ds.Drive(1e-8, 1e-14)) == text


def test_energy_limit_in_another_unit_fails():
    with pytest.raises(ds.DatasheetError, match="not one of energy"):
        ds.bound_fj(ds.Limit("energy_per_cycle", None, 1000.0, "nW", (), False), 1000.0)
    assert ds.bound_fj(ds.Limit("energy_per_cycle", None, 1.0, "pJ", (), False), 1.0) == 1000.0


def test_a_signal_pin_without_antenna_data_fails(tmp_path, logged_runs, monkeypatch):
    real = ds.read_lef

    def without_antenna(path, cell):
        lef = real(path, cell)
        pins = dict(lef.pins, IN=dataclasses.replace(lef.pins["IN"], antenna_gate_nm2=None))
        return dataclasses.replace(lef, pins=pins)
    monkeypatch.setattr(ds, "read_lef", without_antenna)
    with pytest.raises(ds.DatasheetError, match="pin IN has no antenna gate area"):
        ds.build(CELL, edited_root(tmp_path, {}), tmp_path / "out", 1, plots=False)


@pytest.mark.parametrize("cell", sorted(ds.SHEETS))
def test_a_timing_note_names_only_rows_that_stand_in_pending(cell):
    keys = re.findall(r"\bbrief:[\w:]+", ds.SHEETS[cell].timing_note)
    assert set(keys) <= pending_keys()
    if cell == "nu_lc_pccm4":
        assert keys == ["brief:test:pccm4_edge_bench_rise_delay"]


def test_a_converter_that_one_bench_leaves_out_is_not_compared(tmp_path):
    bench = str(ds.STATIC_BENCH)
    text = (ROOT / bench).read_text()
    without = "\n".join(line for line in text.splitlines()
                        if not line.startswith("XPCCM4_")) + "\n"
    assert "XPCCM4_" in text and "XPCCM4_" not in without
    root = edited_root(tmp_path, {bench: without})
    library = ds.library_cells(root)
    assert ds.compared_cells("nu_lc_tcm", root, library) == ["nu_lc_tcm"]
    assert ds.compared_cells("nu_lc_tcm", ROOT, library) == ["nu_lc_tcm", "nu_lc_pccm4"]
    assert ds.compared_cells("nu_lc_pccm4", ROOT, library) == ["nu_lc_pccm4", "nu_lc_tcm"]
    with pytest.raises(ds.DatasheetError, match="do not all instantiate nu_lc_pccm4"):
        ds.compared_cells("nu_lc_pccm4", root, library)


# the clock buffer, from a small characterisation and bench figures made up here

BUFFER = "nu_clkbuf_x8"
KIT = "sg13g2_buf_8"
CASES = Path(__file__).parent / "cases" / "datasheet"
# temperature of a point -> its factor in the made-up figures, so a point mixed up shows
POINT_FACTORS = {25.0: 1.0, -40.0: 1.5, 125.0: 1.75}


def buffer_char():
    """Four input slews and three loads at each point, the first corner of a point simulated
    and the others repeating it, as the characteriser writes a VDDH cell."""
    corners = spice.corners(ROOT / ds.LIMITS)
    netlist = ROOT / "build" / "extracted" / f"{BUFFER}.spice"
    char = {"cell": BUFFER, "netlist_sha256": ds._full_digest(netlist), "max_load_f": 500e-15,
            "corners": {}}
    for point, names in ds.corner_points(corners).items():
        k = POINT_FACTORS[corners[names[0]]["temp"]]

        def table(base):
            return [[base * k * (1 + i + 0.1 * j) for j in range(3)] for i in range(4)]
        data = {"edge_s": 331e-12 * k, "slews_s": [10e-12 * k * 3 ** i for i in range(4)],
                "loads_f": [5e-15, 20e-15, 50e-15],
                "delay_rise_s": table(20e-12), "delay_fall_s": table(22e-12),
                "slew_rise_s": table(15e-12), "slew_fall_s": table(14e-12),
                "input_cap_rise_f": 12e-15 * k, "input_cap_fall_f": 12.5e-15 * k,
                "leakage_low_w": 0.8e-9 * k, "leakage_high_w": 0.6e-9 * k,
                "min_pulse_high_s": 106e-12 * k, "min_pulse_low_s": 108e-12 * k,
                "pulse_slew_s": 10e-12 * k, "pulse_load_f": 100e-15}
        for name in names:
            char["corners"][name] = dict(corners[name], **json.loads(json.dumps(data)))
            if name != names[0]:
                char["corners"][name]["repeat_of"] = names[0]
    return char


def buffer_root(tmp_path, char, added=""):
    """A project root of links to the real one, with the given characterisation of the
    buffer and the given added limits file, so that the rows of the real one do not show."""
    root = tmp_path / "root"
    root.mkdir()
    edited_root(root, {str(ds.ADDED): added})
    (root / "build").unlink()
    (root / "build").mkdir()
    for name in ("extracted", "lef", "gds"):
        (root / "build" / name).symlink_to(ROOT / "build" / name)
    (root / "build" / "char").mkdir()
    (root / "build" / "char" / f"{BUFFER}.json").write_text(json.dumps(char))
    return root


SCALES = {"_s": 1e-10, "_pct": 1.0, "_fj": 30.0, "_ff": 10.0, "_nw": 0.5, "_ps": 5.0,
          "_kit": 0.2}


def bench_values(temp, ours, theirs):
    """Made-up figures of one run: each name its own value, the kit's scaled by theirs and
    the buffer's by ours, and every point by its factor."""
    values = {}
    for n, name in enumerate(ds.clkbuf_names(BUFFER, KIT), 1):
        scale = next(v for end, v in SCALES.items() if name.endswith(end))
        owner = theirs if KIT in name else ours
        values[name] = scale * (1 + n / 100) * owner * POINT_FACTORS[temp]
    return values


@pytest.fixture
def fake_bench(monkeypatch):
    """spice.run prints made-up figures instead of running ngspice; set ours, theirs and
    left_out before a build."""
    made = {"ours": 2.0, "theirs": 3.0, "left_out": (), "decks": []}

    def run(folder, deck, kit):
        made["decks"].append(deck)
        temp = float(re.search(r"(?m)^\.temp (\S+)$", deck)[1])
        values = bench_values(temp, made["ours"], made["theirs"])
        return "".join(f"{name} = {value!r}\n" for name, value in values.items()
                       if name not in made["left_out"])
    monkeypatch.setattr(spice, "run", run)
    return made


def tables_under(text, heading):
    """Every table of a section, each a list of rows keyed by its header."""
    section = text.split(f"## {heading}\n", 1)[1].split("\n## ", 1)[0]
    tables = []
    for block in section.split("\n\n"):
        lines = [line for line in block.splitlines() if line.startswith("|")]
        if lines:
            header = [c.strip() for c in lines[0].strip("|").split("|")]
            tables.append([dict(zip(header, (c.strip() for c in line.strip("|").split("|"))))
                           for line in lines[2:]])
    return tables


def percent(value):
    return ds.sig3(value) + " %"


# label -> figure with {c} for the cell, and how the sheet writes it
BESIDE_ROWS = {
    "rise delay": ("anchor_{c}_tpd_rise_s", lambda v: ds.si(v, "s")),
    "fall delay": ("anchor_{c}_tpd_fall_s", lambda v: ds.si(v, "s")),
    "rise slew": ("anchor_{c}_slew_rise_s", lambda v: ds.si(v, "s")),
    "fall slew": ("anchor_{c}_slew_fall_s", lambda v: ds.si(v, "s")),
    "delay mismatch": ("anchor_{c}_delay_mismatch_pct", percent),
    "slew mismatch": ("anchor_{c}_slew_mismatch_pct", percent),
    "energy per transition": ("anchor_{c}_energy_per_transition_fj",
                              lambda v: ds.si(v * 1e-15, "J")),
    "input capacitance": ("{c}_input_cap_ff", lambda v: ds.si(v * 1e-15, "F")),
    "leakage, IN low": ("{c}_leakage_in_low_nw", lambda v: ds.si(v * 1e-9, "W")),
    "leakage, IN high": ("{c}_leakage_in_high_nw", lambda v: ds.si(v * 1e-9, "W")),
}
CHAIN_ROWS = {
    "rise delay": ("{c}_tpd_rise_s", lambda v: ds.si(v, "s")),
    "fall delay": ("{c}_tpd_fall_s", lambda v: ds.si(v, "s")),
    "rise slew": ("{c}_slew_rise_s", lambda v: ds.si(v, "s")),
    "fall slew": ("{c}_slew_fall_s", lambda v: ds.si(v, "s")),
    "delay mismatch": ("{c}_delay_mismatch_pct", percent),
    "slew mismatch": ("{c}_slew_mismatch_pct", percent),
    "duty-cycle distortion": ("{c}_dcd_chain4_ps", lambda v: ds.si(v * 1e-12, "s")),
    "duty-cycle distortion, of the period": ("{c}_dcd_chain4_pct", percent),
    "delay mismatch over the kit's": ("{c}_delay_mismatch_over_kit", ds.sig3),
    "slew mismatch over the kit's": ("{c}_slew_mismatch_over_kit", ds.sig3),
}


@pytest.mark.parametrize("ours, theirs", [(2.0, 3.0), (3.0, 2.0)])
def test_buffer_figures_stand_in_their_own_columns(tmp_path, fake_bench, ours, theirs):
    fake_bench.update(ours=ours, theirs=theirs)
    root = buffer_root(tmp_path, buffer_char())
    text = ds.build(BUFFER, root, tmp_path / "out", 1, plots=False)[0].read_text()
    beside, area = tables_under(text, f"Beside {KIT}")
    chain, = tables_under(text, "Chain of four")
    corners = spice.corners(ROOT / ds.LIMITS)
    points = ds.corner_points(corners)
    for rows, expected in ((beside, BESIDE_ROWS), (chain, CHAIN_ROWS)):
        assert [(r["point"], r["figure"]) for r in rows] == [(p, label) for p in points
                                                              for label in expected]
        for row in rows:
            values = bench_values(corners[points[row["point"]][0]]["temp"], ours, theirs)
            figure, text_of = expected[row["figure"]]
            assert row[BUFFER] == text_of(values[figure.format(c=BUFFER)])
            kit_figure = figure.format(c=KIT)
            assert row[KIT] == (text_of(values[kit_figure]) if kit_figure in values else "-")
            assert row["limit"] == "-"
    assert [(r["item"], r[BUFFER], r[KIT]) for r in area] == [
        ("size", "80.00 x 30.24 um", "6.24 x 3.78 um"), ("area", "2419.20 um²", "23.59 um²")]
    assert "library's 80 um pad-pitch frame" in text
    # one run a point, at its first corner (VDDL 0.25 V)
    assert len(fake_bench["decks"]) == 3
    assert all(".param vdd=" in deck and "vddl=0.25" in deck for deck in fake_bench["decks"])
    assert all(str(kitmod.load().root / kitmod.STDCELL_SPICE) in deck
               for deck in fake_bench["decks"])


def test_buffer_sheet_states_the_repeat_of_each_vddl_corner(tmp_path, fake_bench):
    char = buffer_char()
    root = buffer_root(tmp_path, char)
    text = ds.build(BUFFER, root, tmp_path / "out", 1, plots=False)[0].read_text()
    points, = tables_under(text, "Function")
    assert [(r["point"], r["simulated at"], r["repeated at"]) for r in points] == [
        ("tt_025C_1v20", "tt_025C_1v20_vddl0v25", "tt_025C_1v20_vddl0v50"),
        ("ss_m40C_1v08", "ss_m40C_1v08_vddl0v25", "ss_m40C_1v08_vddl0v50"),
        ("ss_125C_1v08", "ss_125C_1v08_vddl0v25", "ss_125C_1v08_vddl0v50")]
    assert "figures therefore do not depend on VDDL" in text
    assert "No device connects to VDDL" in text
    assert "The ranges are those the cell is characterised over." in text
    assert "Between the two its figures" not in text
    timing = {r["point"]: r for r in table_rows(text, "Timing")}
    assert list(timing) == [r["point"] for r in points]
    i, j = ds.SPECIFY_POINT
    data = char["corners"]["ss_m40C_1v08_vddl0v25"]
    assert timing["ss_m40C_1v08"]["rise delay"] == ds.si(data["delay_rise_s"][i][j], "s")
    assert timing["ss_m40C_1v08"]["fall slew"] == ds.si(data["slew_fall_s"][i][j], "s")
    pins = {r["pin"]: r for r in table_rows(text, "Pins")}
    assert pins["IN"]["domain"] == "VDDH"
    assert pins["IN"]["capacitance"] == "21.9 fF (greatest, at ss_125C_1v08)"
    for heading in ("Edge matching", "Delay against the VDDL logic", "Energy and static power",
                    "Beside the study"):
        assert f"## {heading}\n" not in text


@pytest.mark.parametrize("name", [f"{KIT}_input_cap_ff", f"anchor_{BUFFER}_tpd_fall_s",
                                  f"{BUFFER}_dcd_chain4_pct"])
def test_buffer_sheet_without_a_bench_figure_fails(tmp_path, fake_bench, monkeypatch, capsys,
                                                   name):
    fake_bench["left_out"] = (name,)
    root = buffer_root(tmp_path, buffer_char())
    monkeypatch.chdir(root)
    assert ds.main([BUFFER, "-j", "1", "--out", str(root / "out")]) == 1
    assert name in capsys.readouterr().err
    assert not (root / "out" / f"{BUFFER}.md").exists()


@pytest.mark.parametrize("where, key", [(None, "max_load_f"),
                                        ("tt_025C_1v20_vddl0v25", "min_pulse_low_s"),
                                        ("ss_125C_1v08_vddl0v25", "delay_fall_s"),
                                        ("ss_m40C_1v08_vddl0v50", "repeat_of")])
def test_buffer_char_lacking_a_key_fails(tmp_path, fake_bench, monkeypatch, capsys, where,
                                         key):
    char = buffer_char()
    del (char if where is None else char["corners"][where])[key]
    root = buffer_root(tmp_path, char)
    monkeypatch.chdir(root)
    assert ds.main([BUFFER, "-j", "1", "--out", str(root / "out")]) == 1
    assert key in capsys.readouterr().err
    assert fake_bench["decks"] == []


CLKBUF_ROWS = """
[[spec]]
name = "clkbuf_delay_mismatch"
cell = "nu_clkbuf_x8"
figure = "clkbuf_edges.nu_clkbuf_x8_delay_mismatch_pct"
max = 5
unit = "%"

[[spec]]
name = "clkbuf_delay_mismatch_over_kit"
cell = "nu_clkbuf_x8"
figure = "clkbuf_edges.nu_clkbuf_x8_delay_mismatch_over_kit"
max = 0.5
unit = "x"
stretch = true
corners = ["ss_m40C_1v08_vddl0v50"]
"""


def test_buffer_rows_stand_at_the_points_they_judge(tmp_path, fake_bench):
    root = buffer_root(tmp_path, buffer_char(), CLKBUF_ROWS)
    text = ds.build(BUFFER, root, tmp_path / "out", 1, plots=False)[0].read_text()
    chain = {(r["point"], r["figure"]): r["limit"] for r in tables_under(text, "Chain of four")[0]}
    for point in ("tt_025C_1v20", "ss_m40C_1v08", "ss_125C_1v08"):
        assert chain[point, "delay mismatch"] == "max 5 %"
        assert chain[point, "slew mismatch"] == "-"
        assert chain[point, "delay mismatch over the kit's"] == (
            "goal max 0.5 x at ss_m40C_1v08_vddl0v50" if point == "ss_m40C_1v08" else "-")


def test_buffer_row_on_a_figure_the_sheet_leaves_out_fails(tmp_path, fake_bench):
    row = CLKBUF_ROWS.split("\n\n")[0].replace("delay_mismatch_pct", "in_slew_rise_s")
    root = buffer_root(tmp_path, buffer_char(), row)
    with pytest.raises(ds.DatasheetError, match="clkbuf_delay_mismatch judges a figure"):
        ds.build(BUFFER, root, tmp_path / "out", 1, plots=False)


def test_repeat_that_differs_or_names_no_corner_fails():
    path = Path("nu_clkbuf_x8.json")
    points = ds.corner_points(spice.corners(ROOT / ds.LIMITS))
    ds.check_repeats(path, buffer_char(), points)
    char = buffer_char()
    char["corners"]["tt_025C_1v20_vddl0v50"]["delay_rise_s"][3][2] *= 1.001
    with pytest.raises(ds.DatasheetError, match="vddl0v50 repeats .* differs in delay_rise_s"):
        ds.check_repeats(path, char, points)
    char = buffer_char()
    char["corners"]["tt_025C_1v20_vddl0v50"]["repeat_of"] = "ss_m40C_1v08_vddl0v25"
    with pytest.raises(ds.DatasheetError, match="differs in"):
        ds.check_repeats(path, char, points)
    char = buffer_char()
    char["corners"]["tt_025C_1v20_vddl0v50"]["repeat_of"] = "tt_025C_1v20_vddl0v75"
    with pytest.raises(ds.DatasheetError, match="no simulated corner"):
        ds.check_repeats(path, char, points)
    # a converter's sheet gives every corner, so a repeat there is refused
    with pytest.raises(ds.DatasheetError, match="gives every corner"):
        ds.check_repeats(path, buffer_char(), None)


@pytest.mark.parametrize("order", [(0, 1, 2, 3), (3, 2, 1, 0)])
def test_corner_points_in_either_order(order):
    corners = [("a_vddl0v25", "tt", 1.2, 25.0), ("a_vddl0v50", "tt", 1.2, 25.0),
               ("b_vddl0v25", "ss", 1.08, 125.0), ("b_vddl0v50", "ss", 1.08, 125.0)]
    picked = {corners[k][0]: dict(zip(("process", "vdd", "temp"), corners[k][1:]))
              for k in order}
    points = ds.corner_points(picked)
    assert {p: sorted(names) for p, names in points.items()} == {
        "a": ["a_vddl0v25", "a_vddl0v50"], "b": ["b_vddl0v25", "b_vddl0v50"]}
    assert list(points) == (["a", "b"] if order[0] == 0 else ["b", "a"])


@pytest.mark.parametrize("corners, words", [
    ({"a_vddl0v25": {"process": "tt", "vdd": 1.2, "temp": 25.0},
      "a_vddl0v50": {"process": "tt", "vdd": 1.08, "temp": 25.0}}, "share the name a"),
    ({"a_vddl0v25": {"process": "tt", "vdd": 1.2, "temp": 25.0},
      "b_vddl0v25": {"process": "tt", "vdd": 1.2, "temp": 25.0}}, "points a and b"),
    ({"tt_025C_1v20": {"process": "tt", "vdd": 1.2, "temp": 25.0}}, "no _vddl part")])
def test_corners_that_make_no_points_fail(corners, words):
    with pytest.raises(ds.DatasheetError, match=words):
        ds.corner_points(corners)


def test_only_a_cell_that_nothing_puts_on_vddl_gets_points():
    ds.check_vddh_cell(circuit.load(BUFFER, ROOT))
    with pytest.raises(ds.DatasheetError, match="pin IN swings to VDDL"):
        ds.check_vddh_cell(circuit.load(CELL, ROOT))
    buffer = circuit.load(BUFFER, ROOT)
    moved = [dataclasses.replace(d, b="VDDL") if d.name == "XMP1" else d
             for d in buffer.devices]
    with pytest.raises(ds.DatasheetError, match="device XMP1 connects to VDDL"):
        ds.check_vddh_cell(dataclasses.replace(buffer, devices=tuple(moved)))


def test_kit_buffer_area_is_the_kit_lef_and_liberty_outline(tmp_path):
    """The LEF's SIZE against the kit Liberty's own area (23.5872 um² for sg13g2_buf_8)."""
    kit = kitmod.load()
    width, height = ds.kit_size_nm(kit.root / ds.STDCELL_LEF, KIT)
    liberty = (kit.root / "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib")
    area = re.search(rf"cell \({KIT}\) {{\s*area : ([\d.]+);", liberty.read_text())
    assert (width, height) == (6240, 3780)
    assert width * height / 1e6 == pytest.approx(float(area[1]), abs=1e-4)
    lef = tmp_path / "cells.lef"
    lef.write_text(f"MACRO {KIT}\n  CLASS CORE ;\nEND {KIT}\n")
    with pytest.raises(ds.DatasheetError, match="0 SIZE lines"):
        ds.kit_size_nm(lef, KIT)
    with pytest.raises(ds.DatasheetError, match="no MACRO sg13g2_buf_4"):
        ds.kit_size_nm(lef, "sg13g2_buf_4")


CHAINS = {BUFFER: (0, 1), KIT: (1, 0)}


def test_clock_bench_of_the_case_and_of_the_real_deck():
    assert ds.clock_bench(CASES / "clock_chain.sp", CHAINS) == ds.ClockBench(40e-12, 2e-9,
                                                                            50e-15, 3)
    assert ds.clock_bench(ROOT / ds.CLKBUF_BENCH, CHAINS) == ds.ClockBench(50e-12, 2e-9,
                                                                          100e-15, 4)


@pytest.mark.parametrize("old, new, words", [
    ("CK3 k3 0 50f", "CK3 k3 0 60f", "2 values of load capacitors"),
    ("CN3 n3 0 50f\n", "", "no load on the chain's net n3"),
    ("CN1 n1 0 50f", "CN1 n1 n2 50f", "not from a net to ground"),
    ("XK3 k3 k2 vddh 0 sg13g2_buf_8\n", "", "chains of 3 nu_clkbuf_x8, 2 sg13g2_buf_8"),
    ("XN2 n1 n2 vddh vddl 0 nu_clkbuf_x8\n",
     "XN2 n1 n2 vddh vddl 0 nu_clkbuf_x8\nXN2B n1 m2 vddh vddl 0 nu_clkbuf_x8\n",
     "2 instances of nu_clkbuf_x8 on net n1"),
    ("{tr} {tr}", "{tr} 30p", "rises in 4e-11 s and falls in 3e-11 s"),
    ("{period})", "{per})", "no .param per"),
    ("VAN an_in 0 0", "VAN an_in 0 PULSE(0 1 0 1p 1p 1n 2n)", "2 PULSE sources"),
    ("XN1 clk n1", "XN1 clk0 n1", "no chain of nu_clkbuf_x8")])
def test_garbled_clock_bench_fails(tmp_path, old, new, words):
    text = (CASES / "clock_chain.sp").read_text()
    assert text.count(old) == 1
    path = tmp_path / "chain.sp"
    path.write_text(text.replace(old, new))
    with pytest.raises(ds.DatasheetError, match=re.escape(words)):
        ds.clock_bench(path, CHAINS)
