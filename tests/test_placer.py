import tomllib

import pytest

from plaid import assemble, netlist, placer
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


def c2r_source():
    cell = netlist.read_cell(ROOT / "cells" / "C2R.cdl", "C2R")
    with open(ROOT / "cells" / "C2R.toml", "rb") as handle:
        return cell, tomllib.load(handle)


def test_series_node_is_not_contacted(tech):
    placement = placer.place(*c2r_source(), tech)
    slots = [s for row in placement.rows.values() for s in row if s.kind == "sd"]
    assert not [s for s in slots if s.net == "s0n" and s.contacted]
    assert all(s.contacted for s in slots if s.net in ("S0", "Y", "VDD", "VSS"))
    assert len(placement.rows["n"]) == len(placement.rows["p"])


def test_snapped_column_lands_on_a_metal2_track(tech):
    cell, spec = c2r_source()
    rows = placer.place(cell, spec, tech).rows
    column = placer.pin_columns(rows, "A")[0]
    built, missing = assemble._attempt("C2R", cell, spec, tech, {"A": (column, 5)})
    pins = tech.data["pins"]
    steps = (built.placement.xs[column] - pins["metal2_offset"]) / pins["metal2_pitch"]
    assert abs(steps - round(steps)) < 1e-6
    assert "A" not in missing and built.anchors["A"] == pytest.approx((built.placement.xs[column], 2.1))


def test_pin_columns_put_both_rows_first_then_gates(tech):
    cell, spec = c2r_source()
    rows = placer.place(cell, spec, tech).rows
    found = placer.pin_columns(rows, "Y")
    both = [i for i in found if rows["n"][i].net == rows["p"][i].net == "Y"]
    assert found[:len(both)] == both and both
    rest = [rows["n"][i] if rows["n"][i].net == "Y" else rows["p"][i] for i in found[len(both):]]
    kinds = [slot.kind for slot in rest]
    assert kinds == sorted(kinds, key=lambda kind: kind != "gate")
    assert placer.pin_columns(rows, "s0n") == []


def test_group_shares_the_diffusion_it_starts_with(inverter, tech):
    # the two inverter devices as two groups: the second starts on Y, where the first ends
    one = placer.place(inverter, source([{"n": ["MN0"], "p": ["MP0"]}]), tech).rows
    two = netlist.Subckt("INV2", ["A", "Y", "VDD", "VSS"], [
        nmos("MN0", "Y", "A", "VSS"), nmos("MN1", "Z", "B", "Y")])
    for side in ("p",):
        two.devices += [Device("MP0", "Y", "A", "VDD", "VDD", "p", 1.12, 0.13)]
    rows = placer.place(two, source([{"n": ["MN0"], "p": ["MP0"]}, {"n": ["MN1"]}]), tech).rows
    assert [s.kind for s in rows["n"]] == ["sd", "gate", "sd", "gate", "sd"]
    assert len({s.chain for s in rows["n"] if s.kind != "gap"}) == 1
    assert [s.kind for s in one["n"]] == ["sd", "gate", "sd"]


def test_order_search_shortens_the_trunks(tech):
    # three inverters of a chain listed out of order: the search puts them in chain order
    devices = []
    for k, (a, y) in enumerate((("A", "X1"), ("X2", "Y"), ("X1", "X2"))):
        devices += [nmos(f"MN{k}", y, a, "VSS"), Device(f"MP{k}", y, a, "VDD", "VDD", "p", 1.12, 0.13)]
    chain = netlist.Subckt("CHAIN", ["A", "Y", "VDD", "VSS"], devices)
    groups = [{"n": [f"MN{k}"], "p": [f"MP{k}"]} for k in range(3)]
    spec = source(groups)
    listed = placer._score(placer.place(chain, spec, tech).rows)
    spec["cell"]["order"] = "search"
    searched = placer.place(chain, spec, tech)
    assert placer._score(searched.rows) < listed
    assert [entry[1][0] for entry in searched.order] in ([0, 2, 1], [1, 2, 0])


def test_rib_goes_before_the_position_asked_for(tech):
    cell, spec = c2r_source()
    plain = placer.place(cell, spec, tech)
    position = plain.rib_positions()[0]
    ribbed = placer.place(cell, spec, tech, [position])
    count = lambda rows: sum(1 for slot in rows["n"] if slot.kind == "rib")
    assert count(ribbed.rows) == count(plain.rows) + 1
    column = next(i for i, slot in enumerate(ribbed.rows["n"]) if slot.kind == "rib")
    assert column <= plain.boundaries[position - 1] + 2


def test_unroutable_candidate_moves_to_the_next(tech, monkeypatch):
    seen = []
    real = assemble._attempt

    def fake(name, subckt, spec, template, snap, ribs=()):
        seen.append(dict(snap))
        cell, missing = real(name, subckt, spec, template, snap, ribs)
        if not snap:
            return cell, {"Y"}
        if snap["Y"][0] == placer.pin_columns(cell.placement.rows, "Y")[0]:
            raise assemble.Unroutable("planted")
        return cell, set()

    monkeypatch.setattr(assemble, "_attempt", fake)
    cell, spec = c2r_source()
    built = assemble._with_pins("C2R", cell, spec, tech, [])
    columns = placer.pin_columns(built.placement.rows, "Y")
    assert [s.get("Y", (None,))[0] for s in seen] == [None, columns[0], columns[0], columns[0], columns[0], columns[1]]
    assert built.placement.snapped == {"Y": columns[1]}


