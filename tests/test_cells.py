import filecmp
from pathlib import Path

import klayout.db as db
import pytest

from plaid import assemble, primitives, rings
from plaid.__main__ import library_cells, main

from layout import Layout

CELLS = library_cells()


def read(built, name):
    out, _ = built
    return Layout(out / "gds" / f"{name}.gds", name)


@pytest.mark.parametrize("name", CELLS)
def test_signal_pins_cover_tracks(built, tech, name):
    cell = built[1][name]
    gds = read(built, name)
    pins = gds.region("Metal1_pin").merged()
    xs = tech.metal2_tracks_x(cell.width)
    ys = tech.pin_tracks_y()
    labels = gds.labels()
    for port in cell.ports:
        assert port in labels, f"{name}: no label {port}"
        if port in ("VDD", "VSS"):
            continue
        x, y = labels[port]
        probe = db.Region(db.Box(round(x / gds.dbu) - 1, round(y / gds.dbu) - 1, round(x / gds.dbu) + 1, round(y / gds.dbu) + 1))
        shape = pins.interacting(probe)
        assert shape.count() == 1, f"{name}: label {port} is not on one pin shape"
        covered = [
            (tx, ty)
            for tx in xs
            for ty in ys
            if shape.interacting(db.Region(db.Box(round(tx / gds.dbu), round(ty / gds.dbu), round(tx / gds.dbu) + 1, round(ty / gds.dbu) + 1))).count()
        ]
        assert covered, f"{name}: pin {port} covers no Metal1 track centre on a Metal2 track"


def tap_activ(gds):
    activ = gds.region("Activ")
    return activ.not_interacting(gds.region("GatPoly"))


def enclosed(gds, taps, devices):
    """Devices of the region that do not lie inside a hole of a tap polygon."""
    holes = db.Region()
    for polygon in taps.merged().each():
        for k in range(polygon.holes()):
            holes.insert(db.Polygon(list(polygon.each_point_hole(k))))
    return devices.not_inside(holes)


def ring_regions(gds):
    activ = gds.region("Activ")
    gates = gds.region("GatPoly")
    nwell = gds.region("NWell")
    taps = activ.not_interacting(gates)
    devices = activ.interacting(gates)
    ptap = taps.outside(nwell)
    ntap = taps.inside(nwell)
    return ptap, ntap, devices.outside(nwell), devices.inside(nwell)


@pytest.mark.parametrize("name", CELLS)
def test_rings_closed_around_devices(built, name):
    gds = read(built, name)
    ptap, ntap, nmos, pmos = ring_regions(gds)
    if not built[1][name].subckt.devices:
        assert nmos.count() == pmos.count() == 0
        assert ptap.merged().count() == ntap.merged().count() == 1, f"{name}: rings in pieces"
        return
    assert nmos.count() > 0 and pmos.count() > 0
    assert enclosed(gds, ptap, nmos).count() == 0, f"{name}: NMOS Activ outside a closed ptap1 ring"
    assert enclosed(gds, ntap, pmos).count() == 0, f"{name}: PMOS Activ outside a closed ntap1 ring"


@pytest.mark.parametrize(
    "cut, ring",
    [
        ((-0.1, 0.2, 0.1, 1.6), "p"),  # left ptap1 side
        ((-0.1, 3.1, 0.1, 4.8), "n"),  # left ntap1 side
        ((2.0, 1.6, 3.0, 1.9), "p"),  # 1 um of the inner ptap1 side
        ((2.0, 2.8, 3.0, 3.1), "n"),  # 1 um of the inner ntap1 side
    ],
)
def test_ring_cut_is_found(built, cut, ring):
    gds = read(built, "C2R")
    ptap, ntap, nmos, pmos = ring_regions(gds)
    box = db.Region(db.Box(*(round(v / gds.dbu) for v in cut)))
    if ring == "p":
        assert enclosed(gds, ptap - box, nmos).count() > 0
    else:
        assert enclosed(gds, ntap - box, pmos).count() > 0


@pytest.mark.parametrize("name", CELLS)
def test_ptap_psd_at_least_psd_a(built, tech, name):
    gds = read(built, name)
    psd = gds.region("pSD").merged()
    ptap = tap_activ(gds).not_inside(gds.region("NWell")).and_(psd)
    assert ptap.count() > 0
    width = round(tech.rule("pSD.a") / gds.dbu)
    assert psd.width_check(width).count() == 0, f"{name}: pSD narrower than pSD.a"


