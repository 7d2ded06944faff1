import re
from pathlib import Path

import pytest

from plaid import characterise, liberty, verilog
from plaid.characterise import CharacteriseError

CASES = Path(__file__).resolve().parent / "cases" / "characterise"


def point_line(edge="rise", slew=0.0186, load=0.001, delay=2e-11, slewout=1e-11, qin=-4e-15, qdd=-5e-15, idd=-1e-11,
               vend=1.2, t0=2e-10, t1=1.3e-9, vdd=1.2, event=0):
    return f"point {event} {edge} {slew} {load} {delay} {slewout} {qin} {qdd} {idd} {vend} {t0} {t1} {vdd}"


# reading the runs

def test_points_are_read_with_the_load_energy_taken_off_a_rise():
    rise, fall = characterise.parse_points([point_line(), point_line(edge="fall", vend=0.0, event=3)], 2)
    assert (rise["edge"], fall["edge"]) == ("rise", "fall")
    assert (rise["event"], fall["event"]) == (0, 3)
    assert rise["energy"] == pytest.approx(5e-15 * 1.2 - 0.001e-12 * 1.44, rel=1e-9, abs=0)
    assert fall["energy"] == pytest.approx(5e-15 * 1.2, rel=1e-9, abs=0)
    assert rise["charge"] == pytest.approx(4e-15, rel=1e-9, abs=0)
    assert rise["window"] == pytest.approx(1.1e-9, rel=1e-9, abs=0)


def test_an_edge_still_drawing_current_fails():
    # 1 uA over a tenth of a 1.1 ns window is 22 % of the 5 fC drawn
    with pytest.raises(CharacteriseError, match="still drawn"):
        characterise.parse_points([point_line(idd=-1e-5)], 1)


@pytest.mark.parametrize("line, message", [
    (point_line(vend="nan"), "cannot read"),
    ("point 0 rise 0.0186 0.001 2e-11", "cannot read"),
    (point_line().replace("point 0 ", "point x "), "cannot read"),
    (point_line(edge="up"), "cannot read"),
    (point_line(vend=0.5), "not settled"),
    (point_line(slewout=-1e-12), "delay"),
])
def test_a_bad_point_fails(line, message):
    with pytest.raises(CharacteriseError, match=message):
        characterise.parse_points([line], 1)


def test_a_missing_point_fails():
    with pytest.raises(CharacteriseError, match="1 points read, 2 expected"):
        characterise.parse_points([point_line()], 2)


def test_missing_extracted_netlist_fails(tmp_path):
    corner = characterise.corners()["typ_1p20V_25C"]
    with pytest.raises(CharacteriseError, match="no extracted netlist"):
        characterise.jobs_for(["INV_X1"], "typ_1p20V_25C", corner, tmp_path, tmp_path / "out")


def test_unknown_cell_fails(capsys):
    assert characterise.main(["nokit_inv", "--corner", "typ_1p20V_25C"]) == 1
    assert "no characterisation set up for nokit_inv" in capsys.readouterr().err


def test_failing_ngspice_run_fails(tmp_path):
    (tmp_path / "bad.sp").write_text("a deck that ngspice cannot read\nx1 a b nosuchcell\n.tran 1p 1n\n.end\n")
    (tmp_path / "control.txt").write_text("run\nquit\n")
    with pytest.raises(CharacteriseError, match="ngspice failed"):
        characterise.ngspice(tmp_path, "bad.sp", tmp_path / "control.txt")


# timeline

def test_measured_event_ramps_at_the_table_slew():
    arc_run = characterise.C2R.arcs[1].runs[0]
    starts, widths, stop = characterise.timeline(arc_run, 0.6, 0.1)
    measured = {k for k, _ in arc_run.measured}
    assert len(measured) == 4
    assert [widths[k] for k in sorted(measured)] == [pytest.approx(0.6 / 0.6)] * 4
    assert all(w == pytest.approx(characterise.QUICK_NS / 0.6) for k, w in enumerate(widths) if k not in measured)
    assert starts == sorted(starts) and stop > starts[-1] + widths[-1]


def test_quiet_event_settles_without_the_load():
    arc_run = characterise.C2R.runs[0]
    starts, widths, _ = characterise.timeline(arc_run, 0.6, 0.1)
    for k in range(len(starts) - 1):
        gap = starts[k + 1] - starts[k] - 2 * widths[k]
        load_share = 0.0 if k in arc_run.quiet else characterise.SETTLE_NS_PER_PF * 0.1
        assert gap == pytest.approx(characterise.SETTLE_NS + load_share, abs=1e-9), k