def test_pin_search_gives_up_after_its_budget(tech, monkeypatch):
    real = assemble._attempt

    def fake(name, subckt, spec, template, snap, ribs=()):
        cell, missing = real(name, subckt, spec, template, snap, ribs)
        if not snap:
            return cell, {"Y"}
        raise assemble.Unroutable("planted")

    monkeypatch.setattr(assemble, "_attempt", fake)
    cell, spec = c2r_source()
    # Y has 16 candidates and the first attempt snaps nothing, so the 16 attempts run out first
    assert len(placer.pin_columns(placer.place(cell, spec, tech).rows, "Y")) * 4 >= 16
    with pytest.raises(assemble.CellError, match="no pin placement found within 16 attempts"):
        assemble._with_pins("C2R", cell, spec, tech, [])


def test_cell_without_devices_takes_its_sites(tech):
    empty = netlist.Subckt("FILL", ["VDD", "VSS"])
    fill, _ = assemble._attempt("FILL", empty, {"cell": {"sites": 3}}, tech, {})
    assert fill.placement.sites == 3 and fill.width == pytest.approx(1.44)
    tap, _ = assemble._attempt("TAP", empty, {"cell": {"sites": 1}, "group": [{"rib": True}]}, tech, {})
    assert [slot.kind for slot in tap.placement.rows["n"]] == ["rib"]
    assert tap.placement.xs == [pytest.approx(0.24)]


def test_cell_without_devices_needs_sites(tech):
    with pytest.raises(PlaceError, match="needs \\[cell\\] sites"):
        placer.place(netlist.Subckt("FILL", ["VDD", "VSS"]), {"cell": {}}, tech)


def test_cell_with_devices_refuses_sites(inverter, tech):
    spec = source([{"n": ["MN0"], "p": ["MP0"]}])
    spec["cell"]["sites"] = 8
    with pytest.raises(PlaceError, match="not from \\[cell\\] sites"):
        placer.place(inverter, spec, tech)


@pytest.mark.parametrize(
    "pad, joined",
    [
        ((0.1, 1.0, 0.31, 1.29), True),  # across the lane
        ((0.16, 1.0, 0.37, 1.16), True),  # touching its side along 0.16
        ((0.16, 1.0, 0.37, 1.155), False),  # touching its side along 0.155
        ((0.015, 1.795, 0.225, 2.085), True),  # over its end corner, overlap 0.145 by 0.095
        ((0.135, 1.845, 0.345, 2.135), False),  # over its end corner, overlap 0.025 by 0.045
        ((0.17, 1.0, 0.38, 1.29), False),  # apart
    ],
)
def test_pad_joins_its_lane_without_a_neck(tech, pad, joined):
    lane = (0.0, 0.0, 0.16, 1.89)
    assert assemble._joined(pad, lane, tech.rule("M1.a")) == joined
    assert assemble._joined(lane, pad, tech.rule("M1.a")) == joined


def test_two_ports_never_snap_one_column(tech, monkeypatch):
    cell, spec = assemble.read_source("SHARED", ROOT / "tests" / "cases" / "review")
    rows = placer.place(cell, spec, tech).rows
    assert set(placer.pin_columns(rows, "A")) & set(placer.pin_columns(rows, "B"))
    seen = []
    real = assemble._attempt

    def fake(name, subckt, spec, template, snap, ribs=()):
        seen.append(dict(snap))
        built, missing = real(name, subckt, spec, template, snap, ribs)
        return built, {"A", "B"} - set(snap)

    monkeypatch.setattr(assemble, "_attempt", fake)
    assemble._with_pins("SHARED", cell, spec, tech, [])
    both = [snap for snap in seen if len(snap) == 2]
    assert both and all(snap["A"][0] != snap["B"][0] for snap in both)


def test_order_search_beyond_its_budget_is_sampled(tech):
    devices = [nmos(f"MN{k}", f"x{k + 1}", f"x{k}", "VSS") for k in range(7)]
    devices += [Device(f"MP{k}", f"x{k + 1}", f"x{k}", "VDD", "VDD", "p", 1.12, 0.13) for k in range(7)]
    chain = netlist.Subckt("CHAIN7", ["x0", "x7", "VDD", "VSS"], devices)
    spec = {"cell": {"ports": ["x0", "x7", "VDD", "VSS"], "order": "search"},
            "group": [{"n": [f"MN{k}"], "p": [f"MP{k}"]} for k in (3, 0, 6, 2, 5, 1, 4)]}
    placement = placer.place(chain, spec, tech)
    assert placement.sampled == [(7, 5040 * 128)]
    assert placer._score(placement.rows) <= placer._score(placer.place(chain, {**spec, "cell": {
        "ports": spec["cell"]["ports"]}}, tech).rows)
