import datetime
import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

import gdstk
import klayout.db as db

from . import compact, netlist, placer, primitives, rings, router
from .template import ROOT

STAMP = datetime.datetime(2026, 1, 1)


class CellError(Exception):
    pass


@dataclass
class Cell:
    name: str
    subckt: object
    spec: dict
    placement: object
    routing: object
    shapes: object
    width: float
    ports: list
    reach: float
    anchors: dict


def read_source(name, cells_dir=None):
    cells_dir = Path(cells_dir or ROOT / "cells")
    cdl = cells_dir / f"{name}.cdl"
    source = cells_dir / f"{name}.toml"
    if not source.exists():
        raise CellError(f"{source}: no cell source")
    with open(source, "rb") as handle:
        spec = tomllib.load(handle)
    subckt = netlist.read_cell(cdl, name)
    ports = spec.get("cell", {}).get("ports")
    if ports is None:
        raise CellError(f"{source}: no [cell] ports")
    if list(ports) != list(subckt.ports):
        raise CellError(f"{name}: ports in {cdl.name} ({' '.join(subckt.ports)}) differ from {source.name} ({' '.join(ports)})")
    return subckt, spec


class Unroutable(Exception):
    pass


def build(name, template, cells_dir=None):
    subckt, spec = read_source(name, cells_dir)
    netlist.check_sizes(subckt, template.data["devices"])
    try:
        return _build(name, subckt, spec, template)
    except CellError as error:
        if spec.get("cell", {}).get("order") != "search":
            raise
        # an order that gives short trunks may not route, so the source's order stands in
        listed = dict(spec, cell={k: v for k, v in spec["cell"].items() if k != "order"})
        try:
            return _build(name, subckt, listed, template)
        except CellError as again:
            raise CellError(f"{again} (the searched order failed first: {error})") from None


def _build(name, subckt, spec, template):
    limit = template.data["ring"]["contact_reach"]
    ribs = []
    cell = _trial(name, subckt, spec, template, ribs)
    for _ in range(template.data["ring"]["rib_rounds"]):
        if cell is not None and cell.reach <= limit + 1e-9:
            # the pins can move the columns onto Metal2 tracks, and with them the reach
            cell = _with_pins(name, subckt, spec, template, ribs)
            if cell.reach <= limit + 1e-9:
                return cell
        ribs, cell = _more_ribs(name, subckt, spec, template, ribs, cell, limit)
    raise CellError(f"{name}: ring Activ lies {cell.reach:.2f} um from a contact, past the reach of {limit} um, "
                    f"with ribs before groups {', '.join(map(str, ribs)) or 'none'}")


def _more_ribs(name, subckt, spec, template, ribs, cell, limit):
    """One more rib: the narrowest cell among those whose reach holds, else the one whose reach
    comes down most. A position whose cell does not route is passed over."""
    placement = placer.place(subckt, spec, template, ribs)
    best = None
    for position in placement.rib_positions():
        if position in ribs:
            continue
        trial = _trial(name, subckt, spec, template, sorted(ribs + [position]))
        if trial is None:
            continue
        holds = trial.reach <= limit + 1e-9
        rank = (not holds, trial.placement.sites if holds else trial.reach, position)
        if best is None or rank < best[0]:
            best = (rank, trial, position)
    holds = best is not None and not best[0][0]
    if best is None or (not holds and best[1].reach >= cell.reach - 1e-9):
        raise CellError(f"{name}: ring Activ lies {cell.reach:.2f} um from a contact, past the reach of {limit} um, "
                        f"and no rib between two groups brings it closer")
    return sorted(ribs + [best[2]]), best[1]


def _trial(name, subckt, spec, template, ribs):
    """The cell without pins placed on Metal2 tracks, or None where it does not route."""
    try:
        return _attempt(name, subckt, spec, template, {}, ribs)[0]
    except Unroutable as error:
        if not ribs:
            raise CellError(f"{name}: {error}") from None
        return None


