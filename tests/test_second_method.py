import json
import os
import statistics
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from plaid import characterise
from plaid.spice import Session, prepare_folder

ROOT = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build" / "extracted"
FIGURES = ROOT / "build" / "characterise" / "typ_1p20V_25C.json"
# the kit cells that make lib characterises beside PLAID's
KIT_FIGURES = ROOT / "build" / "characterise" / "kit" / "typ_1p20V_25C.json"
KIT_LIB = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / \
    "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
TYP = characterise.corners()["typ_1p20V_25C"]


def needs(*paths):
    absent = [str(path) for path in paths if not Path(path).is_file()]
    assert not absent, f"absent: {', '.join(absent)} (run make lib first)"


def kit_tables():
    library = parse_liberty(KIT_LIB.read_text())
    pin = library.get_group("cell", "sg13g2_inv_1").get_group("pin", "Y")
    timing = pin.get_groups("timing")[0]
    return {group: timing.get_group(group).get_array("values")
            for group in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}


def test_kit_inverter_tables_within_ten_percent(capsys):
    needs(KIT_FIGURES, KIT_LIB)
    ours = {"rise": {}, "fall": {}}
    runs = [run for run in json.loads(KIT_FIGURES.read_text())["runs"]
            if run["cell"] == "sg13g2_inv_1" and "points" in run]
    assert runs, f"no arc run of sg13g2_inv_1 in {KIT_FIGURES}"
    for run in runs:
        for point in run["points"]:
            ours[point["edge"]][point["slew"], point["load"]] = point
    kit = kit_tables()
    errors = []
    for group, edge, key in (("cell_rise", "rise", "delay"), ("cell_fall", "fall", "delay"),
                             ("rise_transition", "rise", "transition"), ("fall_transition", "fall", "transition")):
        for i, slew in enumerate(characterise.SLEWS):
            for j, load in enumerate(characterise.LOADS):
                theirs = float(kit[group][i][j])
                errors.append(abs(ours[edge][slew, load][key] * 1e9 - theirs) / theirs)
    median, worst = statistics.median(errors), max(errors)
    with capsys.disabled():
        print(f"\nkit inverter at typ: median error {median:.1%}, worst {worst:.1%} over {len(errors)} entries")
    assert median <= 0.10


def inverter_deck(body, control_lines):
    lines = ["INV_X1 second method", characterise.header(TYP), (EXTRACTED / "INV_X1.spice").read_text(),
             "vvdd vdd 0 {vdd}", "vvss vss 0 0", *body, ".end"]
    return "\n".join(lines) + "\n", ["set num_threads=1", *control_lines]


def run(tmp_path, body, control_lines):
    folder = prepare_folder(tmp_path)
    deck, controls = inverter_deck(body, control_lines)
    (folder / "deck.sp").write_text(deck)
    with Session(folder / "deck.sp", folder) as session:
        session.command(controls[:1])
        return session.values(controls[1:])


def our_points():
    needs(FIGURES)
    runs = json.loads(FIGURES.read_text())["runs"]
    return {run["run"]: run for run in runs if run["cell"] == "INV_X1" and "run" in run}, \
        next(run for run in runs if run["cell"] == "INV_X1" and "leakage" in run)


@pytest.mark.xfail(strict=True, reason="the charge over the whole swing includes Miller charge that comes after "
                   "the 50 % point, so the capacitance that gives the same delay is about 30 % lower")
def test_input_capacitance_against_the_delay_it_causes(tmp_path, capsys):
    arcs, _ = our_points()
    first = {edge: next(p for p in arcs["a"]["points"] if p["edge"] == edge) for edge in ("rise", "fall")}
    charge = (first["rise"]["charge"] + first["fall"]["charge"]) / 2
    by_charge = charge / TYP["vdd"]

    # a resistive driver into INV_X1's input, then into a capacitor that gives the same delay
    body = ["vin src 0 pwl(0 0 0.2n 0 0.21n {vdd} 2.2n {vdd} 2.21n 0)", "rdrive src a 20k",
            "xdut a y vdd vss INV_X1", "cy y 0 5f", "rcap src c 20k", "cc c 0 {cprobe}", ".param cprobe=4f",
            ".tran 2p 4.5n"]
    measure = ["meas tran da when v(a)=0.6 rise=1", "meas tran dc when v(c)=0.6 rise=1",
               "meas tran fa when v(a)=0.6 fall=1", "meas tran fc when v(c)=0.6 fall=1"]
    low, high = 0.5e-15, 20e-15
    for _ in range(30):
        middle = (low + high) / 2
        values = run(tmp_path / f"c{_}", body, [f"alterparam cprobe={middle:.6g}", "reset", "run", *measure])
        if values["dc"] + values["fc"] < values["da"] + values["fa"]:
            low = middle
        else:
            high = middle
        if high - low < 0.01e-15:
            break
    with capsys.disabled():
        print(f"\nINV_X1 input: {by_charge * 1e15:.3f} fF by charge, {(low + high) / 2 * 1e15:.3f} fF by delay")
    assert (low + high) / 2 == pytest.approx(by_charge, rel=0.10, abs=0)


