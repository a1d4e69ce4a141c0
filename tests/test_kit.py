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
