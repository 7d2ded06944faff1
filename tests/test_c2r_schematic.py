from itertools import product

import pytest

from plaid import netlist
from plaid.template import ROOT

from switches import UnknownGate, conducts

STORAGE = {"S0", "S1", "S2", "S3"}
SOURCES = [ROOT / "cells" / "C2R.cdl", *sorted((ROOT / "study" / "c2r").glob("*/C2R.cdl"))]


def c2r(path=SOURCES[0]):
    return netlist.read_cell(path, "C2R")


def test_y_feeds_only_its_keeper():
    cell = c2r()
    gated_by_y = {d.name for d in cell.devices if d.gate == "Y"}
    keeper_in = {d.drain for d in cell.devices if d.gate == "Y"} | {d.source for d in cell.devices if d.gate == "Y"}
    assert gated_by_y == {"MPK", "MNK"}
    assert keeper_in - {"VDD", "VSS"} == {"YK"}
    for d in cell.devices:
        if d.gate == "YK":
            assert "Y" in (d.drain, d.source)


def test_storage_nodes_never_touch_y():
    cell = c2r()
    for d in cell.devices:
        if d.gate in STORAGE or {d.drain, d.source} & STORAGE:
            assert not ({d.drain, d.source} & STORAGE and "Y" in (d.drain, d.source)), d.name


def test_odd_nodes_interlock_as_planned():
    cell = c2r()
    odd = {(d.kind, d.drain if d.drain in STORAGE else d.source): d.gate for d in cell.devices if d.name in ("MP1", "MN1", "MP3", "MN3")}
    assert odd == {("p", "S1"): "S0", ("n", "S1"): "S2", ("p", "S3"): "S2", ("n", "S3"): "S0"}


def test_reset_device_per_even_node():
    cell = c2r()
    reset = [d for d in cell.devices if d.gate == "RESET_B"]
    assert sorted((d.kind, d.drain) for d in reset) == [("n", "s0r"), ("n", "s2r"), ("p", "S0"), ("p", "S2")]


NAMES = ["A", "B", "RESET_B", "S0", "S1", "S2", "S3", "Y", "YK"]
PREVIOUS = {"S0": "S3", "S2": "S1"}
FOLLOWING = {"S0": "S1", "S2": "S3"}


def planned(v, conditional=False):
    """Whether each node's pull-up and pull-down should conduct, by the plan's terms. A conditional
    keeper holds Y only while S0 or S2 is at Y's inverse, so it never fights the guard stage."""
    a, b, r = v["A"], v["B"], v["RESET_B"]
    terms = {}
    for node in ("S0", "S2"):
        up = (not a and not b) or (not v[PREVIOUS[node]] and (not a or not b)) or not r
        down = r and ((a and b) or (v[FOLLOWING[node]] and (a or b)))
        terms[node] = (bool(up), bool(down))
    terms["S1"] = (v["S0"] == 0, v["S2"] == 1)
    terms["S3"] = (v["S2"] == 0, v["S0"] == 1)
    keep_up = v["YK"] == 0 and (not conditional or not v["S0"] or not v["S2"])
    keep_down = v["YK"] == 1 and (not conditional or v["S0"] or v["S2"])
    terms["Y"] = (bool((not v["S0"] and not v["S2"]) or keep_up), bool((v["S0"] and v["S2"]) or keep_down))
    terms["YK"] = (v["Y"] == 0, v["Y"] == 1)
    return terms


def mismatches(devices):
    """Node values and nodes whose networks differ from the planned terms, over all 2^9 values."""
    found = []
    conditional = any(d.name.startswith(("MPKE", "MNKE")) for d in devices)
    for bits in product((0, 1), repeat=len(NAMES)):
        v = dict(zip(NAMES, bits), VDD=1, VSS=0)
        for node, (up, down) in planned(v, conditional).items():
            if conducts(devices, v, node, "VDD", "p") != up or conducts(devices, v, node, "VSS", "n") != down:
                found.append((node, v))
    return found


@pytest.mark.parametrize("path", SOURCES, ids=lambda path: path.parent.name)
def test_every_pull_network_is_the_planned_term(path):
    assert mismatches(c2r(path).devices) == []


@pytest.mark.parametrize("path", SOURCES, ids=lambda path: path.parent.name)
def test_y_feeds_nothing_but_its_keeper_in_every_variant(path):
    assert {d.name for d in c2r(path).devices if d.gate == "Y"} == {"MPK", "MNK"}


def test_mutated_feedback_gate_is_found():
    # the gate of MN0F moved from S1 to S2, which the review found that nothing caught
    cell = c2r()
    for d in cell.devices:
        if d.name == "MN0F":
            d.gate = "S2"
    assert {node for node, _ in mismatches(cell.devices)} == {"S0"}


def test_gate_on_an_inner_net_is_named():
    cell = c2r()
    for d in cell.devices:
        if d.name == "MNGA0":
            d.gate = "s2m"
    with pytest.raises(UnknownGate, match=r"MNGA0 \(gate s2m\)"):
        mismatches(cell.devices)
