import re
from pathlib import Path

import pytest

from plaid import characterise, liberty, verilog
from plaid.characterise import CharacteriseError

CASES = Path(__file__).resolve().parent / "cases" / "characterise"


def point_line(edge="rise", slew=0.0186, load=0.001, delay=2e-11, slewout=1e-11, qin=-4e-15, qdd=-5e-15, idd=-1e-11,
               vend=1.2, t0=2e-10, t1=1.3e-9, vdd=1.2):
    return f"point {edge} {slew} {load} {delay} {slewout} {qin} {qdd} {idd} {vend} {t0} {t1} {vdd}"


# reading the runs

def test_points_are_read_with_the_load_energy_taken_off_a_rise():
    rise, fall = characterise.parse_points([point_line(), point_line(edge="fall", vend=0.0)], 2)
    assert (rise["edge"], fall["edge"]) == ("rise", "fall")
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
    ("point rise 0.0186 0.001 2e-11", "cannot read"),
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
    assert [widths[k] for k in measured] == [pytest.approx(0.6 / 0.6)]
    assert all(w == pytest.approx(characterise.QUICK_NS / 0.6) for k, w in enumerate(widths) if k not in measured)
    assert starts == sorted(starts) and stop > starts[-1] + widths[-1]


# constraint search

@pytest.mark.parametrize("edge, rising", [(0.31, True), (-0.24, False)])
def test_boundary_finds_the_change_either_way(edge, rising):
    found, at_high = characterise.boundary(lambda gap: (gap > edge) == rising)
    assert abs(found - edge) <= characterise.RESOLUTION_NS
    assert at_high == rising


def test_boundary_with_equal_ends_fails():
    with pytest.raises(CharacteriseError, match="same outcome"):
        characterise.boundary(lambda gap: True)


# Liberty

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


@pytest.mark.parametrize("window, fails", [(0.0099, True), (0.0101, False)])
def test_recovery_window_just_either_side_of_its_least(window, fails):
    if fails:
        with pytest.raises(CharacteriseError, match="no window"):
            characterise.check_window("C2R", 0.3, 0.3 - window, 0.0186, 0.0186)
    else:
        characterise.check_window("C2R", 0.3, 0.3 - window, 0.0186, 0.0186)
