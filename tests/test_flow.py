import os
import re
import subprocess
import sys

import pytest

from plaid.__main__ import library_cells
from plaid.template import ROOT

DEF = ROOT / "build" / "block" / "ring.def"

PLACED = """VERSION 5.8 ;
DESIGN ring ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 19200 15120 ) ;
{rows}COMPONENTS 1 ;
    - inverter INV_X1 + PLACED ( 4800 5040 ) N ;
END COMPONENTS
END DESIGN
"""
ROW = "ROW ROW_0 PLAID_SITE 4800 5040 N DO 20 BY 1 STEP 480 0 ;\n"


def route(tmp_path, **settings):
    # openroad sends the script's stderr to stdout, so both are read as one
    return subprocess.run(["openroad", "-exit", "-no_init", "flow/route.tcl"], cwd=ROOT, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True, env={**os.environ, "ROW_OUT": str(tmp_path), **settings},
                          timeout=120)


def merge(tmp_path, rows, *arguments):
    path = tmp_path / "ring.def"
    path.write_text(PLACED.format(rows=rows))
    return subprocess.run([sys.executable, "flow/merge.py", "--def", str(path), "--out", str(tmp_path / "ring.gds"), *arguments],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)


def test_route_refuses_a_missing_lef(tmp_path):
    missing = tmp_path / "plaid.lef"
    result = route(tmp_path, ROW_LEF=str(missing))
    assert result.returncode != 0
    assert f"route: cannot read {missing}" in result.stdout


def test_route_refuses_an_unknown_cell(tmp_path):
    netlist = tmp_path / "ring.v"
    netlist.write_text((ROOT / "flow" / "ring.v").read_text().replace("INV_X1 invert_lo", "NAND_X9 invert_lo"))
    result = route(tmp_path, ROW_NETLIST=str(netlist))
    assert result.returncode != 0
    assert "master NAND_X9 not found" in result.stdout
    assert "route: cannot link" in result.stdout


@pytest.mark.parametrize("rows, arguments, message", [
    ("", [], "has no ROW statements"),
    (ROW, ["--lef", "missing.lef"], "no LEF at missing.lef"),
    (ROW, ["--lef", str(ROOT / "lef" / "plaid.lef"), "--gds-dir", "nowhere"], "no GDS of INV_X1 at nowhere/INV_X1.gds"),
])
def test_merge_refuses(tmp_path, rows, arguments, message):
    result = merge(tmp_path, rows, *arguments)
    assert result.returncode != 0
    assert message in result.stderr
    assert not (tmp_path / "ring.gds").exists()


def test_routed_row_uses_every_library_cell():
    assert DEF.exists(), f"no {DEF.relative_to(ROOT)}; run make row"
    components = re.search(r"^COMPONENTS \d+ ;(.*?)^END COMPONENTS", DEF.read_text(), re.M | re.S)
    assert components, f"{DEF.name} has no COMPONENTS"
    placed = set(re.findall(r"^\s*- \S+ (\S+)", components[1], re.M))
    missing = [name for name in library_cells() if name not in placed]
    assert not missing, f"{DEF.name} has no {', '.join(missing)}"


@pytest.mark.parametrize("old, new, message", [
    (".RESET_B(reset_b_buffered), .Y(Y2)", ".RESETB(reset_b_buffered), .Y(Y2)", "c2/RESET_B is not connected"),
    ("INV_X1 invert_y3 (.A(Y3)", "INV_X1 invert_y3 (.A(Y3_typo)", "net Y3_typo reaches only invert_y3/A"),
])
def test_route_refuses_a_floating_pin(tmp_path, old, new, message):
    text = (ROOT / "flow" / "ring.v").read_text()
    assert old in text
    netlist = tmp_path / "ring.v"
    netlist.write_text(text.replace(old, new))
    result = route(tmp_path, ROW_NETLIST=str(netlist))
    assert result.returncode != 0
    assert f"route: {message}" in result.stdout


@pytest.mark.parametrize("utilisation, message", [
    ("0", "route: ROW_UTILISATION must be a percentage above 0 and at most 100, not 0"),
    ("100.01", "route: ROW_UTILISATION must be a percentage above 0 and at most 100, not 100.01"),
    ("eighty", "route: ROW_UTILISATION must be a percentage above 0 and at most 100, not eighty"),
    ("100", "sites for 100 % utilisation, cells take"),
])
def test_route_sizes_the_pipeline_core(tmp_path, utilisation, message):
    # the pipeline links with every pin connected before its core is sized
    result = route(tmp_path, ROW_NETLIST="flow/pipeline.v", ROW_TOP="pipeline", ROW_UTILISATION=utilisation)
    assert message in result.stdout


