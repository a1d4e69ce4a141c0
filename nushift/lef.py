"""LEF abstract (MACRO CLASS BLOCK) of a drawn cell, read from its GDS.

    python -m nushift.lef CELL   (reads build/gds/CELL.gds, writes build/lef/CELL.lef)
"""

from __future__ import annotations

import re
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from nushift import circuit, kit as kitmod, template

PIN_LAYERS = ("Metal2", "Metal5")
# Metal1 to Metal4 and the cuts between them, up to the straps' Via4
OBS_LAYERS = ("Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4")
ANTENNA_LAYER = "Metal2"


class LefError(Exception):
    pass


def _um(v_nm: int) -> str:
    return f"{v_nm / 1000:.3f}"


def _area(v_nm2: int) -> str:
    return f"{v_nm2 / 1e6:.4f}"


def _rects(region: kdb.Region) -> list[tuple[int, int, int, int]]:
    """Rectangles covering a Manhattan region, in a fixed order."""
    out = []
    for poly in region.merged().each():
        for trap in poly.decompose_trapezoids(kdb.Polygon.TD_htrapezoids):
            b = trap.bbox()
            if kdb.Polygon(b).area() != trap.area():
                raise LefError(f"shape {poly} is not Manhattan")
            out.append((b.left, b.bottom, b.right, b.top))
    return sorted(out)


def pins_of(layout: kdb.Layout, top: kdb.Cell, kit) -> dict[str, list[tuple[str, tuple]]]:
    """net -> [(layer, rect)] from pin shapes and the labels on them."""
    pins: dict[str, list] = {}
    for name in PIN_LAYERS:
        pin_idx = layout.find_layer(*kit.layer(name, "pin"))
        txt_idx = layout.find_layer(*kit.layer(name, "text"))
        if pin_idx is None:
            continue
        texts = [] if txt_idx is None else [s.text for s in top.shapes(txt_idx).each() if s.is_text()]
        for s in top.shapes(pin_idx).each():
            b = s.bbox()
            names = {tx.string for tx in texts if b.contains(tx.trans.disp.to_p())}
            if len(names) != 1:
                raise LefError(f"{name} pin shape {b} carries labels {sorted(names)}, expected one")
            pins.setdefault(names.pop(), []).append((name, (b.left, b.bottom, b.right, b.top)))
    return pins


def _drawn(layout: kdb.Layout, top: kdb.Cell, kit, name: str) -> kdb.Region:
    idx = layout.find_layer(*kit.layer(name, "drawing"))
    return kdb.Region() if idx is None else kdb.Region(top.shapes(idx))


def device_box(layout: kdb.Layout, top: kdb.Cell, kit, gds: Path) -> kdb.Box:
    """The rings' outline: every Activ shape, devices and ring taps alike, lies inside it."""
    activ = _drawn(layout, top, kit, "Activ")
    if activ.is_empty():
        raise LefError(f"{gds}: no Activ, so no device region")
    return activ.bbox()


def antenna_areas(layout: kdb.Layout, top: kdb.Cell, kit, nets) -> dict[str, tuple[int, int]]:
    """net -> (gate area, diffusion area) in nm², from the drawn layers the net reaches."""
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))

    def layer(name, purpose="drawing", text=False):
        idx = layout.find_layer(*kit.layer(name, purpose))
        if idx is None:
            idx = layout.layer(*kit.layer(name, purpose))
        return (l2n.make_text_layer if text else l2n.make_polygon_layer)(idx, f"{name}.{purpose}")

    activ, poly = layer("Activ"), layer("GatPoly")
    diff = activ - poly
    l2n.register(diff, "diff")
    names = ("Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5")
    stack = {name: layer(name) for name in names}
    for shapes in [diff, poly, *stack.values()]:
        l2n.connect(shapes)
    l2n.connect(diff, stack["Cont"])
    l2n.connect(poly, stack["Cont"])
    for lower, upper in zip(names, names[1:]):
        l2n.connect(stack[lower], stack[upper])
    for name in PIN_LAYERS:
        l2n.connect(stack[name], layer(name, "text", text=True))
    l2n.extract_netlist()

    circuit_ = l2n.netlist().circuit_by_name(top.name)
    out = {}
    for name in nets:
        net = circuit_.net_by_name(name) if circuit_ else None
        if net is None:
            raise LefError(f"{top.name}: no net {name} in the drawn layers")
        gates = l2n.shapes_of_net(net, poly, True) & activ
        out[name] = (gates.area(), l2n.shapes_of_net(net, diff, True).area())
    return out


