"""A cell's schematic and layout intent, read strictly and joined into one Cell."""

from __future__ import annotations

import tomllib
from dataclasses import dataclass, field
from pathlib import Path

MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}

# Top level of an intent file: plain keys, then tables. Only [stacks] may be left out.
INTENT_KEYS = ("cell", "supplies")
INTENT_TABLES = ("regions", "fingers", "stacks", "sensitive", "coupling", "pins")
OPTIONAL_TABLES = ("stacks",)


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
    source: str = field(default="", compare=False)     # schematic file and line

    @property
    def finger_w_nm(self) -> int:
        return self.w_nm // self.fingers


@dataclass(frozen=True)
class Region:
    name: str
    kind: str          # nmos or pmos: the devices it holds
    supply: str        # the ring's net and the devices' bulk
    devices: tuple[str, ...] = ()   # listed where several regions share kind and supply
    order: tuple[str, ...] = ()     # units left to right, when the intent fixes them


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
    supply: str        # the supply whose level the pin swings to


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
    stacks: tuple[Stack, ...] = ()

    def pin(self, net: str) -> Pin:
        for p in self.pins:
            if p.net == net:
                return p
        raise CircuitError(f"{self.name}: no pin {net} in the intent's [pins]")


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
    name, ports, devices = _read_subckt(path)
    return name, ports, [{k: v for k, v in d.items() if k != "source"} for d in devices]


def _read_subckt(path: Path) -> tuple[str, tuple[str, ...], list[dict]]:
    """As read_subckt, each device also holding its file and line as source."""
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
                                l_nm=_length_nm(params["l"], where), source=where))
        else:
            raise CircuitError(f"{where}: line not read: '{line}'")
    if name is None or not ended:
        raise CircuitError(f"{path}: no complete .subckt")
    if not devices:
        raise CircuitError(f"{path}: .subckt {name} has no devices")
    return name, ports, devices


def _table(intent: Path, where: str, table, required: tuple[str, ...], optional: tuple[str, ...] = ()) -> dict:
    """A table holding every required key and no key it does not list."""
    if not isinstance(table, dict):
        raise CircuitError(f"{intent}: {where} must be a table")
    unknown = sorted(set(table) - set(required) - set(optional))
    if unknown:
        raise CircuitError(f"{intent}: {where}: unknown key {', '.join(unknown)}")
    missing = [k for k in required if k not in table]
    if missing:
        raise CircuitError(f"{intent}: {where}: missing key {', '.join(missing)}")
    return table


def _top(intent: Path, t: dict) -> None:
    """Refuse an unknown key or table at the top of the file, then a missing one."""
    known = INTENT_KEYS + INTENT_TABLES
    for name, value in t.items():
        if name not in known:
            what = f"table [{name}]" if isinstance(value, dict) else f"key {name}"
            raise CircuitError(f"{intent}: unknown {what}; the file holds {', '.join(INTENT_KEYS)} "
                               f"and the tables {', '.join(f'[{n}]' for n in INTENT_TABLES)}")
    for name in INTENT_KEYS:
        if name not in t:
            raise CircuitError(f"{intent}: missing key {name}")
    for name in INTENT_TABLES:
        if name not in t and name not in OPTIONAL_TABLES:
            raise CircuitError(f"{intent}: missing table [{name}]")
        if name in t and not isinstance(t[name], dict):
            raise CircuitError(f"{intent}: {name} must be a table")


def _nets(value) -> bool:
    return isinstance(value, list) and all(isinstance(n, str) for n in value)


def _pairs(value) -> bool:
    return isinstance(value, list) and all(_nets(p) and len(p) == 2 for p in value)