def test_leakage_against_a_long_transient(tmp_path, capsys):
    _, leakage = our_points()
    by_operating_point = dict(leakage["leakage"])["A"]
    body = ["va a 0 pwl(0 0 1n 0 1.05n {vdd})", "xdut a y vdd vss INV_X1", ".tran 50p 100n"]
    values = run(tmp_path, body, ["run", "let p = -(v(vdd)*i(vvdd) + v(a)*i(va))",
                                  "meas tran power avg p from=50n to=100n"])
    with capsys.disabled():
        print(f"\nINV_X1 leakage, A = 1: {by_operating_point * 1e12:.2f} pW at the operating point, "
              f"{values['power'] * 1e12:.2f} pW over 50 to 100 ns")
    assert values["power"] == pytest.approx(by_operating_point, rel=0.10, abs=0)


def test_switching_energy_into_the_second_load_index(tmp_path, capsys):
    arcs, leakage = our_points()
    load = 0.0234
    internal = sum(p["energy"] for run in arcs.values() for p in run["points"]
                   if p["slew"] == 0.0966 and p["load"] == load)
    vdd = TYP["vdd"]
    expected = load * 1e-12 * vdd ** 2 + internal

    # one full cycle of the output, the supply's energy less the leakage over the cycle
    ramp = 0.0966 / 0.6
    body = [f"va a 0 pwl(0 0 0.5n 0 {0.5 + ramp}n {{vdd}} 3.5n {{vdd}} {3.5 + ramp}n 0)",
            "xdut a y vdd vss INV_X1", f"cy y 0 {load}p", ".tran 2p 6.5n"]
    values = run(tmp_path, body, ["run", "meas tran q integ i(vvdd) from=0.5n to=6.5n",
                                  "meas tran idd avg i(vvdd) from=6n to=6.5n"])
    leak = -values["idd"] * vdd * 6e-9
    measured = -values["q"] * vdd - leak
    with capsys.disabled():
        print(f"\nINV_X1 cycle into {load * 1e3:.1f} fF: {measured * 1e15:.2f} fJ from the supply, "
              f"{expected * 1e15:.2f} fJ as C V2 plus the table's internal energy")
    assert leak < 0.05 * measured
    assert measured == pytest.approx(expected, rel=0.10, abs=0)


@pytest.mark.xfail(strict=True, reason="design review A5: Liberty carries no least time from Y to an input "
                   "withdrawal, and a withdrawal just after Y crosses VDD/2 dips Y at slow")
def test_withdrawal_just_after_y_rises_leaves_y_high(tmp_path):
    needs(EXTRACTED / "C2R.spice")
    slow = characterise.corners()["slow_1p08V_125C"]
    folder = prepare_folder(tmp_path)
    deck = ["C2R withdrawal after Y", characterise.header(slow), (EXTRACTED / "C2R.spice").read_text(),
            ".param fall=5", "vvdd vdd 0 {vdd}", "vvss vss 0 0", "vb b 0 {vdd}",
            "vr reset_b 0 pwl(0 0 0.5n 0 0.52n {vdd})",
            "va a 0 pwl(0 0 2n 0 2.02n {vdd} {fall*1n} {vdd} {fall*1n+20p} 0)",
            "xdut a b reset_b y vdd vss C2R", "cy y 0 5f", ".tran 5p 8n", ".end"]
    (folder / "deck.sp").write_text("\n".join(deck) + "\n")
    with Session(folder / "deck.sp", folder) as session:
        session.command(["run"])
        crossing = session.values([f"meas tran cross when v(y)={slow['vdd'] / 2} rise=1"])["cross"]
        fall = crossing * 1e9 + 0.006
        values = session.values([f"alterparam fall={fall:.6g}", "reset", "run",
                                 f"meas tran low min v(y) from={crossing + 0.1e-9:.6g} to=8n"])
    assert values["low"] >= 0.9 * slow["vdd"], f"Y dips to {values['low']:.3f} V"
