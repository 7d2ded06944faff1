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
    "a_rise": (run("a_rise", dict(_R, A=0, B=1), [("RESET_B", 1), ("A", 1)], (1, "rise")), ("inputs", 6)),
    "b_fall": (run("b_fall", dict(_R, A=0, B=0), [("RESET_B", 1), ("A", 1), ("B", 1), ("A", 0), ("B", 0)],
                   (4, "fall")), ("inputs", 8)),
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


@pytest.fixture(scope="module")
def walks(tmp_path_factory):
    folder = tmp_path_factory.mktemp("walks")
    return {arc_run.name: one_point(arc_run, folder / arc_run.name) for arc_run in characterise.C2R.runs}


@pytest.mark.parametrize("name", list(SEPARATE))
def test_walk_gives_the_separate_run_figures_within_one_percent(name, walks, tmp_path, capsys):
    separate, (walk, event) = SEPARATE[name]
    (alone,) = one_point(separate, tmp_path)
    walked = next(point for point in walks[walk] if point["event"] == event)
    with capsys.disabled():
        print(f"\n{name} at {SLEW} ns, {LOAD} pF: delay {alone['delay'] * 1e12:.2f} and {walked['delay'] * 1e12:.2f} ps, "
              f"slew {alone['transition'] * 1e12:.2f} and {walked['transition'] * 1e12:.2f} ps, "
              f"energy {alone['energy'] * 1e15:.3f} and {walked['energy'] * 1e15:.3f} fJ")
    for key in ("delay", "transition", "energy"):
        assert walked[key] == pytest.approx(alone[key], rel=0.01, abs=0), key


def test_bracketed_search_gives_the_fine_search_figures_within_one_percent(walks, tmp_path, capsys):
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

        low, high = characterise.bracket(clear["delay"] * 1e9, related)
        recovery, _ = characterise.boundary(lambda gap: outcome(gap)[0], low, high)
        clean, _ = characterise.boundary(lambda gap: not any(outcome(gap)), low, high)
        bracketed = len(seen)

        # the search that the bracket replaced: 2.5 ns either side, to 1 ps
        fine_recovery, _ = characterise.boundary(lambda gap: outcome(gap)[0], -2.5, 2.5, steps=13)
        fine_clean, _ = characterise.boundary(lambda gap: not any(outcome(gap)), -2.5, 2.5, steps=13)
    with capsys.disabled():
        print(f"\nrecovery {recovery:.4f} and {fine_recovery:.4f} ns, removal {-clean:.4f} and {-fine_clean:.4f} ns, "
              f"{bracketed} runs in the bracket")
    assert recovery == pytest.approx(fine_recovery, rel=0.01, abs=0)
    assert clean == pytest.approx(fine_clean, rel=0.01, abs=0)