@pytest.mark.parametrize("name", CELLS)
def test_ring_contact_reach(built, tech, name):
    gds = read(built, name)
    taps = tap_activ(gds)
    contacts = gds.region("Cont").inside(taps.merged())
    measured = rings.reach(gds.boxes(taps), gds.boxes(contacts), tech.data["ring"]["reach_step"])
    assert measured <= tech.data["ring"]["contact_reach"]


def test_reach_just_past_limit_fails(tech):
    step = tech.data["ring"]["reach_step"]
    contact = [(0.0, 0.0, 0.16, 0.15)]
    inside = rings.reach([(0.0, 0.0, 5.14, 0.15)], contact, step)
    past = rings.reach([(0.0, 0.0, 5.165, 0.15)], contact, step)
    assert 4.98 <= inside <= 5.0
    assert past > 5.0


def test_reach_is_an_upper_bound(tech):
    step = tech.data["ring"]["reach_step"]
    for length in (1.0, 2.345, 4.99, 5.005):
        measured = rings.reach([(0.0, 0.0, length, 0.15)], [(0.0, 0.0, 0.16, 0.15)], step)
        assert length - 0.16 <= measured <= length - 0.16 + 2 * step


def test_reach_follows_the_activ():
    # an L-shaped strip: the far end is 3 um along and 2 um up from the contact
    strips = [(0.0, 0.0, 3.15, 0.15), (3.0, 0.0, 3.15, 2.15)]
    measured = rings.reach(strips, [(0.0, 0.0, 0.16, 0.15)])
    assert measured == pytest.approx(3.15 - 0.16 + 2.15 - 0.15, abs=0.05)


def test_plain_ring_needs_a_rib_from_twelve_sites(tech):
    st = tech.stack
    step = tech.data["ring"]["reach_step"]
    for sites, passes in ((11, True), (12, False)):
        width = sites * tech.site_width
        half = tech.rule("Act.a") / 2
        outer, inner, y = st.ntap_outer, st.ntap_inner, tech.height
        taps = [(-half, outer[0], width + half, outer[1]), (-half, inner[0], width + half, inner[1]),
                (-half, inner[0], half, outer[1]), (width - half, inner[0], width + half, outer[1])]
        contacts = [(x - 0.08, y - 0.08, x + 0.08, y + 0.08) for x in [0.24 + 0.48 * j for j in range(sites)]]
        assert (rings.reach(taps, contacts, step) <= tech.data["ring"]["contact_reach"]) == passes, sites


def test_reach_with_no_contact_is_infinite():
    assert rings.reach([(0.0, 0.0, 1.0, 0.15)], []) == float("inf")


def test_reach_without_activ_fails():
    with pytest.raises(ValueError):
        rings.reach([], [])


def test_ribs_are_added_where_the_reach_needs_them(tmp_path, tech):
    # C2R's own source with its rib group taken out
    root = Path(__file__).resolve().parent.parent / "cells"
    cells = tmp_path / "cells"
    cells.mkdir()
    (cells / "C2R.cdl").write_text((root / "C2R.cdl").read_text())
    blocks = (root / "C2R.toml").read_text().split("\n\n")
    (cells / "C2R.toml").write_text("\n\n".join(b for b in blocks if "rib = true" not in b))
    cell = assemble.build("C2R", tech, cells)
    assert cell.reach <= tech.data["ring"]["contact_reach"]
    assert sum(1 for slot in cell.placement.rows["n"] if slot.kind == "rib") >= 2


def test_cell_with_no_room_for_a_rib_is_refused(tmp_path, capsys):
    out = tmp_path / "out"
    cases = Path(__file__).resolve().parent / "cases" / "long"
    assert main(["LONG", "--cells-dir", str(cases), "--out", str(out)]) == 1
    assert "past the reach of 5.0 um, and no rib between two groups brings it closer" in capsys.readouterr().err
    assert not out.exists()


def metal2(gds):
    """Metal2 area in um2 of the GDS shapes longer across than up, and of the others."""
    return assemble.split_area(gds.boxes(gds.region("Metal2")))


