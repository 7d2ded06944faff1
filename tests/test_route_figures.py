import importlib.util
import json
import shutil

import pytest

from plaid.template import ROOT

CASES = ROOT / "tests" / "cases" / "route_figures"

spec = importlib.util.spec_from_file_location("route_figures", ROOT / "flow" / "route_figures.py")
route_figures = importlib.util.module_from_spec(spec)
spec.loader.exec_module(route_figures)


def figures(capsys, log, def_path):
    code = route_figures.main(["figures", str(log), str(def_path)])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def test_figures_of_a_routed_block(capsys):
    code, out, err = figures(capsys, CASES / "routed_log.txt", CASES / "routed_def.txt")
    assert code == 0, err
    result = json.loads(out)

    # net a has 4 um of Metal2, 8 um of Metal3, 3 um of Metal4 and three vias,
    # and net b 2.82 um of Metal3, 3 um of Metal4 and one via
    assert result["violations"] == [7, 2, 0]
    assert result["wirelength_um"] == pytest.approx(20.82)
    assert result["metal4_um"] == pytest.approx(6.0)
    assert result["vias"] == 4
    assert result["routed_nets"] == 2


@pytest.mark.parametrize("log, def_path, message", [
    ("missing_log.txt", "routed_def.txt", "missing_log.txt: no detailed-route log"),
    ("routed_log.txt", "missing_def.txt", "missing_def.txt: no routed DEF"),
    ("garbled_log.txt", "routed_def.txt", "garbled_log.txt:14: cannot read the violation count"),
    ("routed_log.txt", "garbled_def.txt", "garbled_def.txt:14: cannot read the point ( 9000 x )"),
    ("placement_log.txt", "routed_def.txt", "placement_log.txt: no detailed routing"),
    ("routed_log.txt", "nonets_def.txt", "nonets_def.txt: no NETS section"),
])
def test_figures_refuse(capsys, log, def_path, message):
    code, out, err = figures(capsys, CASES / log, CASES / def_path)
    assert code == 1
    assert message in err
    assert out == ""


@pytest.mark.parametrize("old, new, message", [
    ("[INFO DRT-0199]   Number of violations = 0.\n", "", "iteration 2 has no violation count"),
    ("Start 1st optimization", "Start 2nd optimization", "iteration 2 follows 1 iterations"),
    ("[INFO DRT-0195] Start 2nd optimization iteration.\n", "", "violation count outside an iteration"),
])
def test_figures_refuse_a_broken_iteration(tmp_path, capsys, old, new, message):
    text = (CASES / "routed_log.txt").read_text()
    assert old in text
    log = tmp_path / "route.log"
    log.write_text(text.replace(old, new, 1))
    code, _, err = figures(capsys, log, CASES / "routed_def.txt")
    assert code == 1
    assert message in err


@pytest.mark.parametrize("old, new, message", [
    ("( 2000 3000 )", "( * 3000 )", "a wire starts at ( * 3000 )"),
    ("RECT ( 0 -100 570 100 )", "RECT ( 0 -100 570 )", "cannot read RECT ( 0 -100 570 )"),
    ("( inverter1 Y ) ( inverter2 A )", "( inverter1 Y ) inverter2 A", "cannot read 'inverter2' in net b"),
    ("+ ROUTED", "+ NONDEFAULTRULE wide", "no routed net in NETS"),
])
def test_figures_refuse_a_broken_net(tmp_path, capsys, old, new, message):
    text = (CASES / "routed_def.txt").read_text()
    nets = text.index("NETS 2 ;")
    assert old in text[nets:]
    def_path = tmp_path / "block.def"
    def_path.write_text(text[:nets] + text[nets:].replace(old, new))
    code, _, err = figures(capsys, CASES / "routed_log.txt", def_path)
    assert code == 1
    assert message in err


@pytest.mark.parametrize("width, sites", [("1.92", 4), ("2.88", 6)])
def test_cell_width_in_sites(tmp_path, width, sites):
    lef = tmp_path / "cells.lef"
    lef.write_text((CASES / "cells.lef").read_text().replace("SIZE 1.92 BY", f"SIZE {width} BY"))
    assert route_figures.cell_widths(lef, ["INV_X1"]) == {"INV_X1": sites}


@pytest.mark.parametrize("old, new, message", [
    ("SIZE 1.92 BY", "SIZE 1.925 BY", "INV_X1 is 1.925 um wide, not a whole number of 0.48 um sites"),
    ("MACRO INV_X2", "MACRO INV_X3", "no MACRO INV_X2"),
    ("  SIZE 0.48 BY 5.04 ;\n", "", "no SITE with a SIZE"),
])
def test_cell_widths_refuse(tmp_path, old, new, message):
    lef = tmp_path / "cells.lef"
    lef.write_text((CASES / "cells.lef").read_text().replace(old, new, 1).replace("END INV_X2", "END INV_X3"))
    with pytest.raises(route_figures.FiguresError, match=message):
        route_figures.cell_widths(lef, ["INV_X1", "INV_X2"])


