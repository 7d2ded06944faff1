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
