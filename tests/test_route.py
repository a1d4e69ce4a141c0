"""Routing: the CP-SAT optimum against brute force on every committed case, the status gate,
determinism, the problem checks and the case reader."""

import random
import tomllib
from dataclasses import replace
from pathlib import Path

import pytest

from nushift import brute, place, route
from nushift.place import CaseError, Limit, SolveError

CASES = sorted((Path(__file__).parent / "cases" / "route").glob("*.toml"))
NAMES = [c.stem for c in CASES]


EXPECT_KEYS = {"status", "tracks_used", "tracks_used_without_sens", "track_gap", "track_gap_without_coupling"}


def expect(path: Path) -> dict:
    """A case's [expect] table; a key no test reads would drop its check without a word."""
    with open(path, "rb") as f:
        table = tomllib.load(f).get("expect", {})
    unknown = sorted(set(table) - EXPECT_KEYS)
    if unknown:
        raise CaseError(f"{path}: [expect]: unknown key(s) {unknown}")
    return table


def test_an_unknown_expect_key_names_the_case(tmp_path):
    text = CASES[NAMES.index("two_bands")].read_text()
    assert text.count("tracks_used_without_sens =") == 1
    path = tmp_path / "misspelled.toml"
    path.write_text(text.replace("tracks_used_without_sens =", "tracks_without_sens ="))
    with pytest.raises(CaseError, match=r"misspelled.toml: \[expect\]: unknown key.*tracks_without_sens"):
        expect(path)


def routing_problem(name: str) -> route.RouteProblem:
    problem, channels, pin_edges, rules = route.read_route_case(CASES[NAMES.index(name)])
    return route.route_problem(problem, place.place(problem), channels, pin_edges, rules)


def test_cases_are_present():
    assert len(CASES) >= 4, CASES


@pytest.mark.parametrize("path", CASES, ids=NAMES)
def test_optimum_matches_brute_force(path):
    rp = routing_problem(path.stem)
    want = expect(path)
    best = brute.brute_route(rp)
    if want.get("status") == "INFEASIBLE":
        assert best is None
        with pytest.raises(SolveError, match=rf"{rp.cell}: route tracks: solver status INFEASIBLE"):
            route.route(rp)
        return
    assert best is not None
    got = route.route(rp)
    assert objectives(rp, got) == objectives(rp, best.routing)
    assert brute.check_routing(rp, got) == []
    assert brute.check_routing(rp, best.routing) == []
    if "tracks_used" in want:
        assert got.tracks_used == want["tracks_used"]


def objectives(rp: route.RouteProblem, routing: route.Routing) -> tuple:
    """What the router minimises, in order: with a coupling model the load estimate and the
    wire; without, the tracks used and the wire."""
    if rp.coupling is not None:
        return routing.load_zf, routing.wire_nm
    return routing.tracks_used, routing.wire_nm


def test_coupling_parts_an_opposing_pair_the_shortest_routing_puts_side_by_side():
    path = CASES[NAMES.index("coupling_tracks")]
    rp = routing_problem(path.stem)
    chosen, shortest = route.route(rp), route.route(replace(rp, coupling=None))
    gap = abs(chosen.tracks["X", "n"] - chosen.tracks["XB", "n"])
    shortest_gap = abs(shortest.tracks["X", "n"] - shortest.tracks["XB", "n"])
    assert (gap, shortest_gap) == (expect(path)["track_gap"], expect(path)["track_gap_without_coupling"])
    assert chosen.wire_nm > shortest.wire_nm
    plain = brute.brute_route(replace(rp, coupling=None)).routing
    assert abs(plain.tracks["X", "n"] - plain.tracks["XB", "n"]) == shortest_gap
    # scored as a routing of the coupled problem, the shortest one carries more load
    faults = brute.check_routing(rp, replace(shortest, load_zf=chosen.load_zf))
    assert any("objective" in f for f in faults)


def test_coupling_keeps_the_placer_columns():
    rp = routing_problem("coupling_two_bands")
    got = route.route(rp)
    assert rp.fixed_columns and got.columns == rp.fixed_columns
    for key, x_nm in got.columns.items():
        assert route.column_candidates(rp, *key) == [x_nm]


def test_coupling_without_the_placer_columns_is_an_error():
    rp = routing_problem("coupling_two_bands")
    with pytest.raises(ValueError, match="needs the placer's x of every column"):
        route.check_route_problem(replace(rp, fixed_columns={}))


@pytest.mark.parametrize("path", [c for c in CASES if "tracks_used_without_sens" in expect(c)],
                         ids=lambda c: c.stem)
def test_sensitive_pair_changes_the_optimum(path):
    rp = routing_problem(path.stem)
    free = replace(rp, sensitive=())
    with_rule, without = route.route(rp), route.route(free)
    assert without.tracks_used == expect(path)["tracks_used_without_sens"]
    assert without.tracks_used == brute.brute_route(free).tracks_used
    assert with_rule.tracks_used > without.tracks_used
    assert any("near tracks" in f for f in brute.check_routing(rp, without))


