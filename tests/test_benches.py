import importlib.util
import re
import subprocess

import pytest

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
