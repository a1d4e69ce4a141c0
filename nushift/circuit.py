"""A cell's circuit and layout intent: devices, stacks, nets, regions, pins, sensitive and opposing pairs.

Reads cells/CELL/CELL.spice (the schematic, one .subckt of sg13_lv_nmos and
sg13_lv_pmos instances) and cells/CELL/CELL.toml (the layout intent), and
joins them. Anything it can't read stops the build with the file and line.
"""

from __future__ import annotations

import tomllib
from dataclasses import dataclass
from pathlib import Path

MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}


class CircuitError(Exception):
    """The schematic or the intent file can't be read or don't agree."""


@dataclass(frozen=True)
class Device:
    name: str
    kind: str          # nmos or pmos
    d: str
    g: str
    s: str
    b: str
    w_nm: int          # total width, as the schematic gives it
    l_nm: int
    fingers: int
    region: str

    @property
    def finger_w_nm(self) -> int:
        return self.w_nm // self.fingers


@dataclass(frozen=True)
class Region:
    name: str
    kind: str          # nmos or pmos: the devices it holds
    supply: str        # the ring's net and the devices' bulk


@dataclass(frozen=True)
class Stack:
    """Devices in series on one Activ strip: strips[i] and strips[i + 1] are the S/D of
    devices[i], whose gate is gates[i]."""
    name: str
    devices: tuple[str, ...]
    kind: str
    region: str
    strips: tuple[str, ...]
    gates: tuple[str, ...]
    w_nm: int
    l_nm: int


@dataclass(frozen=True)
class Pin:
    net: str
    x_nm: int
    edge: str          # bottom or top


@dataclass(frozen=True)
class Cell:
    name: str
    ports: tuple[str, ...]
    devices: tuple[Device, ...]
    regions: tuple[Region, ...]
    pins: tuple[Pin, ...]
    sensitive: tuple[tuple[str, str], ...]
    supplies: tuple[str, ...]
    opposing: tuple[tuple[str, str], ...] = ()
    weak: tuple[str, ...] = ()
    coupling: bool = False      # the intent has a [coupling] table
    stacks: tuple[Stack, ...] = ()


def _length_nm(text: str, where: str) -> int:
    """A SPICE length such as 0.50u or 130.00n, in integer nm."""
    scale = {"u": 1000.0, "n": 1.0}
    t = text.strip().lower()
    if not t or t[-1] not in scale:
        raise CircuitError(f"{where}: length '{text}' has no u or n unit")
    try:
        v = float(t[:-1]) * scale[t[-1]]
    except ValueError as e:
        raise CircuitError(f"{where}: length '{text}' is not a number") from e
    if abs(v - round(v)) > 1e-6 or round(v) % 5:
        raise CircuitError(f"{where}: length '{text}' is off the 5 nm grid")
    return round(v)


def read_subckt(path: Path) -> tuple[str, tuple[str, ...], list[dict]]:
    """The one .subckt of a schematic: name, ports, and its device lines."""
    name, ports, devices, ended = None, (), [], False
    lines = path.read_text().splitlines()
    for no, raw in enumerate(lines, 1):
        line = raw.split("$")[0].strip()
        where = f"{path}:{no}"
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            raise CircuitError(f"{where}: continuation lines are not read")
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if name is not None:
                raise CircuitError(f"{where}: a second .subckt")
            name, ports = words[1], tuple(words[2:])
        elif head == ".ends":
            ended = True
        elif head[0] == "x" and name is not None and not ended:
            if len(words) < 6:
                raise CircuitError(f"{where}: device line needs D G S B and a model")
            model = words[5]
            if model not in MODELS:
                raise CircuitError(f"{where}: model '{model}' is not one of {sorted(MODELS)}")
            params = {}
            for w in words[6:]:
                if "=" not in w:
                    raise CircuitError(f"{where}: parameter '{w}' is not key=value")
                k, v = w.split("=", 1)
                params[k.lower()] = v
            for k in ("w", "l"):
                if k not in params:
                    raise CircuitError(f"{where}: device has no {k}")
            if params.get("ng", "1") != "1" or params.get("m", "1") != "1":
                raise CircuitError(f"{where}: ng and m must be 1; fingers live in the intent file")
            devices.append(dict(name=words[0], kind=MODELS[model], d=words[1], g=words[2],
                                s=words[3], b=words[4], w_nm=_length_nm(params["w"], where),
                                l_nm=_length_nm(params["l"], where)))
        else:
            raise CircuitError(f"{where}: line not read: '{line}'")
    if name is None or not ended:
        raise CircuitError(f"{path}: no complete .subckt")
    if not devices:
        raise CircuitError(f"{path}: .subckt {name} has no devices")
    return name, ports, devices