def _reason(intent: Path, name: str, table: dict, lists: tuple[str, ...]) -> None:
    """An empty list of hardening intent must carry a written reason, and only an empty one.
    This keeps a list emptied by mistake from dropping the hardening without a word."""
    empty = [k for k in lists if not table[k]]
    if "reason" in table:
        reason = table["reason"]
        if not isinstance(reason, str) or not reason.strip():
            raise CircuitError(f"{intent}: [{name}]: reason must be a non-empty string")
        if not empty:
            raise CircuitError(f"{intent}: [{name}]: a reason is given beside non-empty "
                               f"{' and '.join(lists)}; it belongs to an empty list only")
    elif empty:
        raise CircuitError(f"{intent}: [{name}]: {' and '.join(empty)} empty without a reason; "
                           f"add reason = \"...\" saying why the cell has none")


def _sensitive(intent: Path, table) -> tuple[tuple[str, str], ...]:
    """Sensitive pairs of a [sensitive] table, each net a string."""
    _table(intent, "[sensitive]", table, ("pairs",), ("reason",))
    if not _pairs(table["pairs"]):
        raise CircuitError(f"{intent}: pairs in [sensitive] must be a list of [net, net] pairs")
    _reason(intent, "sensitive", table, ("pairs",))
    return tuple(tuple(p) for p in table["pairs"])


def _coupling(intent: Path, table) -> tuple[tuple[tuple[str, str], ...], tuple[str, ...]]:
    """Opposing pairs and weak nodes of a [coupling] table, each net a string."""
    _table(intent, "[coupling]", table, ("opposing", "weak"), ("reason",))
    opposing, weak = table["opposing"], table["weak"]
    if not _pairs(opposing):
        raise CircuitError(f"{intent}: opposing in [coupling] must be a list of [net, net] pairs")
    if not _nets(weak):
        raise CircuitError(f"{intent}: weak in [coupling] must be a list of nets")
    _reason(intent, "coupling", table, ("opposing", "weak"))
    return tuple(tuple(p) for p in opposing), tuple(weak)


def _regions(intent: Path, table: dict) -> tuple[Region, ...]:
    regions = []
    for name, entry in table.items():
        where = f"[regions] {name}"
        _table(intent, where, entry, ("kind", "supply"), ("devices", "order"))
        if entry["kind"] not in MODELS.values():
            raise CircuitError(f"{intent}: {where}: kind must be one of {sorted(MODELS.values())}")
        if not isinstance(entry["supply"], str):
            raise CircuitError(f"{intent}: {where}: supply must be a net name")
        listed = entry.get("devices", [])
        if not _nets(listed) or ("devices" in entry and not listed):
            raise CircuitError(f"{intent}: {where}: devices must be a list of device names")
        order = entry.get("order", [])
        if not _nets(order) or ("order" in entry and not order):
            raise CircuitError(f"{intent}: {where}: order must be a list of device or stack names")
        regions.append(Region(name, entry["kind"], entry["supply"], tuple(listed), tuple(order)))

    # Regions that share a kind and a ring supply split their devices by list.
    for kind, supply in sorted({(r.kind, r.supply) for r in regions}):
        alike = [r for r in regions if (r.kind, r.supply) == (kind, supply)]
        if len(alike) == 1 and alike[0].devices:
            raise CircuitError(f"{intent}: [regions] {alike[0].name}: devices is only for regions "
                               f"that share their kind and supply")
        unlisted = [r.name for r in alike if not r.devices] if len(alike) > 1 else []
        if unlisted:
            raise CircuitError(f"{intent}: [regions] {unlisted[0]}: several {kind} regions on "
                               f"{supply}, so each must list its devices")
    taken = [d for r in regions for d in r.devices]
    twice = sorted({d for d in taken if taken.count(d) > 1})
    if twice:
        raise CircuitError(f"{intent}: [regions]: {', '.join(twice)} listed in two regions")
    return tuple(regions)


def _fingers(intent: Path, table: dict) -> dict[str, int]:
    for name, count in table.items():
        if type(count) is not int or count < 1:
            raise CircuitError(f"{intent}: [fingers] {name} must be a whole number of 1 or more")
    return dict(table)


