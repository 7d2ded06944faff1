import itertools
import math
from dataclasses import dataclass, field

RAILS = ("VDD", "VSS")
LAYERS = ("poly", "metal1", "metal2")


class RouteError(Exception):
    def __init__(self, message, net=None):
        super().__init__(message)
        self.net = net  # the net that could not be routed, where one is known


def trunk_extent(template, xs, left, right, track):
    """x span of a trunk between two columns, with its end landings and, on Metal2, grown to
    the least area; and the spacing it must keep on its track."""
    r = template.rule
    if track.layer == "poly":
        end = r("Cnt.a") / 2 + r("Cnt.d")
        return xs[left] - end, xs[right] + end, r("Gat.b")
    if track.layer == "metal1":
        end = r("M1.a") / 2
        return xs[left] - end, xs[right] + end, r("M1.b")
    end = r("V1.a") / 2 + r("M2.c1")
    lo, hi = xs[left] - end, xs[right] + end
    need = r("M2.d") / r("M2.a")
    if hi - lo < need:
        grow = (need - (hi - lo)) / 2
        lo, hi = lo - grow, hi + grow
    return lo, hi, r("M2.b")


@dataclass
class Pin:
    column: int
    side: str  # n, p, or a for a Via1 pad kept for the block router
    net: str
    lo: float
    hi: float
    kind: str  # sd, gate, rib or access


@dataclass(frozen=True)
class Track:
    layer: str  # poly, metal1 or metal2
    y: float


@dataclass
class Segment:
    net: str
    left: int
    right: int
    track: Track = None


@dataclass(frozen=True)
class Lane:
    """A net's wiring in one column: Metal1 spans, Via1 centres with their Metal1 pads, and a
    vertical Metal2 piece that joins the spans where the lane jumps other nets' trunks."""

    metal1: tuple
    vias: tuple = ()
    metal2: tuple = None
    pads: tuple = ()  # Metal1 of the Via1 pads, joined where they would leave a notch


@dataclass
class Routing:
    segments: list
    lanes: dict = field(default_factory=dict)  # (column, net) -> Lane
    landings: list = field(default_factory=list)  # (column, net, Track)
    steps: int = 0

    def metal2(self):
        return [seg for seg in self.segments if seg.track.layer == "metal2"]

    def jumps(self):
        return sorted(key for key, lane in self.lanes.items() if lane.metal2)


def tracks(template):
    """Trunk tracks in the order they are tried: GatPoly in the channel, Metal1, then Metal2."""
    stack = template.data["stack"]
    channel = template.stack.channel
    centre = (channel[0] + channel[1]) / 2
    poly = [Track("poly", y) for y in stack["poly_tracks"]]
    metal1 = [Track("metal1", y) for y in stack["metal1_tracks"]]
    metal2 = [Track("metal2", template.snap(template.track_pitch * k)) for k in stack["metal2_tracks"]]
    return poly + metal1 + sorted(metal2, key=lambda t: (abs(t.y - centre), t.y))


