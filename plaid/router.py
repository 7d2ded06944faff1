from dataclasses import dataclass, field

RAILS = ("VDD", "VSS")


class RouteError(Exception):
    pass


def trunk_extent(template, xs, left, right, track):
    """x span of a trunk between two columns, with its end landings and, on Metal2, grown
    to the least area; and the spacing it must keep on its track."""
    r = template.rule
    if track.layer == "poly":
        end = r("Cnt.a") / 2 + r("Cnt.d")
        return xs[left] - end, xs[right] + end, r("Gat.b")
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
    side: str  # n or p
    net: str
    lo: float
    hi: float
    kind: str  # sd or gate


@dataclass(frozen=True)
class Track:
    layer: str  # poly or metal2
    y: float


@dataclass
class Segment:
    net: str
    left: int
    right: int
    track: Track = None


@dataclass
class Routing:
    segments: list
    lanes: dict = field(default_factory=dict)  # (column, side) -> (net, lo, hi)
    landings: list = field(default_factory=list)  # (column, net, Track)
    steps: int = 0


class Router:
    """Channel router: vertical Metal1 lanes on the slot columns, horizontal trunks on poly
    in the channel or on Metal2. A net is cut into one trunk segment between each pair of
    neighbouring pin columns, so a net can dogleg at any of its own pins."""

    def __init__(self, template, xs, pins, limit=200000, reserved=()):
        self.t = template
        self.reserved = list(reserved)
        self.xs = xs
        self.pins = pins
        self.limit = limit
        r = template.rule
        self.m1_space = r("M1.b")
        self.via_land = r("V1.a") / 2 + r("V1.c1")
        self.cont_land = r("Cnt.a") / 2 + r("M1.c1")
        stack = template.data["stack"]
        poly = [Track("poly", y) for y in stack["poly_tracks"]]
        metal2 = [Track("metal2", template.snap(template.track_pitch * k)) for k in stack["metal2_tracks"]]
        channel = template.stack.channel
        centre = (channel[0] + channel[1]) / 2
        self.tracks = poly + sorted(metal2, key=lambda t: (abs(t.y - centre), t.y))

        self.by_column = {}
        for pin in pins:
            self.by_column.setdefault((pin.column, pin.side), []).append(pin)
        for key, found in self.by_column.items():
            if len({p.net for p in found}) > 1:
                raise RouteError(f"column {key[0]} {key[1]} holds pins of {sorted({p.net for p in found})}")

    def land(self, track):
        return self.via_land if track.layer == "metal2" else self.cont_land

    def extent(self, left, right, track):
        return trunk_extent(self.t, self.xs, left, right, track)

    def segments(self):
        columns = {}
        for pin in self.pins:
            if pin.net in RAILS:
                continue
            columns.setdefault(pin.net, set()).add(pin.column)
        segs = []
        for net in sorted(columns):
            cols = sorted(columns[net])
            for a, b in zip(cols, cols[1:]):
                segs.append(Segment(net, a, b))
        segs.sort(key=lambda s: (s.left, -(s.right - s.left), s.net))
        return segs

    def lane(self, column, side, assigned):
        """Extent of the lane at (column, side) under the current assignment, or None."""
        pins = self.by_column.get((column, side))
        if not pins:
            return None
        net = pins[0].net
        lo = min(p.lo for p in pins)
        hi = max(p.hi for p in pins)
        other = self.by_column.get((column, "p" if side == "n" else "n"))
        if other and other[0].net == net:
            lo = min(lo, min(p.lo for p in other))
            hi = max(hi, max(p.hi for p in other))
        for seg in assigned.get(net, ()):
            if column in (seg.left, seg.right):
                half = self.land(seg.track)
                lo = min(lo, seg.track.y - half)
                hi = max(hi, seg.track.y + half)
        return net, lo, hi

    def column_ok(self, column, assigned):
        low = self.lane(column, "n", assigned)
        high = self.lane(column, "p", assigned)
        if not low or not high or low[0] == high[0]:
            return True
        return high[1] - low[2] >= self.m1_space - 1e-9

    def track_ok(self, seg, track, occupancy):
        lo, hi, space = self.extent(seg.left, seg.right, track)
        for net, a, b in occupancy.get(track, ()):
            if net == seg.net:
                continue
            if lo < b + space - 1e-9 and a < hi + space - 1e-9:
                return False
        return True

    def route(self):
        segs = self.segments()
        assigned = {}
        occupancy = {}
        for net, track, lo, hi in self.reserved:
            occupancy.setdefault(track, []).append((net, lo, hi))
        steps = [0]

        def order(seg):
            previous = [s.track for s in assigned.get(seg.net, ()) if seg.left in (s.left, s.right)]
            return previous + [t for t in self.tracks if t not in previous]

        def solve(i):
            if i == len(segs):
                return True
            seg = segs[i]
            for track in order(seg):
                steps[0] += 1
                if steps[0] > self.limit:
                    raise RouteError(f"no routing found within {self.limit} steps")
                if not self.track_ok(seg, track, occupancy):
                    continue
                seg.track = track
                assigned.setdefault(seg.net, []).append(seg)
                lo, hi, _ = self.extent(seg.left, seg.right, track)
                occupancy.setdefault(track, []).append((seg.net, lo, hi))
                if self.column_ok(seg.left, assigned) and self.column_ok(seg.right, assigned) and solve(i + 1):
                    return True
                occupancy[track].pop()
                assigned[seg.net].pop()
                seg.track = None
            return False

        if not solve(0):
            raise RouteError("the channel cannot be routed with these tracks")
        routing = Routing(segments=segs, steps=steps[0])
        for column, side in sorted(self.by_column):
            found = self.lane(column, side, assigned)
            other = self.by_column.get((column, "p" if side == "n" else "n"))
            if side == "p" and other and other[0].net == found[0]:
                continue
            routing.lanes[(column, side)] = found
        for seg in segs:
            for column in (seg.left, seg.right):
                key = (column, seg.net, seg.track)
                if key not in routing.landings:
                    routing.landings.append(key)
        return routing