def runs(tmp_path, after_log, after_status, after_def=None):
    """A folder as make routing leaves it, with a clean before run of block and the given after run."""
    for lef in route_figures.LEFS:
        shutil.copy(CASES / "cells.lef", tmp_path / f"{lef}.lef")
    before = tmp_path / "before" / "block"
    before.mkdir(parents=True)
    shutil.copy(CASES / "routed_log.txt", before / "route.log")
    shutil.copy(CASES / "routed_def.txt", before / "block.def")
    (before / "status").write_text("0\n")
    after = tmp_path / "after" / "block"
    after.mkdir(parents=True)
    shutil.copy(CASES / after_log, after / "route.log")
    if after_def:
        shutil.copy(CASES / "routed_def.txt", after / after_def)
    (after / "status").write_text(f"{after_status}\n")
    return tmp_path


def report(capsys, root):
    code = route_figures.main(["report", str(root), "--block", "block", "--netlists", str(CASES),
                               "--before", "86a98fe"])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def test_report_keeps_a_run_that_failed_placement(tmp_path, capsys):
    code, out, err = report(capsys, runs(tmp_path, "placement_log.txt", 1))
    assert code == 0, err
    assert ("* block on the after LEF in a core of 2 rows by 20 sites sized for 80 % utilisation: detailed\n"
            "  placement failed: DPL-0036 (2 instances could not be placed).") in out
    assert "   * - wirelength, um\n     - 20.8\n     - not reached\n" in out
    assert "   * - violations after iteration 0\n     - 7\n     - not reached\n" in out
    assert "   * - INV_X2 width, sites\n     - 6\n     - 6\n" in out


def test_report_keeps_a_run_that_left_violations(tmp_path, capsys):
    code, out, err = report(capsys, runs(tmp_path, "violations_log.txt", 1, "block_failed.def"))
    assert code == 0, err
    assert "failed: 1 violations remain after 2 iterations" in out
    assert "   * - violations after iteration 1\n     - 2\n     - 1\n" in out
    assert "   * - violations after iteration 2\n     - 0\n     -\n" in out
    assert "   * - vias\n     - 4\n     - 4\n     - +0 %\n" in out


def test_report_of_clean_runs(tmp_path, capsys):
    code, out, err = report(capsys, runs(tmp_path, "routed_log.txt", 0, "block.def"))
    assert code == 0, err
    assert "Every run was placed and routed without violations." in out
    assert "failed" not in out


@pytest.mark.parametrize("status, after_def, message", [
    (0, None, "after/block/block.def: no routed DEF"),
    ("", None, "after/block/status: cannot read the exit status ''"),
])
def test_report_refuses_a_run_without_its_figures(tmp_path, capsys, status, after_def, message):
    code, out, err = report(capsys, runs(tmp_path, "routed_log.txt", status, after_def))
    assert code == 1
    assert message in err
    assert out == ""


def test_report_refuses_a_garbled_failed_run(tmp_path, capsys):
    code, _, err = report(capsys, runs(tmp_path, "garbled_log.txt", 1))
    assert code == 1
    assert "after/block/route.log:14: cannot read the violation count" in err


def test_report_refuses_a_missing_run(tmp_path, capsys):
    root = runs(tmp_path, "placement_log.txt", 1)
    (root / "after" / "block" / "status").unlink()
    code, _, err = report(capsys, root)
    assert code == 1
    assert "after/block/status: no exit status; run make routing first" in err


def test_failure_without_a_reason():
    assert route_figures.failure("route: 3 TAP\n", 139) == "exit status 139, and the log gives no reason"


def crowd(tmp_path):
    """Runs of crowd that miss placement at 80 % on both LEFs and route at 50 %, where INV_X2 is 5 sites after."""
    shutil.copy(CASES / "cells.lef", tmp_path / "before.lef")
    (tmp_path / "after.lef").write_text((CASES / "cells.lef").read_text().replace("SIZE 2.88 BY", "SIZE 2.40 BY"))
    for lef in route_figures.LEFS:
        for folder, log, status in (("crowd", "crowd_log.txt", 1), ("crowd_50", "crowd_low_log.txt", 0)):
            run = tmp_path / lef / folder
            run.mkdir(parents=True)
            shutil.copy(CASES / log, run / "route.log")
            (run / "status").write_text(f"{status}\n")
        shutil.copy(CASES / "routed_def.txt", tmp_path / lef / "crowd_50" / "crowd.def")
    log = tmp_path / "after" / "crowd" / "route.log"
    log.write_text(log.read_text().replace("following 2 instances", "following 1 instances"))
    return tmp_path


def crowd_report(capsys, root, *blocks):
    code = route_figures.main(["report", str(root), "--netlists", str(CASES), "--before", "86a98fe",
                               *[argument for block in blocks for argument in ("--block", block)]])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def section(text, title):
    start = text.index(f"{title}\n{'-' * len(title)}\n")
    return " ".join(text[start:text.index(".. list-table::", start)].split()[len(title.split()) + 1:])


