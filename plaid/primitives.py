import math
from dataclasses import dataclass, field


@dataclass
class Shapes:
    """Rectangles by layer name, with the net of each metal shape for LEF and pins."""

    template: object
    rects: dict = field(default_factory=dict)
    nets: dict = field(default_factory=dict)
    labels: list = field(default_factory=list)

    def add(self, layer, x0, y0, x1, y1, net=None):
        s = self.template.snap
        box = (s(min(x0, x1)), s(min(y0, y1)), s(max(x0, x1)), s(max(y0, y1)))
        if box[2] - box[0] <= 0 or box[3] - box[1] <= 0:
            raise ValueError(f"empty {layer} rectangle {box}")
        self.rects.setdefault(layer, []).append(box)
        if net is not None:
            self.nets.setdefault(layer, []).append((box, net))
        return box


def contacts_along(lo, hi, size, space, enclosure):
    """Centres of as many contacts as fit between lo and hi, spread evenly."""
    room = hi - lo - 2 * enclosure
    count = max(1, int(math.floor((room + space) / (size + space) + 1e-9)))
    if room < size - 1e-9:
        raise ValueError(f"no contact fits in {hi - lo:.3f} um")
    if count == 1:
        return [(lo + hi) / 2]
    first = lo + enclosure + size / 2
    last = hi - enclosure - size / 2
    step = (last - first) / (count - 1)
    return [first + k * step for k in range(count)]


def contact(shapes, x, y):
    half = shapes.template.rule("Cnt.a") / 2
    shapes.add("Cont", x - half, y - half, x + half, y + half)


def via1(shapes, x, y):
    """A Via1 cut. Its Metal1 pad is drawn with the lane, where pads of one lane join."""
    half = shapes.template.rule("V1.a") / 2
    shapes.add("Via1", x - half, y - half, x + half, y + half)


def diffusion_contacts(template, lo, hi, outer):
    """Centres of the contacts down a source/drain diffusion from lo to hi, as many as fit, packed
    at its outer end (lo or hi), so that a narrow device leaves room for Metal1 over its inner end."""
    r = template.rule
    ys = contacts_along(lo, hi, r("Cnt.a"), r("Cnt.b"), r("Cnt.c"))
    pitch = r("Cnt.a") + r("Cnt.b")
    if outer == lo:
        first = lo + r("Cnt.c") + r("Cnt.a") / 2
        return [template.snap(first + k * pitch) for k in range(len(ys))]
    last = hi - r("Cnt.c") - r("Cnt.a") / 2
    return [template.snap(last - k * pitch) for k in reversed(range(len(ys)))]


def strap(template, lo, hi, outer):
    """Metal1 span of the contacts down a source/drain diffusion from lo to hi."""
    r = template.rule
    half = r("Cnt.a") / 2
    ys = diffusion_contacts(template, lo, hi, outer)
    return (ys[0] - half - r("M1.c1"), ys[-1] + half + r("M1.c1"))


def source_drain(shapes, x, lo, hi, outer):
    """Contacts down a source/drain diffusion from lo to hi. Their Metal1 is the router's lane."""
    for y in diffusion_contacts(shapes.template, lo, hi, outer):
        contact(shapes, x, y)


def gate(shapes, x, length, activ, pad_poly, pad_cont):
    """A gate line over activ (y0, y1) joined to its contact pad. Returns the pad's Metal1 span."""
    r = shapes.template.rule
    if pad_poly[0] > activ[1]:
        y0, y1 = activ[0] - r("Gat.c"), pad_poly[0]
    else:
        y0, y1 = pad_poly[1], activ[1] + r("Gat.c")
    shapes.add("GatPoly", x - length / 2, y0, x + length / 2, y1)
    half = max(length, r("Cnt.a") + 2 * r("Cnt.d")) / 2
    shapes.add("GatPoly", x - half, pad_poly[0], x + half, pad_poly[1])
    y = (pad_cont[0] + pad_cont[1]) / 2
    contact(shapes, x, y)
    return (pad_cont[0] - r("M1.c1"), pad_cont[1] + r("M1.c1"))


def tap_strip(shapes, x0, y0, x1, y1, kind):
    """ptap1 (kind p, with pSD) or ntap1 (kind n) Activ."""
    shapes.add("Activ", x0, y0, x1, y1)
    if kind == "p":
        grow = shapes.template.rule("pSD.c1")
        shapes.add("pSD", x0 - grow, y0 - grow, x1 + grow, y1 + grow)