@pytest.mark.parametrize("name", CELLS)
def test_metal2_counted_from_the_gds(built, name):
    cell = built[1][name]
    assert metal2(read(built, name)) == pytest.approx(assemble.metal2_area(cell), abs=1e-3)


# held so that a change of the cells' Metal2 shows in review
HELD_METAL2 = {"INV_X1": (0.0, 0.0), "C2R": (12.706, 0.0)}
# Metal2 tracks of the block that cross the cell clear of its Metal2, of all its tracks
HELD_FREE = {"INV_X1": (4, 4), "C2R": (2, 41)}


@pytest.mark.parametrize("name", sorted(HELD_FREE))
def test_free_metal2_tracks_held(built, tech, name):
    assert assemble.free_tracks(built[1][name], tech) == HELD_FREE[name]


@pytest.mark.parametrize("name", sorted(HELD_METAL2))
def test_metal2_held(built, name):
    assert metal2(read(built, name)) == pytest.approx(HELD_METAL2[name], abs=1e-3)


def test_builds_are_byte_equal(built, tmp_path):
    out, _ = built
    again = tmp_path / "again"
    assert main(["--out", str(again)]) == 0
    for name in CELLS:
        assert (out / "gds" / f"{name}.gds").read_bytes() == (again / "gds" / f"{name}.gds").read_bytes()
    assert filecmp.cmp(out / "lef" / "plaid.lef", again / "lef" / "plaid.lef", shallow=False)
    assert filecmp.cmp(out / "cdl" / "plaid.cdl", again / "cdl" / "plaid.cdl", shallow=False)


@pytest.mark.parametrize(
    "case, message",
    [
        ("missing", "no such schematic"),
        ("garbled", "a MOS line needs"),
        ("ports", "differ from"),
    ],
)
def test_bad_source_writes_no_view(tmp_path, capsys, case, message):
    root = Path(__file__).resolve().parent
    out = tmp_path / "out"
    assert main(["INV_X1", "--cells-dir", str(root / "cases" / case), "--out", str(out)]) == 1
    assert message in capsys.readouterr().err
    assert not out.exists()


def test_state_pairs_in_opposite_halves(built, tech):
    cell = built[1]["C2R"]
    placement = cell.placement
    ribs = [x for x, slot in zip(placement.xs, placement.rows["n"]) if slot.kind == "rib"]
    gds = read(built, "C2R")
    contacts = gds.region("Cont")
    for first, second in cell.spec["cell"]["state_pairs"]:
        for side in ("n", "p"):
            xa = [x for x, s in zip(placement.xs, placement.rows[side]) if s.kind == "sd" and s.net == first]
            xb = [x for x, s in zip(placement.xs, placement.rows[side]) if s.kind == "sd" and s.net == second]
            assert xa and xb
            between = [r for r in ribs if max(xa) < r < min(xb) or max(xb) < r < min(xa)]
            assert between, f"no rib between the {side} drains of {first} and {second}"
            rib = between[0]
            probe = db.Region(db.Box(round((rib - 0.1) / gds.dbu), 0, round((rib + 0.1) / gds.dbu), round(tech.height / gds.dbu)))
            assert contacts.inside(probe).count() >= 4, "the rib between the halves has no contacts"


def unstrapped(gds, height, cut=None):
    """Tap contacts whose Metal1 does not reach their own rail: VSS for ptap1, VDD for ntap1."""
    ptap, ntap, _, _ = ring_regions(gds)
    metal = gds.region("Metal1").merged()
    if cut is not None:
        metal -= db.Region(db.Box(*(round(v / gds.dbu) for v in cut)))
    contacts = gds.region("Cont")
    found = db.Region()
    for taps, y in ((ptap, 0.0), (ntap, height)):
        rail = db.Region(db.Box(-10**6, round(y / gds.dbu) - 1, 10**6, round(y / gds.dbu) + 1))
        assert contacts.inside(taps).count() > 0, "no tap contacts"
        found += contacts.inside(taps) - metal.interacting(rail)
    return found


@pytest.mark.parametrize("name", CELLS)
def test_tap_contacts_strapped_to_their_rail(built, tech, name):
    assert unstrapped(read(built, name), tech.height).count() == 0


def test_cut_tap_strap_is_found(built, tech):
    # 0.1 um of TAP's VSS strap taken out above the rail
    assert unstrapped(read(built, "TAP"), tech.height, cut=(0.0, 0.5, 0.48, 0.6)).count() > 0


