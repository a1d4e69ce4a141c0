"""The committed LEF abstracts in a small OpenROAD block, routed as the kit's platform does."""

import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb
import pytest

from nushift import lef, template
from conftest import pending_keys

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "block"
SCRIPT = CASES / "block.tcl"
LEF_DIR = ROOT / "lef"
SIGNAL_NETS = {"a", "n01", "n12", "n23", "n34", "y", "cross0", "cross1"}
CROSSING_NETS = ("cross0", "cross1")
SUPPLIES = ("VSS", "VDDL", "VDDH")
# Every run of this block gives these two whatever the cells, because no timing is loaded and
# the kit's tech LEF has LEF58_ENCLOSURE rules without a cut class.
FLOW_WARNINGS = {"GRT-0300", "DRT-0349"}
CUTS = {"Via1": ("Metal1", "Metal2"), "Via2": ("Metal2", "Metal3"),
        "Via3": ("Metal3", "Metal4"), "Via4": ("Metal4", "Metal5")}

Box = tuple[int, int, int, int]


class BlockError(Exception):
    pass


@dataclass
class Block:
    die: Box
    insts: dict[str, tuple[str, str, Box]]     # name -> (master, orientation, box)
    terms: list[tuple[str, str, str, Box]]     # (terminal, net, layer, box)
    wires: dict[str, list[tuple[str, Box]]]    # net -> [(layer, box)], vias as their boxes
    messages: list[tuple[str, str]]            # (id, text) of every WARNING and ERROR line
    routed_nets: int
    violations: int
    drc_markers: int
    antenna_violations: tuple[int, int]        # nets, pins
    check_ip_failed: bool
    readback: dict[str, lef.Lef]


# reading a run

def _one(log: str, pattern: str, what: str) -> str:
    found = re.findall(pattern, log, re.M)
    if len(found) != 1:
        raise BlockError(f"{what}: {len(found)} report lines, expected one")
    return found[0]


def _box(fields: list[str], line: str) -> Box:
    try:
        box = tuple(int(v) for v in fields)
    except ValueError:
        raise BlockError(f"line not read: '{line}'") from None
    if len(box) != 4 or box[0] >= box[2] or box[1] >= box[3]:
        raise BlockError(f"line not read: '{line}'")
    return box


def parse_block(log: str, drc_report: str, readback: dict[str, lef.Lef]) -> Block:
    die, insts, terms, wires, check_ip = [], {}, [], {}, []
    ended = False
    for line in log.splitlines():
        if not line.startswith("block "):
            continue
        if ended:
            raise BlockError(f"line after 'block end': '{line}'")
        fields = line.split()
        kind = fields[1]
        if kind == "die" and len(fields) == 6:
            die.append(_box(fields[2:], line))
        elif kind == "inst" and len(fields) == 9 and fields[2] not in insts:
            insts[fields[2]] = (fields[3], fields[4], _box(fields[5:], line))
        elif kind == "term" and len(fields) == 9:
            terms.append((fields[2], fields[3], fields[4], _box(fields[5:], line)))
        elif kind == "net" and len(fields) == 3 and fields[2] not in wires:
            wires[fields[2]] = []
        elif kind == "wire" and len(fields) == 8 and fields[2] in wires:
            wires[fields[2]].append((fields[3], _box(fields[4:], line)))
        elif kind == "check_ip" and len(fields) >= 3 and fields[2] in ("0", "1"):
            check_ip.append(fields[2] == "1")
        elif kind == "end" and len(fields) == 2:
            ended = True
        else:
            raise BlockError(f"line not read: '{line}'")
    if not ended:
        raise BlockError("no 'block end' line: the script stopped early")
    if len(check_ip) != 1:
        raise BlockError(f"check_ip: {len(check_ip)} verdict lines, expected one")
    if len(die) != 1:
        raise BlockError(f"die: {len(die)} lines, expected one")

    _one(log, r"^\[INFO DRT-0198\] Complete detail routing\.$", "detailed routing")
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$", log, re.M)
    if not counts:
        raise BlockError("detailed routing: no violation count")
    markers = len(re.findall(r"^violation type:", drc_report, re.M))
    if markers != int(counts[-1]):
        raise BlockError(f"drc.rpt holds {markers} violations, the log {counts[-1]}")
    return Block(
        die=die[0], insts=insts, terms=terms, wires=wires,
        messages=re.findall(r"^\[(?:WARNING|ERROR) ([A-Z]+-\d{4})\] (.*)$", log, re.M),
        routed_nets=int(_one(log, r"^\[INFO GRT-0014\] Routed nets: (\d+)$", "global routing")),
        violations=int(counts[-1]),
        drc_markers=markers,
        antenna_violations=(
            int(_one(log, r"^\[INFO ANT-0002\] Found (\d+) net violations\.$", "check_antennas")),
            int(_one(log, r"^\[INFO ANT-0001\] Found (\d+) pin violations\.$", "check_antennas"))),
        check_ip_failed=check_ip[0],
        readback=readback)


