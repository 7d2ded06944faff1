import json
import os
import re
import shutil
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from plaid import datasheet, hardening, logic
from plaid.datasheet import DatasheetError, Figure

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "datasheet"
LIB = ROOT / "lib" / "plaid_typ_1p20V_25C.lib"
KIT_LIB = CASES / "kit_typ_1p20V_25C.lib"
KIT_LEF = os.path.expandvars(f"{datasheet.KIT_ROOT}/lef/sg13g2_stdcell.lef")
KIT_OWN_LIB = Path(os.path.expandvars(f"{datasheet.KIT_ROOT}/lib/sg13g2_stdcell_typ_1p20V_25C.lib"))
BUILT_KIT_LIB = ROOT / "build" / "lib" / "kit_typ_1p20V_25C.lib"


def sources(**changed):
    paths = dict(plaid_liberty=LIB, kit_liberty=KIT_LIB, report=CASES / "report.json", hardening=CASES,
                 lef=ROOT / "lef" / "plaid.lef", kit_lef=KIT_LEF)
    paths.update(changed)
    return datasheet.Sources(**paths)


def images():
    return {name: f"../build/doc/{name}.png" for name in list(datasheet.DESCRIPTIONS) + list(datasheet.SPACERS)}


def rows(text, title):
    """The rows of the list-table under a section title, as lists of entries."""
    body = text.split(f"\n{title}\n{'-' * len(title)}\n", 1)[1].split("\n.. list-table::", 1)[1]
    found = []
    for line in body.splitlines():
        if line.startswith("   * - "):
            found.append([line[7:]])
        elif line.startswith("     - "):
            found[-1].append(line[7:])
        elif line and not line.startswith("   "):
            break
    return {row[0]: row[1:] for row in found}


@pytest.fixture(scope="module")
def page():
    return datasheet.page(sources(), images())


def liberty_cell(name, path=LIB):
    library = parse_liberty(Path(path).read_text())
    return next(group for group in library.get_groups("cell") if group.args[0] == name)


def entry(group, table):
    values = group.get_group(table).get_array("values")
    return float(values[1][1])


# one figure of each kind against its source

def test_area_equals_liberty(page):
    assert rows(page, "C2R")["area"][1] == datasheet.shown(float(liberty_cell("C2R")["area"]))


def test_delay_and_energy_equal_liberty(page):
    pin = liberty_cell("INV_X1").get_group("pin", "Y")
    table = rows(page, "INV_X1")
    assert table["delay A to Y, Y rising"][1] == datasheet.shown(entry(pin.get_groups("timing")[0], "cell_rise") * 1e3)
    assert table["energy per Y fall"][1] == datasheet.shown(
        entry(pin.get_groups("internal_power")[0], "fall_power") * 1e3)


def test_table_entry_is_the_stated_point():
    pin = liberty_cell("INV_X1").get_group("pin", "Y")
    group = pin.get_groups("timing")[0].get_group("cell_rise")
    assert float(group.get_array("index_1")[0][1]) == datasheet.SLEW_NS
    assert float(group.get_array("index_2")[0][1]) == datasheet.LOAD_PF


def test_capacitance_and_leakage_equal_liberty(page):
    cell = liberty_cell("INV_X1")
    table = rows(page, "INV_X1")
    assert table["input capacitance of A"][1] == datasheet.shown(float(cell.get_group("pin", "A")["capacitance"]) * 1e3)
    assert table["leakage"][1] == datasheet.shown(float(cell["cell_leakage_power"]))
    kit = liberty_cell("sg13g2_inv_1", KIT_LIB)
    assert table["leakage"][2] == datasheet.shown(float(kit["cell_leakage_power"]))


def test_charge_equals_hardening_run(page):
    figures = json.loads((CASES / "qcrit_c2r" / "typ_1p20V_25C" / "hardening.json").read_text())["figures"]
    table = rows(page, "C2R")
    assert table["output-flip charge (kit: sg13g2_dlhq_1)"][1] == datasheet.shown(figures["output_flip_fc"])
    assert table["least internal charge (kit: sg13g2_dlhq_1)"][1] == f"> {datasheet.shown(figures['least_fc'])}"


def test_celem_figures_from_report(page):
    report = json.loads((CASES / "report.json").read_text())["figures"]
    table = rows(page, "C2R")
    assert table["delay B to Y, Y falling"][1:3] == [datasheet.shown(report["spec.c2r_b_to_y_fall"]),
                                                     datasheet.shown(report["spec.kitc_b_to_y_fall"])]


