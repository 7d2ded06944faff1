import math
from dataclasses import dataclass


class CompactError(Exception):
    pass


@dataclass(frozen=True)
class Piece:
    layer: str  # metal1, via1, metal2, poly or activ
    lo: float
    hi: float
    left: float  # reach from the column's x
    right: float
    owner: object  # pieces of one owner are one shape and keep no space to each other


def _space(template):
    r = template.rule
    return {"metal1": r("M1.b"), "poly": r("Gat.b"), "metal2": r("M2.b"), "activ": r("Act.b"), "via1": r("V1.b")}


def _edge(template):
    r = template.rule
    return {"metal1": r("M1.b") / 2, "poly": r("Gat.b") / 2, "metal2": r("M2.b") / 2, "activ": 0.0,
            "via1": r("V1.b") / 2}


def pieces(placement, routing, pins, template):
    """The shapes that each column carries, by layer, as reaches from its x."""
    r = template.rule
    st = template.stack
    found = {i: [] for i in range(len(placement.rows["n"]))}
    lane = r("M1.a") / 2
    pad = r("V1.a") / 2 + r("V1.c")

    via = r("V1.a") / 2 + r("V1.c1")
    wire2 = r("M2.a") / 2
    cut = r("V1.a") / 2

    # lanes, vias and vertical Metal2 of one net in two columns keep their spacing too, as
    # their contacts and vias must; a Metal2 trunk's two ends are one shape
    for (column, net), path in routing.lanes.items():
        for lo, hi in path.metal1:
            found[column].append(Piece("metal1", lo, hi, lane, lane, (column, net)))
        for lo, hi in path.pads:
            found[column].append(Piece("metal1", lo, hi, pad, pad, (column, net)))
        for y in path.vias:
            found[column].append(Piece("via1", y - cut, y + cut, cut, cut, (column, y)))
        if path.metal2:
            found[column].append(Piece("metal2", *path.metal2, wire2, wire2, (column, net)))
    # the block router's Via1 on a pin needs its Metal1 pad and its Metal2 landing clear
    for pin in pins:
        if pin.kind == "access":
            y = (pin.lo + pin.hi) / 2
            found[pin.column].append(Piece("metal1", pin.lo, pin.hi, pad, pad, (pin.column, pin.net)))
            found[pin.column].append(Piece("metal2", y - via, y + via, via, via, (pin.column, pin.net)))
            found[pin.column].append(Piece("via1", y - cut, y + cut, cut, cut, (pin.column, y)))
    poly_end = r("Cnt.a") / 2 + r("Cnt.d")
    # a short Metal2 trunk grows to the least area about its middle, so its ends may reach this far
    metal2_end = max(r("V1.a") / 2 + r("M2.c1"), r("M2.d") / r("M2.a") / 2)
    for column, net, track in routing.landings:
        if track.layer == "metal2":
            found[column].append(Piece("metal2", track.y - r("M2.a") / 2, track.y + r("M2.a") / 2,
                                       metal2_end, metal2_end, (net, track)))
        elif track.layer == "poly":
            found[column].append(Piece("poly", track.y - poly_end, track.y + poly_end, poly_end, poly_end, net))

    # devices and ribs
    sd_half = template.columns["sd_half"]
    rib_half = template.data["ring"]["rib_activ"] / 2
    for side, row in placement.rows.items():
        activ_top = st.nmos_activ[0] if side == "n" else st.pmos_activ[1]
        pad_poly = st.ngate_poly if side == "n" else st.pgate_poly
        for i, slot in enumerate(row):
            if slot.kind in ("sd", "gate"):
                lo, hi = (activ_top, activ_top + slot.width) if side == "n" else (activ_top - slot.width, activ_top)
                reach = sd_half if slot.kind == "sd" else slot.length / 2
                found[i].append(Piece("activ", lo, hi, reach, reach, (side, slot.chain)))
            if slot.kind == "gate":
                lo, hi = (lo - r("Gat.c"), pad_poly[1]) if side == "n" else (pad_poly[0], hi + r("Gat.c"))
                found[i].append(Piece("poly", lo, hi, slot.length / 2, slot.length / 2, (side, i)))
                head = max(slot.length, r("Cnt.a") + 2 * r("Cnt.d")) / 2
                found[i].append(Piece("poly", pad_poly[0], pad_poly[1], head, head, (side, i)))
            elif slot.kind == "rib" and side == "n":
                found[i].append(Piece("activ", st.ptap_outer[0], st.ptap_inner[1], rib_half, rib_half, "rib"))
                found[i].append(Piece("activ", st.ntap_inner[0], st.ntap_outer[1], rib_half, rib_half, "rib"))
    return found


def _need(a, b, space):
    """Least distance from column a's x to column b's x (b to the right) for one pair of pieces."""
    if a.layer != b.layer or a.owner == b.owner:
        return 0.0
    gap = max(b.lo - a.hi, a.lo - b.hi, 0.0)
    rule = space[a.layer]
    if gap >= rule - 1e-9:
        return 0.0
    return a.right + math.sqrt(rule * rule - gap * gap) + b.left


def _device_need(template, a, b):
    """Distance between neighbouring slots of one chain: a gate keeps Cnt.f from a contact."""
    r = template.rule
    gate, other = (a, b) if a.kind == "gate" else (b, a)
    if gate.kind != "gate" or other.kind != "sd" or a.chain != b.chain:
        return 0.0
    if other.contacted:
        return gate.length / 2 + r("Cnt.f") + r("Cnt.a") / 2
    return gate.length / 2


def columns(placement, routing, pins, template, snapped=(), window=12):
    """x of every column, packed from the left as close as the pieces allow, then the cell's
    width on whole sites with the columns centred in it. A snapped column lands on a Metal2
    track, so that its Via1 pad lies on the block router's grid."""
    rows = placement.rows
    count = len(rows["n"])
    if count == 0:
        raise CompactError("no columns to place")
    found = pieces(placement, routing, pins, template)
    space = _space(template)
    edge = _edge(template)
    margins = template.columns
    track_pitch = template.data["pins"]["metal2_pitch"]
    track_offset = template.data["pins"]["metal2_offset"]

    def margin(i):
        kinds = {rows["n"][i].kind, rows["p"][i].kind}
        least = 0.0
        if "sd" in kinds:
            least = margins["sd_margin"]
        elif "gate" in kinds:
            least = margins["gate_margin"]
        for piece in found[i]:
            least = max(least, max(piece.left, piece.right) + edge[piece.layer])
        return least

    xs = []
    for j in range(count):
        x = margin(j)
        for i in range(max(0, j - window), j):
            need = 0.0
            for side in ("n", "p"):
                if i == j - 1:
                    need = max(need, _device_need(template, rows[side][i], rows[side][j]))
            for a in found[i]:
                for b in found[j]:
                    need = max(need, _need(a, b, space))
            x = max(x, xs[i] + need)
        if j:
            x = max(x, xs[-1])
        x = math.ceil(round(x / template.grid, 6)) * template.grid
        if j in snapped:
            steps = math.ceil(round((x - track_offset) / track_pitch, 6))
            x = track_offset + steps * track_pitch
        xs.append(template.snap(x))

    used = max(xs[i] + margin(i) for i in range(count))
    sites = int(math.ceil(round(used / template.site_width, 6)))
    width = template.snap(sites * template.site_width)
    slack = width - used
    if snapped:
        shift = math.floor(round(slack / 2 / track_pitch, 6)) * track_pitch
    else:
        shift = template.snap(slack / 2)
    return [template.snap(x + shift) for x in xs], width, sites