def _with_pins(name, subckt, spec, template, ribs):
    budget = template.data["router"]["pin_attempts"]
    tracks = template.data["pins"]["access_tracks"]
    choices = {}
    picked = {}
    order = []
    # a pin with no Via1 site gets one of its columns moved onto a Metal2 track, with a Via1 pad
    # kept clear for it there; the candidates are tried in turn while the channel still routes
    for _ in range(budget):
        # a column keeps one port's Via1 pad, so a later port moves on to its next candidate
        snap = {}
        for port in order:
            while picked[port] < len(choices[port]) and \
                    choices[port][picked[port]][0] in {column for column, _ in snap.values()}:
                picked[port] += 1
            if picked[port] >= len(choices[port]):
                raise CellError(f"{name}: every column of {port} keeps another port's Via1 pad")
            snap[port] = choices[port][picked[port]]
        try:
            cell, missing = _attempt(name, subckt, spec, template, snap, ribs)
        except Unroutable as error:
            if not order:
                raise CellError(f"{name}: {error}") from None
            port = order[-1]
            picked[port] += 1
            if picked[port] >= len(choices[port]):
                raise CellError(f"{name}: no Metal2 track for a Via1 site on {port} leaves the channel routable") from None
            continue
        if not missing:
            return cell
        new = sorted(missing - set(order))
        if not new:
            break
        rows = cell.placement.rows
        for port in new:
            choices[port] = [(column, k) for column in placer.pin_columns(rows, port) for k in tracks]
            if not choices[port]:
                raise CellError(f"{name}: port {port} has no column to place on a Metal2 track")
            picked[port] = 0
            order.append(port)
    else:
        raise CellError(f"{name}: no pin placement found within {budget} attempts")
    raise CellError(f"{name}: no legal Via1 site on a Metal2 track for {', '.join(sorted(missing))}")


def device_pins(template, placement, name):
    """Router pins of every gate pad, contacted diffusion and rib strap, from the rows alone."""
    st = template.stack
    r = template.rule
    pins = []
    for side, row in placement.rows.items():
        for i, slot in enumerate(row):
            if slot.kind == "gate":
                cont = st.ngate_cont if side == "n" else st.pgate_cont
                pins.append(router.Pin(i, side, slot.net, cont[0] - r("M1.c1"), cont[1] + r("M1.c1"), "gate"))
            elif slot.kind == "sd" and slot.contacted:
                activ = activ_span(template, side, slot.width)
                lo, hi = primitives.strap(template, *activ, activ[0] if side == "n" else activ[1])
                if slot.net == "VSS" and side == "n":
                    lo = 0.0
                elif slot.net == "VDD" and side == "p":
                    hi = template.height
                elif slot.net in ("VDD", "VSS"):
                    raise CellError(f"{name}: {slot.net} on a {side.upper()}MOS diffusion")
                pins.append(router.Pin(i, side, slot.net, lo, hi, "sd"))
            elif slot.kind == "rib" and side == "n":
                vss_top, vdd_bottom = rib_straps(template)
                pins.append(router.Pin(i, "n", "VSS", 0.0, vss_top, "rib"))
                pins.append(router.Pin(i, "p", "VDD", vdd_bottom, template.height, "rib"))
    return pins


def activ_span(template, side, width):
    st = template.stack
    if side == "n":
        return st.nmos_activ[0], st.nmos_activ[0] + width
    return st.pmos_activ[1] - width, st.pmos_activ[1]


def rib_contacts(template):
    """y of the contacts down a rib: on the ptap1 part from VSS up, on the ntap1 part from VDD down."""
    r = template.rule
    st = template.stack
    pitch = r("Cnt.a") + r("Cnt.b")
    top = st.ptap_inner[1] - r("Cnt.c") - r("Cnt.a") / 2
    low = []
    y = pitch
    while y <= top + 1e-9:
        low.append(y)
        y = template.snap(y + pitch)
    bottom = st.ntap_inner[0] + r("Cnt.c") + r("Cnt.a") / 2
    high = []
    y = template.snap(template.height - pitch)
    while y >= bottom - 1e-9:
        high.append(y)
        y = template.snap(y - pitch)
    return low, high


def rib_straps(template):
    """Top of a rib's VSS strap and bottom of its VDD strap."""
    r = template.rule
    low, high = rib_contacts(template)
    reach = r("Cnt.a") / 2 + r("M1.c1")
    return template.snap(low[-1] + reach), template.snap(high[-1] - reach)


