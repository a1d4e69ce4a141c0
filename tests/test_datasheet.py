"""nushift.datasheet on the built views of nu_lc_tcm, and its checks on broken inputs."""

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

ROOT = Path(__file__).resolve().parents[1]
CELL = "nu_lc_tcm"
CHAR = ROOT / "build" / "char" / f"{CELL}.json"
LEF = ROOT / "build" / "lef" / f"{CELL}.lef"
NETLIST = ROOT / "build" / "extracted" / f"{CELL}.spice"
TT = "tt_025C_1v20_vddl0v25"
JOBS = 3


@pytest.fixture(scope="module")
def sheets(tmp_path_factory):
    """The datasheet built twice from the same inputs, each into its own folder."""
    folders = [tmp_path_factory.mktemp(f"sheet{n}") for n in (1, 2)]
    for folder in folders:
        ds.build(CELL, ROOT, folder, JOBS, plots=False)
    return folders


@pytest.fixture(scope="module")
def char():
    return json.loads(CHAR.read_text())


def bench_figures(folder, corner, bench, names):
    log = (folder / "runs" / CELL / "corners" / corner / bench / "run.log").read_text()
    return spice.figures(log, names)


def table_rows(text, heading):
    """The rows of the first table under a heading, as lists of cells."""
    section = text.split(f"## {heading}\n", 1)[1].split("\n## ", 1)[0]
    lines = [line for line in section.splitlines() if line.startswith("|")]
    header = [c.strip() for c in lines[0].strip("|").split("|")]
    return [dict(zip(header, (c.strip() for c in line.strip("|").split("|"))))
            for line in lines[2:]]


def seconds(text):
    value, unit = text.split()
    scale = {"ps": 1e-12, "ns": 1e-9, "us": 1e-6}
    return float(value) * scale[unit]


# the real build

def test_rebuild_gives_identical_bytes(sheets):
    first, second = (folder / f"{CELL}.md" for folder in sheets)
    assert first.read_bytes() == second.read_bytes()
    assert str(sheets[0]) not in first.read_text()


def test_timing_row_is_the_json_rounded(sheets, char):
    rows = {r["corner"]: r for r in table_rows((sheets[0] / f"{CELL}.md").read_text(), "Timing")}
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


def test_pin_table_holds_the_greatest_input_cap(sheets, char):
    rows = {r["pin"]: r for r in table_rows((sheets[0] / f"{CELL}.md").read_text(), "Pins")}
    greatest = max(c[f"input_cap_{e}_f"] for c in char["corners"].values() for e in ("rise",
                                                                                     "fall"))
    assert rows["IN"]["capacitance"].startswith(ds.si(greatest, "F"))
    assert rows["OUT"]["capacitance"].startswith(ds.si(char["max_load_f"], "F"))
    assert [rows[p]["direction"] for p in ("IN", "OUT")] == ["input", "output"]


def test_power_rows_are_the_bench_rounded(sheets):
    rows = {r["corner"]: r for r in table_rows((sheets[0] / f"{CELL}.md").read_text(),
                                                "Energy and static power")}
    followed = []
    for corner, row in rows.items():
        energy = bench_figures(sheets[0], corner, "energy", ds.ENERGY_FIGURES)
        static = bench_figures(sheets[0], corner, "static", ds.STATIC_FIGURES)
        followed.append(ds.converts(energy))
        assert row["energy per cycle"] == (ds.si(energy["energy_per_cycle_fj"] * 1e-15, "J")
                                           if followed[-1] else "does not follow 1 MHz")
        assert row["static, IN low"] == ds.si(static["static_power_in_low_nw"] * 1e-9, "W")
        assert row["static, IN high"] == ds.si(static["static_power_in_high_nw"] * 1e-9, "W")
    assert any(followed)


def test_static_power_is_the_characterised_leakage(sheets, char):
    """Second simulation: the static bench's two states against the characteriser's
    operating points. IN low and IN high differ a hundredfold at tt, so a swap shows."""
    figures = bench_figures(sheets[0], TT, "static", ds.STATIC_FIGURES)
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