def test_report_explains_a_rerun_on_a_larger_core(tmp_path, capsys):
    code, out, err = crowd_report(capsys, crowd(tmp_path), "crowd", "crowd_50=crowd")
    assert code == 0, err

    # INV_X2 is 6 sites before and 5 after, against edge gaps of 4, and the middle row at 80 % has gaps of
    # 10 and 8 (2 before, 3 after), the middle rows at 50 % gaps of 12 and 11 twice (6 before, 8 after)
    assert section(out, "crowd at 50 %") == (
        "The crowd netlist (tests/cases/route_figures/crowd.v) is placed here on a core sized for 50 % utilisation "
        "instead of 80 %, because at 80 % it did not place on either LEF. Detailed placement could not place "
        "2 instances before and 1 after (DPL-0036). INV_X2 (6 sites before and 5 after) is wider than any gap "
        "that tapcell leaves in the first and last rows (4 sites), so every INV_X2 must be placed in the other "
        "rows. At 80 % their gaps hold 2 INV_X2 before and 3 after, fewer than the 4 in the netlist. At 50 % "
        "they hold 6 INV_X2 before and 8 after.")
    assert "* crowd on the after LEF in a core of 3 rows by 19 sites sized for 80 % utilisation" in out
    assert "   * - core, rows by sites\n     - 4 by 24\n     - 4 by 24\n" in out


def test_report_of_a_rerun_without_its_first_run(tmp_path, capsys):
    code, out, err = crowd_report(capsys, crowd(tmp_path), "crowd_50=crowd")
    assert code == 0, err
    assert section(out, "crowd at 50 %") == ("The crowd netlist (tests/cases/route_figures/crowd.v) is placed "
                                             "here on a core sized for 50 % utilisation.")


def test_report_of_a_rerun_that_the_gaps_do_not_explain(tmp_path, capsys):
    # a gap of 6 sites in the first row takes INV_X2 before
    log = crowd(tmp_path) / "before" / "crowd" / "route.log"
    log.write_text(log.read_text().replace("row 1, in sites: 4 4 4 4", "row 1, in sites: 6 2 4 4"))
    code, out, err = crowd_report(capsys, tmp_path, "crowd", "crowd_50=crowd")
    assert code == 0, err
    assert section(out, "crowd at 50 %").endswith("could not place 2 instances before and 1 after (DPL-0036).")


def test_report_of_a_rerun_that_misses_placement_again(tmp_path, capsys):
    # no gap of the after core at 50 % takes an INV_X2 of 5 sites
    run = crowd(tmp_path) / "after" / "crowd_50"
    text = (CASES / "crowd_low_log.txt").read_text()
    text = text[:text.index("[INFO DRT-0194]")].replace("12 11", "4 4 4 4 4").replace("11 12", "4 4 4 4 4")
    (run / "route.log").write_text(text + "[INFO DPL-0034] Detailed placement failed on the following 4 instances:\n"
                                   "[ERROR DPL-0036] Detailed placement failed.\n"
                                   "route: detailed placement failed: DPL-0036\n")
    (run / "status").write_text("1\n")
    code, out, err = crowd_report(capsys, tmp_path, "crowd", "crowd_50=crowd")
    assert code == 0, err
    assert section(out, "crowd at 50 %").endswith(
        "At 50 % they hold 6 INV_X2 before and 0 after, so on the after LEF it does not place there either.")
    assert ("* crowd on the after LEF in a core of 4 rows by 24 sites sized for 50 % utilisation: detailed\n"
            "  placement failed: DPL-0036 (4 instances could not be placed).") in out


@pytest.mark.parametrize("folder, old, new, message", [
    ("crowd_50", "row 2, in sites: 12 11", "row 2, in sites: 12 eleven", "route.log:4: cannot read the tap gaps"),
    ("crowd_50", "tap gaps of row 3", "tap gaps of row 4", "route.log:5: row 4 follows 2 rows"),
    ("crowd_50", "route: tap gaps of row 4, in sites: 4 4 4 4 4\n", "", "tap gaps of 3 rows in a core of 4 rows"),
    ("crowd_50", "route: tap gaps of row", "route: gaps of row", "crowd_50/route.log: no tap gaps"),
    ("crowd", "route: tap gaps of row", "route: gaps of row",
     "crowd on the before LEF did not place, and its log gives no tap gaps"),
    ("crowd_50", "for 50 % utilisation", "for 60 % utilisation",
     "crowd_50: the runs do not give one utilisation that their cores were sized for"),
])
def test_report_refuses_broken_tap_gaps(tmp_path, capsys, folder, old, new, message):
    log = crowd(tmp_path) / "before" / folder / "route.log"
    assert old in log.read_text()
    log.write_text(log.read_text().replace(old, new))
    code, out, err = crowd_report(capsys, tmp_path, "crowd", "crowd_50=crowd")
    assert code == 1
    assert message in err
    assert out == ""


def test_report_refuses_a_garbled_block(tmp_path, capsys):
    code, _, err = crowd_report(capsys, crowd(tmp_path), "crowd", "crowd_50=")
    assert code == 1
    assert "cannot read the block 'crowd_50='" in err
