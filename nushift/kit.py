"""Kit reader: rule values, layer numbers, pad pitch and simulator set-up, read from the kit's own files."""

from __future__ import annotations

import json
import os
import re
import sys
import xml.etree.ElementTree as ET
from dataclasses import dataclass
from functools import cached_property
from pathlib import Path

KIT_NAME = "ihp-sg13g2"

RULE_TABLE = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
LAYER_PROPERTIES = "libs.tech/klayout/tech/sg13g2.lyp"
STREAM_MAP = "libs.tech/klayout/tech/sg13g2.map"
IO_LEF = "libs.ref/sg13g2_io/lef/sg13g2_io.lef"
MODEL_LIB = "libs.tech/ngspice/models/cornerMOSlv.lib"
SPICEINIT = "libs.tech/ngspice/.spiceinit"
EXTRACT_TECH = "libs.tech/magic/ihp-sg13g2-extract.tech"
# the FO4 bench's second simulation runs the kit's own sg13g2_inv_1
STDCELL_SPICE = "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
KIT_FILES = (RULE_TABLE, LAYER_PROPERTIES, STREAM_MAP, IO_LEF, MODEL_LIB, SPICEINIT, EXTRACT_TECH,
             STDCELL_SPICE)

# Magic's type groups for the routing layers the generator draws
MAGIC_METALS = {"Metal1": "allm1", "Metal2": "allm2"}

# Rules the generator reads; each is a key of the kit's rule table (Mn_*/Vn_* are
# the table's own names for Metal2..Metal5 and Via2..Via4).
USED_RULES = (
    "Act_a", "Act_b",
    "Cnt_a", "Cnt_b", "Cnt_c", "Cnt_d", "Cnt_e", "Cnt_f", "Cnt_g1", "Cnt_g2",
    "Gat_a", "Gat_a1", "Gat_a2", "Gat_b", "Gat_c", "Gat_d",
    "M1_a", "M1_b", "M1_d", "M1_f",
    "Mn_a", "Mn_b", "Mn_d", "Mn_f",
    "V1_a", "V1_b", "V1_c", "V1_c1",
    "Vn_a", "Vn_b", "Vn_c", "Vn_c1",
    "NW_a", "NW_b1", "NW_c", "NW_d", "NW_e", "NW_f",
    "pSD_b", "pSD_c", "pSD_c1", "pSD_d", "pSD_i", "pSD_j",
    "NBL_a",
)

# Layers the stream map also defines; only these can be cross-checked.
MAP_LAYERS = re.compile(r"(Metal[1-5]|Via[1-4])")

PAD_CLASSES = {("PAD", "INPUT"), ("PAD", "OUTPUT"), ("PAD", "INOUT")}

# Blocks nested inside a MACRO that close with their own END; the macro's END
# must not be mistaken for theirs.
MACRO_BLOCKS = {"PIN", "OBS", "PORT", "DENSITY"}


class KitError(Exception):
    """A kit fact could not be read; the message names the file, rule or kit."""


@dataclass(frozen=True)
class WireCaps:
    """One metal's parasitic capacitances as Magic extracts them (nominal variant)."""
    sidewall_af_um: float       # to a parallel wire of its own layer: value / (spacing + offset)
    sidewall_offset_um: float
    area_af_um2: float          # to the substrate
    perimeter_af_um: float      # fringe to the substrate, per edge
    halo_um: float              # Magic looks this far for sidewall coupling


def load(name: str = KIT_NAME, pdk_root: str | os.PathLike | None = None) -> "Kit":
    if name != KIT_NAME:
        raise KitError(f"kit {name!r} is not supported: nushift reads only {KIT_NAME!r}")
    if pdk_root is None:
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise KitError("PDK_ROOT is not set and no pdk_root was given")
    root = Path(pdk_root).resolve() / name
    if not Path(pdk_root).is_dir():
        raise KitError(f"PDK root {pdk_root} does not exist")
    if not root.is_dir():
        raise KitError(f"kit folder {root} does not exist")
    return Kit(name, root)


def _read_text(path: Path) -> str:
    try:
        return path.read_text()
    except OSError as err:
        raise KitError(f"cannot read {path}: {err.strerror}") from err


