import os
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import pytest

from plaid import characterise
from plaid.characterise import Cell, run
from plaid.spice import Session, prepare_folder

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "extracted" / "C2R.spice"
TYP = characterise.corners()["typ_1p20V_25C"]
SLEW, LOAD = characterise.SLEWS[1], characterise.LOADS[1]

# the separate runs that the walks replace, each from reset
_R = dict(RESET_B=0)
SEPARATE = {
    "a_rise": (run("a_rise", dict(_R, A=0, B=1), [("RESET_B", 1), ("A", 1)], (1, "rise")), ("inputs", 5)),
    "a_fall": (run("a_fall", dict(_R, A=0, B=0), [("RESET_B", 1), ("A", 1), ("B", 1), ("B", 0), ("A", 0)],
                   (4, "fall")), ("inputs", 3)),
    "b_rise": (run("b_rise", dict(_R, A=1, B=0), [("RESET_B", 1), ("B", 1)], (1, "rise")), ("inputs", 1)),
    "b_fall": (run("b_fall", dict(_R, A=0, B=0), [("RESET_B", 1), ("A", 1), ("B", 1), ("A", 0), ("B", 0)],
                   (4, "fall")), ("inputs", 7)),
    "clear": (run("clear", dict(_R, A=0, B=0), [("RESET_B", 1), ("A", 1), ("B", 1), ("RESET_B", 0)], (3, "fall")),
              ("reset", 1)),
    "release": (run("release", dict(_R, A=1, B=1), [("RESET_B", 1)], (0, "rise")), ("reset", 0)),
}


def one_point(arc_run, folder, slew=SLEW, load=LOAD):
    """The points of a run at one slew and load."""
    assert NETLIST.is_file(), "run make extract first"
    cell = Cell("C2R", characterise.C2R.inputs, "Y", "IQ")
    folder = prepare_folder(folder)
    (folder / "arc.sp").write_text(characterise.arc_deck(cell, arc_run, NETLIST, TYP))
    (folder / "control.txt").write_text("\n".join(characterise.control(cell, arc_run, [slew], [load])) + "\nquit\n")
    lines = characterise.ngspice(folder, "arc.sp", folder / "control.txt")
    return characterise.parse_points(lines, len(arc_run.measured))


POINTS = {"table": (SLEW, LOAD), "fastest": (characterise.SLEWS[0], characterise.LOADS[0])}


def _one(job):
    arc_run, folder, point = job
    return one_point(arc_run, folder, *POINTS[point])


@pytest.fixture(scope="module")
def found(tmp_path_factory):
    """Both walks and every separate run at both points, run side by side, one ngspice a core."""
    folder = tmp_path_factory.mktemp("walks")
    runs = list(characterise.C2R.runs) + [separate for separate, _ in SEPARATE.values()]
    jobs = [(arc_run, folder / f"{arc_run.name}_{point}", point) for arc_run in runs for point in POINTS]
    with ProcessPoolExecutor(max_workers=len(os.sched_getaffinity(0))) as pool:
        results = list(pool.map(_one, jobs))
    return {(arc_run.name, point): result for (arc_run, _, point), result in zip(jobs, results)}


def walked_and_alone(name, point, found):
    _, (walk, event) = SEPARATE[name]
    (alone,) = found[name, point]
    return next(p for p in found[walk, point] if p["event"] == event), alone


# listed misses: past 1 % at the fastest point, where a walk event follows a different history
# from the separate run's, or, for B rising, the same events, which leaves the charge integral
# over a 31 ps ramp
HISTORY = "listed miss: the walk's history before the event moves it past 1 % at the fastest point"
OVER = {("a_rise", "fastest", "delay"): HISTORY, ("a_rise", "fastest", "charge"): HISTORY,
        ("a_fall", "fastest", "charge"): HISTORY, ("clear", "fastest", "charge"): HISTORY,
        ("b_rise", "fastest", "charge"): "listed miss: the same events as the separate run, 1.2 % apart in the "
                                         "charge over a 31 ps ramp"}
CASES = [pytest.param(name, point, key, marks=pytest.mark.xfail(strict=True, reason=OVER[name, point, key]))
         if (name, point, key) in OVER else (name, point, key)
         for name in SEPARATE for point in POINTS for key in ("delay", "transition", "energy", "charge")]


@pytest.mark.parametrize("name, point, key", CASES)
def test_walk_gives_the_separate_run_figures_within_one_percent(name, point, key, found, capsys):
    walked, alone = walked_and_alone(name, point, found)
    with capsys.disabled():
        print(f"\n{name} at {POINTS[point]}: {key} {alone[key]:.6g} alone and {walked[key]:.6g} in the walk")
    assert walked[key] == pytest.approx(alone[key], rel=0.01, abs=0)


