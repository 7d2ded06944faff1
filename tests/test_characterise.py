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


@pytest.mark.parametrize("cell, released", [("C2R", "A&B"), ("C3", "A&B&C"), ("C2P", "A&P")])
def test_clear_path_takes_the_release_delay(cell, released):
    models = verilog.verilog(Path(__file__).resolve().parent.parent / "lib" / "plaid_typ_1p20V_25C.lib")
    module = re.search(rf"^module {cell} \(.*?^endmodule", models, re.M | re.S)
    assert module, f"no module {cell}"
    clear = re.search(r"^    \(RESET_B => Y\) = \(([\d.]+), ([\d.]+)\);", module.group(0), re.M)
    release = re.search(rf"^    if \({re.escape(released)}\) \(RESET_B => Y\) = \(([\d.]+), ([\d.]+)\);",
                        module.group(0), re.M)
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


# C3 and C2P

from plaid import logic  # noqa: E402

NEW = [characterise.C3, characterise.C2P]


@pytest.mark.parametrize("cell", NEW, ids=lambda cell: cell.name)
def test_walk_events_move_y_as_plaid_logic_does(cell):
    for arc_run in cell.runs:
        levels, y = dict(arc_run.start), 0
        for k, (pin, level) in enumerate(arc_run.events):
            levels[pin] = level
            before, y = y, logic.next_y(cell.name, levels, y, levels["RESET_B"])
            if k in dict(arc_run.measured):
                assert dict(arc_run.measured)[k] == {1: "rise", -1: "fall"}.get(y - before), (arc_run.name, k)
            assert (k in arc_run.quiet) == (y == before), (arc_run.name, k)
            assert k not in arc_run.probed or y == before


@pytest.mark.parametrize("cell", NEW, ids=lambda cell: cell.name)
def test_every_arc_is_tabled_from_events_of_its_own_pin_under_its_condition(cell):
    for arc in cell.arcs:
        for arc_run, k in arc.events:
            levels = dict(arc_run.start)
            for pin, level in arc_run.events[:k]:
                levels[pin] = level
            assert arc_run.events[k][0] == arc.related and k in dict(arc_run.measured)
            for term in filter(None, arc.when.split("&")):
                assert levels[term.lstrip("!")] == (0 if term.startswith("!") else 1), (arc.related, arc.when, k)


def test_c3_has_a_rise_and_a_fall_arc_for_every_input():
    found = {(arc.related, arc.when, edge) for arc in characterise.C3.arcs for edge in arc.edges}
    for pin, others in (("A", "B&C"), ("B", "A&C"), ("C", "A&B")):
        negated = "&".join(f"!{other}" for other in others.split("&"))
        assert {(pin, others, "rise"), (pin, negated, "fall")} <= found


def test_c2p_has_p_rising_and_no_p_falling_arc():
    found = {(arc.related, arc.when, edge) for arc in characterise.C2P.arcs for edge in arc.edges}
    assert {edge for related, _, edge in found if related == "P"} == {"rise"}
    assert {("P", "A", "rise"), ("A", "P", "rise"), ("A", "P", "fall"), ("A", "!P", "fall")} <= found


def test_c2p_p_falls_for_its_charge_alone():
    (inputs,) = [arc_run for arc_run in characterise.C2P.runs if arc_run.name == "inputs"]
    assert [inputs.events[k] for k in inputs.probed] == [("P", 0)]


@pytest.mark.parametrize("cell", NEW, ids=lambda cell: cell.name)
def test_statetable_rows_equal_plaid_logic(cell):
    columns, node, rows = cell.statetable
    assert (columns.split(), node) == ([*logic.inputs(cell.name), "RESET_B"], "IQ")
    level = {"H": 1, "L": 0}
    covered = 0
    for levels in logic.codes(cell.name):
        for reset_b in (0, 1):
            for y in (0, 1):
                given = dict(levels, RESET_B=reset_b)
                matching = [row for row in rows
                            if all(word == "-" or level[word] == given[pin]
                                   for word, pin in zip(row.split(":")[0].split(), columns.split()))]
                assert len(matching) == 1, (given, matching)
                following = matching[0].split(":")[2].strip()
                found = y if following == "N" else level[following]
                assert found == logic.next_y(cell.name, levels, y, reset_b), (given, y)
                covered += 1
    assert covered == 2 ** (len(logic.inputs(cell.name)) + 2)


@pytest.mark.parametrize("cell, count", [(characterise.C3, 16), (characterise.C2P, 7)], ids=["C3", "C2P"])
def test_leakage_in_every_state_plaid_logic_finds_and_two_resets(cell, count):
    assert len(cell.leakage) == count
    for when, levels in cell.leakage:
        y = levels.get("Y", 0)
        assert when.split("&")[-1] == ("Y" if y else "!Y")
        if levels["RESET_B"]:
            assert logic.next_y(cell.name, levels, y) == y, when


def deciding_inputs(name):
    """The inputs whose fall, against the release from reset with every input high, decides Y."""
    found = []
    for pin in logic.inputs(name):
        high = dict.fromkeys(logic.inputs(name), 1)
        release_first = logic.next_y(name, dict(high, **{pin: 0}), logic.next_y(name, high, 0))
        fall_first = logic.next_y(name, dict(high, **{pin: 0}), 0)
        if release_first != fall_first:
            found.append(pin)
    return found


