import math

import pytest

from plaid import compact
from plaid.compact import Piece
from plaid.placer import Placement, Slot
from plaid.router import Lane, Routing

SPACE = {"metal1": 0.18, "poly": 0.18, "metal2": 0.21, "activ": 0.21}


def test_pieces_side_by_side_keep_the_rule():
    a = Piece("metal1", 1.0, 2.0, 0.08, 0.08, "a")
    b = Piece("metal1", 1.5, 2.5, 0.08, 0.08, "b")
    assert compact._need(a, b, SPACE) == pytest.approx(0.08 + 0.18 + 0.08)


def test_pieces_just_apart_in_y_need_nothing():
    a = Piece("metal1", 1.0, 2.0, 0.08, 0.08, "a")
    assert compact._need(a, Piece("metal1", 2.18, 3.0, 0.08, 0.08, "b"), SPACE) == 0.0
    near = compact._need(a, Piece("metal1", 2.17, 3.0, 0.08, 0.08, "b"), SPACE)
    assert near == pytest.approx(0.16 + math.sqrt(0.18 ** 2 - 0.17 ** 2))


def test_same_owner_or_other_layer_needs_nothing():
    a = Piece("metal1", 1.0, 2.0, 0.08, 0.08, "a")
    assert compact._need(a, Piece("metal1", 1.0, 2.0, 0.08, 0.08, "a"), SPACE) == 0.0
    assert compact._need(a, Piece("poly", 1.0, 2.0, 0.08, 0.08, "b"), SPACE) == 0.0


def test_gate_keeps_cnt_f_from_a_contacted_diffusion(tech):
    gate = Slot("gate", "A", length=0.13, chain=0)
    contacted = Slot("sd", "Y", contacted=True, chain=0)
    series = Slot("sd", "m", contacted=False, chain=0)
    assert compact._device_need(tech, gate, contacted) == pytest.approx(0.065 + 0.11 + 0.08)
    assert compact._device_need(tech, contacted, gate) == pytest.approx(0.065 + 0.11 + 0.08)
    assert compact._device_need(tech, gate, series) == pytest.approx(0.065)
    assert compact._device_need(tech, gate, Slot("sd", "Y", contacted=True, chain=1)) == 0.0


def two_lanes(first, second):
    """Two columns of gaps with one lane each: net a in column 0 and net b in column 1."""
    rows = {"n": [Slot("gap"), Slot("gap")], "p": [Slot("gap"), Slot("gap")]}
    routing = Routing(segments=[], lanes={(0, "a"): Lane((first,)), (1, "b"): Lane((second,))})
    return Placement(rows=rows, boundaries=[]), routing


@pytest.mark.parametrize("first, second", [((1.0, 2.0), (1.9, 3.0)), ((1.9, 3.0), (1.0, 2.0))])
def test_columns_take_the_larger_need_in_either_order(tech, first, second):
    placement, routing = two_lanes(first, second)
    xs, width, sites = compact.columns(placement, routing, [], tech)
    assert xs[1] - xs[0] == pytest.approx(0.34)
    assert width == pytest.approx(sites * tech.site_width) and xs[0] >= tech.columns["m1_edge"]


def test_snapped_column_lands_on_a_track(tech):
    placement, routing = two_lanes((1.0, 2.0), (1.5, 3.0))
    xs, _, _ = compact.columns(placement, routing, [], tech, snapped={1})
    steps = (xs[1] - 0.24) / 0.48
    assert abs(steps - round(steps)) < 1e-6 and xs[1] - xs[0] >= 0.34 - 1e-9


def test_no_columns_fail(tech):
    placement = Placement(rows={"n": [], "p": []}, boundaries=[])
    with pytest.raises(compact.CompactError, match="no columns"):
        compact.columns(placement, Routing(segments=[]), [], tech)


def test_lanes_of_one_net_in_two_columns_keep_apart(tech):
    # their contacts would otherwise come under Cnt.b
    rows = {"n": [Slot("gap"), Slot("gap")], "p": [Slot("gap"), Slot("gap")]}
    routing = Routing(segments=[], lanes={(0, "a"): Lane(((1.0, 2.0),)), (1, "a"): Lane(((1.5, 3.0),))})
    xs, _, _ = compact.columns(Placement(rows=rows, boundaries=[]), routing, [], tech)
    assert xs[1] - xs[0] == pytest.approx(0.34)
