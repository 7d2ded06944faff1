import json

import pytest

from plaid import hardening_tables, pairs


def runs_with(tmp_path, text):
    for cell, bench in hardening_tables.CELLS:
        for fall in hardening_tables.FALLS:
            folder = tmp_path / f"plaid.sim.{bench}/spec/{bench}/typ_1p20V_25C_fall_{fall}"
            folder.mkdir(parents=True)
            (folder / "hardening.json").write_text(text)
    return tmp_path


def test_missing_run_fails(tmp_path, capsys):
    assert hardening_tables.main(["--runs", str(tmp_path)]) == 1
    assert "run make hardening first" in capsys.readouterr().err


def test_garbled_run_fails(tmp_path, capsys):
    runs = runs_with(tmp_path, "{ not json")
    assert hardening_tables.main(["--runs", str(runs)]) == 1
    assert "is not JSON" in capsys.readouterr().err


def test_run_without_strikes_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(hardening_tables.pairs, "measure", lambda *args: {"pairs": [], "spacing_um": 1.0})
    runs = runs_with(tmp_path, json.dumps({"output": "Y"}))
    folder = runs / "plaid.sim.aggressor_c2r/spec/aggressor_c2r/typ_1p20V_25C"
    folder.mkdir(parents=True)
    (folder / "aggressor.json").write_text(json.dumps({"states": []}))
    for corner in hardening_tables.CORNERS:
        folder = runs / f"plaid.sim.hold_c2r/spec/hold_c2r/{corner}"
        folder.mkdir(parents=True)
        (folder / "hold.json").write_text(json.dumps({"cases": [], "worst": {}}))
    assert hardening_tables.main(["--runs", str(runs), "--extracted", str(tmp_path)]) == 1
    assert "no 'strikes' in a run's figures" in capsys.readouterr().err


@pytest.mark.parametrize("value, bound, text", [
    (1000.0, "above", "> 1000"),
    (0.1, "below", "<= 0.1"),
    (13.577, "", "13.6"),
    (161.07, "", "161"),
])
def test_charge_text(value, bound, text):
    assert hardening_tables.charge(value, bound) == text


def report(net="s0", state="held1_a1p0", fc=300.0):
    found = dict(fc=fc, bound="", steps=8)
    strikes = [dict(net=net, state=state, sense="discharge", runs=20, glitch=found, flip=found, flipped=["y2"]),
               dict(net="Y", state=state, sense="discharge", runs=20, glitch=dict(found, fc=90.0),
                    flip=dict(found, fc=120.0), flipped=["y2"])]
    return dict(output="Y", strikes=strikes, skipped=[], seconds=40.0)


def test_release_two_runs_are_required(tmp_path, capsys):
    for bench in ("qcrit_c2r", "qcrit_latch"):
        for fall in hardening_tables.FALLS:
            folder = tmp_path / f"plaid.sim.{bench}/spec/{bench}/typ_1p20V_25C_fall_{fall}"
            folder.mkdir(parents=True)
            (folder / "hardening.json").write_text(json.dumps(report()))
    assert hardening_tables.main(["--runs", str(tmp_path)]) == 1
    assert "qcrit_c3" in capsys.readouterr().err


def test_tables_carry_c3_and_c2p():
    reports = {(cell, fall): report(fc=150.0 + k) for k, (cell, _) in enumerate(hardening_tables.CELLS)
               for fall in hardening_tables.FALLS}
    spacing = pairs.Spacing("S0", "S2", 3.78, "p", {"n": 5.405, "p": 3.78})
    spacings = {cell: {"pairs": [spacing], "spacing_um": 3.78} for cell, _, _ in hardening_tables.PAIRS}
    holds = {corner: {"worst": dict(droop_pct=1.0, hold=1, a_high=0, node="S0", rail="down"),
                      "cases": [dict(overshoot_pct=0.5, release_dip_pct=0.1)]} for corner in hardening_tables.CORNERS}
    aggressors = {"lengths_um": {}, "metal1_um": {}, "couplings_ff": {}, "states": []}
    text = hardening_tables.write(reports, holds, spacings, aggressors)
    for cell, fc in (("C3", "151"), ("C2P", "152")):
        assert f"   * - {cell}\n     - 150 ps\n     - {fc}\n" in text
        assert f"\n{cell}\n{'~' * len(cell)}\n" in text
        assert f"   * - {cell}\n     - ``S0``, ``S2``\n     - 5.405\n     - 3.780\n     - 3.780" in text


@pytest.mark.parametrize("order", [1, -1])
def test_per_net_takes_the_least_over_states_in_either_order(order):
    first, second = report("s0", "held0_a1p0", 400.0), report("s0", "held1_a1p0", 250.0)
    strikes = [first["strikes"][0], second["strikes"][0]][::order]
    nets = hardening_tables.per_net(dict(strikes=strikes))
    glitch, strike = nets["s0"]["glitch"]
    assert (glitch["fc"], strike["state"]) == (250.0, "held1_a1p0")
    assert len(nets["s0"]["states"]) == 2
