import json
import re
from pathlib import Path

import pytest

from plaid import hold, logic
from plaid.spice import SpiceError

CASES = Path(__file__).resolve().parent / "cases"
C2R_NODES = CASES / "hardening" / "c2r_nodes.spice"
HEADER = CASES / "hardening" / "header.spice"
VDD = 1.2


# cases

def test_c2r_cases_keep_their_order():
    found = [(y, levels["A"], levels["B"], node, rail) for y, levels, node, rail in hold.cases("C2R")]
    expected = []
    for y in (1, 0):
        for a_high in (1, 0):
            for node in hold.NODES:
                level = 1 - y if node in ("S0", "S2") else y
                expected.append((y, a_high, 1 - a_high, node, "down" if level else "up"))
    assert found == expected


@pytest.mark.parametrize("cell, count", [("C2R", 16), ("C3", 48), ("C2P", 8)])
def test_every_held_state_and_node_is_a_case(cell, count):
    found = list(hold.cases(cell))
    assert len(found) == count
    held = {(y, tuple(steps[-1][pin] for pin in logic.inputs(cell)))
            for name, steps, y in logic.states(cell) if name.startswith("held")}
    assert {(y, tuple(levels.values())) for y, levels, _, _ in found} == held
    for y, levels, node, rail in found:
        # the code holds: Y is the same next value from both levels
        assert logic.next_y(cell, levels, y) == y and logic.next_y(cell, levels, 1 - y) == 1 - y
        level = 1 - y if node in ("S0", "S2") else y
        assert rail == ("down" if level else "up")


def test_c2p_holds_only_with_a_high_and_p_low():
    assert {tuple(levels.items()) for _, levels, _, _ in hold.cases("C2P")} == {(("A", 1), ("P", 0))}


# band of the pulled node

@pytest.mark.parametrize("before, during, moved", [
    (VDD - 0.119, 0.119, True),
    (VDD - 0.121, 0.0, False),
    (VDD, 0.121, False),
])
def test_pull_down_takes_the_node_within_the_band(before, during, moved):
    assert hold.pulled_over(before, during, "down", VDD) is moved


@pytest.mark.parametrize("before, during, moved", [
    (0.119, VDD - 0.119, True),
    (0.121, VDD, False),
    (0.0, VDD - 0.121, False),
])
def test_pull_up_takes_the_node_within_the_band(before, during, moved):
    assert hold.pulled_over(before, during, "up", VDD) is moved


# runs on a stand-in session

class FakeSession:
    """Answers each case as a keeper would: Y at 1 moves by the droop that `droops` gives for
    the pulled node, Y at 0 by 1 %, and the node goes from its rail to the other unless `stuck` names it."""

    droops = {}
    stuck = ()
    dropped = ()

    def __init__(self, deck, folder):
        self.deck = Path(deck).read_text()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        pass

    def values(self, lines):
        text = "\n".join(lines)
        y = int(re.search(r"alterparam hold=(\d)", text).group(1))
        rail, node = re.search(r"alterparam (up|down)_(s\d)=1", text).groups()
        droop = (self.droops.get(node.upper(), 1.0) if y else 1.0) / 100 * VDD
        before = VDD if rail == "down" else 0.0
        during = before if node.upper() in self.stuck else VDD - before
        low, high = (VDD - droop, VDD) if y else (0.0, droop)
        found = dict(y_min=low, y_max=high, after_min=low, after_max=high, node_before=before, node_mid=during)
        return {key: value for key, value in found.items() if key not in self.dropped}


@pytest.fixture
def session(monkeypatch):
    class Session(FakeSession):
        pass
    monkeypatch.setattr(hold, "Session", Session)
    return Session


def arguments(tmp_path, netlist, cell=None):
    args = ["--netlist", str(netlist), "--header", str(HEADER), "--dir", str(tmp_path), "--vdd", str(VDD)]
    return args + (["--cell", cell] if cell else [])


@pytest.mark.parametrize("droops, node, rail", [
    ({"S1": 9.9, "S3": 10.1}, "S3", "down"),
    ({"S1": 10.1, "S3": 9.9}, "S1", "down"),
])
def test_c3_prints_the_worst_case(tmp_path, capsys, session, droops, node, rail):
    session.droops = droops
    assert hold.main(arguments(tmp_path, CASES / "hold_c3.spice", "C3")) == 0
    out = capsys.readouterr().out
    assert "droop_pct = 10.1\n" in out and "cases = 48\n" in out
    assert f"* worst: Y held at 1, A at 1, B at 1, C at 0, {node} pulled {rail}" in out
    report = json.loads((tmp_path / "hold.json").read_text())
    assert len(report["cases"]) == 48 and report["worst"]["node"] == node
    deck = (tmp_path / "hold" / "hold.sp").read_text()
    assert deck.startswith("C3 keeper hold") and "vc c 0 {in_c*vdd}" in deck and "xdut a b c reset_b y vdd vss C3_HELD" in deck


def test_c2r_names_its_worst_case_by_a_alone(tmp_path, capsys, session):
    session.droops = {"S0": 2.5}
    assert hold.main(arguments(tmp_path, C2R_NODES)) == 0
    out = capsys.readouterr().out
    assert "cases = 16\n" in out
    assert "* worst: Y held at 1, A at 1, S0 pulled up\n" in out
    assert json.loads((tmp_path / "hold.json").read_text())["worst"]["a_high"] == 1


def test_a_node_the_pull_does_not_move_fails(tmp_path, capsys, session):
    session.stuck = ("S2",)
    assert hold.main(arguments(tmp_path, CASES / "hold_c3.spice", "C3")) == 1
    assert "the pull did not take from one rail to the other: S2 (Y at 1)" in capsys.readouterr().err
    assert not (tmp_path / "hold.json").exists()


def test_a_missing_measure_fails(tmp_path, capsys, session):
    session.dropped = ("node_mid",)
    assert hold.main(arguments(tmp_path, CASES / "hold_c3.spice", "C3")) == 1
    assert "no node_mid" in capsys.readouterr().err
    assert not (tmp_path / "hold.json").exists()


def test_run_raises_on_a_missing_measure(tmp_path, session):
    session.dropped = ("after_max",)
    with pytest.raises(SpiceError, match="no after_max"):
        hold.run("C3", CASES / "hold_c3.spice", HEADER, tmp_path, VDD)


# netlists and arguments

def test_a_garbled_netlist_fails(tmp_path, capsys):
    assert hold.main(arguments(tmp_path, CASES / "hold_c3_garbled.spice", "C3")) == 1
    assert "a device needs four nets" in capsys.readouterr().err


def test_a_netlist_without_an_input_fails(tmp_path, capsys):
    assert hold.main(arguments(tmp_path, CASES / "hold_c3_no_c.spice", "C3")) == 1
    assert "has no port C" in capsys.readouterr().err


def test_a_netlist_without_the_cell_fails(tmp_path, capsys):
    assert hold.main(arguments(tmp_path, CASES / "hold_c3.spice", "C2P")) == 1
    assert "has no subcircuit C2P" in capsys.readouterr().err


def test_an_unknown_cell_is_refused(tmp_path):
    with pytest.raises(SystemExit) as exit:
        hold.main(arguments(tmp_path, CASES / "hold_c3.spice", "nokit"))
    assert exit.value.code == 2