# walks

def test_every_c2r_arc_is_tabled_from_one_walk_or_the_other():
    assert [run.name for run in characterise.C2R.runs] == ["inputs", "reset"]
    for arc in characterise.C2R.arcs:
        for arc_run, k in arc.events:
            assert arc_run.events[k][0] == arc.related and k in dict(arc_run.measured)


def test_walk_events_move_y_as_a_c_element_does():
    for arc_run in characterise.C2R.runs:
        levels = dict(arc_run.start)
        y = 0
        for k, (pin, level) in enumerate(arc_run.events):
            levels[pin] = level
            before = y
            if not levels["RESET_B"]:
                y = 0
            elif levels["A"] == levels["B"]:
                y = levels["A"]
            if k in dict(arc_run.measured):
                assert dict(arc_run.measured)[k] == {1: "rise", -1: "fall"}.get(y - before), (arc_run.name, k)
            assert (k in arc_run.quiet) == (y == before), (arc_run.name, k)


# constraint search

def test_bracket_from_the_clear_delay_by_hand():
    # 0.4 ns clear delay, a related slew of 0.3294 ns ramps in 0.549 ns
    low, high = characterise.bracket(0.4, 0.3294)
    assert (low, high) == (pytest.approx(0.1, abs=0), pytest.approx(0.8 + 0.549 / 4, abs=1e-12))


@pytest.mark.parametrize("edge, rising", [(0.31, True), (0.24, False)])
def test_boundary_finds_the_change_either_way(edge, rising):
    calls = []

    def good(gap):
        calls.append(gap)
        return (gap > edge) == rising

    (low, high), at_high = characterise.boundary(good, 0.1, 0.9)
    assert low < edge <= high and high - low == pytest.approx(0.8 / 2 ** characterise.STEPS, abs=1e-12)
    assert at_high == rising
    assert len(calls) == characterise.STEPS + 2


def cell_edges(recovery, clean):
    """(Y ends at 1, runt) of a cell whose release must lead by `recovery` for Y to end at 1,
    and by no more than `clean` for Y to stay quietly at 0."""
    return lambda gap: (gap > recovery, clean < gap <= recovery)


# a clear delay of 0.4 ns and a related slew of 0.3294 ns give the bracket 0.1 to 0.9372 ns
LOW, HIGH = characterise.bracket(0.4, 0.3294)
WHAT = "C2R: RESET_B against A falling at slews 0.0186 and 0.3294 ns"


@pytest.mark.parametrize("recovery, clean", [(HIGH - 1e-6, HIGH - 0.2), (0.5, LOW + 1e-6), (0.5, 0.3)])
def test_limits_just_inside_the_bracket_are_found_on_their_safe_side(recovery, clean):
    found, found_clean, resolution = characterise.search(cell_edges(recovery, clean), 0.4, 0.3294, WHAT)
    assert resolution == pytest.approx((HIGH - LOW) / 2 ** characterise.STEPS, abs=1e-12)
    assert 0 <= found - recovery <= resolution
    assert 0 <= clean - found_clean <= resolution


@pytest.mark.parametrize("recovery, clean, which", [(HIGH + 1e-6, 0.5, "recovery"), (0.5, LOW - 1e-6, "removal")])
def test_limits_just_outside_the_bracket_fail_naming_the_arc(recovery, clean, which):
    with pytest.raises(CharacteriseError, match=f"{WHAT}, {which}: both ends of the bracket"):
        characterise.search(cell_edges(recovery, clean), 0.4, 0.3294, WHAT)


def test_limits_within_one_step_fail():
    resolution = (HIGH - LOW) / 2 ** characterise.STEPS
    with pytest.raises(CharacteriseError, match="no window"):
        characterise.search(cell_edges(0.5, 0.5 - resolution / 4), 0.4, 0.3294, WHAT)


class Session:
    def __init__(self, values):
        self.given = values

    def values(self, commands):
        return dict(self.given)


@pytest.mark.parametrize("values", [{"ypeak": 0.1}, {"yend": 0.0}, {}])
def test_garbled_gap_run_fails(values):
    constraint = characterise.CONSTRAINTS["C2R"][0]
    with pytest.raises(CharacteriseError, match="no final level"):
        characterise.gap_outcome(Session(values), constraint, "y", 0.3, 0.0186, 0.0186, 1.2)


