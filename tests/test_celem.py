import shutil
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from plaid import celem, characterise
from plaid.celem import CelemError

ROOT = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build" / "extracted"
LIBERTY = ROOT / "lib" / "plaid_typ_1p20V_25C.lib"
TYP = characterise.corners()["typ_1p20V_25C"]
NGSPICE = shutil.which("ngspice")

C2R = dict(delay_rise_ps=250.0, delay_fall_ps=230.0, cap_a_ff=12.0, cap_b_ff=11.0, cap_a_hold_ff=10.0,
           cap_b_hold_ff=9.0, energy_fj=150.0)
KIT = dict(delay_rise_ps=150.0, delay_fall_ps=210.0, cap_a_ff=4.5, cap_b_ff=4.6, cap_a_hold_ff=4.4,
           cap_b_hold_ff=4.3, energy_fj=60.0)


# ratios

def test_ratios_of_known_figures():
    found = celem.ratios(C2R, KIT)
    assert found["delay_ratio"] == pytest.approx(480 / 360)
    assert found["input_cap_ratio"] == pytest.approx(12.0 / 4.6)
    assert found["energy_ratio"] == pytest.approx(2.5)


def test_ratios_turn_over_with_the_figures():
    found = celem.ratios(KIT, C2R)
    assert found["delay_ratio"] == pytest.approx(360 / 480)
    assert found["input_cap_ratio"] == pytest.approx(4.6 / 12.0)
    assert found["energy_ratio"] == pytest.approx(0.4)


@pytest.mark.parametrize("largest", celem.CAPS)
def test_input_capacitance_takes_the_largest_pin_and_edge_wherever_it_is(largest):
    ours = dict(C2R, **{name: 8.0 for name in celem.CAPS})
    ours[largest] = 14.0
    kit = dict(KIT, **{name: 4.0 for name in celem.CAPS})
    kit[celem.CAPS[-1 - celem.CAPS.index(largest)]] = 7.0
    assert celem.ratios(ours, kit)["input_cap_ratio"] == pytest.approx(2.0)


def test_missing_kit_figure_gives_no_ratio():
    kit = dict(KIT)
    del kit["cap_b_ff"]
    with pytest.raises(CelemError, match="no cap_b_ff"):
        celem.ratios(C2R, kit)


@pytest.mark.parametrize("value", [0.0, -5.0])
def test_a_figure_that_is_not_positive_gives_no_ratio(value):
    with pytest.raises(CelemError, match="not a positive figure"):
        celem.ratios(C2R, dict(KIT, energy_fj=value))


# figures from measured values

def measured(vdd=1.2, **changes):
    starts, width, _ = celem.timeline()
    values = dict(vs=vdd, qdd=-1.0e-13, idd=0.0)
    for k, level in enumerate(celem.LEVELS):
        values[f"y{k}"] = level * vdd
        values[f"q{k}"] = -1.2e-14 if celem.EVENTS[k][1] else 1.2e-14
    for k in celem.DELAYS:
        mid = (starts[k] + width / 2) * 1e-9
        values.update({f"mid{k}": mid + 200e-12, f"low{k}": mid + 150e-12, f"high{k}": mid + 250e-12})
    values.update(changes)
    return values


def test_figures_of_a_made_up_run():
    found = celem.figures(measured())
    assert found["delay_rise_ps"] == pytest.approx(200.0)
    assert found["slew_fall_ps"] == pytest.approx(100.0)
    assert found["cap_a_ff"] == pytest.approx(10.0)
    assert found["cap_b_hold_ff"] == pytest.approx(10.0)
    assert found["energy_fj"] == pytest.approx(60.0)


def test_a_missing_measure_fails():
    values = measured()
    del values["mid3"]
    with pytest.raises(CelemError, match="no mid3"):
        celem.figures(values)


@pytest.mark.parametrize("offset, fails", [(0.1199, False), (0.1201, True)])
def test_y_level_band_either_side(offset, fails):
    values = measured(y1=1.2 - offset)
    if fails:
        with pytest.raises(CelemError, match="not within 10 %"):
            celem.figures(values)
    else:
        celem.figures(values)


@pytest.mark.parametrize("share, fails", [(0.0099, False), (0.0101, True)])
def test_supply_tail_either_side(share, fails):
    # the tail allowed is 1 % of the cycle's charge, here 1 pC, over the last tenth of the gap
    charge = 1.0e-12
    current = share * charge / (celem.GAP_NS * 1e-9)
    values = measured(qdd=-charge, idd=-current)
    if fails:
        with pytest.raises(CelemError, match="still drawn"):
            celem.figures(values)
    else:
        celem.figures(values)