def _column(gds: Path, net: str, piece: kdb.Box, head: kdb.Box) -> tuple[int, int, int, int]:
    """The pin's column through the OBS clearance, as one rectangle run down into the head:
    on its own the piece would be a rectangle under the kit's minimum Metal2 area (Mn.d), which
    OpenROAD's check_ip reports per rectangle."""
    if piece.left < head.left or piece.right > head.right:
        raise LefError(f"{gds}: pin {net} leaves its head sideways at {piece}")
    return piece.left, min(piece.bottom, head.bottom), piece.right, max(piece.top, head.top)


def write_lef(cell_name: str, gds: Path, out: Path, root: Path = Path(".")) -> None:
    kit = kitmod.load()
    t = template.load()
    cell = circuit.load(cell_name, root)
    if not gds.is_file():
        raise LefError(f"{gds}: missing")
    layout = kdb.Layout()
    layout.read(str(gds))
    top = layout.cell(cell_name)
    if top is None:
        raise LefError(f"{gds}: no cell {cell_name}")
    pins = pins_of(layout, top, kit)
    if set(pins) != set(cell.ports):
        raise LefError(f"{gds}: pins {sorted(pins)} differ from the ports {list(cell.ports)}")
    signals = [p.net for p in cell.pins]
    for net in signals:
        for layer, (x1, _, x2, _) in pins[net]:
            if layer != "Metal2" or x2 - x1 < t.pin_w_nm:
                raise LefError(f"{gds}: pin {net} is {_um(x2 - x1)} um wide on {layer}, "
                               f"under the template's {_um(t.pin_w_nm)} um on Metal2")

    # OBS: the device region on every layer, cut back around the signal pins
    box = device_box(layout, top, kit, gds)
    if box.right > t.band_x_nm:
        raise LefError(f"{gds}: the rings end at x {_um(box.right)} um, inside the feed-through "
                       f"band from {_um(t.band_x_nm)} um")
    heads = kdb.Region([kdb.Box(*r) for net in signals for _, r in pins[net]])
    obs_base = kdb.Region(box) - heads.sized(t.pin_clear_nm)
    ports = {net: {layer: kdb.Region() for layer in PIN_LAYERS} for net in cell.ports}
    for net, shapes in pins.items():
        for layer, r in shapes:
            ports[net][layer].insert(kdb.Box(*r))
    obs = {}
    columns = {net: [] for net in signals}
    for name in OBS_LAYERS:
        drawn = _drawn(layout, top, kit, name)
        pinned = kdb.Region()
        for net in cell.ports:
            pinned += ports[net].get(name, kdb.Region())
        rest = drawn - pinned - obs_base
        obs[name] = obs_base.dup()
        # A signal column runs through the clearance between its head and the OBS: that piece
        # joins the pin. Anything else uncovered becomes OBS.
        for poly in rest.merged().each():
            piece = kdb.Region(poly)
            owner = [net for net in signals if not piece.interacting(ports[net].get(name, kdb.Region())).is_empty()]
            if len(owner) == 1:
                columns[owner[0]].append(_column(gds, owner[0], piece.bbox(), ports[owner[0]][name].bbox()))
            else:
                obs[name] += piece

    antenna = antenna_areas(layout, top, kit, signals)
    lines = [
        f"# {cell_name}: LEF abstract, generated by nushift.lef from build/gds/{cell_name}.gds.",
        "# Do not edit: `make views` refreshes the committed copy in lef/.",
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        f"MACRO {cell_name}",
        "  CLASS BLOCK ;",
        f"  FOREIGN {cell_name} 0 0 ;",
        "  ORIGIN 0 0 ;",
        f"  SIZE {_um(t.width_nm)} BY {_um(t.height_nm)} ;",
        # A flip about the x axis would move the VSS and VDDH straps.
        "  SYMMETRY Y ;",
    ]
    for net in cell.ports:
        if net in cell.supplies:
            use = "GROUND" if net == "VSS" else "POWER"
            direction = "INOUT"
        else:
            use = "SIGNAL"
            direction = "INPUT" if any(p.net == net and p.edge == "bottom" for p in cell.pins) else "OUTPUT"
        lines += [f"  PIN {net}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        if use != "SIGNAL":
            lines.append("    SHAPE ABUTMENT ;")
        elif direction == "INPUT":
            lines += ["    ANTENNAMODEL OXIDE1 ;",
                      f"      ANTENNAGATEAREA {_area(antenna[net][0])} LAYER {ANTENNA_LAYER} ;"]
        else:
            lines += ["    ANTENNAMODEL OXIDE1 ;",
                      f"      ANTENNADIFFAREA {_area(antenna[net][1])} LAYER {ANTENNA_LAYER} ;"]
        lines.append("    PORT")
        for layer in PIN_LAYERS:
            rects = _rects(ports[net][layer])
            if layer == "Metal2" and net in columns:
                rects += columns[net]
            if rects:
                lines.append(f"      LAYER {layer} ;")
                lines += [f"        RECT {' '.join(_um(v) for v in r)} ;" for r in rects]
        lines += ["    END", f"  END {net}"]
    lines.append("  OBS")
    for name in OBS_LAYERS:
        lines.append(f"    LAYER {name} ;")
        lines += [f"      RECT {' '.join(_um(v) for v in r)} ;" for r in _rects(obs[name])]
    lines += ["  END", f"END {cell_name}", "", "END LIBRARY", ""]
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines))


