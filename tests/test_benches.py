import importlib.util
import re
import subprocess

import pytest

from plaid import logic
from plaid.template import ROOT


def bench_writer(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def generator():
    return bench_writer("c2r_function")


def ring_generator():
    return bench_writer("ring_row")


def test_function_deck_is_its_generators_output():
    module = generator()
    assert (ROOT / "benches" / "c2r_function.sp").read_text() == module.deck()


def test_function_steps_follow_a_c_element_with_reset():
    module = generator()
    y = 0
    seen = set()
    for reset, a, b, expected in module.STEPS:
        if not reset:
            y = 0
        elif a == b:
            y = a
        assert expected == y
        seen.add((reset, a, b, y))
    # every hold and driven state is visited, and reset from both outputs
    assert {(1, 1, 0, 0), (1, 1, 0, 1), (1, 0, 1, 0), (1, 0, 1, 1), (1, 0, 0, 0), (1, 1, 1, 1)} <= seen
    assert sum(1 for step in module.STEPS if step[0] == 0) >= 3


def test_decks_set_one_thread():
    for deck in (ROOT / "benches").rglob("*.sp"):
        assert "set num_threads=1" in deck.read_text(), deck.name


def test_ring_deck_is_written_from_the_routed_netlist():
    assert (ROOT / "benches" / "ring_row.sp").read_text() == ring_generator().deck()


@pytest.mark.parametrize("old, new, message", [
    ("C2R c1", "NAND_X9 c1", "NAND_X9, which is not a cell of the library"),
    (".RESET_B(reset_b_buffered), .Y(Y2)", ".RESETB(reset_b_buffered), .Y(Y2)", "no pin RESETB on C2R"),
    (", .Y(Y3));", ");", "leaves C2R pin Y unconnected"),
    ("input reset_b;", "input reset;", "no input reset_b"),
])
def test_ring_deck_refuses_a_bad_netlist(tmp_path, old, new, message):
    module = ring_generator()
    text = (ROOT / "flow" / "ring.v").read_text()
    assert old in text
    netlist = tmp_path / "ring.v"
    netlist.write_text(text.replace(old, new))
    with pytest.raises(module.BenchError, match=re.escape(message)):
        module.deck(netlist)


def test_ring_deck_refuses_a_missing_netlist(tmp_path):
    module = ring_generator()
    with pytest.raises(module.BenchError, match="no such netlist"):
        module.deck(tmp_path / "ring.v")


def ring_control():
    text = (ROOT / "benches" / "ring_row.sp").read_text()
    return text[text.index(".control"):text.index(".endc") + len(".endc")]


def square(edges, period_ns, start_ns=2.0):
    """PWL text of a 0 to 1.2 V wave with the given number of edges from start_ns, half a period apart."""
    points = ["0 0"]
    level = 0.0
    for k in range(edges):
        t = start_ns + k * period_ns / 2
        points.append(f"{t:.3f}n {level} {t + 0.02:.3f}n {1.2 - level}")
        level = 1.2 - level
    return " ".join(points)


def ring_figures(tmp_path, edges, period_ns=3.0, starts_ns=(2.0, 2.0, 2.0), periods_ns=None, watchers=(6, 6)):
    periods_ns = periods_ns or (period_ns,) * 3
    sources = "\n".join(f"vy{k + 1} y{k + 1} 0 pwl({square(n, period, start)})"
                        for k, (n, period, start) in enumerate(zip(edges, periods_ns, starts_ns)))
    sources += "\n" + "\n".join(f"v{name} {name} 0 pwl({square(n, period_ns)})"
                                for name, n in zip(("all_equal", "lead"), watchers))
    deck = tmp_path / "ring.sp"
    deck.write_text(f"ring figures on set waveforms\nvdd vdd 0 1.2\n{sources}\n.tran 5p 21n\n{ring_control()}\n.end\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M)}


@pytest.mark.parametrize("edges", [(4, 6, 8), (8, 4, 6), (6, 8, 4)])
def test_ring_bench_takes_the_least_stage(tmp_path, edges):
    assert ring_figures(tmp_path, edges)["stage_edges"] == 4


def test_ring_bench_period_by_hand(tmp_path):
    figures = ring_figures(tmp_path, (6, 6, 6), period_ns=3.0)
    assert figures["period_ns"] == pytest.approx(3.0, abs=0.01)


def test_dead_ring_has_no_period(tmp_path):
    figures = ring_figures(tmp_path, (8, 8, 3))
    assert figures["stage_edges"] == 3 and "period_ns" not in figures


@pytest.mark.parametrize("watchers", [(4, 5), (5, 4)])
def test_ring_bench_takes_the_least_watcher(tmp_path, watchers):
    assert ring_figures(tmp_path, (6, 6, 6), watchers=watchers)["watch_edges"] == 4


def test_ring_bench_counts_a_dead_watcher(tmp_path):
    figures = ring_figures(tmp_path, (6, 6, 6), watchers=(0, 6))
    assert figures["watch_edges"] == 0 and figures["stage_edges"] == 6


def test_ring_bench_without_a_watcher_gives_a_failing_figure(tmp_path):
    deck = tmp_path / "ring.sp"
    sources = "\n".join(f"vy{k} y{k} 0 pwl({square(6, 3.0)})" for k in (1, 2, 3))
    deck.write_text(f"ring figures without watchers\nvdd vdd 0 1.2\n{sources}\n.tran 5p 21n\n{ring_control()}\n.end\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert re.search(r"^watch_edges = -1$", result.stdout, re.M)


@pytest.mark.parametrize("early", [0, 1, 2])
def test_ring_bench_counts_late_edges_of_the_least_stage(tmp_path, early):
    # one stage toggles from 2 ns every 2 ns (one edge after 11 ns), the others from 12 ns every 1 ns
    starts = tuple(2.0 if k == early else 12.0 for k in range(3))
    periods = tuple(4.0 if k == early else 2.0 for k in range(3))
    figures = ring_figures(tmp_path, (6, 6, 6), starts_ns=starts, periods_ns=periods)
    assert figures["stage_edges"] == 6
    assert figures["late_edges"] == 1


# C3 and C2P: decks written from plaid.logic

def cell_function():
    return bench_writer("cell_function")


def cell_half_flip():
    return bench_writer("cell_half_flip")


@pytest.mark.parametrize("cell", ["C3", "C2P"])
def test_cell_decks_are_their_generators_output(cell):
    assert cell_function().path(cell).read_text() == cell_function().deck(cell)
    assert cell_half_flip().path(cell).read_text() == cell_half_flip().deck(cell)


@pytest.mark.parametrize("cell", ["C3", "C2P"])
def test_cell_steps_follow_the_logic(cell):
    module = cell_function()
    pins = logic.inputs(cell)
    y, previous = None, None
    for reset_b, levels, expected in module.steps(cell):
        if previous is None:
            assert reset_b == 0
        else:
            # one thing changes at a time: RESET_B or one input
            changed = [pin for pin in pins if levels[pin] != previous[1][pin]] + (["RESET_B"] if reset_b != previous[0] else [])
            assert len(changed) == 1
        y = logic.next_y(cell, levels, y or 0, reset_b)
        assert expected == y
        previous = (reset_b, levels)


@pytest.mark.parametrize("cell, count", [("C3", 96), ("C2P", 24)])
def test_cell_steps_make_every_change_and_every_reset(cell, count):
    module = cell_function()
    sequence = module.steps(cell)
    assert len(sequence) == count
    key = lambda levels: tuple(levels[pin] for pin in logic.inputs(cell))  # noqa: E731
    # the first step resets from power-up, taken as Y at 0
    made, resets = set(), {(key(sequence[0][1]), 0)}
    for (reset_before, before, y_before), (reset_b, levels, _) in zip(sequence, sequence[1:]):
        if reset_b and reset_before:
            pin = next(pin for pin in logic.inputs(cell) if levels[pin] != before[pin])
            made.add(((key(before), y_before), pin))
        elif not reset_b:
            resets.add((key(levels), y_before))
    _, changes = module.state_graph(cell)
    assert made == set(changes)
    for levels in logic.codes(cell):
        can_hold_one = any(key(steps[-1]) == key(levels) and y for _, steps, y in logic.states(cell))
        assert (key(levels), 1) in resets if can_hold_one else (key(levels), 0) in resets


def test_only_c2p_has_asymmetric_codes():
    module = cell_function()
    assert module.asymmetric_codes("C2P") == {(0, 1), (1, 0)}
    assert module.asymmetric_codes("C3") == set() and module.asymmetric_codes("C2R") == set()
    assert "asymmetry_wrong" not in module.deck("C3")


def test_c2p_steps_test_each_asymmetric_code_from_y_at_one():
    sequence = cell_function().steps("C2P")
    entered = {(levels["A"], levels["P"], y_before, y)
               for (_, _, y_before), (reset_b, levels, y) in zip(sequence, sequence[1:]) if reset_b}
    # A = 0 with P = 1 forces Y to 0, and A = 1 with P = 0 holds a 1
    assert (0, 1, 1, 0) in entered and (1, 0, 1, 1) in entered


def test_a_cell_without_a_function_is_refused():
    with pytest.raises(logic.LogicError, match="no function is written for NOKIT"):
        cell_function().deck("NOKIT")
    with pytest.raises(logic.LogicError, match="no function is written for NOKIT"):
        cell_half_flip().deck("NOKIT")


def function_figures(tmp_path, cell, offsets=None):
    """The function deck's checks on ideal waveforms in place of the cell: each node at the rail
    that the step expects, moved by offsets[(step, node)] volts."""
    module = cell_function()
    text = module.deck(cell)
    sequence = module.steps(cell)
    offsets = offsets or {}
    sources = []
    for node in ("y", "xdut.s0", "xdut.s1", "xdut.s2", "xdut.s3"):
        inverted = node in ("xdut.s0", "xdut.s2")
        def level(k):
            return 1.2 * (sequence[k][2] ^ inverted) + offsets.get((k, node), 0.0)
        points = [f"0 {level(0):.4f}"]
        for k in range(1, len(sequence)):
            t = k * module.STEP_NS
            points.append(f"{t:.2f}n {level(k - 1):.4f} {t + module.EDGE_NS:.2f}n {level(k):.4f}")
        sources.append(f"vw_{node.replace('.', '_')} {node} 0 pwl({' '.join(points)})")
    control = text[text.index(".tran"):]
    deck = tmp_path / "function.sp"
    deck.write_text(f"function checks on ideal waveforms\nvdd vdd 0 1.2\n" + "\n".join(sources) + "\n" + control)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M)}


def test_function_checks_pass_ideal_waveforms(tmp_path):
    figures = function_figures(tmp_path, "C2P")
    assert figures == dict(nodes_wrong=0, nodes_checked=120, asymmetry_wrong=0, asymmetry_checked=10)


def asymmetric_step(cell="C2P"):
    sequence = cell_function().steps(cell)
    return next(k for k, (reset_b, levels, y) in enumerate(sequence)
                if reset_b and (levels["A"], levels["P"]) == (0, 1) and sequence[k - 1][2] == 1)


@pytest.mark.parametrize("offset, wrong", [(0.119, 0), (0.121, 1)])
def test_function_band_on_y_at_an_asymmetric_step(tmp_path, offset, wrong):
    # Y settles 0.119 or 0.121 V off its rail, inside and outside 10 % of 1.2 V
    figures = function_figures(tmp_path, "C2P", {(asymmetric_step(), "y"): offset})
    assert figures["nodes_wrong"] == wrong and figures["asymmetry_wrong"] == wrong


@pytest.mark.parametrize("node", ["xdut.s0", "xdut.s3"])
def test_function_band_on_a_storage_node(tmp_path, node):
    k = asymmetric_step()
    figures = function_figures(tmp_path, "C2P", {(k, node): 0.121 * (1 if node == "xdut.s3" else -1),
                                                 (k + 1, node): 0.119 * (1 if node == "xdut.s3" else -1)})
    # a storage node counts in nodes_wrong only, and the step that stays inside the band not at all
    assert figures["nodes_wrong"] == 1 and figures["asymmetry_wrong"] == 0


def flip_levels(text, hold, struck):
    """The .ic levels of the half-flip deck, as fractions of VDD, evaluated for one start."""
    ic = text[text.index(".ic"):text.index("\n\n", text.index(".ic"))].replace("\n+", " ")
    f0, f2 = int(struck == 0), int(struck == 2)
    found = {}
    for node, expression in re.findall(r"v\(([^)]+)\)=\{vdd\*([^{}]*)\}", ic):
        found[node] = eval(expression, {}, dict(hold=hold, f0=f0, f2=f2))  # noqa: S307
    return found


@pytest.mark.parametrize("cell", ["C3", "C2P"])
@pytest.mark.parametrize("hold", [0, 1])
@pytest.mark.parametrize("struck", [0, 2])
def test_half_flip_flips_one_node_of_each_pair(cell, hold, struck):
    levels = flip_levels(cell_half_flip().deck(cell), hold, struck)
    held = {"xdut.s0": 1 - hold, "xdut.s2": 1 - hold, "xdut.s1": hold, "xdut.s3": hold, "y": hold, "xdut.yk": 1 - hold}
    flipped = {node for node, level in levels.items() if level != held[node]}
    assert len(flipped & {"xdut.s0", "xdut.s2"}) == 1 and len(flipped & {"xdut.s1", "xdut.s3"}) == 1
    assert f"xdut.s{struck}" in flipped and "y" not in flipped


@pytest.mark.parametrize("cell, starts", [("C3", 24), ("C2P", 4)])
def test_half_flip_starts_in_every_held_state(cell, starts):
    module = cell_half_flip()
    text = module.deck(cell)
    held = [name for name, _, _ in logic.states(cell) if name.startswith("held")]
    assert [line[2:] for line in text.splitlines() if line.startswith("* held")] == held
    assert text.count("foreach k 0 2") * 2 == starts


def test_half_flip_of_a_cell_that_holds_nothing_fails(monkeypatch):
    module = cell_half_flip()
    monkeypatch.setitem(logic.CELLS, "NOKIT", (("A",), lambda a, y: a))
    with pytest.raises(logic.LogicError, match="NOKIT holds no state"):
        module.deck("NOKIT")
