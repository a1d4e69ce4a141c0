"""Kit reader: every fact comes from a kit file, and a fact that can't be read fails."""

import os
import shutil
import subprocess
from pathlib import Path

import pytest

from nushift import kit as kitmod
from nushift.kit import KitError

CASES = Path(__file__).parent / "cases" / "kit"
ROOT = Path(__file__).resolve().parents[1]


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


# ---- presence of the kit's files, before the venv exists ----------------------------------

def _kit_files(kit):
    """Every file the presence check looks for, relative to the kit folder."""
    osdi = [str(path.relative_to(kit.root)) for path in kit.osdi_paths()]
    return list(kitmod.KIT_FILES) + osdi


def _linked_kit(kit, root, leave_out=None):
    """A kit folder under root of links to the real kit's files, less one."""
    for name in _kit_files(kit):
        if name == leave_out:
            continue
        link = root / kitmod.KIT_NAME / name
        link.parent.mkdir(parents=True, exist_ok=True)
        link.symlink_to(kit.root / name)
    return root


def _check(pdk_root):
    """python3 -m nushift.kit without site packages, as make runs it before the venv exists."""
    env = dict(os.environ, PDK_ROOT=str(pdk_root))
    return subprocess.run(["python3", "-S", "-m", "nushift.kit"], cwd=ROOT, env=env,
                          capture_output=True, text=True)


def test_real_kit_has_every_file(kit):
    assert kit.missing_files() == []
    done = _check(kit.root.parent)
    assert (done.returncode, done.stdout, done.stderr) == (0, "", "")


def test_kit_of_links_has_every_file(kit, tmp_path):
    done = _check(_linked_kit(kit, tmp_path))
    assert (done.returncode, done.stdout, done.stderr) == (0, "", "")


def test_empty_pdk_root_fails_in_one_line(tmp_path):
    done = _check(tmp_path)
    assert done.returncode == 1 and done.stdout == ""
    assert done.stderr.count("\n") == 1
    assert f"{tmp_path}/{kitmod.KIT_NAME} does not exist" in done.stderr


def test_empty_kit_folder_names_every_file(tmp_path):
    (tmp_path / kitmod.KIT_NAME).mkdir()
    done = _check(tmp_path)
    assert done.returncode == 1 and done.stderr.count("\n") == 1
    for name in kitmod.KIT_FILES:
        assert name in done.stderr


@pytest.mark.parametrize("index", range(len(kitmod.KIT_FILES) + 4))
def test_one_missing_file_is_named(kit, tmp_path, index):
    names = _kit_files(kit)
    assert len(names) == len(kitmod.KIT_FILES) + 4
    missing = names[index]
    done = _check(_linked_kit(kit, tmp_path, leave_out=missing))
    assert done.returncode == 1 and done.stderr.count("\n") == 1
    assert done.stderr.endswith(f"lacks 1 of the files nushift reads: {missing}\n")


def test_spiceinit_without_osdi_fails(kit, tmp_path):
    root = _linked_kit(kit, tmp_path, leave_out=kitmod.SPICEINIT)
    (root / kitmod.KIT_NAME / kitmod.SPICEINIT).write_text("* no osdi here\n")
    done = _check(root)
    assert done.returncode == 1 and "has no osdi line" in done.stderr


def _make_env(pdk_root) -> dict:
    """The environment of a make of our own. Under `make test` the outer make's MAKEFLAGS and
    MAKELEVEL would make this one print its directory."""
    env = {k: v for k, v in os.environ.items() if k not in ("MAKEFLAGS", "MAKELEVEL", "MFLAGS")}
    env["PDK_ROOT"] = str(pdk_root)
    return env


# make stops on a missing kit before any rule, built tree or not (-n runs no recipe)
@pytest.mark.parametrize("goal", ["", "all", "test", "layouts", "views-built", "signoff",
                                  "views", "datasheets", "nu_lc_tcm-extracted",
                                  "build/gds/nu_lc_tcm.gds"])
def test_make_stops_without_kit(tmp_path, goal):
    done = subprocess.run(["make", "-n", *goal.split()], cwd=ROOT, env=_make_env(tmp_path),
                          capture_output=True, text=True)
    assert done.returncode == 2 and done.stdout == ""
    assert done.stderr.count("\n") == 1
    assert f"{tmp_path}/{kitmod.KIT_NAME} does not exist" in done.stderr


@pytest.mark.parametrize("goal", ["help", "clean"])
def test_help_and_clean_need_no_kit(tmp_path, goal):
    done = subprocess.run(["make", "-n", goal], cwd=ROOT, env=_make_env(tmp_path), capture_output=True,
                          text=True)
    assert done.returncode == 0 and done.stderr == ""