def run_block(lef_dir: Path, run_dir: Path, extra: Path | None = None) -> Block:
    """One OpenROAD run of the block script in run_dir, read strictly."""
    if shutil.which("openroad") is None:
        raise BlockError("openroad is not on PATH")
    env = {k: v for k, v in os.environ.items() if k != "BLOCK_EXTRA"}
    env["BLOCK_LEF_DIR"] = str(lef_dir)
    if extra is not None:
        env["BLOCK_EXTRA"] = str(extra)
    run_dir.mkdir(parents=True, exist_ok=True)
    proc = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(SCRIPT)],
                          cwd=run_dir, env=env, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True)
    (run_dir / "openroad.log").write_text(proc.stdout)
    if proc.returncode != 0:
        tail = "\n".join(proc.stdout.splitlines()[-5:])
        raise BlockError(f"openroad exited with {proc.returncode}:\n{tail}")
    drc = run_dir / "drc.rpt"
    if not drc.is_file():
        raise BlockError(f"{drc}: missing")
    readback = {}
    for path in sorted(run_dir.glob("*.readback.lef")):
        name = path.name.removesuffix(".readback.lef")
        readback[name] = lef.read_abstract(path, name)
    return parse_block(proc.stdout, drc.read_text(), readback)


# placement, device regions and connectivity

def _as_tuple(box: kdb.Box) -> Box:
    return box.left, box.bottom, box.right, box.top


def placement(block: Block, abstracts: dict[str, lef.Lef]) -> dict[str, kdb.Trans]:
    """inst -> transform from cell to block coordinates. The LEF pins, moved by it, must land
    exactly where OpenROAD has them."""
    out = {}
    for name, (master, orientation, (x1, y1, x2, y2)) in block.insts.items():
        abstract = abstracts.get(master)
        if abstract is None:
            raise BlockError(f"{name}: no abstract of {master}")
        if (x2 - x1, y2 - y1) != (abstract.width_nm, abstract.height_nm):
            raise BlockError(f"{name}: box {x2 - x1} x {y2 - y1} nm, not the LEF's size")
        if orientation == "R0":
            trans = kdb.Trans(x1, y1)
        elif orientation == "MY":
            trans = kdb.Trans(x2, y1) * kdb.Trans.M90
        else:
            raise BlockError(f"{name}: orientation {orientation}, only R0 and MY keep the straps")
        for pin_name, pin in abstract.pins.items():
            want = sorted(_as_tuple(trans * kdb.Box(*r)) for r in pin.rects_nm)
            got = sorted(box for term, _, _, box in block.terms if term == f"{name}/{pin_name}")
            if want != got:
                raise BlockError(f"{name}/{pin_name}: OpenROAD has {got}, the LEF gives {want}")
        out[name] = trans
    return out