def _attempt(name, subckt, spec, template, snap, ribs=()):
    try:
        placement = placer.place(subckt, spec, template, ribs)
    except placer.PlaceError as error:
        raise CellError(str(error)) from None
    fixed = spec.get("cell", {}).get("sites")
    via = template.rule("V1.a") / 2 + template.rule("V1.c1")
    pins = device_pins(template, placement, name)
    for port, (column, k) in sorted(snap.items()):
        y = template.snap(template.track_pitch * k)
        pins.append(router.Pin(column, "a", port, y - via, y + via, "access"))
    reserved = [(router.Track("metal2", template.snap(template.track_pitch * j)), column)
                for column, k in snap.values() for j in (k - 1, k, k + 1)]
    routing = route(template, pins, reserved)

    if fixed:
        width = template.snap(fixed * template.site_width)
        count = len(placement.rows["n"])
        placement.xs = [template.snap(width * (i + 1) / (count + 1)) for i in range(count)]
        placement.width, placement.sites = width, fixed
    else:
        columns = {column for column, _ in snap.values()}
        placement.xs, placement.width, placement.sites = compact.columns(placement, routing, pins, template, columns)
    placement.snapped = {port: column for port, (column, _) in snap.items()}
    width = placement.width
    xs = placement.xs

    shapes = primitives.Shapes(template)
    taps, tap_contacts = _rings(shapes, template, width, placement)
    _draw_devices(shapes, template, placement)
    _draw_routes(shapes, template, xs, routing, pins)
    _draw_pmos_psd(shapes, template, width, placement)
    anchors, missing = _pins(shapes, template, width, subckt)
    _fill_notches(shapes, template)

    shapes.add("prBoundary", 0, 0, width, template.height)
    measured = rings.reach(taps, tap_contacts, template.data["ring"]["reach_step"])
    cell = Cell(name, subckt, spec, placement, routing, shapes, width, list(subckt.ports), measured, anchors)
    return cell, missing


def route(template, pins, reserved=()):
    """Route on GatPoly and Metal1 alone, and with Metal2 trunks only if that fails."""
    try:
        return router.Router(template, pins, reserved, layers=("poly", "metal1")).route()
    except router.RouteError:
        pass
    try:
        return router.Router(template, pins, reserved).route()
    except router.RouteError as error:
        raise Unroutable(str(error)) from None


def _draw_devices(shapes, template, placement):
    st = template.stack
    xs = placement.xs
    half = template.columns["sd_half"]
    for side, row in placement.rows.items():
        chains = {}
        for i, slot in enumerate(row):
            if slot.kind in ("sd", "gate"):
                chains.setdefault(slot.chain, []).append(i)
        for chain, members in sorted(chains.items()):
            activ = activ_span(template, side, row[members[0]].width)
            shapes.add("Activ", xs[members[0]] - half, activ[0], xs[members[-1]] + half, activ[1])
            for i in members:
                slot = row[i]
                if slot.kind == "gate":
                    poly = st.ngate_poly if side == "n" else st.pgate_poly
                    cont = st.ngate_cont if side == "n" else st.pgate_cont
                    primitives.gate(shapes, xs[i], slot.length, activ, poly, cont)
                elif slot.contacted:
                    primitives.source_drain(shapes, xs[i], activ[0], activ[1], activ[0] if side == "n" else activ[1])