@pytest.mark.parametrize("name, expected", [
    ("C2R", [("A", "B"), ("B", "A")]),
    ("C3", [("A", "B&C"), ("B", "A&C"), ("C", "A&B")]),
    ("C2P", [("P", "A")]),
])
def test_recovery_and_removal_against_every_input_that_decides_the_state(name, expected):
    found = [(c.related, "&".join(pin if level else f"!{pin}" for pin, level in c.held))
             for c in characterise.CONSTRAINTS[name]]
    assert found == expected
    assert [related for related, _ in found] == deciding_inputs(name)
    assert all(c.pin == "RESET_B" for c in characterise.CONSTRAINTS[name])


def test_walk_with_a_measured_event_that_leaves_y_fails():
    with pytest.raises(CharacteriseError, match="do not move Y"):
        characterise.walk("C2P", "bad", dict(RESET_B=0, A=1, P=0), [("RESET_B", 1), ("P", 1), ("P", 0)], (1, 2))


def test_walk_with_a_probed_event_that_moves_y_fails():
    with pytest.raises(CharacteriseError, match="do not move Y"):
        characterise.walk("C2P", "bad", dict(RESET_B=0, A=1, P=0), [("RESET_B", 1), ("P", 1)], (), probed=(1,))


def charge_line(event=2, slew=0.0186, load=0.001, charge=-3e-15):
    return f"charge {event} {slew} {load} {charge}"


def test_probed_charges_are_read():
    (found,) = characterise.parse_charges([point_line(), charge_line()], 1)
    assert found == dict(event=2, slew=0.0186, load=0.001, charge=pytest.approx(3e-15, rel=1e-9, abs=0))


@pytest.mark.parametrize("lines, message", [
    ([charge_line(charge="nan")], "cannot read"),
    (["charge 2 0.0186 0.001"], "cannot read"),
    ([], "0 charges read, 1 expected"),
    ([charge_line(), charge_line()], "2 charges read, 1 expected"),
])
def test_garbled_or_missing_probed_charge_fails(lines, message):
    with pytest.raises(CharacteriseError, match=message):
        characterise.parse_charges(lines, 1)


def test_c2p_control_probes_p_falling_at_the_table_slew():
    (inputs,) = [arc_run for arc_run in characterise.C2P.runs if arc_run.name == "inputs"]
    lines = characterise.control(characterise.C2P, inputs, [0.6], [0.1])
    assert sum(line.startswith('echo "charge 2 ') for line in lines) == 1
    assert sum(line.startswith('echo "point ') for line in lines) == len(inputs.measured)
    _, widths, _ = characterise.timeline(inputs, 0.6, 0.1)
    assert widths[2] == pytest.approx(0.6 / 0.6)


def clear_runs_of(cell, delays):
    """Clear arc points of `cell`, each clear event carrying its own delay in ns."""
    (clear,) = [arc for arc in cell.arcs if arc.kind == "clear"]
    runs = {}
    for (arc_run, k), delay in zip(clear.events, delays):
        for slew in characterise.SLEWS:
            runs.setdefault(arc_run.name, {"points": []})["points"].append(
                dict(event=k, edge="fall", slew=slew, load=characterise.CONSTRAINT_LOAD, delay=delay * 1e-9))
    return runs


@pytest.mark.parametrize("cell", NEW, ids=lambda cell: cell.name)
@pytest.mark.parametrize("first, second", [(0.3, 0.2), (0.2, 0.3)])
def test_clear_delay_of_new_cells_is_the_slowest_state_in_either_order(cell, first, second):
    found = characterise.clear_delays(cell, clear_runs_of(cell, (first, second)))
    assert list(found.values()) == [pytest.approx(0.3, abs=1e-12)] * 3


def fake_runs(cell, charge=3e-15, probed_charge=None):
    """Runs of `cell` as the characteriser writes them, each figure from its event number."""
    runs = {}
    for arc_run in cell.runs:
        points, charges = [], []
        for slew in (characterise.SLEWS[k] for k in cell.points):
            for load in (characterise.LOADS[k] for k in cell.points):
                for k, edge in arc_run.measured:
                    points.append(dict(event=k, edge=edge, slew=slew, load=load, delay=(k + 1) * 1e-11,
                                       transition=(k + 1) * 5e-12, energy=1e-15, charge=charge, window=1e-9))
                for k in arc_run.probed:
                    charges.append(dict(event=k, slew=slew, load=load,
                                        charge=charge if probed_charge is None else probed_charge))
        runs[cell.name, arc_run.name] = dict(points=points, charges=charges)
    runs[cell.name, "leakage"] = dict(leakage=[(when, 1e-11) for when, _ in cell.leakage])
    for constraint in characterise.CONSTRAINTS[cell.name]:
        slews = [characterise.SLEWS[k] for k in characterise.CONSTRAINT_POINTS]
        runs[cell.name, f"{constraint.pin}:{constraint.related}"] = dict(points=[
            dict(constrained=c, related=r, recovery=0.3, removal=-0.2) for c in slews for r in slews])
    return runs


