import math
import shutil
from pathlib import Path

import pytest

from plaid import hardening, hold, logic
from plaid.hardening import Found, SearchError, search
from plaid.spice import Session, SpiceError, net_named, prepare_folder, read_subckt

CASES = Path(__file__).resolve().parent / "cases" / "hardening"
NGSPICE = shutil.which("ngspice")


def threshold(value, calls=None):
    def fails(charge):
        if calls is not None:
            calls.append(charge)
        return charge > value
    return fails


# search

@pytest.mark.parametrize("value", [0.37, 37.2, 612.0])
def test_search_brackets_the_threshold_to_one_percent(value):
    found = search(threshold(value))
    assert found.bound == ""
    assert value / 1.01 <= found.fc <= value


def test_search_takes_ten_steps_and_fails_one_step_short():
    assert search(threshold(37.2), steps=10).steps == 10
    with pytest.raises(SearchError, match="after 9 steps"):
        search(threshold(37.2), steps=9)


def test_search_with_no_failure_reports_the_bound():
    calls = []
    found = search(threshold(5000.0, calls))
    assert found == Found(1000.0, "above", 0)
    assert calls == [1000.0]


def test_search_failing_at_the_floor_says_so():
    assert search(threshold(0.05)) == Found(0.1, "below", 0)


def test_search_starts_from_known_outcomes():
    calls = []
    found = search(threshold(37.2, calls), known={1000.0: True, 0.1: False, 30.0: False, 40.0: True})
    assert 30.0 < found.fc <= 37.2
    assert 1000.0 not in calls and 0.1 not in calls
    assert found.steps <= 5


# polarity

@pytest.mark.parametrize("kinds, level, sense", [
    ({"n"}, 1, "discharge"),
    ({"n"}, 0, None),
    ({"p"}, 0, "charge"),
    ({"p"}, 1, None),
    ({"n", "p"}, 1, "discharge"),
    ({"n", "p"}, 0, "charge"),
])
def test_polarity_follows_the_diffusions(kinds, level, sense):
    assert hardening.polarity(kinds, level) == sense


# figures

def strike(net, glitch, flip, state="hold1", bound=""):
    return dict(net=net, state=state, sense="discharge", runs=1,
                glitch=dict(fc=glitch, bound=bound, steps=0), flip=dict(fc=flip, bound=bound, steps=0))


@pytest.mark.parametrize("order", [1, -1])
def test_least_internal_figure_in_either_order(order):
    strikes = [strike("s0", 500.0, 800.0), strike("s1", 900.0, 300.0), strike("Y", 50.0, 120.0)][::order]
    numbers, (chosen, kind), output = hardening.figures(dict(strikes=strikes, output="Y"))
    assert numbers["least_fc"] == 300.0
    assert (chosen["net"], kind) == ("s1", "flip")
    assert numbers["output_flip_fc"] == 120.0
    assert numbers["least_fc_bound"] == 0


@pytest.mark.parametrize("order", [1, -1])
def test_output_flip_is_the_least_over_states(order):
    strikes = [strike("Y", 50.0, 160.0, "hold1"), strike("Y", 40.0, 210.0, "hold0"), strike("s0", 1000.0, 1000.0)]
    numbers, _, output = hardening.figures(dict(strikes=strikes[::order], output="Y"))
    assert numbers["output_flip_fc"] == 160.0
    assert output["state"] == "hold1"


def test_a_bound_is_flagged():
    strikes = [strike("s0", 1000.0, 1000.0, bound="above"), strike("Y", 50.0, 160.0)]
    numbers, _, _ = hardening.figures(dict(strikes=strikes, output="Y"))
    assert (numbers["least_fc"], numbers["least_fc_bound"]) == (1000.0, 1)


def test_no_internal_strike_is_an_error():
    with pytest.raises(SearchError, match="no strike"):
        hardening.figures(dict(strikes=[strike("Y", 50.0, 160.0)], output="Y"))


# pulse

@pytest.mark.parametrize("fall", [50e-12, 150e-12, 300e-12])
def test_pulse_points_carry_the_charge_and_peak_where_the_formula_does(fall):
    points = [point.split() for point in hardening.pulse_points("q", fall)]
    times = [float(t) for t, _ in points]
    amps = [0.0 if value == "0" else float(value.strip("{}").split("*")[1]) for _, value in points]
    area = sum((a + b) / 2 * (t2 - t1) for a, b, t1, t2 in zip(amps, amps[1:], times, times[1:]))
    assert area == pytest.approx(1e-15, rel=1e-4, abs=0)
    rise = hardening.RISE
    peak = rise * fall / (fall - rise) * math.log(fall / rise) + hardening.STRIKE_AT
    assert times[amps.index(max(amps))] == pytest.approx(peak, rel=0.1)