def test_gap_run_reads_a_runt():
    constraint = characterise.CONSTRAINTS["C2R"][0]
    assert characterise.gap_outcome(Session({"yend": 0.01, "ypeak": 0.13}), constraint, "y", 0.3, 0.0186, 0.0186,
                                    1.2) == (False, True)
    assert characterise.gap_outcome(Session({"yend": 0.01, "ypeak": 0.11}), constraint, "y", 0.3, 0.0186, 0.0186,
                                    1.2) == (False, False)


def clear_runs(first, second):
    walk = characterise.C2R.runs[1]
    points = []
    for k, delay in ((1, first), (4, second), (8, 0.1)):
        for slew in characterise.SLEWS:
            points.append(dict(event=k, edge="fall", slew=slew, load=characterise.CONSTRAINT_LOAD, delay=delay * 1e-9))
    return {walk.name: {"points": points}}


@pytest.mark.parametrize("first, second", [(0.3, 0.2), (0.2, 0.3)])
def test_clear_delay_is_the_slowest_state_in_either_order(first, second):
    found = characterise.clear_delays(characterise.C2R, clear_runs(first, second))
    assert list(found.values()) == [pytest.approx(0.3, abs=1e-12)] * 3


def test_clear_delay_missing_at_a_constrained_slew_fails():
    runs = clear_runs(0.3, 0.2)
    runs["reset"]["points"] = [p for p in runs["reset"]["points"] if p["slew"] != characterise.SLEWS[3]]
    with pytest.raises(CharacteriseError, match="no clear arc delay"):
        characterise.clear_delays(characterise.C2R, runs)


def test_run_counts_by_cell():
    result = {"runs": [dict(cell="C2R", runs=25), dict(cell="INV_X1", runs=49), dict(cell="C2R", runs=131)]}
    assert characterise.counts(result) == {"C2R": 156, "INV_X1": 49}


# Liberty

TWO = characterise.run("two", dict(A=0, B=0), [("A", 1), ("B", 1), ("B", 0), ("A", 0), ("B", 1), ("A", 1), ("A", 0)],
                       (1, "rise"), (2, "fall"), (5, "rise"), (6, "fall"), quiet=(0, 3, 4))
TWO_CELL = characterise.Cell("TWO", ("A", "B"), "Y", "A&B", (
    characterise.Arc("A", "positive_unate", "combinational", "B", ((TWO, 5), (TWO, 6))),
    characterise.Arc("B", "positive_unate", "combinational", "A", ((TWO, 1), (TWO, 2)))), points=(0,),
    leakage=(("", {}),))


def two_runs(first, second):
    """A's events carry `first`, B's `second`, as delay in ns and input charge in fC."""
    points = []
    for k, edge, value in ((1, "rise", second), (2, "fall", second), (5, "rise", first), (6, "fall", first)):
        points.append(dict(event=k, edge=edge, slew=characterise.SLEWS[0], load=characterise.LOADS[0],
                           delay=value * 1e-9, transition=value * 1e-9, energy=0.0, charge=value * 1e-15,
                           window=1e-9))
    return {("TWO", "two"): {"points": points}, ("TWO", "leakage"): {"leakage": [("", 1e-12)]}}


@pytest.mark.parametrize("first, second", [(0.3, 0.1), (0.1, 0.3)])
def test_liberty_takes_each_arc_from_its_own_events_in_either_order(first, second):
    text = "\n".join(liberty.cell_group(TWO_CELL, 1.0, two_runs(first, second), 1.0))
    pins = {name: text.split(f"pin ({name})")[1] for name in ("A", "B")}
    assert f"capacitance : {first * 1e-3:.6g};" in pins["A"]
    assert f"capacitance : {second * 1e-3:.6g};" in pins["B"]
    arcs = text.split("timing ()")[1:]
    assert f'"{first:.6g}"' in arcs[0] and f'"{second:.6g}"' not in arcs[0]
    assert f'"{second:.6g}"' in arcs[1] and f'"{first:.6g}"' not in arcs[1]


def points(delays):
    return [dict(edge="rise", slew=s, load=c, delay=d, transition=d / 2, energy=1e-15) for (s, c), d in delays.items()]