def _net_of(block: Block, term: str) -> str | None:
    nets = {net for t, net, _, _ in block.terms if t == term}
    if len(nets) != 1:
        raise BlockError(f"{term}: on nets {sorted(nets)}")
    net = nets.pop()
    return None if net == "-" else net


def device_regions(block: Block, abstracts: dict[str, lef.Lef],
                   pin_clear_nm: int) -> list[tuple[str, kdb.Region, dict[str, kdb.Region]]]:
    """(inst, device region, net -> the part of it its pin head may use) for every cell. The
    device region is the rings' outline, which the Metal1 OBS covers whole."""
    out = []
    for name, trans in placement(block, abstracts).items():
        abstract = abstracts[block.insts[name][0]]
        metal1 = abstract.obs.get("Metal1", [])
        if len(metal1) != 1:
            raise BlockError(f"{name}: {len(metal1)} Metal1 OBS rectangles, expected one")
        device = kdb.Region(kdb.Box(*metal1[0])).transformed(trans)
        heads = {}
        for pin_name, pin in abstract.pins.items():
            if pin.use != "SIGNAL":
                continue
            net = _net_of(block, f"{name}/{pin_name}")
            # the head is the pin's full-width rectangle on the edge; its column runs inside it
            edge = [r for r in pin.rects_nm if (r[1] == 0 or r[3] == abstract.height_nm)
                    and r[2] - r[0] >= template.load().pin_w_nm]
            if len(edge) != 1:
                raise BlockError(f"{name}/{pin_name}: {len(edge)} full-width rectangles on the cell edge")
            if net is not None:
                head = kdb.Region(kdb.Box(*edge[0])).sized(pin_clear_nm)
                heads[net] = head.transformed(trans) & device
        out.append((name, device, heads))
    return out


def over_device(block: Block, regions) -> list[tuple[str, str, Box, str]]:
    """(net, layer, box, inst) of every wire or via box that overlaps a device region, apart
    from a pin's own net at its head."""
    found = []
    for net, shapes in sorted(block.wires.items()):
        for layer, box in shapes:
            for inst, device, heads in regions:
                over = kdb.Region(kdb.Box(*box)) & device
                if net in heads:
                    over -= heads[net]
                if not over.is_empty():
                    found.append((net, layer, box, inst))
    return found


def _joined(a: tuple[str, Box], b: tuple[str, Box]) -> bool:
    (layer_a, (ax1, ay1, ax2, ay2)), (layer_b, (bx1, by1, bx2, by2)) = a, b
    dx = min(ax2, bx2) - max(ax1, bx1)
    dy = min(ay2, by2) - max(ay1, by1)
    if layer_a == layer_b:
        # a shared edge joins two shapes, a shared corner does not
        return dx >= 0 and dy >= 0 and dx + dy > 0
    if layer_b in CUTS:
        layer_a, layer_b = layer_b, layer_a
    return layer_a in CUTS and layer_b in CUTS[layer_a] and dx > 0 and dy > 0


def open_nets(block: Block) -> list[str]:
    """Nets whose wires and vias do not join all of their terminals."""
    out = []
    for net in sorted(block.wires):
        terms = [(term, (layer, box)) for term, n, layer, box in block.terms if n == net]
        names = sorted({term for term, _ in terms})
        if len(names) < 2:
            raise BlockError(f"net {net}: terminals {names}, nothing to route")
        shapes = [shape for _, shape in terms] + block.wires[net]
        parent = list(range(len(shapes)))

        def root(i):
            while parent[i] != i:
                parent[i] = parent[parent[i]]
                i = parent[i]
            return i

        for i in range(len(shapes)):
            for j in range(i):
                if _joined(shapes[i], shapes[j]):
                    parent[root(i)] = root(j)
        reached = [{root(k) for k, (term, _) in enumerate(terms) if term == name} for name in names]
        if not set.intersection(*reached):
            out.append(net)
    return out