def test_kit_deck_refuses_a_cell_with_other_ports(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("\n".join(
        [f".subckt {name} X A B VDD VSS\nX0 X A VSS VSS sg13_lv_nmos w=0.74u l=0.13u\n.ends" for name in celem.KIT]))
    subckts = {name: celem.read_subckt(netlist, name) for name in celem.KIT}
    with pytest.raises(CelemError, match="sg13g2_a21o_1 has ports"):
        celem.kit_deck(subckts, tmp_path / "header.spice")


def test_kit_extraction_that_fails_is_an_error(tmp_path):
    (tmp_path / "nokit.toml").write_text('kind = "cells"\nkit = "nokit"\n')
    with pytest.raises(CelemError, match="signoff extract failed"):
        celem.kit_netlists(str(tmp_path / "nokit.toml"), tmp_path / "kit")


# second calculations in ngspice

def needs(*paths):
    absent = [str(path) for path in paths if not Path(path).is_file()]
    assert not absent, f"absent: {', '.join(absent)} (run make extract first)"


def header(folder):
    path = Path(folder) / "header.spice"
    path.write_text(characterise.header(TYP) + "\n")
    return path


def kit_netlists():
    return {name: EXTRACTED / f"{name}.spice" for name in celem.KIT}


def energy_rise(tmp_path, cell, netlists):
    small = celem.run(cell, netlists, header(tmp_path), tmp_path / "small", load=0.005)
    large = celem.run(cell, netlists, header(tmp_path), tmp_path / "large", load=0.025)
    return large["energy_fj"] - small["energy_fj"]


LOAD_ENERGY_FJ = 0.020e-12 * 1.2 ** 2 * 1e15


@pytest.mark.skipif(NGSPICE is None, reason="ngspice is not installed")
def test_kit_energy_rises_by_the_load_charge(tmp_path, capsys):
    needs(*kit_netlists().values())
    rise = energy_rise(tmp_path, "kit", kit_netlists())
    with capsys.disabled():
        print(f"\nkit C-element: energy per cycle rises by {rise:.2f} fJ from 5 fF to 25 fF, against 28.8 fJ")
    assert rise == pytest.approx(LOAD_ENERGY_FJ, rel=0.10)


@pytest.mark.skipif(NGSPICE is None, reason="ngspice is not installed")
@pytest.mark.xfail(strict=True, reason="C2R's keeper fights the guard stage for as long as Y takes to cross, "
                   "so a larger load costs 33.4 fJ, 16 % above C VDD^2 (design review Z5)")
def test_c2r_energy_rises_by_the_load_charge(tmp_path):
    needs(EXTRACTED / "C2R.spice")
    assert energy_rise(tmp_path, "C2R", {"C2R": EXTRACTED / "C2R.spice"}) == pytest.approx(LOAD_ENERGY_FJ, rel=0.10)


@pytest.mark.skipif(NGSPICE is None, reason="ngspice is not installed")
def test_c2r_energy_without_the_keeper_feedback_rises_by_the_load_charge(tmp_path, capsys):
    # the feedback pair of the keeper is left out of a copy, so only the load's charge and the
    # short-circuit current of the stages that Y drives remain
    needs(EXTRACTED / "C2R.spice")
    kept = [line for line in (EXTRACTED / "C2R.spice").read_text().splitlines()
            if not (line.startswith("X") and line.split()[2].lower() == "yk")]
    assert len(kept) == len((EXTRACTED / "C2R.spice").read_text().splitlines()) - 2
    netlist = tmp_path / "C2R.spice"
    netlist.write_text("\n".join(kept) + "\n")
    rise = energy_rise(tmp_path, "C2R", {"C2R": netlist})
    with capsys.disabled():
        print(f"\nC2R without its keeper feedback: energy per cycle rises by {rise:.2f} fJ, against 28.8 fJ")
    assert rise == pytest.approx(LOAD_ENERGY_FJ, rel=0.10)


def liberty_pin(cell, pin):
    library = parse_liberty(LIBERTY.read_text())
    return library.get_group("cell", cell).get_group("pin", pin)


def table_corner(timing, group):
    return float(timing.get_group(group).get_array("values")[0][0]) * 1e3


@pytest.mark.skipif(NGSPICE is None, reason="ngspice is not installed")
def test_bench_against_the_c2r_liberty_at_its_first_grid_point(tmp_path, capsys):
    needs(EXTRACTED / "C2R.spice", LIBERTY)
    slew, load = characterise.SLEWS[0], characterise.LOADS[0]
    found = celem.run("C2R", {"C2R": EXTRACTED / "C2R.spice"}, header(tmp_path), tmp_path / "run", slew, load)

    arcs = {}
    for timing in liberty_pin("C2R", "Y").get_groups("timing"):
        if str(timing["related_pin"]).strip('"') == "B":
            when = str(timing["when"]).strip('"')
            if when == "A":
                arcs["rise"] = table_corner(timing, "cell_rise")
            elif when == "!A":
                arcs["fall"] = table_corner(timing, "cell_fall")
    caps = {pin: float(liberty_pin("C2R", pin)["capacitance"]) * 1e3 for pin in ("A", "B")}
    with capsys.disabled():
        print(f"\nbench against Liberty at {slew * 1e3:.1f} ps, {load * 1e3:.1f} fF: rise {found['delay_rise_ps']:.1f} "
              f"and {arcs['rise']:.1f} ps, fall {found['delay_fall_ps']:.1f} and {arcs['fall']:.1f} ps, "
              f"A {found['cap_a_ff']:.2f} and {caps['A']:.2f} fF, B {found['cap_b_ff']:.2f} and {caps['B']:.2f} fF")
    assert found["delay_rise_ps"] == pytest.approx(arcs["rise"], rel=0.05)
    assert found["delay_fall_ps"] == pytest.approx(arcs["fall"], rel=0.05)
    assert found["cap_a_ff"] == pytest.approx(caps["A"], rel=0.10)
    assert found["cap_b_ff"] == pytest.approx(caps["B"], rel=0.10)