# reading an abstract back (characterisation and datasheets)

@dataclass(frozen=True)
class LefPin:
    direction: str
    use: str
    layer: str
    rects_nm: tuple[tuple[int, int, int, int], ...]
    antenna_gate_nm2: int | None = None
    antenna_diff_nm2: int | None = None

    @property
    def rect_nm(self) -> tuple[int, int, int, int]:
        """The box around all of the pin's rectangles."""
        xs1, ys1, xs2, ys2 = zip(*self.rects_nm)
        return min(xs1), min(ys1), max(xs2), max(ys2)


@dataclass(frozen=True)
class Lef:
    width_nm: int
    height_nm: int
    symmetry: str
    pins: dict
    obs: dict        # layer -> rectangles


def _nm(text: str) -> int:
    return round(float(text) * 1000)


_RECT = re.compile(r"^\s*RECT\s+([\d.]+)\s+([\d.]+)\s+([\d.]+)\s+([\d.]+)\s*;\s*$")


def _layer_rects(path: Path, what: str, block: str) -> dict[str, list[tuple]]:
    """LAYER / RECT lines of a PORT or OBS block; any other line there is refused."""
    out: dict[str, list] = {}
    layer = None
    for line in block.splitlines():
        if not line.strip():
            continue
        m = re.match(r"^\s*LAYER\s+(\w+)\s*;\s*$", line)
        if m:
            layer = m.group(1)
            out.setdefault(layer, [])
            continue
        m = _RECT.match(line)
        if m is None or layer is None:
            raise LefError(f"{path}: {what}: line not read: '{line.strip()}'")
        out[layer].append(tuple(_nm(v) for v in m.groups()))
    return out


def _antenna(path: Path, name: str, pin: str, key: str) -> int | None:
    found = re.findall(rf"(?m)^\s*{key}\s+([\d.]+)\s+LAYER\s+\w+\s*;", pin)
    if len(found) > 1:
        raise LefError(f"{path}: pin {name} has {len(found)} {key} lines")
    return round(float(found[0]) * 1e6) if found else None