def strap_pieces(block: Block, supply: str) -> list[Box]:
    """The merged Metal5 pin shapes of one supply across the row."""
    boxes = [box for _, net, layer, box in block.terms if net == supply and layer == "Metal5"]
    region = kdb.Region([kdb.Box(*b) for b in boxes]).merged()
    return sorted(_as_tuple(poly.bbox()) for poly in region.each())


# runs

@pytest.fixture(scope="module")
def abstracts():
    return {path.stem: lef.read_abstract(path, path.stem) for path in sorted(LEF_DIR.glob("*.lef"))}


@pytest.fixture(scope="module")
def committed(tmp_path_factory):
    return run_block(LEF_DIR, tmp_path_factory.mktemp("committed"))


def _copy_lefs(out: Path, edit) -> Path:
    out.mkdir(parents=True, exist_ok=True)
    for path in sorted(LEF_DIR.glob("*.lef")):
        (out / path.name).write_text(edit(path.read_text(), path))
    return out


def _without_device_obs(text: str, path: Path) -> str:
    """Keep the Metal1 OBS only, so the routing layers see nothing over the device region."""
    metal1 = r"(?ms)^(  OBS\n    LAYER Metal1 ;\n(?:      RECT [^\n]*\n)+).*?(?=^  END\n)"
    edited, count = re.subn(metal1, r"\1", text)
    if count != 1:
        raise BlockError(f"{path}: no OBS block starting with Metal1")
    return edited


def _without_antenna(text: str, path: Path) -> str:
    edited, count = re.subn(r"(?m)^[ \t]*ANTENNA\w+ [^\n]*\n", "", text)
    if count != 4:
        raise BlockError(f"{path}: {count} antenna lines, expected 4")
    return edited


# the committed abstracts

def test_the_row_holds_every_cell_at_an_exact_80_um_pitch_in_both_flips(committed, abstracts):
    width = template.load().width_nm
    assert width == 80_000
    row = sorted(committed.insts.values(), key=lambda inst: inst[2][0])
    assert [box[0] for _, _, box in row] == [k * width for k in range(5)]
    assert len({box[1] for _, _, box in row}) == 1
    assert {orientation for _, orientation, _ in row} == {"R0", "MY"}
    assert {master for master, _, _ in row} == set(abstracts)
    assert set(placement(committed, abstracts)) == set(committed.insts)


def test_detailed_routing_ends_without_violations(committed):
    assert committed.violations == 0
    assert committed.drc_markers == 0
    assert [m for m in committed.messages if m[0] == "DRT-0419"] == []
    unexpected = [m for m in committed.messages
                  if m[0] not in FLOW_WARNINGS and not m[0].startswith("CHK-")]
    assert unexpected == []


def test_every_signal_net_is_routed(committed):
    assert set(committed.wires) == SIGNAL_NETS
    assert committed.routed_nets == len(SIGNAL_NETS)
    assert all(committed.wires[net] for net in SIGNAL_NETS)
    assert open_nets(committed) == []


def test_the_crossing_nets_have_no_way_around_the_row(committed):
    boxes = [box for _, _, box in committed.insts.values()]
    left, bottom = min(b[0] for b in boxes), min(b[1] for b in boxes)
    right, top = max(b[2] for b in boxes), max(b[3] for b in boxes)
    assert (committed.die[0], committed.die[2]) == (left, right)
    for net in CROSSING_NETS:
        ports = [box for _, n, _, box in committed.terms if n == net]
        assert len(ports) == 2, net
        assert any(p[3] <= bottom for p in ports) and any(p[1] >= top for p in ports), net


def test_no_net_runs_over_a_device_region(committed, abstracts):
    regions = device_regions(committed, abstracts, template.load().pin_clear_nm)
    assert len(regions) == 5
    assert over_device(committed, regions) == []


def test_the_straps_join_by_abutment(committed):
    left = min(box[0] for _, _, box in committed.insts.values())
    right = max(box[2] for _, _, box in committed.insts.values())
    for supply in SUPPLIES:
        pieces = strap_pieces(committed, supply)
        assert len(pieces) == 1, (supply, pieces)
        assert (pieces[0][0], pieces[0][2]) == (left, right), supply


