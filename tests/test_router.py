import pytest

from plaid.router import Pin, RouteError, Router

N_PAD = (1.31, 1.57)
P_PAD = (3.09, 3.35)


def columns(count, pitch=0.40):
    return [0.5 + pitch * i for i in range(count)]


def test_lower_net_goes_below_upper_net(tech):
    # column 2 has net a at the bottom and net b at the top, so a's trunk must lie below b's
    pins = [
        Pin(0, "n", "a", *N_PAD, "gate"),
        Pin(2, "n", "a", *N_PAD, "gate"),
        Pin(2, "p", "b", *P_PAD, "gate"),
        Pin(4, "p", "b", *P_PAD, "gate"),
    ]
    routing = Router(tech, columns(5), pins).route()
    tracks = {seg.net: seg.track.y for seg in routing.segments}
    assert tracks["a"] < tracks["b"]
    low = routing.lanes[(2, "n")]
    high = routing.lanes[(2, "p")]
    assert high[1] - low[2] >= tech.rule("M1.b") - 1e-9


def test_crossed_constraints_dogleg_at_own_pins(tech):
    # a must lie below b at column 2 and above it at column 4; a's pin at column 3 takes the dogleg
    pins = [
        Pin(0, "n", "a", *N_PAD, "gate"),
        Pin(2, "n", "a", *N_PAD, "gate"),
        Pin(3, "n", "a", *N_PAD, "gate"),
        Pin(4, "p", "a", *P_PAD, "gate"),
        Pin(2, "p", "b", *P_PAD, "gate"),
        Pin(4, "n", "b", *N_PAD, "gate"),
    ]
    routing = Router(tech, columns(5), pins).route()
    for column in (2, 4):
        low = routing.lanes[(column, "n")]
        high = routing.lanes[(column, "p")]
        assert high[1] - low[2] >= tech.rule("M1.b") - 1e-9
    heights = {(seg.net, seg.left): seg.track.y for seg in routing.segments}
    assert heights[("a", 2)] < heights[("b", 2)] < heights[("a", 3)]


def test_cycle_without_a_pin_between_fails(tech):
    # the same cycle with no pin of either net between the two columns: no dogleg column
    pins = [
        Pin(0, "n", "a", *N_PAD, "gate"),
        Pin(2, "n", "a", *N_PAD, "gate"),
        Pin(4, "p", "a", *P_PAD, "gate"),
        Pin(2, "p", "b", *P_PAD, "gate"),
        Pin(4, "n", "b", *N_PAD, "gate"),
    ]
    with pytest.raises(RouteError, match="cannot be routed"):
        Router(tech, columns(5), pins).route()


def test_same_track_segments_keep_apart(tech):
    pins = [Pin(i, "n", f"n{i // 2}", *N_PAD, "gate") for i in range(8)]
    routing = Router(tech, columns(8), pins).route()
    by_track = {}
    for seg in routing.segments:
        by_track.setdefault(seg.track, []).append(seg)
    for segs in by_track.values():
        segs.sort(key=lambda s: s.left)
        for a, b in zip(segs, segs[1:]):
            assert b.left > a.right


def test_unroutable_channel_fails(tech):
    # more nets crossing one column than there are tracks
    count = 14
    pins = []
    for k in range(count):
        pins.append(Pin(k, "n", f"n{k}", *N_PAD, "gate"))
        pins.append(Pin(2 * count - k, "n", f"n{k}", *N_PAD, "gate"))
    with pytest.raises(RouteError):
        Router(tech, columns(2 * count + 1), pins).route()


def test_step_limit_fails(tech):
    pins = [Pin(0, "n", "a", *N_PAD, "gate"), Pin(3, "n", "a", *N_PAD, "gate")]
    with pytest.raises(RouteError, match="steps"):
        Router(tech, columns(4), pins, limit=0).route()


def test_two_nets_in_one_column_side_fail(tech):
    pins = [Pin(0, "n", "a", *N_PAD, "gate"), Pin(0, "n", "b", *N_PAD, "gate")]
    with pytest.raises(RouteError, match="holds pins"):
        Router(tech, columns(1), pins)