def test_two_bands_joins_by_columns():
    rp = routing_problem("two_bands")
    got = route.route(rp)
    assert sorted(got.columns) == [("IN", "n", "pl"), ("INB", "n", "pl"), ("OUT", "n", "ph"), ("X", "n", "ph")]
    for (net, a, b), x_nm in got.columns.items():
        assert x_nm % rp.rules.col_pitch_nm == 0
        assert x_nm in route.column_candidates(rp, net, a, b)


@pytest.mark.parametrize("limit", [Limit(conflicts=0), Limit(det_time=1e-9)], ids=["conflicts0", "det1e-9"])
def test_tiny_limit_raises_unknown(limit):
    rp = routing_problem("two_bands")
    with pytest.raises(SolveError, match=r"route_two_bands: route tracks: solver status UNKNOWN"):
        route.route(rp, limit)


def test_no_column_candidate_is_infeasible_before_solving():
    rp = routing_problem("two_bands")
    squeezed = replace(rp, rules=replace(rp.rules, col_margin_nm=5000))
    with pytest.raises(SolveError, match=r"route_two_bands: route: INFEASIBLE before solving: net IN"):
        route.route(squeezed)
    assert brute.brute_route(squeezed) is None


def test_single_stub_net_is_an_error():
    rp = routing_problem("one_band")
    # without its pin, B is one gate stub with nothing to reach
    lone = replace(rp, pins=tuple(p for p in rp.pins if p.net != "B"))
    with pytest.raises(ValueError, match="route_one_band: net B has a single stub"):
        route.route(lone)


def test_net_its_columns_cannot_join_is_an_error():
    rp = routing_problem("two_bands")
    # IN has stubs in n and pl only; a pin of IN in ph has no column to reach it
    stray = replace(rp, pins=rp.pins + (route.PinEdge("IN", 2800, "ph", 6000),))
    with pytest.raises(ValueError, match=r"route_two_bands: net IN in \['n', 'ph', 'pl'\]"):
        route.route(stray)


@pytest.mark.parametrize("name", ["two_bands", "one_band"])
def test_two_runs_are_identical(name):
    rp = routing_problem(name)
    first, second = route.route(rp), route.route(rp)
    assert first == second
    assert first.det_time == second.det_time


# ---- case files ---------------------------------------------------------------------------

def test_missing_case_file_names_it(tmp_path):
    with pytest.raises(CaseError, match="nothing_here.toml"):
        route.read_route_case(tmp_path / "nothing_here.toml")


@pytest.mark.parametrize("edit, why", [
    (lambda s: s.replace("[route_rules]", "[route_rules"), "not valid TOML"),
    (lambda s: s.replace("[route_rules]", "[route_rulez]"), "unknown key"),
    (lambda s: s.replace("tracks = 3", 'tracks = "3"'), "tracks must be int"),
    (lambda s: s.replace("edge_y_nm = 0\n", ""), "edge_y_nm must be int"),
    (lambda s: s.replace("step_nm = 200\n", ""), "missing key"),
], ids=["syntax", "unknown", "type", "pin_edge", "missing"])
def test_garbled_case_file_names_it(tmp_path, edit, why):
    text = CASES[NAMES.index("one_band")].read_text()
    bad = edit(text)
    assert bad != text
    path = tmp_path / "garbled_route.toml"
    path.write_text(bad)
    with pytest.raises(CaseError, match=rf"garbled_route.toml.*{why}"):
        route.read_route_case(path)


# ---- seeded sweep: routes of small random placements against brute force ------------------

def test_random_routes_match_brute_force():
    from test_place import random_problem, with_coupling      # tests/ is on the path under pytest
    rng = random.Random(7)
    checked = coupled = 0
    for index in range(200):
        problem = random_problem(rng, index)
        try:
            placed = place.place(problem)
        except SolveError:
            continue
        channels = [route.Channel(r.name, rng.randint(1, 3), 2300 if r.band == 0 else 3900,
                                  200 if r.band == 0 else -200, 1500 if r.band == 0 else 4700,
                                  2150 if r.band == 0 else 4050) for r in problem.regions]
        edges = [route.PinEdge(p.net, p.x_nm, p.region, rng.choice([0, 6000])) for p in problem.pins]
        rules = route.RouteRules(rng.choice([0, 200]), rng.choice([100, 300]), rng.choice([0, 100, 300]), 50)
        try:
            rp = route.route_problem(problem, placed, channels, edges, rules)
        except ValueError:
            continue                # a lone stub: covered above
        if index % 2 and set(rp.bands.values()) == {0}:
            # one band has no column, so the coupling model needs nothing from the placer
            rp = replace(rp, coupling=with_coupling(rng, problem).coupling)
        best = brute.brute_route(rp)
        checked += 1
        coupled += rp.coupling is not None
        if best is None:
            with pytest.raises(SolveError, match="INFEASIBLE"):
                route.route(rp)
            continue
        got = route.route(rp)
        assert objectives(rp, got) == objectives(rp, best.routing), rp
        assert brute.check_routing(rp, got) == [], rp
    assert checked >= 20 and coupled >= 5
