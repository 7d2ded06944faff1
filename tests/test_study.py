import json

import pytest

from plaid import study
from plaid.study import StudyError

ROWS = {"c2r_qcrit": 1000.0, "c2r_output_flip": 161.0, "c2r_keeper_hold": 2.1, "c2r_spacing": 9.995,
        "c2r_half_flip": 0.0, "c2r_function": 0.0, "c2r_function_checked": 105.0}


def values(corner="typ_1p20V_25C", **changes):
    return {(row, corner): value for row, value in dict(ROWS, **changes).items()}


def test_a_variant_inside_every_limit_passes():
    assert study.judge(values()) == []


@pytest.mark.parametrize("row, inside, outside", [
    ("c2r_qcrit", 100.0, 99.9),
    ("c2r_output_flip", 100.0, 99.9),
    ("c2r_keeper_hold", 10.0, 10.01),
    ("c2r_spacing", 2.5, 2.49),
    ("c2r_half_flip", 0.0, 1.0),
    ("c2r_function", 0.0, 1.0),
    ("c2r_function_checked", 105.0, 104.0),
])
def test_each_limit_just_either_side(row, inside, outside):
    assert study.judge(values(**{row: inside})) == []
    assert study.judge(values(**{row: outside})) == [f"{row} {outside:.4g} at typ_1p20V_25C"]


def test_every_corner_of_a_row_is_judged_in_either_order():
    both = values("typ_1p20V_25C") | values("slow_1p08V_125C", c2r_keeper_hold=12.0)
    assert study.judge(both) == ["c2r_keeper_hold 12 at slow_1p08V_125C"]
    both = values("typ_1p20V_25C", c2r_keeper_hold=12.0) | values("slow_1p08V_125C")
    assert study.judge(both) == ["c2r_keeper_hold 12 at typ_1p20V_25C"]


def test_a_missing_row_fails():
    found = values()
    del found["c2r_output_flip", "typ_1p20V_25C"]
    with pytest.raises(StudyError, match="no figure for c2r_output_flip"):
        study.judge(found)


def test_values_are_read_and_a_garbled_one_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nc2r_qcrit,typ_1p20V_25C,1000.0,fC,layout\n")
    assert study.read_values(path) == {("c2r_qcrit", "typ_1p20V_25C"): 1000.0}
    path.write_text("row,where,value,unit,netlist\nc2r_qcrit,typ_1p20V_25C,l000,fC,layout\n")
    with pytest.raises(StudyError, match="cannot read"):
        study.read_values(path)
    with pytest.raises(StudyError, match="no "):
        study.read_values(tmp_path / "absent.csv")


def test_size_is_read_from_the_macro_not_the_site(tmp_path):
    (tmp_path / "lef").mkdir()
    (tmp_path / "lef" / "plaid.lef").write_text(
        "SITE PLAID_SITE\n  SIZE 0.48 BY 5.04 ;\nEND PLAID_SITE\nMACRO INV_X1\n  SIZE 1.92 BY 5.04 ;\nEND INV_X1\n"
        "MACRO C2R\n  SIZE 25.44 BY 5.04 ;\nEND C2R\n")
    assert study.sites(tmp_path) == 53
    (tmp_path / "lef" / "plaid.lef").write_text("MACRO INV_X1\n  SIZE 1.92 BY 5.04 ;\nEND INV_X1\n")
    with pytest.raises(StudyError, match="no size of C2R"):
        study.sites(tmp_path)


def test_every_variant_says_what_it_changes():
    for name in study.variants():
        assert study.title(name)


def results(tmp_path, corners=study.CORNERS):
    kit = dict(delay_rise_ps=155.8, delay_fall_ps=205.6, cap_a_ff=4.547, cap_b_ff=4.538, cap_a_hold_ff=4.579,
               cap_b_hold_ff=4.472, energy_fj=57.73)
    ours = dict(kit, delay_rise_ps=271.2, cap_a_ff=12.9, energy_fj=176.6)
    by_corner = {corner: dict(delay_rise_ps=300.0, delay_fall_ps=310.0, output_flip_fc=120.0, droop_pct=2.0)
                 for corner in corners}
    found = [dict(variant=name, title="laid out", sites=53, date="2026-12-20", figures=ours, kit=kit,
                  ratios=study.celem.ratios(ours, kit), least_fc=1000.0, output_flip_fc=161.1, droop_pct=2.12,
                  by_corner=by_corner, failed=[]) for name in study.CANDIDATES]
    found[0]["by_corner"][study.TYP]["droop_pct"] = 2.12
    found.append(dict(variant="lost", title="not routed", date="2026-12-20", failed=["layout: no routing found"]))
    for result in found:
        (tmp_path / result["variant"]).mkdir()
        (tmp_path / result["variant"] / "study.json").write_text(json.dumps(result))
    return [result["variant"] for result in found]


def test_table_keeps_a_variant_that_was_not_laid_out(tmp_path):
    text = study.table(tmp_path, results(tmp_path))
    assert "     - layout: no routing found" in text
    assert "     - > 1000" in text and "     - 161.1" in text and "     - 2.12" in text
    assert text.count("     - slow_1p08V_125C") == len(study.CANDIDATES)


def test_table_needs_every_variant_and_each_candidate_at_every_corner(tmp_path):
    names = results(tmp_path, corners=("typ_1p20V_25C", "fast_1p32V_m40C"))
    with pytest.raises(StudyError, match=f"{study.ADOPTED} was not run at slow_1p08V_125C"):
        study.table(tmp_path, names)
    with pytest.raises(StudyError, match="run make study first"):
        study.table(tmp_path, names + ["absent"])
    with pytest.raises(StudyError, match="no kit figure"):
        study.table(tmp_path, ["lost"])
    complete = tmp_path / "complete"
    complete.mkdir()
    names = results(complete)
    with pytest.raises(StudyError, match=f"no figures of {study.CANDIDATES[-1]}, a variant weighed"):
        study.table(complete, names[:-2] + ["lost"])


def test_the_released_cell_is_the_adopted_variant():
    from plaid import netlist
    from plaid.template import ROOT

    def devices(path):
        return sorted((d.name, d.drain, d.gate, d.source, d.bulk, d.kind, d.w, d.l, d.fingers)
                      for d in netlist.read_cell(path, "C2R").devices)

    adopted = ROOT / "study" / "c2r" / study.ADOPTED
    assert devices(ROOT / "cells" / "C2R.cdl") == devices(adopted / "C2R.cdl")
    assert (ROOT / "cells" / "C2R.toml").read_text() == (adopted / "C2R.toml").read_text()


def test_limits_come_from_the_specification_and_a_missing_one_fails(tmp_path):
    assert ("c2r_output_flip", 100, "min") in study.limits()
    assert ("c2r_keeper_hold", 10, "max") in study.limits()
    partial = tmp_path / "partial.toml"
    partial.write_text('[[spec]]\nname = "c2r_qcrit"\nfigure = "qcrit_c2r.least_fc"\nmin = 100\n')
    with pytest.raises(StudyError, match="no limit for c2r_output_flip"):
        study.limits((partial,))