def _pins(intent: Path, table: dict, supplies: tuple[str, ...],
          ports: tuple[str, ...]) -> tuple[Pin, ...]:
    pins = []
    for net, entry in table.items():
        where = f"[pins] {net}"
        _table(intent, where, entry, ("x_um", "edge", "supply"))
        x = entry["x_um"]
        if isinstance(x, bool) or not isinstance(x, (int, float)):
            raise CircuitError(f"{intent}: {where}: x_um must be a number")
        supply = entry["supply"]
        if not isinstance(supply, str):
            raise CircuitError(f"{intent}: {where}: supply must be a net name")
        if supply not in ports:
            raise CircuitError(f"{intent}: {where}: supply {supply} is no port of the cell")
        if supply not in supplies:
            raise CircuitError(f"{intent}: {where}: supply {supply} is not one of the cell's "
                               f"supplies {', '.join(supplies)}")
        pins.append(Pin(net, round(x * 1000), entry["edge"], supply))
    return tuple(pins)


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
    name, ports, raw = _read_subckt(spice)
    if name != cell:
        raise CircuitError(f"{spice}: .subckt is '{name}', expected '{cell}'")
    try:
        t = tomllib.loads(intent.read_text())
    except tomllib.TOMLDecodeError as e:
        raise CircuitError(f"{intent}: {e}") from e
    _top(intent, t)
    if t["cell"] != cell:
        raise CircuitError(f"{intent}: cell is {t['cell']!r}, expected {cell!r}")
    if not _nets(t["supplies"]):
        raise CircuitError(f"{intent}: supplies must be a list of nets")
    supplies = tuple(t["supplies"])
    regions = _regions(intent, t["regions"])
    fingers = _fingers(intent, t["fingers"])
    lists = _stack_lists(intent, t.get("stacks", {}))
    sensitive = _sensitive(intent, t["sensitive"])
    opposing, weak = _coupling(intent, t["coupling"])
    pins = _pins(intent, t["pins"], supplies, ports)
    in_stack = {m for members in lists.values() for m in members}

    by_supply = {(r.kind, r.supply): r.name for r in regions if not r.devices}
    by_list = {d: r for r in regions for d in r.devices}
    devices = []
    for d in raw:
        listed = by_list.get(d["name"])
        if listed is not None and (listed.kind, listed.supply) != (d["kind"], d["b"]):
            raise CircuitError(f"{intent}: [regions] {listed.name} lists {d['name']}, a {d['kind']} "
                               f"on {d['b']}, not a {listed.kind} on {listed.supply}")
        region = listed.name if listed is not None else by_supply.get((d["kind"], d["b"]))
        if region is None and any((r.kind, r.supply) == (d["kind"], d["b"]) for r in regions):
            raise CircuitError(f"{intent}: [regions]: {d['name']} is in no list of the {d['kind']} "
                               f"regions on {d['b']}")
        if region is None:
            raise CircuitError(f"{intent}: no {d['kind']} region on {d['b']} for {d['name']}")
        # a stack's devices have one finger each, so they may go without a count
        nf = fingers.get(d["name"], 1 if d["name"] in in_stack else None)
        if nf is None:
            raise CircuitError(f"{intent}: no finger count for {d['name']}")
        if d["w_nm"] % (nf * 5):
            raise CircuitError(f"{intent}: {d['name']} w={d['w_nm']} nm does not fold into {nf} fingers on the grid")
        devices.append(Device(fingers=nf, region=region, **d))
    unknown = sorted(set(by_list) - {d.name for d in devices})
    if unknown:
        raise CircuitError(f"{intent}: [regions] lists devices not in the schematic: {', '.join(unknown)}")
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
    stack_of = {m: s.name for s in stacks for m in s.devices}
    for r in regions:
        units = sorted({stack_of.get(d.name, d.name) for d in devices if d.region == r.name})
        if r.order and sorted(r.order) != units:
            raise CircuitError(f"{intent}: [regions] {r.name}: order must name each of its units "
                               f"{units} once, not {list(r.order)}")
    return Cell(name, ports, tuple(devices), regions, pins, sensitive, supplies, opposing, weak, stacks)
