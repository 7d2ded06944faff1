import pytest

from plaid import netlist, placer
from plaid.netlist import Device
from plaid.placer import PlaceError
from plaid.template import ROOT


def nmos(name, drain, gate, source, w=0.74):
    return Device(name, drain, gate, source, "VSS", "n", w, 0.13)


def test_euler_order_shares_every_diffusion():
    devices = [
        nmos("R", "r", "RESET_B", "VSS"),
        nmos("FB", "m", "B", "r"),
        nmos("A", "S0", "A", "s"),
        nmos("F", "S0", "S1", "m"),
        nmos("B", "s", "B", "r"),
        nmos("FA", "m", "A", "r"),
    ]
    ordered, sides = placer.order_chain(devices, search=True)
    for (left, right), (next_left, _) in zip(sides, sides[1:]):
        assert right == next_left


def test_hint_order_breaks_where_nothing_is_shared():
    devices = [nmos("X", "a", "g", "b"), nmos("Y", "c", "g", "d")]
    ordered, sides = placer.order_chain(devices, search=False)
    assert [d.name for d in ordered] == ["X", "Y"]
    assert sides[0][1] not in sides[1]


def test_width_change_breaks_the_chain():
    devices = [nmos("X", "a", "g", "b", 0.74), nmos("Y", "b", "h", "c", 0.30)]
    slots, _ = placer._row_slots(*placer.order_chain(devices, search=False), 0)
    assert [s.kind for s in slots] == ["sd", "gate", "sd", "gap", "sd", "gate", "sd"]


def test_fingers_alternate_and_share_the_drain():
    device = Device("M", "Y", "A", "VSS", "VSS", "n", 1.48, 0.13, fingers=2)
    ordered, sides = placer.order_chain([device], search=False)
    assert [d.w for d in ordered] == [0.74, 0.74]
    assert sides[0][1] == sides[1][0] == "Y"


def source(groups):
    return {"cell": {"ports": ["A", "Y", "VDD", "VSS"]}, "group": groups}


@pytest.fixture
def inverter():
    return netlist.read_cell(ROOT / "cells" / "INV_X1.cdl", "INV_X1")


@pytest.mark.parametrize(
    "groups, message",
    [
        ([{"n": ["MN0", "MN0"], "p": ["MP0"]}], "placed twice"),
        ([{"n": ["MN9"], "p": ["MP0"]}], "not in the schematic"),
        ([{"n": ["MP0"], "p": ["MN0"]}], "not an NMOS"),
        ([{"n": ["MN0"]}], "not placed: MP0"),
        ([], "no \\[\\[group\\]\\]"),
    ],
)
def test_bad_cell_source_fails(inverter, tech, groups, message):
    with pytest.raises(PlaceError, match=message):
        placer.place(inverter, source(groups), tech)


def test_series_node_is_not_contacted(tech):
    cell = netlist.read_cell(ROOT / "cells" / "C2R.cdl", "C2R")
    import tomllib

    with open(ROOT / "cells" / "C2R.toml", "rb") as handle:
        spec = tomllib.load(handle)
    placement = placer.place(cell, spec, tech)
    slots = [s for row in placement.rows.values() for s in row if s.kind == "sd"]
    assert not [s for s in slots if s.net == "s0n" and s.contacted]
    assert all(s.contacted for s in slots if s.net in ("S0", "Y", "VDD", "VSS"))
    assert len(placement.rows["n"]) == len(placement.rows["p"]) == len(placement.xs)