# netlists

def test_missing_netlist_fails():
    with pytest.raises(SpiceError, match="no netlist"):
        read_subckt(CASES / "absent.spice", "C2R")


def test_garbled_line_fails_with_its_number():
    with pytest.raises(SpiceError, match="line 4"):
        read_subckt(CASES / "garbled.spice", "C2R")


def test_unended_subcircuit_fails():
    with pytest.raises(SpiceError, match="no .ends"):
        read_subckt(CASES / "unended.spice", "C2R")


def test_net_not_in_the_netlist_fails():
    subckt = read_subckt(CASES / "no_s3.spice", "C2R")
    assert net_named(subckt, "s0") == "S0"
    with pytest.raises(SpiceError, match="net S3 is not in subcircuit C2R"):
        net_named(subckt, "S3")


def test_diffusions_by_type():
    kinds = read_subckt(CASES / "no_s3.spice", "C2R").diffusions()
    assert kinds["S0"] == {"n"} and kinds["S1"] == {"p"} and kinds["VDD"] == {"p"}
    assert "A" not in kinds


@pytest.mark.parametrize("case, message", [
    ("absent.spice", "no netlist"),
    ("garbled.spice", "line 4"),
    ("no_s3.spice", "net S3 is not in subcircuit C2R"),
])
def test_bench_refuses_bad_netlists(tmp_path, capsys, case, message):
    args = ["--cell", "C2R", "--netlist", str(CASES / case), "--header", str(CASES / "header.spice"),
            "--dir", str(tmp_path), "--vdd", "1.2"]
    assert hardening.main(args) == 1
    assert message in capsys.readouterr().err
    assert not (tmp_path / "hardening.json").exists()


