"""Kit reader: every fact comes from a kit file, and a fact that can't be read fails."""

import shutil
from pathlib import Path

import pytest

from nushift import kit as kitmod
from nushift.kit import KitError

CASES = Path(__file__).parent / "cases" / "kit"


@pytest.fixture(scope="module")
def kit():
    return kitmod.load()


@pytest.mark.parametrize("name", kitmod.USED_RULES)
def test_used_rule_resolves(kit, name):
    assert kit.rule(name) > 0


def test_unknown_rule_fails(kit):
    with pytest.raises(KitError, match=r"Act_zz.*sg13g2_tech_default\.json"):
        kit.rule("Act.zz")


def test_rule_not_a_number_fails(kit):
    with pytest.raises(KitError, match="not a number"):
        kit.rule("LBE.h")


def test_dotted_and_table_spelling_agree(kit):
    assert kit.rule("Act.a") == kit.rule("Act_a")


# Values as read in the kit's KLayout layer properties.
@pytest.mark.parametrize("name, purpose, expected", [
    ("Activ", "drawing", (1, 0)),
    ("Metal1", "pin", (8, 2)),
    ("Metal5.text", "drawing", (67, 25)),
    ("Via4", "drawing", (66, 0)),
    ("pSD", "drawing", (14, 0)),
    ("prBoundary", "drawing", (189, 0)),
])
def test_layer(kit, name, purpose, expected):
    assert kit.layer(name, purpose) == expected


def test_unknown_layer_fails(kit):
    with pytest.raises(KitError, match=r"Metal9\.drawing.*sg13g2\.lyp"):
        kit.layer("Metal9")


def test_layer_map_disagreement_fails(kit, tmp_path):
    tech = tmp_path / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech"
    tech.mkdir(parents=True)
    shutil.copy(kit.root / kitmod.LAYER_PROPERTIES, tech)
    (tech / "sg13g2.map").write_text("Metal1  NET,SPNET,PIN,LEFPIN,VIA  8  1\n")
    fake = kitmod.load(pdk_root=tmp_path)
    assert fake.layer("Activ") == (1, 0)
    with pytest.raises(KitError, match=r"Metal1\.drawing.*sg13g2\.map"):
        fake.layer("Metal1")


def test_pad_pitch_of_kit(kit):
    assert kit.pad_pitch_um() == 80.0


def test_pad_pitch_of_good_case(kit):
    assert kit.pad_pitch_um(CASES / "good_io.lef") == 80.0


@pytest.mark.parametrize("case", [
    "missing_io.lef",
    "truncated_io.lef",
    "no_end_library_io.lef",
    "no_size_io.lef",
    "garbled_io.lef",
    "no_pad_io.lef",
])
def test_bad_lef_fails_naming_file(kit, case):
    with pytest.raises(KitError, match=case):
        kit.pad_pitch_um(CASES / case)


def test_disagreeing_pads_fail(kit):
    with pytest.raises(KitError, match=r"disagreeing_io\.lef.*pad_in.*pad_out_wide"):
        kit.pad_pitch_um(CASES / "disagreeing_io.lef")


def test_wrong_kit_fails():
    with pytest.raises(KitError, match="nokit"):
        kitmod.load("nokit")


def test_missing_pdk_root_fails(tmp_path):
    missing = tmp_path / "no_such_root"
    with pytest.raises(KitError, match="no_such_root"):
        kitmod.load(pdk_root=missing)


def test_unset_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT"):
        kitmod.load()


def test_model_lib_and_osdi(kit):
    assert kit.model_lib().is_file()
    lines = kit.osdi_lines()
    assert lines and all(l.startswith("osdi '/") and "$" not in l for l in lines)


# ---- wire capacitances --------------------------------------------------------------------

@pytest.mark.parametrize("layer, expected", [
    ("Metal1", kitmod.WireCaps(28.735, -0.057, 35.015, 39.585, 8.0)),
    ("Metal2", kitmod.WireCaps(40.981, -0.033, 18.18, 34.798, 8.0)),
])
def test_wire_caps_of_kit(kit, layer, expected):
    assert kit.wire_caps(layer) == expected


def test_wire_caps_of_unknown_layer_fails(kit):
    with pytest.raises(KitError, match="Metal3"):
        kit.wire_caps("Metal3")


def _nominal_line(lines, key, group):
    """Index of the one line of key for group between "variants ()" and the next variants line."""
    start = next(i for i, line in enumerate(lines) if line.split() == ["variants", "()"])
    end = next(i for i in range(start + 1, len(lines)) if lines[i].split()[:1] == ["variants"])
    found = [i for i in range(start, end) if lines[i].split()[:2] == [key, group]]
    assert len(found) == 1
    return found[0]


def _halo_line(lines):
    return next(i for i, line in enumerate(lines) if line.split()[:1] == ["sidehalo"])


def _drop_m2_sidewall(lines):
    del lines[_nominal_line(lines, "defaultsidewall", "allm2")]


def _second_halo(lines):
    i = _halo_line(lines)
    lines.insert(i, lines[i])


def _sidewall_not_a_number(lines):
    i = _nominal_line(lines, "defaultsidewall", "allm1")
    words = lines[i].split()
    lines[i] = " " + " ".join(words[:3] + ["twenty"] + words[4:])


def _no_nominal_section(lines):
    lines.remove(next(line for line in lines if line.split() == ["variants", "()"]))


def _halo_not_a_number(lines):
    lines[_halo_line(lines)] = " sidehalo eight"


def _kit_with_extract(kit, root, edit):
    """A kit root holding only an edited copy of the kit's Magic extraction rules."""
    lines = (kit.root / kitmod.EXTRACT_TECH).read_text().splitlines()
    before = list(lines)
    edit(lines)
    assert lines != before
    path = root / kitmod.EXTRACT_TECH
    path.parent.mkdir(parents=True)
    path.write_text("\n".join(lines) + "\n")
    return kitmod.Kit(kitmod.KIT_NAME, root)


@pytest.mark.parametrize("edit, layer, why", [
    (_drop_m2_sidewall, "Metal2", "0 lines of defaultsidewall allm2"),
    (_second_halo, "Metal1", "not one sidehalo line"),
    (_sidewall_not_a_number, "Metal1", "cannot read defaultsidewall allm1 'twenty"),
    (_no_nominal_section, "Metal1", r"no nominal variants \(\) section"),
    pytest.param(_halo_not_a_number, "Metal1", "sidehalo"),
], ids=["no_m2_sidewall", "two_halos", "sidewall_word", "no_nominal", "halo_word"])
def test_garbled_extract_rules_fail_naming_file(kit, tmp_path, edit, layer, why):
    fake = _kit_with_extract(kit, tmp_path, edit)
    with pytest.raises(KitError, match=f"{tmp_path.name}/{kitmod.EXTRACT_TECH}: .*{why}"):
        fake.wire_caps(layer)


def test_missing_extract_rules_fail_naming_file(tmp_path):
    fake = kitmod.Kit(kitmod.KIT_NAME, tmp_path)
    with pytest.raises(KitError, match=f"cannot read .*{tmp_path.name}/{kitmod.EXTRACT_TECH}"):
        fake.wire_caps("Metal1")