def test_route_gives_the_gaps_between_taps(tmp_path):
    # a TAP is one site wide, and tapcell spaces those of the first and last rows by the 20 um tap distance
    subprocess.run([sys.executable, "flow/tracks.py", str(tmp_path / "tracks.tcl")], cwd=ROOT, check=True)
    result = route(tmp_path, ROW_NETLIST="flow/pipeline.v", ROW_TOP="pipeline", ROW_UTILISATION="80")
    core = re.search(r"route: core of (\d+) rows by (\d+) sites", result.stdout)
    assert core, result.stdout
    gaps = [[int(gap) for gap in line.split()]
            for line in re.findall(r"^route: tap gaps of row \d+, in sites: ([\d ]+)$", result.stdout, re.M)]
    assert len(gaps) == int(core[1])
    assert all(sum(row) + len(row) - 1 == int(core[2]) for row in gaps)
    assert max(gaps[0] + gaps[-1]) == 41


def tap_reach(text, height):
    """Farthest distance in um from a site's centre to a TAP's centre, along its own row or a neighbouring one."""
    units = re.search(r"UNITS DISTANCE MICRONS (\d+)", text)
    if not units:
        raise ValueError("the DEF has no UNITS DISTANCE MICRONS")
    scale = float(units[1])
    rows = [(int(y), int(x), int(count), int(step))
            for x, y, count, step in re.findall(r"^\s*ROW \S+ PLAID_SITE (\d+) (\d+) \S+ DO (\d+) BY 1 STEP (\d+) 0 ;", text, re.M)]
    taps = [(int(y), int(x)) for x, y in re.findall(r"^\s*- \S+ TAP .*?\+ (?:FIXED|PLACED) \( (\d+) (\d+) \)", text, re.M)]
    if not rows or not taps:
        raise ValueError(f"the DEF has {len(rows)} rows and {len(taps)} taps")
    worst = 0
    for y, x0, count, step in rows:
        near = [x + step / 2 for tap_y, x in taps if abs(tap_y - y) <= round(height * scale)]
        if not near:
            raise ValueError(f"the row at y = {y / scale} um has no TAP in reach")
        for k in range(count):
            centre = x0 + (k + 0.5) * step
            worst = max(worst, min(abs(centre - x) for x in near))
    return worst / scale


def block(rows, taps):
    lines = ["UNITS DISTANCE MICRONS 1000 ;"]
    lines += [f"ROW ROW_{k} PLAID_SITE 0 {y} N DO {count} BY 1 STEP 480 0 ;" for k, (y, count) in enumerate(rows)]
    lines += [f"    - tap_{k} TAP + SOURCE DIST + FIXED ( {x} {y} ) N ;" for k, (x, y) in enumerate(taps)]
    return "\n".join(lines) + "\n"


def test_routed_row_keeps_every_site_near_a_tap(tech):
    assert DEF.exists(), f"no {DEF.relative_to(ROOT)}; run make row"
    assert tap_reach(DEF.read_text(), tech.height) <= tech.data["block"]["tap_reach"]


@pytest.mark.parametrize("sites, reach", [(42, 19.68), (43, 20.16)])
def test_tap_reach_of_one_row(tech, sites, reach):
    assert tap_reach(block([(0, sites)], [(0, 0)]), tech.height) == pytest.approx(reach)


@pytest.mark.parametrize("order", [1, -1])
def test_tap_reach_takes_the_farthest_row(tech, order):
    # rows two heights apart do not share taps; their farthest sites lie 4.56 and 19.68 um out
    rows = [(0, 10), (10080, 42)][::order]
    assert tap_reach(block(rows, [(0, 0), (0, 10080)]), tech.height) == pytest.approx(19.68)


def test_tap_in_the_next_row_counts(tech):
    assert tap_reach(block([(0, 42), (5040, 42)], [(0, 0)]), tech.height) == pytest.approx(19.68)


@pytest.mark.parametrize("rows, taps, message", [
    ([(0, 42)], [], "0 taps"),
    ([], [(0, 0)], "0 rows"),
    ([(0, 42), (10080, 42)], [(0, 0)], "has no TAP in reach"),
])
def test_tap_reach_refuses_a_block_without_taps(tech, rows, taps, message):
    with pytest.raises(ValueError, match=message):
        tap_reach(block(rows, taps), tech.height)


def test_tap_reach_refuses_a_def_without_units(tech):
    with pytest.raises(ValueError, match="no UNITS"):
        tap_reach(block([(0, 42)], [(0, 0)]).replace("UNITS DISTANCE MICRONS 1000 ;", ""), tech.height)