def test_openroad_reads_the_antenna_data(committed, abstracts):
    assert committed.antenna_violations == (0, 0)
    assert set(committed.readback) == set(abstracts)
    for cell, abstract in abstracts.items():
        pins = committed.readback[cell].pins
        assert pins["IN"].antenna_gate_nm2 == abstract.pins["IN"].antenna_gate_nm2 > 0, cell
        assert pins["OUT"].antenna_diff_nm2 == abstract.pins["OUT"].antenna_diff_nm2 > 0, cell


def test_check_ip_finds_antenna_data_on_in_and_out(committed):
    missing = [text for code, text in committed.messages
               if code == "CHK-0070" and re.search(r"/(IN|OUT) ", text)]
    assert missing == []


# check_ip findings that stand in signoff/pending, each with the row that lists it
LISTED_MISSES = {("CHK-0030", "Master nu_lc_tcm signal pins on layer Metal2 cannot be aligned"):
                 "brief:block:nu_lc_tcm_check_ip"}


def test_check_ip_passes_every_cell_but_for_the_listed_misses(committed):
    pending = pending_keys()
    warnings = [(code, text) for code, text in committed.messages if code.startswith("CHK-")]
    listed = [(code, text) for code, text in warnings
              if any(code == c and text.startswith(start) for c, start in LISTED_MISSES)]
    summary = [(code, text) for code, text in warnings if code == "CHK-0006"]
    assert [w for w in warnings if w not in listed and w not in summary] == []
    # a listed miss must still be seen, or its row goes
    for (code, start), row in LISTED_MISSES.items():
        assert any(c == code and t.startswith(start) for c, t in listed), (code, start)
        assert row in pending
    assert len(summary) == 1 and committed.check_ip_failed


# the same block with broken abstracts, to show that the checks can fail

def test_without_the_device_obs_the_crossing_nets_run_over_the_cells(tmp_path, abstracts):
    lefs = _copy_lefs(tmp_path / "lef", _without_device_obs)
    for path in sorted(lefs.glob("*.lef")):
        assert set(lef.read_abstract(path, path.stem).obs) == {"Metal1"}
    block = run_block(lefs, tmp_path / "run")
    assert block.violations == 0
    regions = device_regions(block, abstracts, template.load().pin_clear_nm)
    found = {(net, inst) for net, _, _, inst in over_device(block, regions)}
    assert {("cross0", "c0"), ("cross1", "c1")} <= found


def test_without_antenna_lines_check_ip_warns_on_in_and_out(tmp_path, abstracts):
    block = run_block(_copy_lefs(tmp_path / "lef", _without_antenna), tmp_path / "run")
    missing = {text.split()[1] for code, text in block.messages if code == "CHK-0070"}
    assert missing == {f"{cell}/{pin}" for cell in abstracts for pin in ("IN", "OUT")}
    assert block.check_ip_failed
    for cell in abstracts:
        assert block.readback[cell].pins["IN"].antenna_gate_nm2 is None


def test_a_planted_spacing_fault_is_a_violation(tmp_path):
    block = run_block(LEF_DIR, tmp_path, CASES / "spacing_fault.tcl")
    assert block.violations >= 1
    assert block.drc_markers == block.violations


def test_an_empty_lef_folder_stops_openroad(tmp_path):
    (tmp_path / "lef").mkdir()
    with pytest.raises(BlockError, match="openroad exited with 1"):
        run_block(tmp_path / "lef", tmp_path / "run")


# the reader on a hand-made log

MINIMAL = (CASES / "minimal_log.txt").read_text()


