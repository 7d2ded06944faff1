from itertools import product

import pytest

from plaid import logic, netlist
from plaid.template import ROOT

from switches import UnknownGate, conducts

STORAGE = {"S0", "S1", "S2", "S3"}
CELLS = ("C3", "C2P")
PREVIOUS = {"S0": "S3", "S2": "S1"}
FOLLOWING = {"S0": "S1", "S2": "S3"}


def source(cell):
    return ROOT / "cells" / f"{cell}.cdl"


def read(cell, path=None):
    return netlist.read_cell(path or source(cell), cell)


def names(cell):
    return [*logic.inputs(cell), "RESET_B", "S0", "S1", "S2", "S3", "Y", "YK"]


# planned terms of each even node, from the values of the inputs and of the odd nodes

def c3_terms(v, node):
    a, b, c, r = v["A"], v["B"], v["C"], v["RESET_B"]
    up = (not a and not b and not c) or (not v[PREVIOUS[node]] and (not a or not b or not c)) or not r
    down = r and ((a and b and c) or (v[FOLLOWING[node]] and (a or b or c)))
    return bool(up), bool(down)


def c2p_terms(v, node):
    # Y = A (P + Y): S0 rises with A low, or with P low while Y was low; it falls with A high and
    # P high or Y high
    a, p, r = v["A"], v["P"], v["RESET_B"]
    up = not a or (not v[PREVIOUS[node]] and not p) or not r
    down = r and a and (p or v[FOLLOWING[node]])
    return bool(up), bool(down)


EVEN_TERMS = {"C3": c3_terms, "C2P": c2p_terms}


def planned(cell, v):
    terms = {node: EVEN_TERMS[cell](v, node) for node in ("S0", "S2")}
    terms["S1"] = (v["S0"] == 0, v["S2"] == 1)
    terms["S3"] = (v["S2"] == 0, v["S0"] == 1)
    terms["Y"] = (bool((not v["S0"] and not v["S2"]) or v["YK"] == 0), bool((v["S0"] and v["S2"]) or v["YK"] == 1))
    terms["YK"] = (v["Y"] == 0, v["Y"] == 1)
    return terms


def mismatches(cell, devices):
    """Node values and nodes whose networks differ from the planned terms, over every value."""
    found = []
    for bits in product((0, 1), repeat=len(names(cell))):
        v = dict(zip(names(cell), bits), VDD=1, VSS=0)
        for node, (up, down) in planned(cell, v).items():
            if conducts(devices, v, node, "VDD", "p") != up or conducts(devices, v, node, "VSS", "n") != down:
                found.append((node, v))
    return found


@pytest.mark.parametrize("cell", CELLS)
def test_planned_terms_are_the_function(cell):
    # with S1 and S3 both at Y, as they are in a clean state, each even node goes to !Y' exactly
    for levels in logic.codes(cell):
        for y, reset_b in product((0, 1), repeat=2):
            v = dict(levels, RESET_B=reset_b, S1=y, S3=y)
            following = logic.next_y(cell, levels, y, reset_b)
            for node in ("S0", "S2"):
                assert EVEN_TERMS[cell](v, node) == (not following, bool(following)), (node, v)


@pytest.mark.parametrize("cell", CELLS)
def test_every_pull_network_is_the_planned_term(cell):
    assert mismatches(cell, read(cell).devices) == []


@pytest.mark.parametrize("cell", CELLS)
def test_y_feeds_only_its_keeper(cell):
    devices = read(cell).devices
    assert {d.name for d in devices if d.gate == "Y"} == {"MPK", "MNK"}
    keeper = {net for d in devices if d.gate == "Y" for net in (d.drain, d.source)}
    assert keeper - {"VDD", "VSS"} == {"YK"}
    assert all("Y" in (d.drain, d.source) for d in devices if d.gate == "YK")


@pytest.mark.parametrize("cell", CELLS)
def test_storage_nodes_never_touch_y(cell):
    for d in read(cell).devices:
        assert not ({d.drain, d.source} & STORAGE and "Y" in (d.drain, d.source)), d.name


@pytest.mark.parametrize("cell", CELLS)
def test_odd_nodes_interlock_as_planned(cell):
    odd = {(d.kind, d.drain if d.drain in STORAGE else d.source): d.gate
           for d in read(cell).devices if d.name in ("MP1", "MN1", "MP3", "MN3")}
    assert odd == {("p", "S1"): "S0", ("n", "S1"): "S2", ("p", "S3"): "S2", ("n", "S3"): "S0"}


@pytest.mark.parametrize("cell", CELLS)
def test_reset_device_per_even_node(cell):
    reset = [d for d in read(cell).devices if d.gate == "RESET_B"]
    assert sorted((d.kind, d.drain) for d in reset) == [("n", "s0r"), ("n", "s2r"), ("p", "S0"), ("p", "S2")]


# faults planted in a copy of the source

def planted(cell, tmp_path, line, changed):
    text = source(cell).read_text()
    assert text.count(line) == 1, line
    path = tmp_path / f"{cell}.cdl"
    path.write_text(text.replace(line, changed))
    return read(cell, path).devices


@pytest.mark.parametrize("cell, line, changed, nodes", [
    ("C3", "MN0F S0 S1 s0m", "MN0F S0 S3 s0m", {"S0"}),
    ("C3", "MP2F S2 S1 s2q", "MP2F S2 S3 s2q", {"S2"}),
    ("C3", "MN2FC s2m C s2r", "MN2FC s2m B s2r", {"S2"}),
    ("C2P", "MN0F s0n S1 s0r", "MN0F s0n S3 s0r", {"S0"}),
    ("C2P", "MP2P s2q P VDD", "MP2P s2q A VDD", {"S2"}),
    ("C2P", "MN0A S0 A s0n", "MN0A S0 P s0n", {"S0"}),
])
def test_a_wrong_gate_is_found_at_its_node(tmp_path, cell, line, changed, nodes):
    assert {node for node, _ in mismatches(cell, planted(cell, tmp_path, line, changed))} == nodes


@pytest.mark.parametrize("cell, line, changed, named", [
    ("C3", "MNGA0 Y S0 gna", "MNGA0 Y s0m gna", r"MNGA0 \(gate s0m\)"),
    ("C2P", "MP0F S0 S3 s0q", "MP0F S0 s2n s0q", r"MP0F \(gate s2n\)"),
])
def test_gate_on_a_net_outside_the_table_is_named(tmp_path, cell, line, changed, named):
    with pytest.raises(UnknownGate, match=named):
        mismatches(cell, planted(cell, tmp_path, line, changed))
