import pytest

from plaid.template import ROOT

from lefread import macros, spacing

LEF = ROOT / "lef" / "plaid.lef"


def access_sites(cell, port, tech):
    """On-track Via1_YX sites of a pin that keep M1.b from every other Metal1 and M2.b from all Metal2."""
    r = tech.rule
    width = cell["size"][0]
    own = cell["pins"][port].get("Metal1", [])
    others = [b for name, pin in cell["pins"].items() if name != port for b in pin.get("Metal1", [])]
    others += cell["obs"].get("Metal1", [])
    metal2 = cell["obs"].get("Metal2", [])
    via = r("V1.a") / 2
    sites = []
    for x in tech.metal2_tracks_x(width):
        for y in tech.pin_tracks_y():
            if not any(b[0] - 1e-9 <= x <= b[2] + 1e-9 and b[1] - 1e-9 <= y <= b[3] + 1e-9 for b in own):
                continue
            pad = (x - via - r("V1.c"), y - via - r("V1.c1"), x + via + r("V1.c"), y + via + r("V1.c1"))
            landing = (x - via - r("M2.c1"), y - via - r("M2.c1"), x + via + r("M2.c1"), y + via + r("M2.c1"))
            if any(spacing(pad, b) < r("M1.b") - 1e-9 for b in others):
                continue
            if any(spacing(landing, b) < r("M2.b") - 1e-9 for b in metal2):
                continue
            sites.append((x, y))
    return sites


@pytest.mark.parametrize("name", sorted(macros(LEF)))
def test_every_signal_pin_has_a_clear_on_track_via1_site(tech, name):
    cell = macros(LEF)[name]
    for port in cell["pins"]:
        if port in ("VDD", "VSS"):
            continue
        assert access_sites(cell, port, tech), f"{name}: pin {port} has no clear Via1 site on a Metal2 track"


def lone_pin():
    return {"size": (1.92, 5.04), "pins": {"A": {"Metal1": [(0.64, 1.31, 0.8, 3.35)]}}, "obs": {}}


def test_clear_pin_has_sites(tech):
    assert access_sites(lone_pin(), "A", tech) == [(0.72, 1.68), (0.72, 2.1), (0.72, 2.52), (0.72, 2.94)]


def test_pin_under_metal2_has_no_site(tech):
    cell = lone_pin()
    cell["obs"]["Metal2"] = [(0.0, 1.2, 1.92, 3.4)]
    assert access_sites(cell, "A", tech) == []


def test_metal2_just_past_spacing_leaves_a_site(tech):
    # a Metal2 bar 0.21 um above the landing at y = 1.68 and one 0.205 um below the one at 2.94
    cell = lone_pin()
    cell["obs"]["Metal2"] = [(0.0, 1.825 + 0.21, 1.92, 2.7)]
    assert access_sites(cell, "A", tech) == [(0.72, 1.68)]
    cell["obs"]["Metal2"] = [(0.0, 1.825 + 0.205, 1.92, 2.7)]
    assert access_sites(cell, "A", tech) == []


def test_metal1_too_close_leaves_no_site(tech):
    cell = lone_pin()
    cell["obs"]["Metal1"] = [(0.825 + 0.175, 0.5, 1.16, 4.5)]
    assert access_sites(cell, "A", tech) == []
    cell["obs"]["Metal1"] = [(0.825 + 0.18, 0.5, 1.16, 4.5)]
    assert len(access_sites(cell, "A", tech)) == 4


def test_garbled_lef_fails(tmp_path):
    path = tmp_path / "bad.lef"
    path.write_text("MACRO X\n  PIN A\n    PORT\n      LAYER Metal1 ;\n        RECT 0 1 ;\n")
    with pytest.raises(ValueError, match="cannot read"):
        macros(path)


def test_gate_area_is_the_sum_of_the_driven_gates():
    from plaid import netlist

    cells = macros(LEF)
    for name in ("INV_X1", "C2R"):
        found = cells[name]["antenna"]
        cell = netlist.read_cell(ROOT / "cells" / f"{name}.cdl", name)
        for port in cell.ports:
            if port in ("VDD", "VSS"):
                continue
            expected = sum(d.w * d.l for d in cell.devices if d.gate == port)
            assert found.get((port, "ANTENNAGATEAREA"), 0.0) == pytest.approx(expected, abs=1e-4), (name, port)


def test_inverter_diffusion_area_by_hand():
    # Y of INV_X1: one contact column each side, from the gate edge to the Activ end; the Y and A
    # lanes both cross the channel, so their columns lie a lane, M1.b and a lane apart
    found = macros(LEF)["INV_X1"]["antenna"]
    length = (0.08 + 0.18 + 0.08) - 0.13 / 2 + 0.15
    assert found[("Y", "ANTENNADIFFAREA")] == pytest.approx(length * (0.74 + 1.12), abs=1e-4)
    assert ("A", "ANTENNADIFFAREA") not in found