def _rings(shapes, template, width, placement):
    r = template.rule
    st = template.stack
    half = r("Act.a") / 2
    taps = []
    contacts = []

    def strip(x0, y0, x1, y1, kind):
        primitives.tap_strip(shapes, x0, y0, x1, y1, kind)
        taps.append(shapes.rects["Activ"][-1])

    # ptap1 ring around the NMOS region, ntap1 ring around the PMOS region
    strip(-half, st.ptap_outer[0], width + half, st.ptap_outer[1], "p")
    strip(-half, st.ptap_inner[0], width + half, st.ptap_inner[1], "p")
    for x in (0.0, width):
        strip(x - half, st.ptap_outer[0], x + half, st.ptap_inner[1], "p")
    psd_half = r("pSD.a") / 2
    shapes.add("pSD", -psd_half, st.ptap_outer_psd[0], width + psd_half, st.ptap_outer_psd[1])
    shapes.add("pSD", -psd_half, st.ptap_inner_psd[0], width + psd_half, st.ptap_inner_psd[1])
    if width - 2 * psd_half < r("pSD.b") - 1e-9:
        # the hole between the side strips would be a pSD.b notch, so fill it
        shapes.add("pSD", -psd_half, st.ptap_outer_psd[0], width + psd_half, st.ptap_inner_psd[1])
    else:
        for x in (0.0, width):
            shapes.add("pSD", x - psd_half, st.ptap_outer_psd[0], x + psd_half, st.ptap_inner_psd[1])
    strip(-half, st.ntap_outer[0], width + half, st.ntap_outer[1], "n")
    strip(-half, st.ntap_inner[0], width + half, st.ntap_inner[1], "n")
    for x in (0.0, width):
        strip(x - half, st.ntap_inner[0], x + half, st.ntap_outer[1], "n")
    grow = r("NW.e")
    shapes.add("NWell", -half - grow, st.nwell_bottom, width + half + grow, st.nwell_top)

    # rails
    rail = template.rail_width / 2
    shapes.add("Metal1", 0, -rail, width, rail, "VSS")
    shapes.add("Metal1", 0, template.height - rail, width, template.height + rail, "VDD")

    # ribs
    ribs = [placement.xs[i] for i, slot in enumerate(placement.rows["n"]) if slot.kind == "rib"]
    rib_half = template.data["ring"]["rib_activ"] / 2
    cont = r("Cnt.a")
    low, high = rib_contacts(template)
    vss_top, vdd_bottom = rib_straps(template)
    for x in ribs:
        # a rib closer than Act.b to a ring side is merged with it
        left = x - rib_half if x - rib_half - half >= r("Act.b") - 1e-9 else -half
        right = x + rib_half if width - half - x - rib_half >= r("Act.b") - 1e-9 else width + half
        strip(left, st.ptap_outer[0], right, st.ptap_inner[1], "p")
        strip(left, st.ntap_inner[0], right, st.ntap_outer[1], "n")
        for y in low + high:
            primitives.contact(shapes, x, y)
            contacts.append(shapes.rects["Cont"][-1])
        shapes.add("Metal1", x - cont / 2, 0, x + cont / 2, vss_top, "VSS")
        shapes.add("Metal1", x - cont / 2, vdd_bottom, x + cont / 2, template.height, "VDD")

    # contacts under the rails, clear of the ribs
    step = template.data["ring"]["contact_pitch"]
    x = step / 2
    while x < width - 1e-9:
        if all(abs(x - rib) >= cont + r("Cnt.b") - 1e-9 for rib in ribs):
            for y in (0.0, template.height):
                primitives.contact(shapes, x, y)
                contacts.append(shapes.rects["Cont"][-1])
        x = template.snap(x + step)
    return taps, contacts


def _draw_pmos_psd(shapes, template, width, placement):
    r = template.rule
    st = template.stack
    edge = template.columns["pmos_psd"]
    rib_half = template.data["ring"]["rib_activ"] / 2
    spans = []
    left = edge
    for x, slot in zip(placement.xs, placement.rows["p"]):
        if slot.kind == "rib":
            spans.append((left, x - rib_half - r("pSD.d1")))
            left = x + rib_half + r("pSD.d1")
    spans.append((left, width - edge))
    pmos = [x for x, slot in zip(placement.xs, placement.rows["p"]) if slot.kind in ("sd", "gate")]
    for x0, x1 in spans:
        if any(x0 < x < x1 for x in pmos):
            shapes.add("pSD", x0, st.pmos_psd[0], x1, st.pmos_psd[1])