def test_kit_celem_leakage_by_hand():
    kit = {name: {str(group["when"]).strip('"'): float(group["value"])
                  for group in liberty_cell(name, KIT_LIB).get_groups("leakage_power")}
           for name in datasheet.KIT_CELEM}
    # A = 1, B = 0, Y = 1: the and sees A&!B, the or A&!B, the a21o A1 = 1, A2 = 1, B1 = 0
    held = kit["sg13g2_and2_1"]["A&!B"] + kit["sg13g2_or2_1"]["A&!B"] + kit["sg13g2_a21o_1"]["A1&A2&!B1"]
    states = [kit["sg13g2_and2_1"]["!A&!B"] + kit["sg13g2_or2_1"]["!A&!B"] + kit["sg13g2_a21o_1"]["!A1&!A2&!B1"],
              kit["sg13g2_and2_1"]["A&B"] + kit["sg13g2_or2_1"]["A&B"] + kit["sg13g2_a21o_1"]["A1&A2&B1"],
              kit["sg13g2_and2_1"]["A&!B"] + kit["sg13g2_or2_1"]["A&!B"] + kit["sg13g2_a21o_1"]["A1&!A2&!B1"],
              held,
              kit["sg13g2_and2_1"]["!A&B"] + kit["sg13g2_or2_1"]["!A&B"] + kit["sg13g2_a21o_1"]["A1&!A2&!B1"],
              kit["sg13g2_and2_1"]["!A&B"] + kit["sg13g2_or2_1"]["!A&B"] + kit["sg13g2_a21o_1"]["A1&A2&!B1"]]
    _, theirs = datasheet.celem_leakage(datasheet.read_liberty(LIB), datasheet.read_liberty(KIT_LIB))
    assert theirs.value == pytest.approx(sum(states) / 6)


def test_no_entry_is_empty_or_zero(page):
    entries = [line.split(" - ", 1)[1] for line in page.splitlines() if re.match(r"^   [* ] - ", line)]
    assert entries and all(item.strip() for item in entries)
    assert not [item for item in entries if re.fullmatch(r"[<>]? ?0(\.0*)?", item)]


def test_every_cell_has_a_picture(page):
    for name in images():
        assert f".. image:: ../build/doc/{name}.png" in page


# failures

def test_missing_liberty_fails(tmp_path):
    with pytest.raises(DatasheetError, match="no Liberty"):
        sources(plaid_liberty=tmp_path / "none.lib")


def test_report_without_a_figure_fails(tmp_path):
    report = json.loads((CASES / "report.json").read_text())
    del report["figures"]["spec.kitc_cap_b"]
    path = tmp_path / "report.json"
    path.write_text(json.dumps(report))
    with pytest.raises(DatasheetError, match=r"spec\.kitc_cap_b"):
        datasheet.page(sources(report=path), images())


def test_garbled_report_fails(tmp_path):
    path = tmp_path / "report.json"
    path.write_text('{"figures": {')
    with pytest.raises(DatasheetError, match="not JSON"):
        sources(report=path)


def test_garbled_liberty_value_fails(tmp_path):
    path = tmp_path / "plaid.lib"
    text = LIB.read_text()
    path.write_text(re.sub(r"(cell \(INV_X1\) \{\n    area : )[0-9.]+;", r"\g<1>nine;", text, count=1))
    assert path.read_text() != text
    with pytest.raises(DatasheetError, match="area of INV_X1"):
        datasheet.page(sources(plaid_liberty=path), images())


def test_liberty_without_a_table_point_fails(tmp_path):
    path = tmp_path / "plaid.lib"
    path.write_text(LIB.read_text().replace("0.0966", "0.0967"))
    with pytest.raises(DatasheetError, match="no entry at"):
        datasheet.page(sources(plaid_liberty=path), images())


def test_hardening_run_without_a_bound_fails(tmp_path):
    for change, message in ((lambda f: f.pop("least_fc_bound"), "least_fc with its bound"),
                            (lambda f: f.update(output_flip_fc_bound=2), "not 0 or 1")):
        folder = tmp_path / message.split()[0]
        shutil.copytree(CASES / "qcrit_c2r", folder / "qcrit_c2r")
        shutil.copytree(CASES / "qcrit_latch", folder / "qcrit_latch")
        path = folder / "qcrit_c2r" / "typ_1p20V_25C" / "hardening.json"
        found = json.loads(path.read_text())
        change(found["figures"])
        path.write_text(json.dumps(found))
        with pytest.raises(DatasheetError, match=message):
            sources(hardening=folder)


def test_missing_hardening_run_fails(tmp_path):
    with pytest.raises(DatasheetError, match="no hardening run"):
        sources(hardening=tmp_path)


def test_width_off_the_site_grid_fails():
    assert datasheet.sites(1.92, 0.48).text() == "4"
    with pytest.raises(DatasheetError, match="whole number"):
        datasheet.sites(1.93, 0.48)


def test_garbled_lef_size_fails(tmp_path):
    path = tmp_path / "cells.lef"
    path.write_text("MACRO INV_X1\n  SIZE 1.92 5.04 ;\nEND INV_X1\n")
    with pytest.raises(DatasheetError, match="cannot read"):
        datasheet.sizes(path)


# printing

def test_three_digits():
    assert [datasheet.shown(v) for v in (1000, 145.9, 13.577, 0.795, 0.0438, -0.438)] == \
        ["1000", "146", "13.6", "0.795", "0.0438", "-0.438"]


def test_ratio_of_bounds_both_ways():
    assert datasheet.ratio(Figure(1000, "above"), Figure(13.58)) == "> 73.6"
    assert datasheet.ratio(Figure(145.9), Figure(1000, "above")) == "< 0.146"
    assert datasheet.ratio(Figure(2.0), Figure(4.0)) == "0.500"
    assert datasheet.ratio(Figure(4.0), Figure(2.0)) == "2.00"


