import pytest

from plaid import assemble, netlist
from plaid.netlist import NetlistError
from plaid.template import ROOT


def write(tmp_path, text):
    path = tmp_path / "cell.cdl"
    path.write_text(text)
    return path


def test_reads_devices_and_units(tmp_path):
    path = write(
        tmp_path,
        ".SUBCKT X A Y VDD VSS\n*.PININFO A:I Y:O\nMN0 Y A VSS VSS sg13_lv_nmos w=740n\n+ l=0.13u\n"
        "MP0 Y A VDD VDD sg13_lv_pmos w=2.24u l=130n ng=2\n.ENDS\n",
    )
    cell = netlist.read_cell(path, "X")
    assert cell.ports == ["A", "Y", "VDD", "VSS"]
    assert cell.pininfo == {"A": "I", "Y": "O"}
    n, p = cell.devices
    assert (n.kind, n.w, n.l) == ("n", 0.74, 0.13)
    assert (p.kind, p.w, p.fingers, p.finger_w) == ("p", 2.24, 2, 1.12)


@pytest.mark.parametrize(
    "text, message",
    [
        (".SUBCKT X A\nMN0 Y A VSS VSS sg13_lv_nmos w=7x40n l=130n\n.ENDS\n", "cannot read the length"),
        (".SUBCKT X A\nMN0 Y A VSS VSS nokit_nmos w=740n l=130n\n.ENDS\n", "model nokit_nmos"),
        (".SUBCKT X A\nMN0 Y A VSS VSS sg13_lv_nmos l=130n\n.ENDS\n", "has no w"),
        (".SUBCKT X A\nMN0 Y A VSS VSS sg13_lv_nmos w=740n l=130n m=2\n.ENDS\n", "uses m"),
        (".SUBCKT X A\nMN0 Y A VSS VSS sg13_lv_nmos w=740n l=130n\n", "has no .ENDS"),
        (".SUBCKT X A\nR0 A B 1k\n.ENDS\n", "cannot read"),
        ("* nothing\n", "no subcircuit"),
    ],
)
def test_garbled_schematic_fails(tmp_path, text, message):
    with pytest.raises(NetlistError, match=message):
        netlist.read(write(tmp_path, text))


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(NetlistError, match="no such schematic"):
        netlist.read(tmp_path / "none.cdl")


def test_missing_subcircuit_fails(tmp_path):
    path = write(tmp_path, ".SUBCKT X A\n.ENDS\n")
    with pytest.raises(NetlistError, match="no subcircuit Y"):
        netlist.read_cell(path, "Y")


@pytest.mark.parametrize("device, refused", [
    ("sg13_lv_nmos w=300n l=130n", None),
    ("sg13_lv_nmos w=295n l=130n", "under w_min"),
    ("sg13_lv_pmos w=600n l=130n ng=2", None),
    ("sg13_lv_pmos w=590n l=130n ng=2", "under w_min"),
    ("sg13_lv_nmos w=740n l=130n", None),
    ("sg13_lv_nmos w=745n l=130n", "over wn_max"),
    ("sg13_lv_pmos w=1.12u l=130n", None),
    ("sg13_lv_pmos w=1.125u l=130n", "over wp_max"),
    ("sg13_lv_nmos w=300n l=125n", "under l_min"),
])
def test_device_sizes_held_to_the_template(tmp_path, tech, device, refused):
    cell = netlist.read_cell(write(tmp_path, f".SUBCKT X A\nM0 Y A VSS VSS {device}\n.ENDS\n"), "X")
    if refused:
        with pytest.raises(NetlistError, match=f"M0 is .* {refused}"):
            netlist.check_sizes(cell, tech.data["devices"])
    else:
        netlist.check_sizes(cell, tech.data["devices"])


def test_build_refuses_a_device_past_the_template(tmp_path, tech):
    cells = ROOT / "cells"
    (tmp_path / "INV_X1.toml").write_text((cells / "INV_X1.toml").read_text())
    (tmp_path / "INV_X1.cdl").write_text((cells / "INV_X1.cdl").read_text().replace("w=740n", "w=745n"))
    with pytest.raises(NetlistError, match="MN0 is 0.745 um wide per finger, over wn_max"):
        assemble.build("INV_X1", tech, tmp_path)
