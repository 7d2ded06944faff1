import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "tech" / "template.toml"


class TemplateError(Exception):
    pass


@dataclass
class Stack:
    """Vertical positions in um, from the VSS row edge (y = 0)."""

    ptap_outer: tuple
    ptap_outer_psd: tuple
    nmos_activ: tuple
    ngate_cont: tuple
    ngate_poly: tuple
    ptap_inner: tuple
    ptap_inner_psd: tuple
    channel: tuple
    nwell_bottom: float
    ntap_inner: tuple
    pmos_psd: tuple
    pgate_cont: tuple
    pgate_poly: tuple
    pmos_activ: tuple
    ntap_outer: tuple
    nwell_top: float
    chain: list = field(default_factory=list)


def snap(value, grid=0.005):
    return round(round(value / grid) * grid, 6)


class Template:
    def __init__(self, data):
        self.data = data
        self.kit = data["kit"]
        self.grid = data["row"]["grid"]
        self.height = data["row"]["height"]
        self.track_pitch = data["row"]["track_pitch"]
        self.site_width = data["site"]["width"]
        self.rail_width = data["rails"]["width"]
        self.layers = {name: tuple(v) for name, v in data["layers"].items()}
        self.stack = self._derive_stack()
        self.columns = self._derive_columns()
        self._check_limits()

    def rule(self, name):
        try:
            return self.kit[name]
        except KeyError:
            raise TemplateError(f"tech/template.toml has no kit rule {name}") from None

    def snap(self, value):
        return snap(value, self.grid)

    def _derive_stack(self):
        r = self.rule
        dev = self.data["devices"]
        st = self.data["stack"]
        chain = []

        def step(base, amount, rule_name):
            chain.append(rule_name)
            return self.snap(base + amount)

        # bottom half, from the VSS edge up
        tap_half = r("Cnt.a") / 2 + r("Cnt.c")
        ptap_outer = (-tap_half, tap_half)
        ptap_outer_psd = (-tap_half - r("pSD.c1"), tap_half + r("pSD.c1"))
        chain.append("Cnt.c")
        n_bottom = step(ptap_outer_psd[1], r("pSD.j"), "pSD.j")
        n_top = step(n_bottom, dev["wn_max"], "wn_max")
        # the gate contact clears Activ by Cnt.e, and its poly pad by Gat.d
        chain += ["Cnt.e", "Gat.d", "Cnt.d"]
        ncont_bottom = self.snap(n_top + max(r("Cnt.e"), r("Gat.d") + r("Cnt.d")))
        ncont_top = self.snap(ncont_bottom + r("Cnt.a"))
        npoly = (self.snap(ncont_bottom - r("Cnt.d")), step(ncont_top, r("Cnt.d"), "Cnt.d"))
        ptap_in_bottom = step(npoly[1], r("Gat.d"), "Gat.d")
        ptap_in_top = step(ptap_in_bottom, r("Act.a"), "Act.a")
        psd_in_bottom = self.snap(ptap_in_bottom - r("pSD.c1"))
        psd_in_top = self.snap(psd_in_bottom + r("pSD.a"))
        channel_bottom = ptap_in_top
        channel_top = step(channel_bottom, st["channel"], "channel")

        # top half, from the channel up to the VDD edge
        ntap_in = (channel_top, step(channel_top, r("Act.a"), "Act.a"))
        pmos_psd_bottom = step(ntap_in[1], r("pSD.d1"), "pSD.d1")
        chain += ["Gat.d", "Cnt.d"]
        pcont_bottom = self.snap(ntap_in[1] + r("Gat.d") + r("Cnt.d"))
        pcont_top = self.snap(pcont_bottom + r("Cnt.a"))
        ppoly = (self.snap(pcont_bottom - r("Cnt.d")), self.snap(pcont_top + r("Cnt.d")))
        chain += ["Cnt.e", "Gat.d"]
        p_bottom = self.snap(pcont_top + max(r("Cnt.e"), r("Cnt.d") + r("Gat.d")))
        p_top = step(p_bottom, dev["wp_max"], "wp_max")
        if p_bottom - pmos_psd_bottom < r("pSD.i") - 1e-9:
            raise TemplateError(f"PMOS pSD encloses the gate by {p_bottom - pmos_psd_bottom:.3f} um, under pSD.i")
        pmos_psd_top = step(p_top, r("pSD.i"), "pSD.i")
        ntap_out_bottom = step(pmos_psd_top, r("pSD.d1"), "pSD.d1")
        ntap_out_top = self.snap(ntap_out_bottom + 2 * tap_half)
        centre = self.snap(ntap_out_bottom + tap_half)
        chain.append("Cnt.c")
        if abs(centre - self.height) > 1e-9:
            rules = ", ".join(dict.fromkeys(chain))
            raise TemplateError(
                f"the stack closes at {centre:.3f} um, not at the row height {self.height:.3f} um; "
                f"it is set by {rules}"
            )

        nwell_bottom = st["nwell_edge"]
        if nwell_bottom - ptap_in_top < r("NW.f") - 1e-9:
            raise TemplateError(f"NWell edge lies {nwell_bottom - ptap_in_top:.3f} um from the ptap1 ring, under NW.f")
        if ntap_in[0] - nwell_bottom < r("NW.e") - 1e-9:
            raise TemplateError(f"NWell encloses the ntap1 ring by {ntap_in[0] - nwell_bottom:.3f} um, under NW.e")
        for y in st["poly_tracks"]:
            lo, hi = y - r("Cnt.a") / 2 - r("Cnt.d"), y + r("Cnt.a") / 2 + r("Cnt.d")
            if lo - channel_bottom < r("Gat.d") - 1e-9 or channel_top - hi < r("Gat.d") - 1e-9:
                raise TemplateError(f"poly track at {y} um leaves the channel by Gat.d")
            if y - r("Cnt.a") / 2 - channel_bottom < r("Cnt.e") - 1e-9 or channel_top - y - r("Cnt.a") / 2 < r("Cnt.e") - 1e-9:
                raise TemplateError(f"contact on poly track {y} um lies under Cnt.e from the ring")
        # a Metal1 track lies between the two rows of gate pads, or above the PMOS ones
        n_pad = ncont_top + r("M1.c1")
        p_pad = (pcont_bottom - r("M1.c1"), pcont_top + r("M1.c1"))
        vdd_rail = self.height - self.rail_width / 2
        for y in st["metal1_tracks"]:
            lo, hi = y - r("M1.a") / 2, y + r("M1.a") / 2
            between = lo - n_pad >= r("M1.b") - 1e-9 and p_pad[0] - hi >= r("M1.b") - 1e-9
            above = lo - p_pad[1] >= r("M1.b") - 1e-9 and vdd_rail - hi >= r("M1.b") - 1e-9
            if not (between or above):
                raise TemplateError(f"Metal1 track at {y} um lies under M1.b from a gate pad or the VDD rail")

        return Stack(
            ptap_outer=ptap_outer,
            ptap_outer_psd=ptap_outer_psd,
            nmos_activ=(n_bottom, n_top),
            ngate_cont=(ncont_bottom, ncont_top),
            ngate_poly=npoly,
            ptap_inner=(ptap_in_bottom, ptap_in_top),
            ptap_inner_psd=(psd_in_bottom, psd_in_top),
            channel=(channel_bottom, channel_top),
            nwell_bottom=nwell_bottom,
            ntap_inner=ntap_in,
            pmos_psd=(pmos_psd_bottom, pmos_psd_top),
            pgate_cont=(pcont_bottom, pcont_top),
            pgate_poly=ppoly,
            pmos_activ=(p_bottom, p_top),
            ntap_outer=(ntap_out_bottom, ntap_out_top),
            nwell_top=self.snap(ntap_out_top + r("NW.e")),
            chain=chain,
        )

    def _derive_columns(self):
        """Horizontal margins from a cell's vertical edge, where the ring sides are centred."""
        r = self.rule
        ring_half = r("Act.a") / 2
        psd_half = r("pSD.a") / 2
        sd_half = r("Cnt.a") / 2 + r("Cnt.c")
        # N+ source/drain and NFET gate against the ring pSD, P+ against the ntap1 side
        n_sd = psd_half + r("pSD.d") + sd_half
        n_gate = psd_half + r("pSD.j")
        # PMOS pSD stops half of pSD.b short of the edge, so that neighbours' pSD keep pSD.b apart
        p_psd = max(ring_half + r("pSD.d1"), r("pSD.b") / 2)
        p_sd = p_psd + r("pSD.c") + sd_half
        p_gate = p_psd + r("pSD.i")
        # the compactor keeps a rib and a diffusion Act.b apart, which holds their implants apart
        # only while these sums do not exceed it
        for rules in (("pSD.c1", "pSD.d"), ("pSD.d1", "pSD.c")):
            if r(rules[0]) + r(rules[1]) > r("Act.b") + 1e-9:
                raise TemplateError(f"{' + '.join(rules)} exceeds Act.b, which the compactor keeps beside a rib")
        return {
            "sd_margin": self.snap(max(n_sd, p_sd)),
            "gate_margin": self.snap(max(n_gate, p_gate)),
            "sd_half": sd_half,
            "pmos_psd": self.snap(p_psd),
            "m1_edge": self.snap(r("M1.b") / 2),
            "m2_edge": self.snap(r("M2.b") / 2),
        }

    def _check_limits(self):
        r = self.rule
        dev = self.data["devices"]

        # row height and least device size
        tracks = self.data["row"]["tracks"]
        if abs(tracks * self.track_pitch - self.height) > 1e-9:
            raise TemplateError(f"{tracks} tracks of {self.track_pitch} um do not make the row height {self.height} um")
        if dev["w_min"] < r("Cnt.a") + 2 * r("Cnt.c") - 1e-9:
            raise TemplateError(f"w_min of {dev['w_min']} um holds no contact within Cnt.c")
        if dev["l_min"] < r("Gat.a") - 1e-9:
            raise TemplateError(f"l_min of {dev['l_min']} um is under Gat.a")

        # Act.c and M2.c are met by construction, as an end diffusion is always contacted and Metal2
        # over a Via1 is M2.a wide, but only while these sums hold
        if r("Cnt.f") + r("Cnt.a") + r("Cnt.c") < r("Act.c") - 1e-9:
            raise TemplateError("Cnt.f + Cnt.a + Cnt.c falls under Act.c, which an end diffusion must meet")
        if r("M2.a") - r("V1.a") < 2 * r("M2.c") - 1e-9:
            raise TemplateError("Metal2 of M2.a over a Via1 of V1.a encloses it by less than M2.c")

        # the ring reach stands in for the kit's latch-up rules on tie Activ
        reach = self.data["ring"]["contact_reach"]
        for rule in ("LU.d", "LU.d1"):
            if reach > r(rule) + 1e-9:
                raise TemplateError(f"contact_reach of {reach} um exceeds {rule}")

    def pin_tracks_y(self):
        p = self.data["pins"]
        return [self.snap(self.track_pitch * k) for k in range(p["track_first"], p["track_last"] + 1)]

    def metal2_tracks_x(self, width):
        p = self.data["pins"]
        n = int(math.floor((width - p["metal2_offset"]) / p["metal2_pitch"] + 1e-9)) + 1
        return [self.snap(p["metal2_offset"] + p["metal2_pitch"] * j) for j in range(n)]


def load(path=TEMPLATE, overrides=None):
    path = Path(path)
    if not path.exists():
        raise TemplateError(f"no template at {path}")
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    for key, value in (overrides or {}).items():
        section, name = key.split(":", 1)
        data[section][name] = value
    return Template(data)