# pictures

def test_picture_of_a_cell(built, tmp_path):
    out, _ = built
    datasheet.picture(out / "gds" / "INV_X1.gds", tmp_path / "INV_X1.png",
                      os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    assert (tmp_path / "INV_X1.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_picture_without_gds_fails(tmp_path):
    with pytest.raises(DatasheetError, match="no GDS"):
        datasheet.picture(tmp_path / "none.gds", tmp_path / "none.png", "none.lyp")


# the characteriser on the kit cells against the kit's own Liberty, a second method for leakage

def test_kit_leakage_within_fifteen_percent_of_the_kit():
    assert BUILT_KIT_LIB.is_file(), f"absent: {BUILT_KIT_LIB} (run make lib first)"
    for name in ("sg13g2_inv_1", "sg13g2_buf_4", "sg13g2_and2_1", "sg13g2_or2_1", "sg13g2_a21o_1",
                 "sg13g2_tiehi", "sg13g2_tielo"):
        ours = float(liberty_cell(name, BUILT_KIT_LIB)["cell_leakage_power"])
        theirs = float(liberty_cell(name, KIT_OWN_LIB)["cell_leakage_power"])
        assert abs(ours - theirs) / theirs <= 0.15, f"{name}: {ours} pW against the kit's {theirs} pW"


def test_picture_without_layer_properties_fails(built, tmp_path):
    out, _ = built
    with pytest.raises(DatasheetError, match="no layer properties"):
        datasheet.picture(out / "gds" / "INV_X1.gds", tmp_path / "INV_X1.png", tmp_path / "none.lyp")


def test_c2p_kit_form_leakage_by_hand():
    form = datasheet.KIT_FORMS["C2P"]
    # the o21ai takes A1 = P, A2 = Y and B1 = A, and the inverter takes !Y
    by_hand = {
        "driven0_a0p0": [("sg13g2_o21ai_1", "!A1&!A2&!B1"), ("sg13g2_inv_1", "A")],
        "driven0_a0p1": [("sg13g2_o21ai_1", "A1&!A2&!B1"), ("sg13g2_inv_1", "A")],
        "held0_a1p0": [("sg13g2_o21ai_1", "!A1&!A2&B1"), ("sg13g2_inv_1", "A")],
        "held1_a1p0": [("sg13g2_o21ai_1", "!A1&A2&B1"), ("sg13g2_inv_1", "!A")],
        "driven1_a1p1": [("sg13g2_o21ai_1", "A1&A2&B1"), ("sg13g2_inv_1", "!A")],
    }
    found = {name: form.leakage({pin: steps[-1][pin] for pin in ("A", "P")}, y)
             for name, steps, y in logic.states("C2P")}
    assert found == by_hand


def test_c3_kit_form_leakage_takes_the_and_and_or_of_the_inputs():
    form = datasheet.KIT_FORMS["C3"]
    assert form.leakage(dict(A=1, B=0, C=1), 1) == [
        ("sg13g2_and3_1", "A&!B&C"), ("sg13g2_or3_1", "A&!B&C"), ("sg13g2_a21o_1", "A1&A2&!B1")]
    assert form.leakage(dict(A=0, B=0, C=0), 0) == [
        ("sg13g2_and3_1", "!A&!B&!C"), ("sg13g2_or3_1", "!A&!B&!C"), ("sg13g2_a21o_1", "!A1&!A2&!B1")]


# inputs of the second copy by the level of Y that the struck cell holds
SECOND_BY_TEXT = {
    "A on Y, B and C at its inverse": {0: dict(A="y", B="x", C="x"), 1: dict(A="y", B="x", C="x")},
    "A on Y while Y is 1, P on Y while Y is 0": {0: dict(A="x", P="y"), 1: dict(A="y", P="x")},
}


def second_wired_as(setup, expected):
    for state in setup.states:
        wired = dict(hardening.wiring(setup, state))
        inputs = {pin: net for pin, net in wired.items() if pin not in ("RESET_B", "Y", "VDD", "VSS")}
        assert inputs == expected[state.output], f"{setup.cell} {state.name}: {inputs}"


@pytest.mark.parametrize("name", ["C3", "C2P"])
def test_second_copy_in_the_text_is_the_hardening_bench_wiring(name):
    second_wired_as(getattr(hardening, name), SECOND_BY_TEXT[datasheet.KIT_FORMS[name].second])


@pytest.mark.parametrize("name, text", [("C2P", "A on Y, B and C at its inverse"),
                                        ("C3", "A on Y while Y is 1, P on Y while Y is 0")])
def test_second_copy_text_of_the_other_cell_fails(name, text):
    with pytest.raises(AssertionError):
        second_wired_as(getattr(hardening, name), SECOND_BY_TEXT[text])


def test_second_copy_of_c2p_with_its_levels_swapped_fails():
    swapped = {0: dict(A="y", P="x"), 1: dict(A="x", P="y")}
    with pytest.raises(AssertionError, match="C2P"):
        second_wired_as(hardening.C2P, swapped)