def _draw_routes(shapes, template, xs, routing, pins):
    r = template.rule
    lane = r("M1.a") / 2
    pad = r("V1.a") / 2 + r("V1.c")
    ribs = {(p.column, p.net) for p in pins if p.kind == "rib"}
    for (column, net), path in sorted(routing.lanes.items()):
        x = xs[column]
        if (column, net) not in ribs:
            for lo, hi in path.metal1:
                shapes.add("Metal1", x - lane, lo, x + lane, hi, net)
        for y in path.vias:
            primitives.via1(shapes, x, y)
        for lo, hi in path.pads:
            shapes.add("Metal1", x - pad, lo, x + pad, hi, net)
        if path.metal2:
            half = r("M2.a") / 2
            shapes.add("Metal2", x - half, path.metal2[0], x + half, path.metal2[1], net)

    spans = {}
    for seg in routing.segments:
        lo, hi, space = router.trunk_extent(template, xs, seg.left, seg.right, seg.track)
        spans.setdefault((seg.track, seg.net), []).append([lo, hi, space])
    for (track, net), found in sorted(spans.items(), key=lambda item: (item[0][0].layer, item[0][0].y, item[0][1])):
        found.sort()
        merged = [found[0]]
        for lo, hi, space in found[1:]:
            if lo < merged[-1][1] + space:
                merged[-1][1] = max(merged[-1][1], hi)
            else:
                merged.append([lo, hi, space])
        for lo, hi, _ in merged:
            if track.layer == "metal2":
                half = r("M2.a") / 2
                shapes.add("Metal2", lo, track.y - half, hi, track.y + half, net)
            elif track.layer == "metal1":
                shapes.add("Metal1", lo, track.y - lane, hi, track.y + lane, net)
            else:
                half = r("Cnt.a") / 2 + r("Cnt.d")
                shapes.add("GatPoly", lo, track.y - half, hi, track.y + half)
    for column, net, track in routing.landings:
        if track.layer == "poly":
            primitives.contact(shapes, xs[column], track.y)


def _fill_notches(shapes, template):
    """Fill the gap between two Metal1 shapes of one net that face each other closer than M1.b,
    which the kit's deck flags as a notch once they merge (a Via1 pad wider than its lane, just
    above the net's own trunk). Another net's metal cannot lie in such a gap."""
    least, narrowest = template.rule("M1.b"), template.rule("M1.a")
    boxes = {}
    for box, net in shapes.nets.get("Metal1", []):
        boxes.setdefault(net, []).append(box)
    for net, own in boxes.items():
        fills = []
        for a in own:
            for b in own:
                # b above a, with enough overlap along x to draw
                left, right = max(a[0], b[0]), min(a[2], b[2])
                if 0 < b[1] - a[3] < least - 1e-9 and right - left >= narrowest - 1e-9:
                    fills.append((left, a[3], right, b[1]))
                # b right of a
                bottom, top = max(a[1], b[1]), min(a[3], b[3])
                if 0 < b[0] - a[2] < least - 1e-9 and top - bottom >= narrowest - 1e-9:
                    fills.append((a[2], bottom, b[0], top))
        for fill in sorted(set(fills)):
            shapes.add("Metal1", *fill, net)


def _spacing(a, b):
    dx = max(a[0] - b[2], b[0] - a[2], 0.0)
    dy = max(a[1] - b[3], b[1] - a[3], 0.0)
    if dx > 0 and dy > 0:
        return (dx * dx + dy * dy) ** 0.5
    return max(dx, dy)


def _pins(shapes, template, width, subckt):
    """Find, for each signal port, a Via1 site on a Metal2 track that a block router can use:
    its Metal1 pad (Via1_YX) overlaps the port's Metal1 and keeps M1.b from everything else,
    and its Metal2 landing keeps M2.b from all Metal2 of the cell. A pad that the port's Metal1 does
    not already cover is drawn as a tab. Returns the sites and the ports that have none."""
    r = template.rule
    ys = template.pin_tracks_y()
    m2 = template.metal2_tracks_x(width)
    edge = template.columns["m1_edge"]
    via = r("V1.a") / 2
    pad_x = via + r("V1.c")
    pad_y = via + r("V1.c1")
    m2_pad = via + r("M2.c1")
    half = r("M1.a") / 2
    anchors = {}
    missing = set()
    for port in subckt.ports:
        if port in ("VDD", "VSS"):
            continue
        metal1 = shapes.nets.get("Metal1", [])
        own = [box for box, net in metal1 if net == port]
        if not own:
            raise CellError(f"{subckt.name}: port {port} has no Metal1")
        others = [box for box, net in metal1 if net != port]
        metal2 = shapes.nets.get("Metal2", [])
        sites = []
        for y in ys:
            for x in m2:
                pad = (x - pad_x, y - pad_y, x + pad_x, y + pad_y)
                if not any(_joined(pad, box, r("M1.a")) for box in own):
                    pad = _bridge(pad, own, y, half)
                if pad is None or pad[0] < edge or pad[2] > width - edge:
                    continue
                # a pad that meets its own metal at a corner leaves a neck under M1.a
                if any(_spacing(pad, box) == 0 and not _joined(pad, box, r("M1.a")) for box in own):
                    continue
                if any(_spacing(pad, box) < r("M1.b") - 1e-9 for box in others):
                    continue
                if any(0 < _spacing(pad, box) < r("M1.b") - 1e-9 for box in own):
                    continue
                landing = (x - m2_pad, y - m2_pad, x + m2_pad, y + m2_pad)
                # the port's own Metal2 counts too, because the LEF gives all Metal2 as OBS
                if any(_spacing(landing, box) < r("M2.b") - 1e-9 for box, _ in metal2):
                    continue
                covered = any(_covers(box, x, y) for box in own)
                sites.append((not covered, abs(y - template.height / 2), x, y, pad))
        if not sites:
            missing.add(port)
            continue
        needs_tab, _, x, y, pad = min(sites)
        if needs_tab:
            shapes.add("Metal1", *pad, port)
        anchors[port] = (x, y)
    return anchors, missing