@pytest.mark.parametrize("boxes", [[(0, 0, 2, 0.2), (3, 0, 3.2, 1)], [(3, 0, 3.2, 1), (0, 0, 2, 0.2)]])
def test_metal2_split_by_hand(boxes):
    assert assemble.split_area(boxes) == (0.4, 0.2)
    # joined, the two are one shape, wider than it is tall
    joined = [(0, 0, 2, 0.2), (0, 0, 0.2, 1)]
    assert assemble.split_area(joined) == assemble.split_area(joined[::-1]) == (0.56, 0.0)
    assert assemble.split_area([]) == (0.0, 0.0)


REVIEW = Path(__file__).resolve().parent / "cases" / "review"


def review_cell(tech, name):
    return assemble.build(name, tech, REVIEW)


def region(cell, layer):
    found = db.Region()
    for box in cell.shapes.rects.get(layer, []):
        found.insert(db.Box(*(round(v * 1000) for v in box)))
    return found


@pytest.mark.parametrize("name", ["R23", "R225"])
def test_vias_and_metal2_of_one_net_keep_apart(tech, name):
    cell = review_cell(tech, name)
    assert region(cell, "Via1").space_check(round(tech.rule("V1.b") * 1000)).count() == 0
    assert region(cell, "Metal2").merged().space_check(round(tech.rule("M2.b") * 1000)).count() == 0


@pytest.mark.parametrize("name", ["R3", "R127"])
def test_every_metal1_island_has_the_least_area(tech, name):
    cell = review_cell(tech, name)
    least = tech.rule("M1.d") * 1e6
    assert all(polygon.area() >= least - 1 for polygon in region(cell, "Metal1").merged().each())


def test_via_pads_of_one_lane_leave_no_notch(tech):
    cell = review_cell(tech, "R134")
    assert region(cell, "Metal1").merged().notch_check(round(tech.rule("M1.b") * 1000)).count() == 0


@pytest.mark.parametrize("name", ["R308", "SYM14", "SYM18"])
def test_rib_search_passes_over_positions_that_do_not_route(tech, name):
    cell = review_cell(tech, name)
    assert cell.reach <= tech.data["ring"]["contact_reach"]


def test_searched_order_that_does_not_route_falls_back(tech, tmp_path):
    (tmp_path / "C2R.cdl").write_text((Path(__file__).resolve().parent.parent / "cells" / "C2R.cdl").read_text())
    (tmp_path / "C2R.toml").write_text((REVIEW / "C2R_search.toml").read_text())
    cell = assemble.build("C2R", tech, tmp_path)
    assert cell.reach <= tech.data["ring"]["contact_reach"]


# notches of one net's Metal1

def metal1(tech, *boxes):
    shapes = primitives.Shapes(tech)
    for box, net in boxes:
        shapes.add("Metal1", *box, net)
    return shapes


@pytest.mark.parametrize("gap, filled", [(0.175, True), (0.18, False)])
def test_notch_of_one_net_just_under_m1b_is_filled(tech, gap, filled):
    shapes = metal1(tech, ((0.0, 0.0, 1.0, 0.16), "P"), ((0.5, 0.16 + gap, 0.71, 0.6), "P"))
    assemble._fill_notches(shapes, tech)
    added = shapes.rects["Metal1"][2:]
    assert added == ([(0.5, 0.16, 0.71, round(0.16 + gap, 6))] if filled else [])


def test_gap_between_two_nets_is_never_filled(tech):
    shapes = metal1(tech, ((0.0, 0.0, 1.0, 0.16), "P"), ((0.5, 0.3, 0.71, 0.6), "A"))
    assemble._fill_notches(shapes, tech)
    assert len(shapes.rects["Metal1"]) == 2


@pytest.mark.parametrize("overlap, filled", [(0.155, False), (0.16, True)])
def test_notch_fill_needs_a_drawable_width(tech, overlap, filled):
    shapes = metal1(tech, ((0.0, 0.0, 1.0, 0.16), "P"), ((1.0 - overlap, 0.3, 1.5, 0.6), "P"))
    assemble._fill_notches(shapes, tech)
    assert (len(shapes.rects["Metal1"]) == 3) == filled