def _coupling(intent: Path, table) -> tuple[tuple[tuple[str, str], ...], tuple[str, ...]]:
    """Opposing pairs and weak nodes of a [coupling] table, each net a string."""
    if not isinstance(table, dict) or set(table) != {"opposing", "weak"}:
        raise CircuitError(f"{intent}: [coupling] must hold exactly opposing and weak")
    opposing, weak = table["opposing"], table["weak"]
    if not isinstance(opposing, list) or not all(
            isinstance(p, list) and len(p) == 2 and all(isinstance(n, str) for n in p) for p in opposing):
        raise CircuitError(f"{intent}: opposing in [coupling] must be a list of [net, net] pairs")
    if not isinstance(weak, list) or not all(isinstance(n, str) for n in weak):
        raise CircuitError(f"{intent}: weak in [coupling] must be a list of nets")
    return tuple(tuple(p) for p in opposing), tuple(weak)


def _stack_lists(intent: Path, table) -> dict[str, list[str]]:
    if not isinstance(table, dict) or not all(
            isinstance(m, list) and all(isinstance(n, str) for n in m) for m in table.values()):
        raise CircuitError(f"{intent}: [stacks] must map each stack name to a list of device names")
    for name, members in table.items():
        if len(members) < 2:
            raise CircuitError(f"{intent}: stack {name}: needs two or more devices")
        if len(set(members)) != len(members):
            raise CircuitError(f"{intent}: stack {name}: lists a device twice")
    return table


def _stack(intent: Path, name: str, members: list[str], devices: dict[str, Device],
           supply: dict[str, str]) -> Stack:
    """A listed stack checked against the schematic: same kind, region, W and L, one finger
    each, each device joined to the next by its drain or source, inner nodes off the supply."""
    def refuse(why: str):
        raise CircuitError(f"{intent}: stack {name}: {why}")

    unknown = [m for m in members if m not in devices]
    if unknown:
        refuse(f"{', '.join(unknown)} not in the schematic")
    chain = [devices[m] for m in members]
    first = chain[0]
    for d in chain[1:]:
        for what, label, unit in (("kind", "kind", ""), ("region", "region", ""), ("w_nm", "W", " nm"),
                                  ("l_nm", "L", " nm")):
            if getattr(d, what) != getattr(first, what):
                refuse(f"{d.name} has {label} {getattr(d, what)}{unit}, {first.name} "
                       f"{getattr(first, what)}{unit}; a stack's devices are alike")
    for d in chain:
        if d.fingers != 1:
            refuse(f"{d.name} has {d.fingers} fingers; a stack's devices have one each")
    joins = []
    for a, b in zip(chain, chain[1:]):
        common = {a.d, a.s} & {b.d, b.s}
        if len(common) != 1:
            refuse(f"{a.name} and {b.name} are not a chain: they share {len(common)} S/D nets, not one")
        joins.append(common.pop())
    for i, d in enumerate(chain[1:-1], 1):
        if {d.d, d.s} != {joins[i - 1], joins[i]} or joins[i - 1] == joins[i]:
            refuse(f"{d.name} is not a chain link: its S/D are {d.s} and {d.d}, "
                   f"its neighbours meet it on {joins[i - 1]} and {joins[i]}")
    ends = []
    for d, inner in ((first, joins[0]), (chain[-1], joins[-1])):
        rest = [n for n in (d.s, d.d) if n != inner]
        if len(rest) != 1:
            refuse(f"{d.name} has both S/D on {inner}, so the chain has no end there")
        ends.append(rest[0])
    if supply[first.region] in joins:
        refuse(f"an inner node is the region's supply {supply[first.region]}")
    return Stack(name, tuple(members), first.kind, first.region, (ends[0], *joins, ends[1]),
                 tuple(d.g for d in chain), first.w_nm, first.l_nm)


