import os
from pathlib import Path

import pytest

from plaid import aggressor, router, template
from plaid.hardening import SearchError
from plaid.spice import SpiceError

CASES = Path(__file__).resolve().parent / "cases" / "aggressor"
ROOT = Path(__file__).resolve().parent.parent
KIT_TECH = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / aggressor.MAGIC


def test_coupling_reads_the_named_variant():
    assert aggressor.coupling_per_um(CASES / "extract.tech", width=0.2) == pytest.approx(0.2 * 70 + 2 * 50)


def test_coupling_over_metal1_reads_its_own_lines():
    assert aggressor.coupling_per_um(CASES / "extract.tech", lower="metal1") == pytest.approx(0.2 * 20 + 2 * 30)


def test_coupling_over_metal1_without_its_lines_fails():
    with pytest.raises(SpiceError, match="no defaultoverlap, defaultsideoverlap of metal3 over metal1"):
        aggressor.coupling_per_um(CASES / "no_fringe.tech", lower="metal1")


def test_coupling_without_fringe_fails():
    with pytest.raises(SpiceError, match="no defaultsideoverlap"):
        aggressor.coupling_per_um(CASES / "no_fringe.tech")


def test_coupling_without_rules_fails():
    with pytest.raises(SpiceError, match="no Magic extraction rules"):
        aggressor.coupling_per_um(CASES / "absent.tech")


def test_kit_coupling_by_hand():
    # variant (hrhc),(lrhc): 73.947 aF/um2 of overlap and 54.480 aF/um of fringe per edge
    assert aggressor.coupling_per_um(KIT_TECH) == pytest.approx(0.2 * 73.947 + 2 * 54.480, rel=1e-6)
    # over Metal1: 25.434 aF/um2 of overlap and 40.688 aF/um of fringe per edge
    assert aggressor.coupling_per_um(KIT_TECH, lower="metal1") == pytest.approx(0.2 * 25.434 + 2 * 40.688, rel=1e-6)


def merged_trunks(cell, tech):
    spans = {}
    for segment in cell.routing.segments:
        if segment.track.layer == "metal2":
            lo, hi, _ = router.trunk_extent(tech, cell.placement.xs, segment.left, segment.right, segment.track)
            spans.setdefault((segment.net.upper(), segment.track.y), []).append((lo, hi))
    lengths = {}
    for (net, _), pieces in spans.items():
        pieces.sort()
        start, end = pieces[0]
        for lo, hi in pieces[1:]:
            if lo > end:
                lengths[net] = lengths.get(net, 0) + end - start
                start = lo
            end = max(end, hi)
        lengths[net] = lengths.get(net, 0) + end - start
    return lengths


@pytest.mark.parametrize("cell", aggressor.CELLS)
def test_trunks_from_the_gds_equal_the_router_spans(tech, built, cell):
    gds, reference = ROOT / f"build/gds/{cell}.gds", ROOT / f"build/extracted/{cell}.spice"
    assert gds.is_file() and reference.is_file(), "run make extract first"
    measured = aggressor.trunk_lengths(gds, cell, reference)
    planned = merged_trunks(built[1][cell], tech)
    for node in aggressor.NODES:
        assert measured[node] == pytest.approx(planned.get(node, 0.0), abs=0.01), node


@pytest.mark.parametrize("order", [1, -1])
def test_least_factor_in_either_order(order):
    results = [dict(state="hold1", glitch=dict(fc=12.0, bound=""), flip=dict(fc=30.0, bound="")),
               dict(state="hold0", glitch=dict(fc=1000.0, bound="above"), flip=dict(fc=9.5, bound=""))][::order]
    assert aggressor.least(results) == (9.5, "", "hold0", "flip")


def test_least_of_nothing_fails():
    with pytest.raises(SearchError):
        aggressor.least([])


def test_bench_refuses_a_missing_netlist(tmp_path, capsys):
    args = ["--netlist", str(tmp_path / "absent.spice"), "--header", "h", "--dir", str(tmp_path), "--vdd", "1.2"]
    assert aggressor.main(args) == 1
    assert "no netlist" in capsys.readouterr().err


@pytest.mark.parametrize("name", aggressor.CELLS)
def test_metal1_across_from_the_gds_equals_the_generator_shapes(tech, built, name):
    import klayout.db as db

    gds, reference = ROOT / f"build/gds/{name}.gds", ROOT / f"build/extracted/{name}.spice"
    assert gds.is_file() and reference.is_file(), "run make extract first"
    measured = aggressor.metal1_across(gds, name, reference)
    cell = built[1][name]
    for node in aggressor.NODES:
        region = db.Region()
        for box, net in cell.shapes.nets["Metal1"]:
            if net.upper() == node:
                region.insert(db.Box(*(round(v * 1000) for v in box)))
        planned = sum(p.bbox().width() for p in region.merged().each()) / 1000
        assert measured[node] == pytest.approx(planned, abs=0.01), node
        assert measured[node] > 0


def arguments(tmp_path, netlist, *extra):
    return ["--netlist", str(netlist), "--header", "h", "--dir", str(tmp_path), "--vdd", "1.2", *extra]


@pytest.mark.parametrize("cell", ["C3", "C2P"])
def test_each_cell_reads_its_own_gds(tmp_path, capsys, monkeypatch, cell):
    seen = {}

    def run(name, netlist, header, gds, *rest):
        seen.update(cell=name, gds=gds)
        raise SpiceError("stopped")

    monkeypatch.setattr(aggressor, "run", run)
    assert aggressor.main(arguments(tmp_path, tmp_path / "absent.spice", "--cell", cell)) == 1
    assert seen == dict(cell=cell, gds=f"build/gds/{cell}.gds")
    assert "stopped" in capsys.readouterr().err


def test_bench_refuses_a_cell_without_a_netlist_of_its_own(tmp_path, capsys):
    assert aggressor.main(arguments(tmp_path, ROOT / "build/extracted/C2R.spice", "--cell", "C3")) == 1
    assert "has no subcircuit C3" in capsys.readouterr().err


def test_bench_refuses_a_missing_gds(tmp_path, capsys):
    args = arguments(tmp_path, ROOT / "build/extracted/C2P.spice", "--cell", "C2P", "--gds", str(tmp_path / "C2P.gds"),
                     "--tech", str(CASES / "extract.tech"))
    assert aggressor.main(args) == 1
    assert capsys.readouterr().err.startswith("error: ")
    assert not (tmp_path / "aggressor.json").exists()


def test_an_unknown_cell_is_refused(tmp_path):
    with pytest.raises(SystemExit) as exit:
        aggressor.main(arguments(tmp_path, tmp_path / "absent.spice", "--cell", "nokit"))
    assert exit.value.code == 2


@pytest.mark.parametrize("cell", aggressor.CELLS)
def test_every_cell_has_states_to_run(cell):
    assert aggressor.SETUPS[cell].states
