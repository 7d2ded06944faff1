import os
import shutil
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from plaid import celem, characterise, logic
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
    # not an assertion, so that an expected failure cannot pass on a missing netlist
    absent = [str(path) for path in paths if not Path(path).is_file()]
    if absent:
        raise FileNotFoundError(f"absent: {', '.join(absent)} (run make extract first)")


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
@pytest.mark.xfail(strict=True, raises=AssertionError, reason="C2R's keeper fights the guard stage for as long as Y takes to cross, "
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


# C3 and C2P beside their kit C-elements

RELEASE2 = (("C3", "kit3"), ("C2P", "kitp"))
KIT_LIB = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / \
    "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"


@pytest.mark.parametrize("cell", ["C2R", "C3", "C2P"])
def test_each_run_follows_the_cell_function(cell):
    steps = celem.SEQUENCES[cell]
    now, y = dict.fromkeys(logic.inputs(cell), 0), 0
    for (pin, level), found in zip(steps.events, steps.levels()):
        now[pin] = level
        y = logic.next_y(cell, now, y)
        assert found == y
    assert set(now.values()) == {0} and y == 0


@pytest.mark.parametrize("cell", ["C2R", "C3", "C2P"])
def test_delay_is_taken_where_the_related_input_moves_y(cell):
    steps = celem.SEQUENCES[cell]
    levels = (0, *steps.levels())
    assert sorted(steps.delays.values()) == ["fall", "rise"]
    for k, edge in steps.delays.items():
        assert steps.events[k][0] == steps.related
        assert (levels[k], levels[k + 1]) == ((0, 1) if edge == "rise" else (1, 0))


@pytest.mark.parametrize("cell", ["C2R", "C3", "C2P"])
def test_every_input_moves_y_and_leaves_it(cell):
    for pin, (moving, holding) in celem.SEQUENCES[cell].edges().items():
        assert moving and holding, pin


def test_c2r_keeps_its_edges():
    assert celem.SWITCHING == {"A": (5, 7), "B": (1, 3)}
    assert celem.HOLDING == {"A": (0, 2), "B": (4, 6)}
    assert celem.CAPS == ("cap_a_ff", "cap_b_ff", "cap_a_hold_ff", "cap_b_hold_ff")


def release2_measured(form, vdd=1.2, **changes):
    steps = celem.sequence(form)
    starts, width, _ = celem.timeline(count=len(steps.events))
    values = dict(vs=vdd, qdd=-3.0e-13, idd=0.0)
    for k, level in enumerate(steps.levels()):
        values[f"y{k}"] = level * vdd
        values[f"q{k}"] = -1.2e-14 if steps.events[k][1] else 1.2e-14
    for k in steps.delays:
        mid = (starts[k] + width / 2) * 1e-9
        values.update({f"mid{k}": mid + 300e-12, f"low{k}": mid + 250e-12, f"high{k}": mid + 370e-12})
    values.update(changes)
    return values


def test_c3_figures_of_a_made_up_run():
    found = celem.figures(release2_measured("C3"), form="C3")
    assert set(found) == set(celem.SEQUENCES["C3"].figures())
    assert found["delay_fall_ps"] == pytest.approx(300.0)
    assert found["slew_rise_ps"] == pytest.approx(120.0)
    assert found["cap_c_hold_ff"] == pytest.approx(10.0)
    # three cycles of Y in the run
    assert found["energy_fj"] == pytest.approx(120.0)


def test_c2p_figures_of_a_made_up_run():
    found = celem.figures(release2_measured("C2P"), form="kitp")
    assert set(found) == set(celem.SEQUENCES["C2P"].figures())
    assert found["cap_p_ff"] == pytest.approx(10.0)
    assert found["energy_fj"] == pytest.approx(180.0)


@pytest.mark.parametrize("rising, falling, expected", [(1.2e-14, 2.4e-14, 12.5), (2.4e-14, 1.2e-14, 15.0)])
def test_c2p_a_weighs_its_one_rising_edge_as_its_two_falling_edges(rising, falling, expected):
    # A moves Y rising at step 1 and falling at steps 2 and 7, so a plain mean of the three gives 13.3
    values = release2_measured("C2P", q1=-rising, q2=falling, q7=1.2e-14)
    assert celem.figures(values, form="C2P")["cap_a_ff"] == pytest.approx(expected)


def test_c3_missing_measure_fails():
    values = release2_measured("C3")
    del values["high5"]
    with pytest.raises(CelemError, match="no high5"):
        celem.figures(values, form="C3")


@pytest.mark.parametrize("offset, fails", [(0.1199, False), (0.1201, True)])
def test_c2p_held_y_band_either_side(offset, fails):
    # step 6 drops P with A high, and Y must stay up
    values = release2_measured("C2P", y6=1.2 - offset)
    if fails:
        with pytest.raises(CelemError, match="after P moved to 0, not within 10 %"):
            celem.figures(values, form="C2P")
    else:
        celem.figures(values, form="C2P")


def test_an_unknown_form_fails():
    with pytest.raises(CelemError, match="no C-element form C4"):
        celem.figures(release2_measured("C3"), form="C4")


@pytest.mark.parametrize("largest", celem.SEQUENCES["C3"].figures()[4:10])
def test_c3_input_capacitance_takes_the_largest_pin_and_edge_wherever_it_is(largest):
    caps = celem.SEQUENCES["C3"].figures()[4:10]
    ours = dict(C2R, **{name: 8.0 for name in caps})
    ours[largest] = 14.0
    kit = dict(KIT, **{name: 4.0 for name in caps})
    kit[caps[-1 - caps.index(largest)]] = 7.0
    assert celem.ratios(ours, kit)["input_cap_ratio"] == pytest.approx(2.0)


def test_c2p_ratio_needs_the_kit_form_to_have_p():
    ours = dict(C2R, cap_p_ff=5.0, cap_p_hold_ff=5.0)
    with pytest.raises(CelemError, match="no cap_p_ff"):
        celem.ratios(ours, KIT)


@pytest.mark.parametrize("form", ["kit3", "kitp"])
def test_kit_deck_of_a_new_form_refuses_a_cell_with_other_ports(tmp_path, form):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("\n".join(
        [f".subckt {name} Q D VDD VSS\nX0 Q D VSS VSS sg13_lv_nmos w=0.74u l=0.13u\n.ends"
         for name in celem.KITS[form].wiring]))
    subckts = {name: celem.read_subckt(netlist, name) for name in celem.KITS[form].wiring}
    first = next(iter(celem.KITS[form].wiring))
    with pytest.raises(CelemError, match=f"{first} has ports Q D VDD VSS"):
        celem.kit_deck(subckts, tmp_path / "header.spice", form=form)


def test_kit_deck_refuses_a_cell_missing_a_port(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt sg13g2_inv_1 Y VDD VSS\nX0 Y Y VSS VSS sg13_lv_nmos w=0.74u l=0.13u\n.ends\n"
                       ".subckt sg13g2_o21ai_1 Y A1 A2 B1 VDD VSS\nX0 Y A1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u\n"
                       ".ends\n")
    subckts = {name: celem.read_subckt(netlist, name) for name in celem.KITS["kitp"].wiring}
    with pytest.raises(CelemError, match="sg13g2_inv_1 has ports Y VDD VSS"):
        celem.kit_deck(subckts, tmp_path / "header.spice", form="kitp")


def test_kitp_deck_wires_y_back_into_the_o21ai(tmp_path):
    netlists = {name: EXTRACTED / f"{name}.spice" for name in celem.KITS["kitp"].wiring}
    needs(*netlists.values())
    subckts = {name: celem.read_subckt(path, name) for name, path in netlists.items()}
    deck = celem.kit_deck(subckts, tmp_path / "header.spice", form="kitp").splitlines()
    assert "x0 ny p y a vdd vss sg13g2_o21ai_1" in deck
    assert "x1 y ny vdd vss sg13g2_inv_1" in deck


LEF_TEXT = "MACRO sg13g2_o21ai_1\n  SIZE 1.92 BY 3.78 ;\nEND sg13g2_o21ai_1\n" \
           "MACRO sg13g2_inv_1\n  SIZE 1.44 BY 3.78 ;\nEND sg13g2_inv_1\n"


def test_kit_area_is_the_sum_of_its_cells(tmp_path):
    (tmp_path / "kit.lef").write_text(LEF_TEXT)
    assert celem.kit_area("kitp", tmp_path / "kit.lef") == pytest.approx((1.92 + 1.44) * 3.78)


def test_kit_area_of_the_pdk_forms():
    needs(celem.kit_lef())
    assert celem.kit_area("kit") == pytest.approx(30.8448)
    assert celem.kit_area("kit3") == pytest.approx(3 * 12.7008)
    assert celem.kit_area("kitp") == pytest.approx(9.072 + 5.4432)


@pytest.mark.parametrize("text, message", [
    (LEF_TEXT.split("MACRO sg13g2_inv_1")[0], "no size of sg13g2_inv_1"),
    ("MACRO sg13g2_o21ai_1\n  SIZE 1.92 BY ;\n", "kit.lef"),
    ("", "no MACRO with a SIZE"),
])
def test_kit_area_from_a_short_or_garbled_lef_fails(tmp_path, text, message):
    (tmp_path / "kit.lef").write_text(text)
    with pytest.raises(CelemError, match=message):
        celem.kit_area("kitp", tmp_path / "kit.lef")


def test_kit_area_without_a_lef_fails(tmp_path):
    with pytest.raises(CelemError, match="no LEF at"):
        celem.kit_area("kit3", tmp_path / "absent.lef")


@pytest.mark.parametrize("form", ["kit3", "kitp"])
def test_kit_extraction_of_a_new_form_that_fails_is_an_error(tmp_path, form):
    (tmp_path / "nokit.toml").write_text('kind = "cells"\nkit = "nokit"\n')
    with pytest.raises(CelemError, match="signoff extract failed"):
        celem.kit_netlists(str(tmp_path / "nokit.toml"), tmp_path / "kit", form)


def test_bench_without_a_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert celem.main(["--cell", "C3", "--header", "h", "--dir", str(tmp_path), "--vdd", "1.2"]) == 1


def test_bench_with_an_absent_netlist_fails(tmp_path, capsys):
    assert celem.main(["--cell", "C2P", "--netlist", str(tmp_path / "C2P.spice"), "--header", "h",
                       "--dir", str(tmp_path), "--vdd", "1.2"]) == 1
    assert "no netlist at" in capsys.readouterr().err


def form_netlists(form):
    names = [form] if form in celem.SEQUENCES else list(celem.KITS[form].wiring)
    return {name: EXTRACTED / f"{name}.spice" for name in names}


@pytest.mark.skipif(NGSPICE is None, reason="ngspice is not installed")
@pytest.mark.parametrize("form", ["kit3", "kitp"])
def test_new_kit_energy_rises_by_the_load_charge(tmp_path, capsys, form):
    needs(*form_netlists(form).values())
    rise = energy_rise(tmp_path, form, form_netlists(form))
    with capsys.disabled():
        print(f"\n{form}: energy per cycle rises by {rise:.2f} fJ from 5 fF to 25 fF, against 28.8 fJ")
    assert rise == pytest.approx(LOAD_ENERGY_FJ, rel=0.10)


@pytest.mark.skipif(NGSPICE is None, reason="ngspice is not installed")
@pytest.mark.parametrize("cell", [
    pytest.param("C3", marks=pytest.mark.xfail(strict=True, raises=AssertionError, reason="C3's keeper fights the guard stage as "
                 "C2R's does, so a larger load costs 32.7 fJ, 14 % above C VDD^2 (design review Z5)")),
    pytest.param("C2P", marks=pytest.mark.xfail(strict=True, raises=AssertionError, reason="C2P's keeper fights the guard stage as "
                 "C2R's does, so a larger load costs 34.3 fJ, 19 % above C VDD^2 (design review Z5)")),
])
def test_new_cell_energy_rises_by_the_load_charge(tmp_path, cell):
    needs(*form_netlists(cell).values())
    assert energy_rise(tmp_path, cell, form_netlists(cell)) == pytest.approx(LOAD_ENERGY_FJ, rel=0.10)


@pytest.mark.skipif(NGSPICE is None, reason="ngspice is not installed")
@pytest.mark.parametrize("cell", ["C3", "C2P"])
def test_new_cell_energy_without_the_keeper_feedback_rises_by_the_load_charge(tmp_path, capsys, cell):
    source = EXTRACTED / f"{cell}.spice"
    needs(source)
    lines = source.read_text().splitlines()
    kept = [line for line in lines if not (line.startswith("X") and line.split()[2].lower() == "yk")]
    assert len(kept) == len(lines) - 2
    netlist = tmp_path / f"{cell}.spice"
    netlist.write_text("\n".join(kept) + "\n")
    rise = energy_rise(tmp_path, cell, {cell: netlist})
    with capsys.disabled():
        print(f"\n{cell} without its keeper feedback: energy per cycle rises by {rise:.2f} fJ, against 28.8 fJ")
    assert rise == pytest.approx(LOAD_ENERGY_FJ, rel=0.10)


# each input of a kit form drives one input of each of its first cells, so the charge over swing
# on an edge that moves Y is held to the sum of those pins' capacitance in the kit's Liberty
KIT_PINS = {
    "kit3": {pin: [(celem.KIT_AND3, pin), (celem.KIT_OR3, pin)] for pin in "ABC"},
    "kitp": {"A": [(celem.KIT_OAI, "B1")], "P": [(celem.KIT_OAI, "A1")]},
}


@pytest.mark.skipif(NGSPICE is None, reason="ngspice is not installed")
@pytest.mark.parametrize("form", ["kit3", "kitp"])
def test_kit_form_input_capacitance_against_the_kit_liberty(tmp_path, capsys, form):
    needs(*form_netlists(form).values(), KIT_LIB)
    found = celem.run(form, form_netlists(form), header(tmp_path), tmp_path / "run")
    library = parse_liberty(KIT_LIB.read_text())
    for pin, inputs in KIT_PINS[form].items():
        summed = sum(float(library.get_group("cell", cell).get_group("pin", port)["capacitance"]) * 1e3
                     for cell, port in inputs)
        by_charge = found[f"cap_{pin.lower()}_ff"]
        with capsys.disabled():
            print(f"\n{form} {pin}: {by_charge:.3f} fF by charge, {summed:.3f} fF in the kit's Liberty")
        assert by_charge == pytest.approx(summed, rel=0.15)


def test_cell_area_comes_from_the_library_lef(tmp_path):
    root = Path(__file__).resolve().parent.parent
    assert celem.cell_area("C3", root / "lef" / "plaid.lef") == pytest.approx(50 * 0.48 * 5.04)
    (tmp_path / "plaid.lef").write_text("MACRO C3\n  SIZE 24 BY 5.04 ;\nEND C3\n")
    with pytest.raises(CelemError, match="no size of C2P"):
        celem.cell_area("C2P", tmp_path / "plaid.lef")
    with pytest.raises(CelemError, match="no LEF at"):
        celem.cell_area("C2P", tmp_path / "absent.lef")
