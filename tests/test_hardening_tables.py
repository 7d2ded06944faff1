import json

import pytest

from plaid import hardening_tables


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
