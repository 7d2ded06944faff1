import tomllib
from pathlib import Path

import pytest

from plaid import assemble, template
from plaid.router import Pin, RouteError, Router, Track

CASES = Path(__file__).resolve().parent / "cases" / "router"

N_PAD = (1.31, 1.57)
P_PAD = (3.09, 3.35)
P_STRAP = (4.28, 4.54)


def rib(tech, column):
    vss_top, vdd_bottom = assemble.rib_straps(tech)
    return [Pin(column, "n", "VSS", 0.0, vss_top, "rib"), Pin(column, "p", "VDD", vdd_bottom, tech.height, "rib")]


def apart(tech, routing):
    """Every column's Metal1 and Metal2 of different nets keep M1.b and M2.b."""
    spans = {}
    for (column, net), lane in routing.lanes.items():
        spans.setdefault((column, "metal1"), []).extend((net, lo, hi) for lo, hi in lane.metal1)
        if lane.metal2:
            spans.setdefault((column, "metal2"), []).append((net, *lane.metal2))
    for seg in routing.segments:
        if seg.track.layer == "metal1":
            for column in range(seg.left + 1, seg.right):
                spans.setdefault((column, "metal1"), []).append((seg.net, seg.track.y - 0.08, seg.track.y + 0.08))
    space = {"metal1": tech.rule("M1.b"), "metal2": tech.rule("M2.b")}
    for (column, layer), found in spans.items():
        for i, (net, lo, hi) in enumerate(found):
            for other, olo, ohi in found[i + 1:]:
                if other != net:
                    assert olo >= hi + space[layer] - 1e-9 or lo >= ohi + space[layer] - 1e-9, (column, net, other)


def test_lower_net_goes_below_upper_net(tech):
    # column 2 has net a at the bottom and net b at the top
    pins = [
        Pin(0, "n", "a", *N_PAD, "gate"),
        Pin(2, "n", "a", *N_PAD, "gate"),
        Pin(2, "p", "b", *P_PAD, "gate"),
        Pin(4, "p", "b", *P_PAD, "gate"),
    ]
    routing = Router(tech, pins).route()
    apart(tech, routing)
    assert all(seg.track.layer == "poly" for seg in routing.segments)


def test_shared_gate_lane_jumps_a_metal1_trunk(tech):
    # columns 1 to 3 join an NMOS and a PMOS gate of nets x, y and z; net a can only cross them on
    # Metal1 if their lanes jump it on Metal2
    pins = [Pin(0, "n", "a", *N_PAD, "gate"), Pin(4, "n", "a", *N_PAD, "gate")]
    for column, net in ((1, "x"), (2, "y"), (3, "z")):
        pins += [Pin(column, "n", net, *N_PAD, "gate"), Pin(column, "p", net, *P_PAD, "gate")]
    router = Router(tech, pins)
    router.tracks = [Track("metal1", 2.17)]
    routing = router.route()
    apart(tech, routing)
    assert [key for key in routing.jumps()] == [(1, "x"), (2, "y"), (3, "z")]
    for column in (1, 2, 3):
        lane = next(lane for (c, _), lane in routing.lanes.items() if c == column)
        assert len(lane.vias) == 2 and lane.metal2[0] < 2.17 < lane.metal2[1]


def test_overlapping_pins_are_unroutable(tech):
    pins = [Pin(0, "n", "a", *N_PAD, "gate"), Pin(0, "a", "b", 1.4, 1.69, "access"), Pin(2, "n", "b", *N_PAD, "gate")]
    with pytest.raises(assemble.Unroutable, match="pins of a, b overlap on Metal1 in column 0"):
        assemble.route(tech, pins)


def test_step_limit_comes_from_the_template(tech):
    pins = [Pin(0, "n", "a", *N_PAD, "gate"), Pin(3, "n", "a", *N_PAD, "gate")]
    assert Router(tech, pins).limit == tech.data["router"]["steps"]
    with pytest.raises(RouteError, match="within 0 steps"):
        Router(template.load(overrides={"router:steps": 0}), pins).route()


def test_two_nets_in_one_column_side_fail(tech):
    pins = [Pin(0, "n", "a", *N_PAD, "gate"), Pin(0, "n", "b", *N_PAD, "gate")]
    with pytest.raises(RouteError, match="holds pins"):
        Router(tech, pins)


def test_same_track_segments_do_not_share_a_column(tech):
    pins = [Pin(i, "n", f"n{i // 2}", *N_PAD, "gate") for i in range(8)]
    routing = Router(tech, pins).route()
    by_track = {}
    for seg in routing.segments:
        by_track.setdefault(seg.track, []).append(seg)
    for segs in by_track.values():
        segs.sort(key=lambda s: s.left)
        for a, b in zip(segs, segs[1:]):
            assert b.left > a.right


def test_short_span_stops_short_of_the_rails(tech):
    # a PMOS diffusion's strap with a Via1 pad, grown to the least Metal1 area, must not reach VDD
    router = Router(tech, [Pin(0, "p", "a", *P_STRAP, "sd")])
    rail = tech.height - tech.rail_width / 2 - tech.rule("M1.b")
    least = tech.rule("M1.d") / tech.rule("M1.a")
    lo, hi = router._stretch(4.28, 4.57, down=False)
    assert hi <= rail + 1e-9 and least <= hi - lo <= least + tech.grid + 1e-9
    lo, hi = router._stretch(0.5, 0.79, down=True)
    assert lo >= tech.rail_width / 2 + tech.rule("M1.b") - 1e-9 and least <= hi - lo <= least + tech.grid + 1e-9
    # ends on the grid, so that snapping cannot shorten the span
    for end in (lo, hi):
        assert abs(end / tech.grid - round(end / tech.grid)) < 1e-6


def case(name):
    with open(CASES / f"{name}.toml", "rb") as handle:
        data = tomllib.load(handle)
    pins = [Pin(*entry) for entry in data["pin"]]
    tracks = [Track(layer, y) for layer, y in data.get("tracks", [])]
    return pins, tracks, data["expect"]


def route_case(tech, name):
    pins, tracks, expect = case(name)
    if not tracks:
        return assemble.route(tech, pins), expect
    router = Router(tech, pins)
    router.tracks = tracks
    return router.route(), expect


@pytest.mark.parametrize("name", ["uncontacted_rib", "metal2_fallback"])
def test_router_case_routes(tech, name):
    routing, expect = route_case(tech, name)
    apart(tech, routing)
    layers = [seg.track.layer for seg in routing.segments]
    if expect == "one metal2":
        assert layers.count("metal2") == 1
        pins, _, _ = case(name)
        with pytest.raises(RouteError, match="cannot be routed"):
            Router(tech, pins, layers=("poly", "metal1")).route()
    else:
        assert expect == "routes" and "metal2" not in layers


@pytest.mark.parametrize("name", ["contacted_rib", "unroutable"])
def test_router_case_names_the_net(tech, name):
    _, _, expect = case(name)
    with pytest.raises(RouteError, match=expect):
        route_case(tech, name)


def test_garbled_pin_fails(tech):
    with pytest.raises(assemble.Unroutable, match="side q"):
        route_case(tech, "garbled")