class Kit:
    def __init__(self, name: str, root: Path):
        self.name = name
        self.root = root

    def __repr__(self) -> str:
        return f"Kit({self.name!r}, {str(self.root)!r})"

    # -- rules -------------------------------------------------------------

    @cached_property
    def _rules(self) -> dict:
        path = self.root / RULE_TABLE
        try:
            table = json.loads(_read_text(path))
        except json.JSONDecodeError as err:
            raise KitError(f"{path} is not valid JSON: {err}") from err
        rules = table.get("drc_rules") if isinstance(table, dict) else None
        if not isinstance(rules, dict):
            raise KitError(f"{path} has no drc_rules table")
        return rules

    def rule(self, name: str) -> float:
        # The layout rules document writes Act.a; the rule table keys it Act_a.
        key = name.replace(".", "_")
        path = self.root / RULE_TABLE
        if key not in self._rules:
            raise KitError(f"rule {name!r} (table key {key}) is not in {path}")
        value = self._rules[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise KitError(f"rule {name!r} in {path} is not a number: {value!r}")
        return float(value)

    # -- layers ------------------------------------------------------------

    @cached_property
    def _lyp_layers(self) -> dict[tuple[str, str], tuple[int, int]]:
        path = self.root / LAYER_PROPERTIES
        try:
            tree = ET.fromstring(_read_text(path))
        except ET.ParseError as err:
            raise KitError(f"{path} is not valid XML: {err}") from err
        layers: dict[tuple[str, str], tuple[int, int]] = {}
        for props in tree.iter("properties"):
            name = (props.findtext("name") or "").strip()
            source = (props.findtext("source") or "").strip()
            if not name or not source:
                # Group headers carry no layer of their own.
                continue
            m = re.fullmatch(r"(\d+)/(\d+)(?:@\d+)?", source)
            if not m or "." not in name:
                raise KitError(f"{path}: cannot read layer entry {name!r} with source {source!r}")
            layer, purpose = name.split(".", 1)
            ld = (int(m[1]), int(m[2]))
            if layers.get((layer, purpose), ld) != ld:
                raise KitError(f"{path}: {name} is given twice with different numbers")
            layers[(layer, purpose)] = ld
        if not layers:
            raise KitError(f"{path} defines no layers")
        return layers

    @cached_property
    def _map_layers(self) -> dict[tuple[str, str], tuple[int, int]]:
        path = self.root / STREAM_MAP
        layers: dict[tuple[str, str], tuple[int, int]] = {}
        for lineno, line in enumerate(_read_text(path).splitlines(), 1):
            fields = line.split("#", 1)[0].split()
            if not fields:
                continue
            if len(fields) != 4 or not (fields[2].isdigit() and fields[3].isdigit()):
                raise KitError(f"{path}:{lineno}: cannot read map line {line.strip()!r}")
            edi_name, edi_types, gds_layer, gds_type = fields
            key = _map_purpose(edi_name, set(edi_types.split(",")))
            if key is None:
                continue
            ld = (int(gds_layer), int(gds_type))
            if layers.get(key, ld) != ld:
                raise KitError(f"{path}:{lineno}: {key[0]}.{key[1]} is mapped twice with different numbers")
            layers[key] = ld
        return layers

    def layer(self, name: str, purpose: str = "drawing") -> tuple[int, int]:
        if "." in name:
            name, dotted = name.split(".", 1)
            if purpose not in ("drawing", dotted):
                raise KitError(f"layer {name}.{dotted} asked for with purpose {purpose!r}")
            purpose = dotted
        lyp = self.root / LAYER_PROPERTIES
        ld = self._lyp_layers.get((name, purpose))
        if ld is None:
            raise KitError(f"layer {name}.{purpose} is not in {lyp}")
        if MAP_LAYERS.fullmatch(name):
            mapped = self._map_layers.get((name, purpose))
            if mapped is not None and mapped != ld:
                raise KitError(
                    f"layer {name}.{purpose} is {ld[0]}/{ld[1]} in {lyp} "
                    f"but {mapped[0]}/{mapped[1]} in {self.root / STREAM_MAP}"
                )
        return ld

    # -- extraction ----------------------------------------------------------

    def wire_caps(self, layer: str) -> WireCaps:
        """Sidewall, area and fringe capacitance of Metal1 or Metal2 from the nominal
        section of the kit's Magic extraction rules, the ones signoff's extraction uses."""
        path = self.root / EXTRACT_TECH
        if layer not in MAGIC_METALS:
            raise KitError(f"no Magic type group known for layer {layer!r}")
        group = MAGIC_METALS[layer]
        text = _read_text(path)
        halo = re.findall(r"(?m)^\s*sidehalo\s+(\S+)\s*$", text)
        # The nominal variant runs from "variants ()" to the next "variants" line.
        m = re.search(r"(?ms)^\s*variants \(\)\s*$(.*?)(?=^\s*variants\b|\Z)", text)
        if m is None or len(halo) != 1:
            raise KitError(f"{path}: no nominal variants () section or not one sidehalo line")
        found = {}
        for key in ("defaultsidewall", "defaultareacap", "defaultperimeter"):
            rows = re.findall(rf"(?m)^\s*{key}\s+{group}\s+\w+\s+(.*?)\s*$", m.group(1))
            if len(rows) != 1:
                raise KitError(f"{path}: {len(rows)} lines of {key} {group} in the nominal section")
            try:
                found[key] = [float(v) for v in rows[0].split()]
            except ValueError:
                raise KitError(f"{path}: cannot read {key} {group} {rows[0]!r}") from None
        side = found["defaultsidewall"]
        if len(side) != 2 or len(found["defaultareacap"]) != 1 or len(found["defaultperimeter"]) != 1:
            raise KitError(f"{path}: unexpected number of values for {group}")
        try:
            halo_um = float(halo[0])
        except ValueError:
            raise KitError(f"{path}: cannot read sidehalo {halo[0]!r}") from None
        return WireCaps(side[0], side[1], found["defaultareacap"][0], found["defaultperimeter"][0], halo_um)

    # -- pads --------------------------------------------------------------

    def pad_pitch_um(self, lef_path: str | os.PathLike | None = None) -> float:
        path = Path(lef_path) if lef_path is not None else self.root / IO_LEF
        macros = _read_lef_macros(path)
        pads = {name: m["width_um"] for name, m in macros.items() if m["pad_class"] in PAD_CLASSES}
        if not pads:
            raise KitError(f"{path} has no macro of CLASS PAD INPUT, OUTPUT or INOUT")
        widths = sorted(set(pads.values()))
        if len(widths) > 1:
            groups = "; ".join(
                f"{w:g} um: " + ", ".join(n for n, pw in pads.items() if pw == w) for w in widths
            )
            raise KitError(f"{path}: pad macros differ in width ({groups})")
        return widths[0]

    # -- simulation --------------------------------------------------------

    def model_lib(self) -> Path:
        path = self.root / MODEL_LIB
        if not path.is_file():
            raise KitError(f"model library {path} does not exist")
        return path

    def osdi_paths(self) -> list[Path]:
        """The files of the .spiceinit's osdi lines, whether or not they exist."""
        path = self.root / SPICEINIT
        paths = []
        for line in _read_text(path).splitlines():
            words = line.split(None, 1)
            if not words or words[0].lower() != "osdi":
                continue
            if len(words) != 2:
                raise KitError(f"{path}: osdi line without a file: {line.strip()!r}")
            target = words[1].strip().strip("'\"")
            # Substitute from the kit's own location so no environment variable is needed.
            target = re.sub(r"\$(?:PDK_ROOT\b|\{PDK_ROOT\})", str(self.root.parent), target)
            target = re.sub(r"\$(?:PDK\b|\{PDK\})", self.name, target)
            if "$" in target or target.startswith("~"):
                raise KitError(f"{path}: osdi path {target!r} depends on the environment")
            osdi = Path(target)
            if not osdi.is_absolute():
                # ngspice resolves a relative osdi path against the file that holds
                # the command (OSDI implementation for NGSPICE, README).
                osdi = path.parent / osdi
            paths.append(osdi.resolve())
        if not paths:
            raise KitError(f"{path} has no osdi line")
        return paths

    def osdi_lines(self) -> list[str]:
        lines = []
        for osdi in self.osdi_paths():
            if not osdi.is_file():
                raise KitError(f"{self.root / SPICEINIT}: osdi file {osdi} does not exist")
            lines.append(f"osdi '{osdi}'")
        return lines

    # -- presence ----------------------------------------------------------

    def missing_files(self) -> list[str]:
        """Kit files the generator and the benches read that are not there, relative to the
        kit folder where they lie inside it."""
        missing = [name for name in KIT_FILES if not (self.root / name).is_file()]
        if SPICEINIT not in missing:
            for osdi in self.osdi_paths():
                if not osdi.is_file():
                    missing.append(_relative(osdi, self.root))
        return missing


def _relative(path: Path, root: Path) -> str:
    try:
        return str(path.relative_to(root.resolve()))
    except ValueError:
        return str(path)


def _map_purpose(edi_name: str, edi_types: set[str]) -> tuple[str, str] | None:
    """(layer, lyp purpose) that a stream-map row stands for, or None if not cross-checked."""
    if edi_name == "NAME":
        # A NAME row holds the text of Metaln/PIN, the lyp's Metaln.text.
        target = next(iter(edi_types))
        layer = target.split("/", 1)[0]
        if MAP_LAYERS.fullmatch(layer) and target.endswith("/PIN"):
            return (layer, "text")
        return None
    if not MAP_LAYERS.fullmatch(edi_name):
        return None
    if edi_types & {"NET", "VIA"}:
        return (edi_name, "drawing")
    if edi_types <= {"PIN", "LEFPIN"}:
        # A via cut has no pin datatype: its pin rows point at the drawing layer.
        return (edi_name, "drawing" if edi_name.startswith("Via") else "pin")
    if edi_types == {"FILL"}:
        return (edi_name, "filler")
    if edi_types == {"LEFOBS"}:
        return (edi_name, "boundary")
    return None


def _read_lef_macros(path: Path) -> dict[str, dict]:
    """CLASS and SIZE width of every MACRO, refusing a file that is cut short or garbled."""
    text = _read_text(path)
    version = None
    ended = False
    macros: dict[str, dict] = {}
    macro = None  # name of the open MACRO
    stack: list[str] = []  # open blocks inside it
    for lineno, raw in enumerate(text.splitlines(), 1):
        words = raw.split("#", 1)[0].replace(";", " ; ").split()
        if not words:
            continue
        where = f"{path}:{lineno}"
        if ended:
            raise KitError(f"{where}: text after END LIBRARY")
        key = words[0]
        if macro is None:
            if key == "VERSION":
                try:
                    version = float(words[1])
                except (IndexError, ValueError):
                    raise KitError(f"{where}: cannot read VERSION line {raw.strip()!r}") from None
            elif key == "MACRO":
                if len(words) != 2:
                    raise KitError(f"{where}: cannot read MACRO line {raw.strip()!r}")
                macro = words[1]
                if macro in macros:
                    raise KitError(f"{where}: MACRO {macro} is defined twice")
                macros[macro] = {"pad_class": None, "width_um": None, "line": lineno}
            elif words[:2] == ["END", "LIBRARY"]:
                ended = True
            continue
        if key == "MACRO":
            raise KitError(f"{where}: MACRO {words[1:2]} starts before MACRO {macro} has its END")
        if key in MACRO_BLOCKS:
            stack.append(key)
        elif key == "END":
            if stack:
                stack.pop()
            elif words[1:] == [macro]:
                if macros[macro]["width_um"] is None:
                    raise KitError(f"{where}: MACRO {macro} has no SIZE")
                macro = None
            else:
                raise KitError(f"{where}: END {' '.join(words[1:])} inside MACRO {macro}")
        elif not stack and key == "CLASS":
            macros[macro]["pad_class"] = tuple(w for w in words[1:] if w != ";")[:2]
        elif not stack and key == "SIZE":
            m = re.fullmatch(r"SIZE (\S+) BY (\S+) ;", " ".join(words))
            try:
                width_um, height_um = float(m[1]), float(m[2])
            except (TypeError, ValueError):
                raise KitError(f"{where}: cannot read SIZE line {raw.strip()!r}") from None
            if width_um <= 0 or height_um <= 0:
                raise KitError(f"{where}: SIZE of MACRO {macro} is not positive")
            macros[macro]["width_um"] = width_um
    if macro is not None:
        raise KitError(f"{path}: file ends inside MACRO {macro} (no END {macro})")
    # END LIBRARY is optional from LEF 5.6 on (LEF/DEF Language Reference, LEF
    # Syntax, END LIBRARY); before that its absence means the file was cut short.
    if not ended and (version is None or version < 5.6):
        raise KitError(f"{path}: no END LIBRARY")
    if not macros:
        raise KitError(f"{path} has no MACRO")
    return macros


def main(argv: list[str]) -> int:
    """Exit 1 with one line when the kit, or a file of it that nushift reads, is missing."""
    if argv:
        print("usage: python3 -m nushift.kit", file=sys.stderr)
        return 2
    try:
        kit = load()
        missing = kit.missing_files()
    except KitError as err:
        print(f"kit: {err}", file=sys.stderr)
        return 1
    if missing:
        print(f"kit: {kit.root} lacks {len(missing)} of the files nushift reads: "
              + ", ".join(missing), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