def load(cell: str, root: Path = Path(".")) -> Cell:
    folder = root / "cells" / cell
    spice, intent = folder / f"{cell}.spice", folder / f"{cell}.toml"
    for f in (spice, intent):
        if not f.is_file():
            raise CircuitError(f"{f}: missing")
    name, ports, raw = read_subckt(spice)
    if name != cell:
        raise CircuitError(f"{spice}: .subckt is '{name}', expected '{cell}'")
    try:
        t = tomllib.loads(intent.read_text())
    except tomllib.TOMLDecodeError as e:
        raise CircuitError(f"{intent}: {e}") from e
    try:
        regions = tuple(Region(n, r["kind"], r["supply"]) for n, r in t["regions"].items())
        fingers = dict(t["fingers"])
        pins = tuple(Pin(n, round(p["x_um"] * 1000), p["edge"]) for n, p in t["pins"].items())
        sensitive = tuple(tuple(p) for p in t.get("sensitive", {}).get("pairs", []))
        supplies = tuple(t["supplies"])
        coupling = t.get("coupling")
        opposing, weak = _coupling(intent, coupling) if coupling is not None else ((), ())
        lists = _stack_lists(intent, t.get("stacks", {}))
    except (KeyError, TypeError) as e:
        raise CircuitError(f"{intent}: missing or malformed key {e}") from e
    in_stack = {m for members in lists.values() for m in members}

    by_supply = {(r.kind, r.supply): r.name for r in regions}
    devices = []
    for d in raw:
        region = by_supply.get((d["kind"], d["b"]))
        if region is None:
            raise CircuitError(f"{intent}: no {d['kind']} region on {d['b']} for {d['name']}")
        # a stack's devices have one finger each, so they may go without a count
        nf = fingers.get(d["name"], 1 if d["name"] in in_stack else None)
        if not isinstance(nf, int) or nf < 1:
            raise CircuitError(f"{intent}: no finger count for {d['name']}")
        if d["w_nm"] % (nf * 5):
            raise CircuitError(f"{intent}: {d['name']} w={d['w_nm']} nm does not fold into {nf} fingers on the grid")
        devices.append(Device(fingers=nf, region=region, **d))
    extra = set(fingers) - {d.name for d in devices}
    if extra:
        raise CircuitError(f"{intent}: fingers for devices not in the schematic: {sorted(extra)}")
    by_name = {d.name: d for d in devices}
    supply = {r.name: r.supply for r in regions}
    stacks = tuple(_stack(intent, name, members, by_name, supply) for name, members in lists.items())
    taken = [m for s in stacks for m in s.devices]
    twice = sorted({m for m in taken if taken.count(m) > 1})
    if twice:
        raise CircuitError(f"{intent}: {', '.join(twice)} in two stacks")
    clash = sorted({s.name for s in stacks} & set(by_name))
    if clash:
        raise CircuitError(f"{intent}: stack name {', '.join(clash)} is also a device name")
    for p in pins:
        if p.net not in ports or p.edge not in ("bottom", "top"):
            raise CircuitError(f"{intent}: pin {p.net} is no port or has edge '{p.edge}'")
    nets = {n for d in devices for n in (d.d, d.g, d.s)}
    for a, b in sensitive:
        if a not in nets or b not in nets:
            raise CircuitError(f"{intent}: sensitive pair ({a}, {b}) names a net not in the schematic")
    for pair in opposing:
        if pair[0] == pair[1] or not set(pair) <= nets - set(supplies):
            raise CircuitError(f"{intent}: opposing pair {pair} must be two signal nets of the schematic")
    if len({frozenset(p) for p in opposing}) != len(opposing):
        raise CircuitError(f"{intent}: an opposing pair is listed twice")
    for net in weak:
        if net not in nets - set(supplies):
            raise CircuitError(f"{intent}: weak node {net} is not a signal net of the schematic")
    if set(supplies) | {p.net for p in pins} != set(ports):
        raise CircuitError(f"{intent}: supplies and pins must be exactly the ports {ports}")
    return Cell(name, ports, tuple(devices), regions, pins, sensitive, supplies, opposing, weak,
                coupling is not None, stacks)
