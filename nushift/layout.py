"""Build one cell's layout: schematic and intent -> placement -> routing -> GDS.

    python -m nushift.layout CELL     writes build/gds/CELL.gds

Prints the solvers' wall and deterministic times: a benchmark figure, never a
gate. Any solver status but OPTIMAL stops the build (place.SolveError).
"""

from __future__ import annotations

import sys
from pathlib import Path

import klayout.db as kdb

from nushift import circuit, draw, place, route, template

# The solver budget of every library cell: counts (deterministic time), never seconds.
LIMIT = place.Limit(det_time=60.0, conflicts=None, seed=7)
PIN_MARGIN_NM = 500


def place_problem(t: template.Template, cell: circuit.Cell) -> place.Problem:
    regions = []
    band_first = {}
    for r in cell.regions:
        band = 0 if r.kind == "nmos" else 1
        first = band not in band_first
        band_first.setdefault(band, r.name)
        edge, grows = (t.n_activ_top_nm, -1) if r.kind == "nmos" else (t.p_activ_bot_nm, +1)
        regions.append(place.Region(r.name, band, t.x0_nm if first else None, t.xmax_nm,
                                    edge, grows, r.supply))
    devices = tuple(place.Dev(d.name, d.region, d.s, d.g, d.d, d.fingers, d.finger_w_nm, d.l_nm)
                    for d in cell.devices)
    for d in cell.devices:
        if d.finger_w_nm > t.finger_max_nm:
            raise circuit.CircuitError(f"{cell.name}: {d.name} finger {d.finger_w_nm} nm is over "
                                       f"the template's {t.finger_max_nm} nm")
    pins = tuple(place.Pin(p.net, p.x_nm, draw.pin_region(cell, p)) for p in cell.pins)
    rules = place.Rules(sd_nm=t.sd_nm, gap_nm=t.gap_nm, wide_gap_nm=t.wide_gap_nm,
                        band_sep_nm=t.band_sep_nm, pin_margin_nm=PIN_MARGIN_NM,
                        stub_clear_nm=t.stub_clear_nm, sens_nm=t.sens_nm, col_pitch_nm=t.col_pitch_nm)
    return place.Problem(cell.name, tuple(regions), devices, pins, cell.sensitive, rules)


def channels(t: template.Template, cell: circuit.Cell) -> tuple[route.Channel, ...]:
    out = []
    for r in cell.regions:
        if r.kind == "nmos":
            out.append(route.Channel(r.name, t.tracks, t.n_track0_y_nm, t.track_pitch_nm,
                                     t.n_sd_via_y_nm, t.n_pad_y_nm))
        else:
            out.append(route.Channel(r.name, t.tracks, t.p_track0_y_nm, -t.track_pitch_nm,
                                     t.p_sd_via_y_nm, t.p_pad_y_nm))
    return tuple(out)


def route_rules(t: template.Template) -> route.RouteRules:
    # Two track pieces on one track: each ends track_end beyond its outermost via, and the
    # two ends keep M1.b.
    return route.RouteRules(track_clear_nm=2 * t.track_end_nm + t.m1_space_nm, col_pitch_nm=t.col_pitch_nm,
                            col_clear_nm=t.stub_clear_nm, col_margin_nm=PIN_MARGIN_NM)


def build(cell_name: str, root: Path = Path("."), limit: place.Limit = LIMIT):
    """Place, route and draw a cell; returns the layout and the two solver results."""
    t = template.load()
    cell = circuit.load(cell_name, root)
    problem = place_problem(t, cell)
    placement = place.place(problem, limit)
    pin_edges = [route.PinEdge(p.net, p.x_nm, p.region, 0 if cp.edge == "bottom" else t.height_nm)
                 for p, cp in zip(problem.pins, cell.pins)]
    rp = route.route_problem(problem, placement, channels(t, cell), pin_edges, route_rules(t))
    routing = route.route(rp, limit)
    terms = tuple((x.net, x.region, x.x_nm, x.kind, x.stub) for x in place.terminals(problem, placement))
    plan = draw.Plan(devices={p.name: (p.x_nm, p.flip) for p in placement.devices},
                     extents=dict(placement.extents_nm), terminals=terms,
                     tracks=dict(routing.tracks), columns=dict(routing.columns))
    return draw.draw(t, cell, plan), placement, routing


def write_gds(layout: kdb.Layout, path: Path) -> None:
    """GDS without time stamps, so two builds of one cell are byte-identical."""
    path.parent.mkdir(parents=True, exist_ok=True)
    opt = kdb.SaveLayoutOptions()
    opt.format = "GDS2"
    opt.gds2_write_timestamps = False
    layout.write(str(path), opt)


def main(argv: list[str]) -> int:
    if len(argv) != 1:
        print("usage: python -m nushift.layout CELL", file=sys.stderr)
        return 2
    cell = argv[0]
    try:
        layout, placement, routing = build(cell)
    except (place.SolveError, circuit.CircuitError) as e:
        print(f"nushift.layout: {e}", file=sys.stderr)
        return 1
    write_gds(layout, Path(f"build/gds/{cell}.gds"))
    print(f"{cell}: place width_sum_um = {placement.width_sum_nm / 1000:.3f}, "
          f"span_sum_um = {placement.span_sum_nm / 1000:.3f}, "
          f"det_time = {placement.det_time:.3f}, wall_s = {placement.wall_s:.3f}")
    print(f"{cell}: route tracks_used = {routing.tracks_used}, wire_um = {routing.wire_nm / 1000:.3f}, "
          f"det_time = {routing.det_time:.3f}, wall_s = {routing.wall_s:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