@pytest.mark.parametrize("rise, fall", [(3e-15, 5e-15), (5e-15, 3e-15)])
def test_c2p_p_fall_capacitance_from_its_probed_charge_in_either_order(rise, fall):
    text = "\n".join(liberty.cell_group(characterise.C2P, 1.0, fake_runs(characterise.C2P, rise, fall), 1.2))
    pin = text.split("pin (P)")[1].split("pin (")[0]
    assert f"rise_capacitance : {rise / 1.2 * 1e12:.6g};" in pin
    assert f"fall_capacitance : {fall / 1.2 * 1e12:.6g};" in pin


def test_c2p_without_its_probed_charge_fails():
    runs = fake_runs(characterise.C2P)
    runs["C2P", "inputs"].pop("charges")
    with pytest.raises(liberty.LibertyError, match="no input charge of P"):
        liberty.cell_group(characterise.C2P, 1.0, runs, 1.2)


def test_c3_without_a_constraint_run_fails():
    runs = fake_runs(characterise.C3)
    runs.pop(("C3", "RESET_B:C"))
    with pytest.raises(liberty.LibertyError, match="no constraint run of RESET_B against C"):
        liberty.cell_group(characterise.C3, 1.0, runs, 1.2)


@pytest.fixture(scope="module", params=NEW, ids=lambda cell: cell.name)
def modelled(request, tmp_path_factory):
    cell = request.param
    path = tmp_path_factory.mktemp("models") / f"{cell.name}.lib"
    lines = ["library (fake) {"] + liberty.cell_group(cell, 1.0, fake_runs(cell), 1.2) + ["}"]
    path.write_text("\n".join(lines) + "\n")
    return cell, path.read_text(), verilog.verilog(path)


def test_liberty_statetable_and_constraints_of_new_cells(modelled):
    cell, text, _ = modelled
    columns, node, rows = cell.statetable
    assert f'statetable ("{columns}", "{node}")' in text
    for row in rows:
        assert row in text
    for constraint in characterise.CONSTRAINTS[cell.name]:
        when = "&".join(pin for pin, _ in constraint.held)
        for kind in ("recovery", "removal"):
            assert re.search(rf'related_pin : "{constraint.related}";\s+timing_type : {kind}_falling;\s+'
                             rf'when : "{when}";', text), (constraint.related, kind)


def test_models_of_new_cells_hold_every_arc_and_check(modelled):
    cell, _, models = modelled
    for arc in cell.arcs:
        condition = f"if ({verilog.expression(arc.when)}) " if arc.when else ""
        assert f"    {condition}({arc.related} => Y) = (" in models, (arc.related, arc.when)
    for constraint in characterise.CONSTRAINTS[cell.name]:
        when = "&".join(pin for pin, _ in constraint.held)
        assert f"$recrem(posedge RESET_B, negedge {constraint.related} &&& ({when}), 0.3, -0.2);" in models
    pins = ", ".join(cell.statetable[0].split())
    assert f"  {cell.name}_state state (Y, {pins});" in models


def test_garbled_figures_fail(capsys):
    assert liberty.main([str(CASES / "char_garbled.json"), "--out", "/nonexistent"]) == 1
    assert "char_garbled.json" in capsys.readouterr().err


def test_missing_figures_fail(capsys):
    assert liberty.main([str(CASES / "char_absent.json"), "--out", "/nonexistent"]) == 1
    assert "no figures at" in capsys.readouterr().err


def test_walk_step_is_coarse_only_past_the_fastest_slew_and_the_least_loads():
    netlist = Path(__file__).resolve().parent.parent / "build" / "extracted" / "C3.spice"
    assert netlist.is_file(), "run make extract first"
    corner = characterise.corners()["typ_1p20V_25C"]
    c3_run = characterise.C3.runs[0]
    assert ".tran 5p {stop*1n} 0 {step*1n}" in characterise.arc_deck(characterise.C3, c3_run, netlist, corner)
    slews = [characterise.SLEWS[0], characterise.SLEWS[1]]
    loads = [characterise.LOADS[1], characterise.LOADS[3]]

    def steps(slews, loads):
        return [line.split("=")[1] for line in characterise.control(characterise.C3, c3_run, slews, loads)
                if line.startswith("alterparam step=")]

    assert steps(slews, loads) == ["0.005", "0.005", "0.005", "0.02"]
    assert steps(slews[::-1], loads[::-1]) == ["0.02", "0.005", "0.005", "0.005"]


def test_c2r_walk_keeps_its_fine_step():
    netlist = Path(__file__).resolve().parent.parent / "build" / "extracted" / "C2R.spice"
    corner = characterise.corners()["typ_1p20V_25C"]
    for arc_run in characterise.C2R.runs:
        deck = characterise.arc_deck(characterise.C2R, arc_run, netlist, corner)
        assert ".tran 5p {stop*1n}\n" in deck and "step" not in deck
        assert not [line for line in characterise.control(characterise.C2R, arc_run, [0.0186], [0.001])
                    if "step=" in line]