def read_abstract(path: Path, cell: str) -> Lef:
    """The size, symmetry, pins and OBS of one MACRO of a LEF abstract."""
    try:
        text = path.read_text()
    except OSError as err:
        raise LefError(f"{path}: {err.strerror}") from None
    macro = re.search(rf"(?ms)^MACRO {re.escape(cell)}\s*$(.*?)^END {re.escape(cell)}\s*$", text)
    if macro is None:
        raise LefError(f"{path}: no MACRO {cell}")
    body = macro.group(1)
    size = re.findall(r"(?m)^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", body)
    symmetry = re.findall(r"(?m)^\s*SYMMETRY\s+([^;]*);", body)
    if len(size) != 1 or len(symmetry) != 1:
        raise LefError(f"{path}: MACRO {cell} needs one SIZE and one SYMMETRY")
    pins = {}
    for m in re.finditer(r"(?ms)^\s*PIN (\w+)\s*$(.*?)^\s*END \1\s*$", body):
        name, pin = m.groups()
        found = [re.findall(rf"(?m)^\s*{key}\s+(\w+)\s*;", pin) for key in ("DIRECTION", "USE")]
        port = re.findall(r"(?ms)^\s*PORT\s*$(.*?)^\s*END\s*$", pin)
        if any(len(f) != 1 for f in found) or len(port) != 1:
            raise LefError(f"{path}: pin {name} needs one DIRECTION, USE and PORT")
        layers = _layer_rects(path, f"pin {name}", port[0])
        if len(layers) != 1 or not all(layers.values()):
            raise LefError(f"{path}: pin {name} needs rectangles on exactly one layer")
        layer, rects = layers.popitem()
        pins[name] = LefPin(found[0][0], found[1][0], layer, tuple(rects),
                            _antenna(path, name, pin, "ANTENNAGATEAREA"),
                            _antenna(path, name, pin, "ANTENNADIFFAREA"))
    blocks = re.findall(r"(?ms)^\s*OBS\s*$(.*?)^\s*END\s*$", body)
    if len(blocks) > 1:
        raise LefError(f"{path}: MACRO {cell} has {len(blocks)} OBS blocks")
    obs = _layer_rects(path, "OBS", blocks[0]) if blocks else {}
    return Lef(_nm(size[0][0]), _nm(size[0][1]), " ".join(symmetry[0].split()), pins, obs)


def track_misses(pin_nm: tuple[int, int], width_nm: int, pitch_nm: int, offset_nm: int,
                 wire_nm: int) -> list[tuple[int, str]]:
    """(slot, flip) pairs of a ring of abutted cells in which no track holds a wire of
    wire_nm on the pin's x range. Tracks lie at offset + n pitch from the ring's origin; a cell
    in slot k starts at k width, either unflipped (R0) or flipped about its y axis (MY). Slots
    are taken until the track offsets repeat."""
    x1, x2 = pin_nm
    misses = []
    seen = set()
    for k in range(pitch_nm):
        shift = k * width_nm % pitch_nm
        if shift in seen:
            break
        seen.add(shift)
        origin = k * width_nm
        for flip, (lo, hi) in (("R0", (x1, x2)), ("MY", (width_nm - x2, width_nm - x1))):
            lo, hi = origin + lo + wire_nm // 2, origin + hi - wire_nm // 2
            first = offset_nm + -(-(lo - offset_nm) // pitch_nm) * pitch_nm
            if first > hi:
                misses.append((k, flip))
    return misses


def main(argv: list[str]) -> int:
    if len(argv) != 1:
        print("usage: python -m nushift.lef CELL", file=sys.stderr)
        return 2
    cell = argv[0]
    write_lef(cell, Path(f"build/gds/{cell}.gds"), Path(f"build/lef/{cell}.lef"))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