@pytest.mark.parametrize("order", [1, -1])
def test_slowest_side_state_is_tabled_in_either_order(order):
    fast = points({(0.1, 0.01): 1e-10, (0.1, 0.02): 2e-10})
    slow = points({(0.1, 0.01): 3e-10, (0.1, 0.02): 1.5e-10})
    rows = liberty.grid((fast + slow)[::order], "delay", 1e9, [0.1], [0.01, 0.02])
    assert rows == ["0.3, 0.2"]


def test_point_outside_the_runs_fails():
    with pytest.raises(liberty.LibertyError, match="no delay at slew 0.5 ns"):
        liberty.grid(points({(0.1, 0.01): 1e-10}), "delay", 1e9, [0.1, 0.5], [0.01])


def test_areas_from_the_lef():
    found = liberty.areas(CASES / "two.lef")
    assert found == {"ONE": pytest.approx(0.96 * 5.04), "TWO": pytest.approx(1.92 * 5.04)}


def test_lef_without_sizes_fails():
    with pytest.raises(liberty.LibertyError, match="no MACRO with a SIZE"):
        liberty.areas(CASES / "nosize.lef")


# Verilog

@pytest.mark.parametrize("function, expected", [("!A", "~A"), ("A&B", "A&B"), ("A*B", "A&B"), ("A+B", "A|B"),
                                                ("1", "1'b1"), ("0", "1'b0"), ("A B", "A & B")])
def test_liberty_functions_as_verilog(function, expected):
    assert verilog.expression(function) == expected


def test_statetable_as_a_primitive():
    lines = verilog.udp("C", ["A", "B", "R"], ["- - L : - : L", "H H H : - : H", "H L H : - : N"])
    assert "    ? ? 0 : ? : 0 ;" in lines and "    1 1 1 : ? : 1 ;" in lines and "    1 0 1 : ? : - ;" in lines


def test_statetable_row_short_of_inputs_fails():
    with pytest.raises(verilog.VerilogError, match="every input"):
        verilog.udp("C", ["A", "B", "R"], ["- L : - : L"])


def test_missing_liberty_fails():
    with pytest.raises(verilog.VerilogError, match="no Liberty"):
        verilog.verilog(CASES / "absent.lib")


def test_every_deck_holds_ngspice_to_one_thread():
    netlist = Path(__file__).resolve().parent.parent / "build" / "extracted" / "C2R.spice"
    assert netlist.is_file(), "run make extract first"
    corner = characterise.corners()["typ_1p20V_25C"]
    for arc in characterise.C2R.arcs:
        for arc_run in arc.runs:
            assert characterise.control(characterise.C2R, arc_run, [0.1], [0.01])[0] == "set num_threads=1"
    _, controls = characterise.leakage_deck(characterise.C2R, netlist, corner)
    assert controls[0] == "set num_threads=1"


def test_clear_path_takes_the_release_delay():
    models = verilog.verilog(Path(__file__).resolve().parent.parent / "lib" / "plaid_typ_1p20V_25C.lib")
    clear = re.search(r"^    \(RESET_B => Y\) = \(([\d.]+), ([\d.]+)\);", models, re.M)
    release = re.search(r"^    if \(A&B\) \(RESET_B => Y\) = \(([\d.]+), ([\d.]+)\);", models, re.M)
    assert clear and release
    assert clear.group(1) == release.group(1) and clear.group(2) != clear.group(1)


@pytest.mark.parametrize("share, fails", [(0.95, False), (1.05, True)])
def test_charge_still_to_come_just_either_side_of_its_limit(share, fails):
    # 500 fC drawn over 1.1 ns: 1 % is 5 fC, which a tenth of the window carries at 45.5 uA
    idd = -share * 0.01 * 500e-15 / 1.1e-10
    line = point_line(qdd=-500e-15, idd=idd)
    if fails:
        with pytest.raises(CharacteriseError, match="still drawn"):
            characterise.parse_points([line], 1)
    else:
        assert characterise.parse_points([line], 1)


@pytest.mark.parametrize("steps, fails", [(1, True), (2, False)])
def test_recovery_window_of_one_step_fails_and_two_pass(steps, fails):
    resolution = 0.8 / 2 ** characterise.STEPS
    clean = 0.1 + 37 * resolution
    if fails:
        with pytest.raises(CharacteriseError, match="no window"):
            characterise.check_window("C2R", clean + steps * resolution, clean, resolution)
    else:
        characterise.check_window("C2R", clean + steps * resolution, clean, resolution)