def test_a_minimal_log_is_read():
    block = parse_block(MINIMAL, "", {})
    assert block.violations == 0
    assert block.routed_nets == 1
    assert block.insts == {"c0": ("nu_lc_tcm", "R0", (0, 10000, 80000, 40240))}
    assert block.wires == {"a": [("Metal2", (6620, 200, 6820, 10000))]}
    assert block.messages == [
        ("GRT-0300", "Timing is not available, setting critical nets percentage to 0.")]
    assert open_nets(block) == []


WIRE = "block wire a Metal2 6620 200 6820 10000\n"
GRT = "[INFO GRT-0014] Routed nets: 1\n"


@pytest.mark.parametrize("old, new, error", [
    ("block end\n", "", "no 'block end' line"),
    ("block end\n", "block end\nblock net b\n", "line after 'block end'"),
    (WIRE, "block wire a Metal2 6620 200 6820\n", "line not read"),
    (WIRE, "block wire a Metal2 6620 x 6820 10000\n", "line not read"),
    (WIRE, "block wire a Metal2 6820 200 6620 10000\n", "line not read"),
    (WIRE, "block wire b Metal2 6620 200 6820 10000\n", "line not read"),
    ("block check_ip 0 \n", "", "check_ip: 0 verdict lines"),
    ("block die 0 0 80000 50240\n", "", "die: 0 lines"),
    ("[INFO DRT-0199]   Number of violations = 2.\n[INFO DRT-0199]   Number of violations = 0.\n", "",
     "no violation count"),
    ("[INFO DRT-0198] Complete detail routing.\n", "", "detailed routing: 0 report lines"),
    (GRT, GRT * 2, "global routing: 2 report lines"),
    ("[INFO ANT-0001] Found 0 pin violations.\n", "", "check_antennas: 0 report lines"),
])
def test_a_garbled_or_short_log_fails(old, new, error):
    assert old in MINIMAL
    with pytest.raises(BlockError, match=error):
        parse_block(MINIMAL.replace(old, new), "", {})


def test_the_last_violation_count_is_taken_and_must_match_the_report():
    log = MINIMAL.replace("Number of violations = 0.", "Number of violations = 1.")
    report = "violation type: Metal Spacing\n\tsrcs: net:a net:b\n"
    assert parse_block(log, report, {}).violations == 1
    with pytest.raises(BlockError, match="drc.rpt holds 0 violations, the log 1"):
        parse_block(log, "", {})


def test_openroad_missing_from_path_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(BlockError, match="openroad is not on PATH"):
        run_block(LEF_DIR, tmp_path / "run")


# the checks on hand-made shapes

def _block(wires, terms, insts=None) -> Block:
    return Block(die=(0, 0, 100000, 100000), insts=insts or {}, terms=terms, wires=wires,
                 messages=[], routed_nets=0, violations=0, drc_markers=0,
                 antenna_violations=(0, 0), check_ip_failed=False, readback={})


TWO_PORTS = [("p", "n", "Metal2", (0, 0, 200, 400)), ("q", "n", "Metal2", (0, 9600, 200, 10000))]


def _up_and_over(cut):
    return [("Metal2", (0, 200, 200, 1000)), ("Metal3", (0, 800, 200, 9000)),
            (cut, (20, 820, 180, 980)), ("Via2", (20, 8820, 180, 8980)),
            ("Metal2", (0, 8800, 200, 9800))]


@pytest.mark.parametrize("wires, opened", [
    ([("Metal2", (0, 400, 200, 9600))], False),         # meets both ports edge to edge
    ([("Metal2", (0, 405, 200, 9600))], True),          # 5 nm short of one
    ([("Metal2", (200, 400, 400, 9600))], True),        # touches both at a corner only
    ([("Metal2", (0, 200, 200, 1000)), ("Metal4", (0, 800, 200, 9800)),
      ("Metal2", (0, 9000, 200, 9800))], True),         # no via between the layers
    (_up_and_over("Via2"), False),
    (_up_and_over("Via3"), True),                       # a cut that does not join Metal2
    ([], True),
])
def test_open_nets_on_hand_made_shapes(wires, opened):
    assert open_nets(_block({"n": wires}, TWO_PORTS)) == (["n"] if opened else [])