def _joined(a, b, least):
    """Whether two rectangles of legal width meet without a neck under the given width. Where
    they meet at a corner, the neck is the diagonal of their overlap."""
    dx = min(a[2], b[2]) - max(a[0], b[0])
    dy = min(a[3], b[3]) - max(a[1], b[1])
    if dx < -1e-9 or dy < -1e-9:
        return False
    return math.hypot(max(dx, 0.0), max(dy, 0.0)) >= least - 1e-9


def _bridge(pad, own, y, half):
    """The pad widened sideways to reach the nearest lane of its port that spans its height."""
    best = None
    for box in own:
        if box[1] > y - half or box[3] < y + half:
            continue
        if box[2] < pad[0]:
            grown = (box[2], pad[1], pad[2], pad[3])
        elif box[0] > pad[2]:
            grown = (pad[0], pad[1], box[0], pad[3])
        else:
            continue
        if grown[2] - grown[0] <= 0.6 and (best is None or grown[2] - grown[0] < best[2] - best[0]):
            best = grown
    return best


def _covers(box, x, y):
    return box[0] <= x + 1e-9 and x <= box[2] + 1e-9 and box[1] <= y + 1e-9 and y <= box[3] + 1e-9


def metal2_area(cell):
    """Metal2 area in um2 of the cell's merged shapes longer across than up, and of the others."""
    return split_area(cell.shapes.rects.get("Metal2", []))


def split_area(boxes, dbu=0.001):
    region = db.Region()
    for box in boxes:
        region.insert(db.Box(*(round(v / dbu) for v in box)))
    across = up = 0.0
    for polygon in region.merged().each():
        bbox = polygon.bbox()
        if bbox.width() > bbox.height():
            across += polygon.area() * dbu * dbu
        else:
            up += polygon.area() * dbu * dbu
    return round(across, 4), round(up, 4)


def free_tracks(cell, template):
    """The block router's Metal2 tracks that cross the cell clear of its Metal2, and all of them."""
    r = template.rule
    xs = template.metal2_tracks_x(cell.width)
    reach = r("M2.b") + r("M2.a") / 2
    boxes = cell.shapes.rects.get("Metal2", [])
    free = [x for x in xs if not any(box[0] - reach < x < box[2] + reach for box in boxes)]
    return len(free), len(xs)


def write_gds(cell, template, path):
    library = gdstk.Library("PLAID", unit=1e-6, precision=1e-9)
    top = library.new_cell(cell.name)
    layers = template.layers
    for layer in sorted(cell.shapes.rects):
        number, datatype = layers[layer]
        for box in cell.shapes.rects[layer]:
            top.add(gdstk.rectangle((box[0], box[1]), (box[2], box[3]), layer=number, datatype=datatype))
    pin_layer, pin_type = layers["Metal1_pin"]
    text_layer, text_type = layers["Metal1_text"]
    for port in cell.ports:
        boxes = [box for box, net in cell.shapes.nets.get("Metal1", []) if net == port]
        for box in boxes:
            top.add(gdstk.rectangle((box[0], box[1]), (box[2], box[3]), layer=pin_layer, datatype=pin_type))
        anchor = cell.anchors.get(port) or _label_point(boxes, template)
        top.add(gdstk.Label(port, anchor, layer=text_layer, texttype=text_type))
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path), timestamp=STAMP)


def _label_point(boxes, template):
    box = max(boxes, key=lambda b: b[2] - b[0])
    return (template.snap((box[0] + box[2]) / 2), template.snap((box[1] + box[3]) / 2))
