"""A cell's circuit and layout intent: devices, nets, regions, pins, sensitive and opposing pairs.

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
    except (KeyError, TypeError) as e:
        raise CircuitError(f"{intent}: missing or malformed key {e}") from e

    by_supply = {(r.kind, r.supply): r.name for r in regions}
    devices = []
    for d in raw:
        region = by_supply.get((d["kind"], d["b"]))
        if region is None:
            raise CircuitError(f"{intent}: no {d['kind']} region on {d['b']} for {d['name']}")
        nf = fingers.get(d["name"])
        if not isinstance(nf, int) or nf < 1:
            raise CircuitError(f"{intent}: no finger count for {d['name']}")
        if d["w_nm"] % (nf * 5):
            raise CircuitError(f"{intent}: {d['name']} w={d['w_nm']} nm does not fold into {nf} fingers on the grid")
        devices.append(Device(fingers=nf, region=region, **d))
    extra = set(fingers) - {d.name for d in devices}
    if extra:
        raise CircuitError(f"{intent}: fingers for devices not in the schematic: {sorted(extra)}")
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
                coupling is not None)