def test_bracketed_search_gives_the_fine_search_figures_within_one_percent(tmp_path, capsys):
    constraint = characterise.CONSTRAINTS["C2R"][0]
    constrained, related = characterise.SLEWS[0], characterise.SLEWS[3]
    (clear,) = [p for p in one_point(characterise.C2R.runs[1], tmp_path / "clear", constrained,
                                     characterise.CONSTRAINT_LOAD) if p["event"] == 1]
    folder = prepare_folder(tmp_path / "constraint")
    (folder / "constraint.sp").write_text(characterise.constraint_deck(characterise.C2R, constraint, NETLIST, TYP))
    with Session(folder / "constraint.sp", folder, timeout=characterise.TIMEOUT) as session:
        seen = {}

        def outcome(gap):
            if gap not in seen:
                seen[gap] = characterise.gap_outcome(session, constraint, "y", gap, constrained, related, TYP["vdd"])
            return seen[gap]

        recovery, clean, _ = characterise.search(outcome, clear["delay"] * 1e9, related, "C2R")
        bracketed = len(seen)

        # the search that the bracket replaced, 2.5 ns either side, here halved 13 times to 0.6 ps
        fine_recovery = sum(characterise.boundary(lambda gap: outcome(gap)[0], -2.5, 2.5, steps=13)[0]) / 2
        fine_clean = sum(characterise.boundary(lambda gap: not any(outcome(gap)), -2.5, 2.5, steps=13)[0]) / 2
    with capsys.disabled():
        print(f"\nrecovery {recovery:.4f} and {fine_recovery:.4f} ns, removal {-clean:.4f} and {-fine_clean:.4f} ns, "
              f"{bracketed} runs in the bracket")
    assert recovery == pytest.approx(fine_recovery, rel=0.01, abs=0)
    assert clean == pytest.approx(fine_clean, rel=0.01, abs=0)


# C3's reset walk clears from A, B and C high and from C alone low, which must hold the slowest
# clear of every state that holds Y at 1
C3_NETLIST = ROOT / "build" / "extracted" / "C3.spice"
HELD_HIGH = ("110", "101", "011", "100", "010", "001")


def every_clear():
    events, measured = [("RESET_B", 1), ("RESET_B", 0), ("RESET_B", 1)], [1]
    for code in HELD_HIGH:
        low = [pin for pin, level in zip("ABC", code) if level == "0"]
        events += [(pin, 0) for pin in low] + [("RESET_B", 0)]
        measured.append(len(events) - 1)
        events += [("RESET_B", 1)] + [(pin, 1) for pin in low]
    return characterise.walk("C3", "clears", dict(RESET_B=0, A=1, B=1, C=1), events, tuple(measured))


def _clears(job):
    folder, slew, load = job
    assert C3_NETLIST.is_file(), "run make extract first"
    arc_run = every_clear()
    cell = Cell("C3", characterise.C3.inputs, "Y", "IQ")
    folder = prepare_folder(folder)
    (folder / "arc.sp").write_text(characterise.arc_deck(cell, arc_run, C3_NETLIST, TYP))
    (folder / "control.txt").write_text("\n".join(characterise.control(cell, arc_run, [slew], [load])) + "\nquit\n")
    found = characterise.parse_points(characterise.ngspice(folder, "arc.sp", folder / "control.txt"),
                                      len(arc_run.measured))
    return dict(zip(("111",) + HELD_HIGH, (point["delay"] for point in found)))


def test_c3_reset_walk_clears_from_the_slowest_states(tmp_path, capsys):
    # the fastest and the slowest input slew into the least load, where the margin was least
    points = [(characterise.SLEWS[0], characterise.LOADS[0]), (characterise.SLEWS[6], characterise.LOADS[0])]
    jobs = [(tmp_path / f"clears_{k}", slew, load) for k, (slew, load) in enumerate(points)]
    with ProcessPoolExecutor(max_workers=min(len(jobs), len(os.sched_getaffinity(0)))) as pool:
        results = list(pool.map(_clears, jobs))
    walked = {"111", "110"}
    for (slew, load), delays in zip(points, results):
        with capsys.disabled():
            print(f"\nC3 clear at {slew} ns, {load} pF: "
                  + ", ".join(f"{code} {delay * 1e12:.1f} ps" for code, delay in delays.items()))
        assert max(delays[code] for code in walked) == max(delays.values())