def test_energy_per_cycle_by_hand(sheets, char):
    figures = bench_figures(sheets[0], TT, "energy", ds.ENERGY_FIGURES)
    assert ds.converts(figures)
    assert figures["energy_per_cycle_fj"] * 1e-15 == pytest.approx(
        energy_by_hand(char["corners"][TT]), rel=0.03)


def test_sweep_matches_the_characterisation(tmp_path, char):
    """Second simulation of the sweep's ends at tt. At 250 mV the edge bench's 10 ns input
    edge (8 ns from 10 to 90 %) into 10 fF is the characteriser's fastest ramp and middle
    load. The energy at 250 mV and at 500 mV is the hand sum of the two corners."""
    kit = kitmod.load()
    corners = spice.corners(ROOT / ds.LIMITS)
    runs = ds.sweep_runs(ds.SHEETS[CELL], corners, NETLIST, tmp_path, kit, ROOT,
                         points=[0.25, 0.5])
    runs = {key: run for key, run in runs.items()
            if key[0] == TT and (key[1] == 0.25 or key[2] == "energy")}
    found = ds.run_all(runs, kit, JOBS)
    data = char["corners"][TT]
    assert data["slews_s"][0] == pytest.approx(8e-9, rel=0.02)
    assert data["loads_f"][2] == pytest.approx(10e-15)
    edges = found[TT, 0.25, "edges"]
    assert edges["tpd_rise_s"] == pytest.approx(data["delay_rise_s"][0][2], rel=0.03)
    assert edges["tpd_fall_s"] == pytest.approx(data["delay_fall_s"][0][2], rel=0.03)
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
def test_char_lacking_a_key_fails(fake_root, monkeypatch, capsys, char, where, key):
    data = json.loads(json.dumps(char))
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
def test_garbled_char_fails(fake_root, monkeypatch, capsys, char, edit, words):
    write_char(fake_root, edited(char, edit))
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
    ("RECT 6.620 0.000 6.820 8.555", "RECT 6.625 0.000 6.825 8.555"),
    ("RECT 14.300 17.325 14.500 30.240", "RECT 14.300 17.325 14.500 30.235")])
def test_lef_one_grid_off_the_template_fails(tmp_path, frame, tcm, old, new):
    lef, path = lef_with(tmp_path, old, new)
    with pytest.raises(ds.DatasheetError):
        ds.check_frame(lef, frame, tcm, path)


@pytest.mark.parametrize("old, new", [("  SIZE 80.000 BY 30.240 ;\n", ""),
                                      ("        RECT 6.620 0.000 6.820 8.555 ;\n", ""),
                                      ("MACRO nu_lc_tcm", "MACRO nu_lc_other")])
def test_garbled_lef_fails(tmp_path, old, new):
    path = tmp_path / f"{CELL}.lef"
    text = LEF.read_text()
    assert text.count(old) == 1
    path.write_text(text.replace(old, new))
    with pytest.raises(ds.DatasheetError):
        ds.read_lef(path, CELL)


def test_every_device_needs_a_role(tcm):
    roles = dict(ds.SHEETS[CELL].roles)
    assert len(ds.sizing_rows(tcm, roles)) == len(tcm.devices)
    for broken in ({k: v for k, v in roles.items() if k != "XMP2"}, dict(roles, XMP9=("core", "x"))):
        with pytest.raises(ds.DatasheetError):
            ds.sizing_rows(tcm, broken)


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
    paths = []
    for folder in (tmp_path / "a", tmp_path / "b"):
        folder.mkdir()
        paths.append(ds.plot_sweep(CELL, sweep, corners, Path("benches/tcm_energy.sp"), folder))
    for first, second in zip(*paths):
        assert first.read_bytes() == second.read_bytes()
        assert re.search(rb"20\d\d-\d\d-\d\d", first.read_bytes()) is None