class Router:
    """Channel router on column indices. Trunks run on GatPoly in the channel, on Metal1 where
    no other net's Metal1 lies across their path, and on Metal2 only when the cell cannot be
    routed without; every pin reaches its trunks on a vertical Metal1 lane of its own column,
    which may jump other nets' Metal1 trunks on a vertical piece of Metal2. A net is cut into
    one trunk segment between each pair of neighbouring pin columns, so a net can dogleg at
    any of its own pins. The columns are placed afterwards, far enough apart for every shape
    that this leaves on them."""

    def __init__(self, template, pins, reserved=(), layers=LAYERS):
        self.t = template
        self.pins = pins
        self.limit = template.data["router"]["steps"]
        self.reserved = set(reserved)  # (Track, column) kept clear of trunks
        r = template.rule
        self.space = {"metal1": r("M1.b"), "metal2": r("M2.b")}
        self.half = {
            "poly": r("Cnt.a") / 2 + r("M1.c1"),
            "metal1": r("M1.a") / 2,
            "metal2": r("V1.a") / 2 + r("V1.c1"),
        }
        self.via_pad = r("V1.a") / 2 + r("V1.c1")
        self.via_m2 = r("V1.a") / 2 + r("M2.c1")
        self.via_pitch = r("V1.a") + r("V1.b")
        self.wire2 = r("M2.a") / 2
        self.min_length = r("M1.d") / r("M1.a")
        rail = template.rail_width / 2
        self.rails = (rail + r("M1.b"), template.height - rail - r("M1.b"))
        self.min_length2 = r("M2.d") / r("M2.a")
        self.tracks = [t for t in tracks(template) if t.layer in layers]

        self.at = {}
        for pin in pins:
            if pin.side not in ("n", "p", "a") or pin.kind not in ("sd", "gate", "rib", "access") \
                    or not pin.lo < pin.hi or pin.column < 0:
                raise RouteError(f"pin of {pin.net} in column {pin.column} is not a pin: side {pin.side}, "
                                 f"kind {pin.kind}, from {pin.lo} to {pin.hi} um")
            self.at.setdefault(pin.column, {}).setdefault(pin.net, []).append(pin)
        for column, nets in self.at.items():
            for side in ("n", "p"):
                found = sorted({p.net for found in nets.values() for p in found if p.side == side})
                if len(found) > 1:
                    raise RouteError(f"column {column} {side} holds pins of {found}")

    def segments(self):
        columns = {}
        for pin in self.pins:
            if pin.net in RAILS or pin.kind == "rib":
                continue
            columns.setdefault(pin.net, set()).add(pin.column)
        segs = []
        for net in sorted(columns):
            cols = sorted(columns[net])
            for a, b in zip(cols, cols[1:]):
                segs.append(Segment(net, a, b))
        segs.sort(key=lambda s: (s.left, -(s.right - s.left), s.net))
        return segs

    def _stretch(self, lo, hi, down):
        """A span grown to the least Metal1 area, away from the channel as far as the rails allow,
        and out to the grid, so that snapping cannot take it under again."""
        if hi - lo >= self.min_length - 1e-9:
            return lo, hi
        floor, ceiling = self.rails
        if down:
            lo = max(hi - self.min_length, floor)
            hi = max(hi, lo + self.min_length)
        else:
            hi = min(lo + self.min_length, ceiling)
            lo = min(lo, hi - self.min_length)
        grid = self.t.grid
        return math.floor(round(lo / grid, 6)) * grid, math.ceil(round(hi / grid, 6)) * grid

    def _pads(self, vias):
        spans = []
        for y in sorted(vias):
            lo, hi = y - self.via_pad, y + self.via_pad
            if spans and lo - spans[-1][1] < self.space["metal1"] - 1e-9:
                spans[-1] = (spans[-1][0], hi)
            else:
                spans.append((lo, hi))
        return tuple(spans)

    def forms(self, column, net, landings):
        """The lanes a net can take in a column: plain Metal1 first, then one that jumps."""
        pins = self.at[column][net]
        tracks = landings.get((column, net), ())
        down = not all(p.side == "p" for p in pins)

        # plain
        lo = min(p.lo for p in pins)
        hi = max(p.hi for p in pins)
        vias = []
        for track in tracks:
            lo = min(lo, track.y - self.half[track.layer])
            hi = max(hi, track.y + self.half[track.layer])
            if track.layer == "metal2":
                vias.append(track.y)
        if net not in RAILS:
            lo, hi = self._stretch(lo, hi, down)
        vias = tuple(sorted(set(vias)))
        plain = Lane(((lo, hi),), vias, None, self._pads(vias))
        if net in RAILS or any(p.kind in ("access", "rib") for p in pins) or len(pins) + len(tracks) < 2:
            return [plain]

        # stops: (lo, hi, via or None, on Metal2 only, pin side or track layer)
        stops = []
        for p in pins:
            via = p.hi - self.via_pad if p.side == "n" else p.lo + self.via_pad
            stops.append((min(p.lo, via - self.via_pad), max(p.hi, via + self.via_pad), via, False, p.side))
        for track in sorted(set(tracks), key=lambda t: (t.y, t.layer)):
            y = track.y
            if track.layer == "metal2":
                stops.append((y, y, None, True, "metal2"))
            else:
                # the kit allows a Via1 stacked on a poly landing's contact
                stops.append((y - self.via_pad, y + self.via_pad, y, False, track.layer))
        stops.sort(key=lambda s: (s[0] + s[1]) / 2)
        clusters = [[stop] for stop in stops]
        while True:
            merged = self._merge_once(clusters)
            if merged is None:
                break
            clusters = merged
        if len(clusters) < 2:
            return [plain]

        metal1, vias, reach = [], [], []
        last = len(clusters) - 1
        for k, cluster in enumerate(clusters):
            via = self._cluster_via(cluster, k, last)
            if via is not None:
                vias.append(via)
                reach += [via - self.via_m2, via + self.via_m2]
            reach += [s[0] for s in cluster if s[3]] + [s[1] for s in cluster if s[3]]
            m1 = [s for s in cluster if not s[3]]
            if not m1:
                continue
            lo = min(s[0] for s in m1)
            hi = max(s[1] for s in m1)
            # Metal1 that no Metal1 trunk continues must reach the least area itself
            if not any(s[4] == "metal1" for s in m1):
                lo, hi = self._stretch(lo, hi, k == 0)
            metal1.append((lo, hi))
        if not metal1:
            return [plain]
        lo2, hi2 = min(reach), max(reach)
        if hi2 - lo2 < self.min_length2:
            grow = (self.min_length2 - (hi2 - lo2)) / 2
            lo2, hi2 = lo2 - grow, hi2 + grow
        return [plain, Lane(tuple(metal1), tuple(vias), (lo2, hi2), self._pads(vias))]

    def _cluster_via(self, cluster, k, last):
        points = [s[2] for s in cluster if s[2] is not None]
        if not points:
            return None
        return max(points) if k == 0 else min(points)

    def _merge_once(self, clusters):
        """Clusters with one pair merged, or None when neighbouring vias and spans all keep their
        spacing. Every stop carries a via or lies on Metal2, so every cluster can be reached."""
        last = len(clusters) - 1
        vias = [self._cluster_via(c, k, last) for k, c in enumerate(clusters)]
        for k in range(last):
            a = [s for s in clusters[k] if not s[3]]
            b = [s for s in clusters[k + 1] if not s[3]]
            if a and b and min(s[0] for s in b) - max(s[1] for s in a) < self.space["metal1"] - 1e-9:
                return self._join(clusters, k)
        placed = [(k, v) for k, v in enumerate(vias) if v is not None]
        for (k, a), (_, b) in zip(placed, placed[1:]):
            if b - a < self.via_pitch - 1e-9:
                return self._join(clusters, k)
        return None

    @staticmethod
    def _join(clusters, k):
        return clusters[:k] + [clusters[k] + clusters[k + 1]] + clusters[k + 2:]

    def _passing(self, column, passing):
        spans = {"metal1": [], "metal2": []}
        for seg in passing.get(column, ()):
            half = self.half["metal1"] if seg.track.layer == "metal1" else self.wire2
            spans[seg.track.layer].append((seg.net, seg.track.y - half, seg.track.y + half))
        for net, found in self.at.get(column, {}).items():
            for pin in found:
                if pin.kind == "access":
                    y = (pin.lo + pin.hi) / 2
                    spans["metal2"].append((net, y - self.via_pad, y + self.via_pad))
        return spans

    def _fits(self, spans):
        for layer, found in spans.items():
            found = sorted(found, key=lambda s: s[1])
            for i, (net, lo, hi) in enumerate(found):
                for other, olo, ohi in found[i + 1:]:
                    if olo >= hi + self.space[layer] - 1e-9:
                        break
                    if other != net:
                        return False
        return True

    def choose(self, column, landings, passing):
        """The lanes of every net in a column, with as few jumps as fit, or None."""
        nets = sorted(self.at.get(column, {}))
        options = [self.forms(column, net, landings) for net in nets]
        fixed = self._passing(column, passing)
        combos = sorted(itertools.product(*[range(len(o)) for o in options]), key=lambda c: (sum(c), c))
        for combo in combos:
            spans = {"metal1": list(fixed["metal1"]), "metal2": list(fixed["metal2"])}
            lanes = {}
            for net, found, pick in zip(nets, options, combo):
                lane = found[pick]
                lanes[net] = lane
                spans["metal1"] += [(net, lo, hi) for lo, hi in lane.metal1]
                if lane.metal2:
                    spans["metal2"].append((net, *lane.metal2))
                for track in landings.get((column, net), ()):
                    if track.layer == "metal2":
                        spans["metal2"].append((net, track.y - self.wire2, track.y + self.wire2))
            if self._fits(spans):
                return lanes
        return None

    def route(self):
        segs = self.segments()
        landings = {}  # (column, net) -> [Track]
        passing = {}  # column -> [Segment] crossing it on Metal1 or Metal2
        occupied = {}  # Track -> [Segment]
        steps = [0]
        deepest = [0]

        def order(seg):
            previous = [t for t in landings.get((seg.left, seg.net), ())]
            return previous + [t for t in self.tracks if t not in previous]

        def free(seg, track):
            for column in range(seg.left, seg.right + 1):
                if (track, column) in self.reserved:
                    return False
            for other in occupied.get(track, ()):
                if other.net != seg.net and seg.left <= other.right and other.left <= seg.right:
                    return False
            return True

        def place(seg, track):
            seg.track = track
            occupied.setdefault(track, []).append(seg)
            for column in (seg.left, seg.right):
                landings.setdefault((column, seg.net), []).append(track)
            if track.layer != "poly":
                for column in range(seg.left + 1, seg.right):
                    passing.setdefault(column, []).append(seg)

        def remove(seg):
            track = seg.track
            occupied[track].pop()
            for column in (seg.left, seg.right):
                landings[(column, seg.net)].pop()
            if track.layer != "poly":
                for column in range(seg.left + 1, seg.right):
                    passing[column].pop()
            seg.track = None

        def solve(i):
            deepest[0] = max(deepest[0], i)
            if i == len(segs):
                return True
            seg = segs[i]
            for track in order(seg):
                steps[0] += 1
                if steps[0] > self.limit:
                    net = segs[deepest[0]].net
                    raise RouteError(f"no routing found within {self.limit} steps; net {net} was the furthest reached", net)
                if not free(seg, track):
                    continue
                place(seg, track)
                touched = range(seg.left, seg.right + 1) if track.layer != "poly" else (seg.left, seg.right)
                if all(self.choose(c, landings, passing) is not None for c in touched) and solve(i + 1):
                    return True
                remove(seg)
            return False

        bad = [c for c in sorted(self.at) if self.choose(c, landings, passing) is None]
        if bad:
            nets = sorted(self.at[bad[0]])
            raise RouteError(f"pins of {', '.join(nets)} overlap on Metal1 in column {bad[0]}")
        if not solve(0):
            seg = segs[deepest[0]]
            raise RouteError(f"net {seg.net} cannot be routed from column {seg.left} to column {seg.right} "
                             f"on any track", seg.net)

        routing = Routing(segments=segs, steps=steps[0])
        for column in sorted(self.at):
            for net, lane in sorted(self.choose(column, landings, passing).items()):
                routing.lanes[(column, net)] = lane
        for seg in segs:
            for column in (seg.left, seg.right):
                key = (column, seg.net, seg.track)
                if key not in routing.landings:
                    routing.landings.append(key)
        return routing