def test_a_net_with_one_terminal_is_refused():
    with pytest.raises(BlockError, match="nothing to route"):
        open_nets(_block({"n": []}, TWO_PORTS[:1]))


def _small_cell() -> lef.Lef:
    # 10 x 10 um, device region 1..6 um, IN at x 2..3 um on the bottom edge with a column into it
    head, column = (2000, 0, 3000, 1000), (2400, 1000, 2600, 1200)
    pins = {"IN": lef.LefPin("INPUT", "SIGNAL", "Metal2", (head, column)),
            "VSS": lef.LefPin("INOUT", "GROUND", "Metal5", ((0, 4000, 10000, 5000),))}
    return lef.Lef(10000, 10000, "Y", pins, {"Metal1": [(1000, 1000, 6000, 6000)]})


def _small_block(orientation, wires, net="n") -> Block:
    abstract = _small_cell()
    x0 = 20000
    if orientation == "R0":
        trans = kdb.Trans(x0, 0)
    else:
        trans = kdb.Trans(x0 + 10000, 0) * kdb.Trans.M90
    terms = [(f"c/{name}", net if name == "IN" else name, pin.layer,
              _as_tuple(trans * kdb.Box(*r)))
             for name, pin in abstract.pins.items() for r in pin.rects_nm]
    return _block(wires, terms, {"c": ("small", orientation, (x0, 0, x0 + 10000, 10000))})


@pytest.mark.parametrize("orientation, net, box, over", [
    ("R0", "m", (20000, 2000, 21000, 3000), False),    # touches the device region's left edge
    ("R0", "m", (20000, 2000, 21005, 3000), True),     # 5 nm into it
    ("R0", "n", (22400, 1000, 22600, 1200), False),    # own net in its pin's clearance
    ("R0", "n", (21800, 1000, 23200, 1200), False),    # the whole clearance, 0.20 um each side
    ("R0", "n", (21795, 1000, 23200, 1200), True),     # 5 nm past it
    ("R0", "n", (22400, 1000, 22600, 1205), True),     # 5 nm above it
    ("R0", "m", (22400, 1000, 22600, 1200), True),     # a foreign net there
    ("MY", "n", (27400, 1000, 27600, 1200), False),    # flipped, the head is at x 7 to 8 um
    ("MY", "n", (24400, 1000, 24600, 1200), True),     # flipped, own net away from its head
    ("MY", "m", (22400, 1000, 22600, 1200), False),    # flipped, where the device was unflipped
])
def test_over_device_on_hand_made_shapes(orientation, net, box, over):
    block = _small_block(orientation, {net: [("Metal2", box)]})
    regions = device_regions(block, {"small": _small_cell()}, 200)
    assert bool(over_device(block, regions)) == over


def test_an_orientation_that_moves_the_straps_is_refused():
    block = _small_block("MX", {})
    with pytest.raises(BlockError, match="orientation MX"):
        placement(block, {"small": _small_cell()})


def test_a_pin_where_the_lef_does_not_put_it_is_refused():
    block = _small_block("R0", {})
    block.terms[0] = (block.terms[0][0], block.terms[0][1], "Metal2", (22005, 0, 23005, 1000))
    with pytest.raises(BlockError, match="c/IN: OpenROAD has"):
        placement(block, {"small": _small_cell()})


def test_a_5_nm_gap_between_straps_is_two_pieces():
    terms = [("c0/VSS", "VSS", "Metal5", (0, 4000, 10000, 5000)),
             ("c1/VSS", "VSS", "Metal5", (10000, 4000, 20000, 5000))]
    assert strap_pieces(_block({}, terms), "VSS") == [(0, 4000, 20000, 5000)]
    terms[1] = ("c1/VSS", "VSS", "Metal5", (10005, 4000, 20005, 5000))
    assert len(strap_pieces(_block({}, terms), "VSS")) == 2