def test_bench_outside_signoff_names_what_is_missing(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert hardening.main(["--cell", "C2R", "--header", "h", "--dir", "d", "--vdd", "1.2"]) == 1
    assert "no netlist" in capsys.readouterr().err


# hold

@pytest.mark.parametrize("held, low, high, droop, over", [
    (1, 1.08, 1.26, 10.0, 5.0),
    (0, -0.06, 0.12, 10.0, 5.0),
])
def test_droop_is_toward_the_other_rail(held, low, high, droop, over):
    assert hold.excursions(held, low, high, 1.2) == pytest.approx((droop, over))


@pytest.mark.parametrize("order", [1, -1])
def test_hold_worst_in_either_order(order):
    results = [dict(droop_pct=4.0, node="S2"), dict(droop_pct=8.7, node="S0"), dict(droop_pct=1.0, node="S1")]
    assert hold.worst(results[::order])["node"] == "S0"


def test_hold_refuses_a_missing_netlist(tmp_path, capsys):
    args = ["--netlist", str(CASES / "absent.spice"), "--header", str(CASES / "header.spice"),
            "--dir", str(tmp_path), "--vdd", "1.2"]
    assert hold.main(args) == 1
    assert "no netlist" in capsys.readouterr().err


def test_hold_refuses_a_cell_without_s3(tmp_path, capsys):
    args = ["--netlist", str(CASES / "no_s3.spice"), "--header", str(CASES / "header.spice"),
            "--dir", str(tmp_path), "--vdd", "1.2"]
    assert hold.main(args) == 1
    assert "net S3 is not in subcircuit C2R" in capsys.readouterr().err


# second calculations in ngspice

UNDRIVEN = hardening.Setup(cell="UNDRIVEN", output="Y", state_nodes=(),
                           states=(hardening.State("held1", (), 1),))


@pytest.mark.skipif(NGSPICE is None, reason="ngspice is not installed")
def test_injected_charge_and_the_undriven_node_by_hand(tmp_path):
    subckt = read_subckt(CASES / "undriven.spice", "UNDRIVEN")
    text = hardening.deck(UNDRIVEN, subckt, UNDRIVEN.states[0], CASES / "header.spice",
                          ("Y", "discharge"), {"y": 1.2})
    folder = prepare_folder(tmp_path)
    (folder / "strike.sp").write_text(text)
    end = hardening.STRIKE_AT + hardening.WINDOW
    with Session(folder / "strike.sp", folder) as session:
        values = session.values(["alterparam qstrike=3", "reset", "run",
                                 f"meas tran injected integ i(v.xdut.vstrike_sense) from=0 to={end}",
                                 f"meas tran y_end find v(y) at={end}"])

    # 3 fC on 10 fF moves the node by Q / C
    assert values["injected"] == pytest.approx(3e-15, rel=0.01, abs=0)
    assert 1.2 - values["y_end"] == pytest.approx(3e-15 / 10e-15, rel=0.01)


@pytest.mark.skipif(NGSPICE is None, reason="ngspice is not installed")
def test_undriven_node_critical_charge_is_c_vdd_over_two(tmp_path, monkeypatch):
    monkeypatch.setitem(hardening.SETUPS, "UNDRIVEN", UNDRIVEN)
    job = dict(cell="UNDRIVEN", netlist=str(CASES / "undriven.spice"), header=str(CASES / "header.spice"),
               state="held1", net="Y", sense="discharge", rails={"y": 1}, initial={"y": 1.2},
               vdd=1.2, fall=hardening.FALL, folder=str(tmp_path))
    result = hardening.strike_run(job)
    assert result["glitch"]["fc"] == pytest.approx(10e-15 * 1.2 / 2 * 1e15, rel=0.05)
    assert result["flip"]["fc"] == pytest.approx(10e-15 * 1.2 * 0.1 * 1e15, rel=0.05)


# strike plan

def levels_of(y):
    odd, even = 1.2 * y, 1.2 * (1 - y)
    return {"xdut.s0": even, "xdut.s2": even, "xdut.s1": odd, "xdut.s3": odd, "y": odd,
            "xdut.yk": even, "xdut.gn": 0.0, "xdut.gp": 1.2}


def test_every_state_strikes_y_and_never_a_net_its_diffusion_cannot_move():
    subckt = read_subckt(CASES / "c2r_nodes.spice", "C2R")
    levels = {state.name: levels_of(state.output) for state in hardening.C2R.states}
    skipped = []
    planned = list(hardening.plan(hardening.C2R, subckt, levels, 1.2, skipped))
    on_y = {state.name: sense for state, net, sense in planned if net == "Y"}
    assert on_y == {state.name: "discharge" if state.output else "charge" for state in hardening.C2R.states}
    assert not [net for _, net, _ in planned if net in ("gn", "gp", "VDD", "VSS")]
    assert {entry["net"] for entry in skipped} == {"gn", "gp"}


def test_plan_without_a_level_fails():
    subckt = read_subckt(CASES / "c2r_nodes.spice", "C2R")
    levels = {state.name: dict(levels_of(state.output)) for state in hardening.C2R.states}
    del levels["driven1"]["xdut.s3"]
    with pytest.raises(SpiceError, match="driven1: no level for S3"):
        list(hardening.plan(hardening.C2R, subckt, levels, 1.2, []))


# states and watched nodes

def test_c2r_states_leave_the_second_cell_storing_y():
    for state in hardening.C2R.states:
        last = dict(state.steps[-1])
        assert last["RESET_B"] == 1 and dict(state.steps[0])["RESET_B"] == 0
        assert last["X"] == 1 - state.output
        if state.name.startswith("hold"):
            assert last["A"] != last["B"]
        else:
            assert last["A"] == last["B"] == state.output


def c2r_levels(state):
    levels = {f"{cell}.{node}": 1.2 * (state.output if node in ("s1", "s3") else 1 - state.output)
              for cell in ("xdut", "xsecond") for node in ("s0", "s1", "s2", "s3")}
    levels.update({"y": 1.2 * state.output, "y2": 1.2 * state.output})
    levels.update({pin.lower(): 1.2 * level for pin, level in state.steps[-1]})
    return levels


def test_flip_watch_covers_both_cells():
    subckt = read_subckt(CASES / "c2r_nodes.spice", "C2R")
    state = hardening.C2R.states[2]
    watched = hardening.rails(hardening.C2R, subckt, state, c2r_levels(state), 1.2)
    assert set(watched) == {"y", "y2"} | {f"{cell}.s{k}" for cell in ("xdut", "xsecond") for k in range(4)}


@pytest.mark.parametrize("node, value, message", [
    ("b", 1.2, "input B is not at 0"),
    ("x", 1.2, "input X is not at 0"),
    ("y", 0.0, "Y is 0, not 1"),
    ("xsecond.s1", 0.6, "on neither rail"),
])
def test_a_state_that_was_not_reached_fails(node, value, message):
    subckt = read_subckt(CASES / "c2r_nodes.spice", "C2R")
    state = hardening.C2R.states[2]
    levels = c2r_levels(state)
    levels[node] = value
    with pytest.raises(SpiceError, match=message):
        hardening.rails(hardening.C2R, subckt, state, levels, 1.2)


def test_hold_pulls_every_node_toward_its_other_rail():
    pulls = {(held, node): rail for held, _, node, rail in hold.cases()}
    assert pulls[1, "S0"] == pulls[1, "S2"] == "up" and pulls[1, "S1"] == pulls[1, "S3"] == "down"
    assert pulls[0, "S0"] == pulls[0, "S2"] == "down" and pulls[0, "S1"] == pulls[0, "S3"] == "up"
    assert len(list(hold.cases())) == 16


@pytest.mark.skipif(NGSPICE is None, reason="ngspice is not installed")
def test_undriven_node_at_zero_is_charged_to_its_glitch(tmp_path, monkeypatch):
    low = hardening.Setup(cell="UNDRIVEN", output="Y", state_nodes=(), states=(hardening.State("held0", (), 0),))
    monkeypatch.setitem(hardening.SETUPS, "UNDRIVEN", low)
    job = dict(cell="UNDRIVEN", netlist=str(CASES / "undriven.spice"), header=str(CASES / "header.spice"),
               state="held0", net="Y", sense="charge", rails={"y": 0}, initial={"y": 0.0},
               vdd=1.2, fall=hardening.FALL, folder=str(tmp_path))
    result = hardening.strike_run(job)
    assert result["glitch"]["fc"] == pytest.approx(6.0, rel=0.05)
    assert result["flip"]["fc"] == pytest.approx(1.2, rel=0.05)


def test_level_run_probes_every_input_and_both_outputs():
    subckt = read_subckt(CASES / "c2r_nodes.spice", "C2R")
    probed = set(hardening.probes(hardening.C2R, subckt))
    assert {"a", "b", "reset_b", "x", "y", "y2", "xdut.s0", "xsecond.s3"} <= probed


@pytest.mark.parametrize("before, during, rail, moved", [
    (0.119, 1.081, "up", True),
    (0.121, 1.081, "up", False),
    (0.119, 1.079, "up", False),
    (1.081, 0.119, "down", True),
    (1.081, 0.121, "down", False),
])
def test_pull_counts_only_rail_to_rail_just_either_side_of_the_band(before, during, rail, moved):
    assert hold.pulled_over(before, during, rail, 1.2) == moved


@pytest.mark.parametrize("value, message", [(0.119, None), (0.121, "on neither rail")])
def test_settled_node_just_either_side_of_the_band(value, message):
    subckt = read_subckt(CASES / "c2r_nodes.spice", "C2R")
    state = hardening.C2R.states[2]
    levels = c2r_levels(state)
    levels["xdut.s0"] = value
    if message:
        with pytest.raises(SpiceError, match=message):
            hardening.rails(hardening.C2R, subckt, state, levels, 1.2)
    else:
        assert hardening.rails(hardening.C2R, subckt, state, levels, 1.2)["xdut.s0"] == 0


# states from plaid.logic

def code_of(step, cell):
    levels = dict(step)
    return {pin: levels[pin] for pin in logic.inputs(cell)}


def logic_part(state):
    """The steps without X and without the last one, which only moves X."""
    return [{pin: level for pin, level in step if pin != "X"} for step in state.steps[:-1]]


@pytest.mark.parametrize("setup", [hardening.C3, hardening.C2P])
def test_states_are_those_of_logic(setup):
    derived = [(state.name, logic_part(state), state.output) for state in setup.states]
    assert derived == [(name, steps, y) for name, steps, y in logic.states(setup.cell)]
    assert hardening.SETUPS[setup.cell] is setup


@pytest.mark.parametrize("setup", [hardening.C3, hardening.C2P])
def test_every_state_ends_on_its_code_with_reset_released(setup):
    for state in setup.states:
        last = {pin: level for pin, level in state.steps[-1] if pin != "X"}
        assert last.pop("RESET_B") == 1 and dict(state.steps[0])["RESET_B"] == 0
        assert state.name.endswith("_" + logic.code_name(setup.cell, last))
        assert state.steps[-1][:-1] == state.steps[-2][:-1]


def test_c2p_holds_both_levels_at_a1_p0():
    held = {state.output: state.name for state in hardening.C2P.states
            if code_of(state.steps[-1], "C2P") == dict(A=1, P=0)}
    assert held == {0: "held0_a1p0", 1: "held1_a1p0"}


def test_c2r_hand_list_names_the_states_of_logic():
    hand = {(tuple(code_of(state.steps[-1], "C2R").items()), state.output) for state in hardening.C2R.states}
    derived = {(tuple(steps[-1][pin] for pin in ("A", "B")), y) for _, steps, y in logic.states("C2R")}
    assert {(tuple(level for _, level in code), y) for code, y in hand} == derived
    assert len(hardening.C2R.states) == len(derived)


def swapped_c2p(a, p, y):
    return p & (a | y)


def majority(a, b, c, y):
    return int(a + b + c >= 2)


def held_codes(states, cell):
    return {(logic.code_name(cell, code_of(state.steps[-1], cell)), state.output) for state in states}


def test_swapped_c2p_loses_its_hold_at_a1_p0():
    changed = held_codes(hardening.from_logic("C2P", swapped_c2p), "C2P")
    assert ("a1p0", 1) in held_codes(hardening.C2P.states, "C2P")
    assert ("a1p0", 1) not in changed
    assert ("a0p1", 1) in changed


def test_c3_as_a_majority_drives_y_where_c3_holds():
    changed = held_codes(hardening.from_logic("C3", majority), "C3")
    assert ("a1b1c0", 0) in held_codes(hardening.C3.states, "C3")
    assert ("a1b1c0", 0) not in changed and ("a1b1c0", 1) in changed
    assert len(changed) == 8 < len(hardening.C3.states)


def test_a_cell_without_a_function_fails():
    with pytest.raises(logic.LogicError, match="no function is written for C2S"):
        hardening.from_logic("C2S")


def second_inputs(setup, state, y):
    nets = dict(hardening.wiring(setup, state))
    levels = {pin.lower(): level for pin, level in state.steps[-1]}
    levels["y"] = y
    return {pin: levels[nets[pin]] for pin in logic.inputs(setup.cell)}


@pytest.mark.parametrize("setup", [hardening.C2R, hardening.C3, hardening.C2P])
def test_second_cell_holds_y_and_a_flip_of_y_overwrites_it(setup):
    for state in setup.states:
        y = state.output
        code = second_inputs(setup, state, y)
        assert logic.next_y(setup.cell, code, 0) != logic.next_y(setup.cell, code, 1), state.name
        assert logic.next_y(setup.cell, code, y) == y
        flipped = second_inputs(setup, state, 1 - y)
        assert logic.next_y(setup.cell, flipped, y) == 1 - y, state.name


def test_c2p_with_a_on_y_at_0_would_drive_the_second_cell():
    state = next(s for s in hardening.C2P.states if s.name == "driven0_a0p0")
    fixed = hardening.Setup(cell="C2P", output="Y", state_nodes=(), states=(),
                            second=hardening.C2P.second)
    code = second_inputs(fixed, hardening.State(state.name, state.steps, 0), 0)
    assert logic.next_y("C2P", code, 0) == logic.next_y("C2P", code, 1) == 0


def test_c2p_deck_wires_the_second_cell_by_y():
    subckt = read_subckt(CASES.parent / "hardening_c2p_nodes.spice", "C2P")
    lines = {}
    for state in hardening.C2P.states:
        text = hardening.deck(hardening.C2P, subckt, state, CASES / "header.spice")
        lines[state.name] = next(line for line in text.splitlines() if line.startswith("xsecond"))
    assert lines["held1_a1p0"] == lines["driven1_a1p1"] == "xsecond y x reset_b y2 vdd vss C2P"
    assert lines["held0_a1p0"] == lines["driven0_a0p1"] == "xsecond x y reset_b y2 vdd vss C2P"


def test_x_steps_in_the_deck_and_ends_at_not_y():
    subckt = read_subckt(CASES.parent / "hardening_c2p_nodes.spice", "C2P")
    state = next(s for s in hardening.C2P.states if s.name == "held1_a1p0")
    text = hardening.deck(hardening.C2P, subckt, state, CASES / "header.spice")
    x = next(line for line in text.splitlines() if line.startswith("vx "))
    assert x.endswith("6.05n {0*vdd})")
    assert "x" in hardening.probes(hardening.C2P, subckt) and "y2" in hardening.probes(hardening.C2P, subckt)


@pytest.mark.parametrize("cell", ["C3", "C2P"])
def test_bench_refuses_a_netlist_without_the_cell(tmp_path, capsys, cell):
    args = ["--cell", cell, "--netlist", str(CASES / "c2r_nodes.spice"), "--header", str(CASES / "header.spice"),
            "--dir", str(tmp_path), "--vdd", "1.2"]
    assert hardening.main(args) == 1
    assert f"has no subcircuit {cell}" in capsys.readouterr().err
    assert not (tmp_path / "hardening.json").exists()
