from plaid import netlist
from plaid.template import ROOT

STORAGE = {"S0", "S1", "S2", "S3"}


def c2r():
    return netlist.read_cell(ROOT / "cells" / "C2R.cdl", "C2R")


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


def test_every_pull_network_is_the_planned_term():
    # all 2^9 values of the inputs, the storage nodes, Y and YK
    from itertools import product

    from switches import conducts

    cell = c2r()
    names = ["A", "B", "RESET_B", "S0", "S1", "S2", "S3", "Y", "YK"]
    previous = {"S0": "S3", "S2": "S1"}
    following = {"S0": "S1", "S2": "S3"}
    for bits in product((0, 1), repeat=len(names)):
        v = dict(zip(names, bits))
        v.update(VDD=1, VSS=0)
        a, b, r = v["A"], v["B"], v["RESET_B"]
        for node in ("S0", "S2"):
            up = (not a and not b) or (not v[previous[node]] and (not a or not b)) or not r
            down = r and ((a and b) or (v[following[node]] and (a or b)))
            assert conducts(cell.devices, v, node, "VDD", "p") == bool(up), (node, v)
            assert conducts(cell.devices, v, node, "VSS", "n") == bool(down), (node, v)
        for node, pgate, ngate in (("S1", "S0", "S2"), ("S3", "S2", "S0")):
            assert conducts(cell.devices, v, node, "VDD", "p") == (v[pgate] == 0), (node, v)
            assert conducts(cell.devices, v, node, "VSS", "n") == (v[ngate] == 1), (node, v)
        y_up = (not v["S0"] and not v["S2"]) or v["YK"] == 0
        y_down = (v["S0"] and v["S2"]) or v["YK"] == 1
        assert conducts(cell.devices, v, "Y", "VDD", "p") == bool(y_up), v
        assert conducts(cell.devices, v, "Y", "VSS", "n") == bool(y_down), v
        assert conducts(cell.devices, v, "YK", "VDD", "p") == (v["Y"] == 0)
        assert conducts(cell.devices, v, "YK", "VSS", "n") == (v["Y"] == 1)


def test_mutated_feedback_gate_is_found():
    # the gate of MN0F moved from S1 to S2, which the review found that nothing caught
    from itertools import product

    from switches import conducts

    cell = c2r()
    for d in cell.devices:
        if d.name == "MN0F":
            d.gate = "S2"
    found = False
    for bits in product((0, 1), repeat=7):
        v = dict(zip(["A", "B", "RESET_B", "S0", "S1", "S2", "S3"], bits), VDD=1, VSS=0, Y=0, YK=1)
        down = v["RESET_B"] and ((v["A"] and v["B"]) or (v["S1"] and (v["A"] or v["B"])))
        if conducts(cell.devices, v, "S0", "VSS", "n") != bool(down):
            found = True
    assert found
