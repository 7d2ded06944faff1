"""Delay, Y slew, input capacitance and energy per cycle of a C-element into a small load: C2R, C3
and C2P, or the kit C-element each stands beside, built of kit cells with Y fed back."""

import argparse
import json
import os
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from . import logic
from .characterise import BAND, RAMP, TAIL_COULOMBS, TAIL_SHARE
from .liberty import LibertyError, areas
from .spice import Session, SpiceError, bench_arguments, net_named, prepare_folder, read_subckt

KIT_AND, KIT_OR, KIT_AO = "sg13g2_and2_1", "sg13g2_or2_1", "sg13g2_a21o_1"
KIT = (KIT_AND, KIT_OR, KIT_AO)
KIT_AND3, KIT_OR3 = "sg13g2_and3_1", "sg13g2_or3_1"
KIT_OAI, KIT_INV = "sg13g2_o21ai_1", "sg13g2_inv_1"
KIT_LEF = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
SLEW_NS = 0.05
LOAD_PF = 0.005
START_NS = 1.0
GAP_NS = 1.5


class CelemError(Exception):
    pass


@dataclass(frozen=True)
class Sequence:
    """Input steps of one bench run from reset, and the steps whose Y edge gives the delay."""
    cell: str
    related: str
    events: tuple
    delays: dict

    @property
    def pins(self):
        return logic.inputs(self.cell)

    def levels(self):
        """Y after each step, from the cell's function."""
        now, y, found = dict.fromkeys(self.pins, 0), 0, []
        for pin, level in self.events:
            now[pin] = level
            y = logic.next_y(self.cell, now, y)
            found.append(y)
        return tuple(found)

    def edges(self):
        """Each pin's steps that move Y and those that leave it, as {pin: (moving, holding)}."""
        levels = (0, *self.levels())
        found = {pin: ([], []) for pin in self.pins}
        for k, (pin, _) in enumerate(self.events):
            found[pin][levels[k + 1] == levels[k]].append(k)
        return {pin: (tuple(moving), tuple(holding)) for pin, (moving, holding) in found.items()}

    def cycles(self):
        levels = (0, *self.levels())
        return sum(1 for before, after in zip(levels, levels[1:]) if after > before)

    def figures(self):
        caps = [f"cap_{pin.lower()}{suffix}_ff" for suffix in ("", "_hold") for pin in self.pins]
        return ("delay_rise_ps", "delay_fall_ps", "slew_rise_ps", "slew_fall_ps", *caps, "energy_fj")


# in C2R's first cycle A leads and B moves Y, in the second the other way round
EVENTS = (("A", 1), ("B", 1), ("A", 0), ("B", 0), ("B", 1), ("A", 1), ("B", 0), ("A", 0))
DELAYS = {1: "rise", 3: "fall"}

# C3 takes one cycle for each input to arrive last, C first as C2R's B
C3_EVENTS = tuple((pin, level) for order in ("ABC", "BCA", "CAB") for level in (1, 0) for pin in order)

# C2P: A moves Y both ways after P, then P raises Y and leaves it held as it falls, then A rises
# and falls with P low, which holds Y at 0
C2P_EVENTS = (("P", 1), ("A", 1), ("A", 0), ("P", 0), ("A", 1), ("P", 1), ("P", 0), ("A", 0), ("A", 1), ("A", 0))

SEQUENCES = {
    "C2R": Sequence("C2R", "B", EVENTS, DELAYS),
    "C3": Sequence("C3", "C", C3_EVENTS, {2: "rise", 5: "fall"}),
    "C2P": Sequence("C2P", "A", C2P_EVENTS, {1: "rise", 2: "fall"}),
}

LEVELS = SEQUENCES["C2R"].levels()
SWITCHING = {pin: moving for pin, (moving, _) in SEQUENCES["C2R"].edges().items()}
HOLDING = {pin: holding for pin, (_, holding) in SEQUENCES["C2R"].edges().items()}
FIGURES = SEQUENCES["C2R"].figures()
CAPS = tuple(name for name in FIGURES if name.startswith("cap_"))


@dataclass(frozen=True)
class KitForm:
    """A kit C-element: the cells in instance order with {port: net}, and the one whose netlist
    signoff hands the bench."""
    cell: str
    about: str
    bench: str
    wiring: dict


KITS = {
    "kit": KitForm("C2R", "and2, or2 and a21o", KIT_AO, {
        KIT_AND: dict(A="a", B="b", X="ab"),
        KIT_OR: dict(A="a", B="b", X="aorb"),
        KIT_AO: dict(A1="aorb", A2="y", B1="ab", X="y"),
    }),
    "kit3": KitForm("C3", "and3, or3 and a21o", KIT_AO, {
        KIT_AND3: dict(A="a", B="b", C="c", X="abc"),
        KIT_OR3: dict(A="a", B="b", C="c", X="aorborc"),
        KIT_AO: dict(A1="aorborc", A2="y", B1="abc", X="y"),
    }),
    # o21ai gives !((P + Y) A) and the inverter Y
    "kitp": KitForm("C2P", "o21ai and inv", KIT_OAI, {
        KIT_OAI: dict(A1="p", A2="y", B1="a", Y="ny"),
        KIT_INV: dict(A="ny", Y="y"),
    }),
}
FORMS = (*SEQUENCES, *KITS)


def sequence(form):
    if form in SEQUENCES:
        return SEQUENCES[form]
    if form in KITS:
        return SEQUENCES[KITS[form].cell]
    raise CelemError(f"no C-element form {form}")


def timeline(slew=SLEW_NS, count=len(EVENTS)):
    """Start of each event and the end of the run, in ns."""
    width = slew * RAMP
    starts = [START_NS + k * (width + GAP_NS) for k in range(count)]
    return starts, width, starts[-1] + width + GAP_NS


def sources(slew=SLEW_NS, form="C2R"):
    steps = sequence(form)
    starts, width, _ = timeline(slew, len(steps.events))
    lines = []
    for pin in steps.pins:
        level, points = 0, ["0 0"]
        for start, (moved, new) in zip(starts, steps.events):
            if moved == pin:
                points += [f"{start:.6g}n {{{level}*vdd}}", f"{start + width:.6g}n {{{new}*vdd}}"]
                level = new
        lines.append(f"v{pin.lower()} {pin.lower()} 0 pwl({' '.join(points)})")
    return lines


def cell_deck(subckt, header, slew=SLEW_NS, load=LOAD_PF, form="C2R"):
    steps = sequence(form)
    _, _, stop = timeline(slew, len(steps.events))
    names = (*steps.pins, "RESET_B", "Y", "VDD", "VSS")
    ports = {net_named(subckt, port): port.lower() for port in names}
    order = " ".join(ports.get(port, port) for port in subckt.ports)
    return "\n".join([
        f"{steps.cell}, {steps.related} to Y delay, slew, input charge and energy per cycle",
        f".include {Path(header).resolve()}",
        subckt.text(),
        "vvdd vdd 0 {vdd}",
        "vvss vss 0 0",
        "vreset reset_b 0 pwl(0 0 0.2n 0 0.25n {vdd})",
        *sources(slew, form),
        f"xdut {order} {subckt.name}",
        f"cload y 0 {load * 1e3:.6g}f",
        f".tran 5p {stop + 0.05:.6g}n",
        ".end",
    ]) + "\n"


def kit_deck(subckts, header, slew=SLEW_NS, load=LOAD_PF, form="kit"):
    """The kit cells wired as KITS gives them, with Y fed back into the last."""
    kit = KITS[form]
    steps = sequence(form)
    _, _, stop = timeline(slew, len(steps.events))
    lines = [f"kit C-element of {kit.about}, {steps.related} to Y delay, slew, input charge and energy per cycle",
             f".include {Path(header).resolve()}"]
    lines += [subckts[name].text() for name in kit.wiring]
    lines += ["vvdd vdd 0 {vdd}", "vvss vss 0 0", *sources(slew, form)]
    for k, (name, wiring) in enumerate(kit.wiring.items()):
        nets = dict(wiring, VDD="vdd", VSS="vss")
        try:
            order = [nets[next(key for key in nets if key.lower() == port.lower())] for port in subckts[name].ports]
        except StopIteration:
            raise CelemError(f"{name} has ports {' '.join(subckts[name].ports)}, not those of the kit cell") from None
        if len(order) != len(nets):
            raise CelemError(f"{name} has ports {' '.join(subckts[name].ports)}, not those of the kit cell")
        lines.append(f"x{k} {' '.join(order)} {name}")
    lines += [f"cload y 0 {load * 1e3:.6g}f", ".ic v(y)=0", f".tran 5p {stop + 0.05:.6g}n", ".end"]
    return "\n".join(lines) + "\n"


def measures(slew=SLEW_NS, form="C2R"):
    steps = sequence(form)
    starts, width, stop = timeline(slew, len(steps.events))
    lines = ["let vs = v(vdd)[0]", "let th = vs/2", "let tl = vs*0.2", "let tu = vs*0.8"]
    ends = starts[1:] + [stop]
    for k, (pin, _) in enumerate(steps.events):
        t0, t1 = starts[k] * 1e-9, ends[k] * 1e-9
        lines += [f"meas tran q{k} integ i(v{pin.lower()}) from={t0:.6g} to={t1:.6g}",
                  f"meas tran y{k} find v(y) at={t1:.6g}"]
        if k in steps.delays:
            edge = steps.delays[k]
            lines += [f"meas tran mid{k} when v(y)=$&th {edge}=1 td={t0:.6g}",
                      f"meas tran low{k} when v(y)=$&tl {edge}=1 td={t0:.6g}",
                      f"meas tran high{k} when v(y)=$&tu {edge}=1 td={t0:.6g}"]
    lines += [f"meas tran qdd integ i(vvdd) from={starts[0] * 1e-9:.6g} to={stop * 1e-9:.6g}",
              f"meas tran idd avg i(vvdd) from={(stop - GAP_NS / 10) * 1e-9:.6g} to={stop * 1e-9:.6g}",
              "print vs"]
    return lines


def edge_charge(values, steps, indices):
    """Mean charge of the rising and of the falling edges, then of the two, so that a pin with more
    edges one way than the other is not weighted towards that way."""
    means = []
    for level in (1, 0):
        charges = [abs(values[f"q{k}"]) for k in indices if steps.events[k][1] == level]
        if charges:
            means.append(sum(charges) / len(charges))
    return sum(means) / len(means)


def figures(values, slew=SLEW_NS, form="C2R"):
    """The bench's figures from the measured values; every level and the supply's tail are checked."""
    steps = sequence(form)
    starts, width, _ = timeline(slew, len(steps.events))
    count = len(steps.events)
    wanted = ["vs", "qdd", "idd"] + [f"{kind}{k}" for k in range(count) for kind in ("q", "y")] \
        + [f"{kind}{k}" for k in steps.delays for kind in ("mid", "low", "high")]
    missing = [key for key in wanted if key not in values]
    if missing:
        raise CelemError(f"no {', '.join(missing)} in the run")
    vdd = values["vs"]

    for k, level in enumerate(steps.levels()):
        if abs(values[f"y{k}"] - level * vdd) > BAND * vdd:
            raise CelemError(f"Y at {values[f'y{k}']:.3f} V after {steps.events[k][0]} moved to "
                             f"{steps.events[k][1]}, not within {BAND * 100:.0f} % of {level * vdd:.2f} V")

    qdd = values["qdd"]
    if abs(values["idd"]) * GAP_NS * 1e-9 > max(TAIL_SHARE * abs(qdd), TAIL_COULOMBS):
        raise CelemError(f"{-values['idd']:.3g} A still drawn from VDD at the end of the run")

    out = {}
    for k, edge in steps.delays.items():
        out[f"delay_{edge}_ps"] = (values[f"mid{k}"] - (starts[k] + width / 2) * 1e-9) * 1e12
        out[f"slew_{edge}_ps"] = abs(values[f"high{k}"] - values[f"low{k}"]) * 1e12
    # charge over swing on the edges that move Y, as Liberty takes it, and on those that do not
    for pin, (moving, holding) in steps.edges().items():
        for suffix, edges in (("", moving), ("_hold", holding)):
            out[f"cap_{pin.lower()}{suffix}_ff"] = edge_charge(values, steps, edges) / vdd * 1e15
    out["energy_fj"] = -qdd * vdd / steps.cycles() * 1e15
    bad = [name for name in steps.figures() if out[name] <= 0]
    if bad:
        raise CelemError(f"not positive: {', '.join(bad)}")
    return out


def kit_lef():
    return Path(os.environ.get("PDK_ROOT", "/nonexistent")) / KIT_LEF


def lef_areas(lef):
    """Area of every macro of a LEF, in um2."""
    lef = Path(lef)
    if not lef.is_file():
        raise CelemError(f"no LEF at {lef}")
    try:
        return areas(lef)
    except (LibertyError, ValueError, IndexError) as error:
        raise CelemError(f"{lef}: {error}") from None


def kit_area(form, lef=None):
    """The kit form's area, the sum of its cells' LEF sizes, in um2."""
    lef = Path(lef or kit_lef())
    sizes = lef_areas(lef)
    missing = [name for name in KITS[form].wiring if name not in sizes]
    if missing:
        raise CelemError(f"no size of {', '.join(missing)} in {lef}")
    return round(sum(sizes[name] for name in KITS[form].wiring), 6)


def cell_area(cell, lef):
    """A PLAID cell's area from the library's LEF, in um2, as the kit forms' areas are taken."""
    sizes = lef_areas(lef)
    if cell not in sizes:
        raise CelemError(f"no size of {cell} in {lef}")
    return round(sizes[cell], 6)


def kit_netlists(config, folder, form="kit"):
    """The kit cells other than the bench's own from `signoff extract`, because a bench has one
    cell's netlist."""
    folder = Path(folder)
    kit = KITS[form]
    others = [name for name in kit.wiring if name != kit.bench]
    done = subprocess.run(["signoff", "extract", config, *others, "--to", str(folder),
                           "--out", str(folder / "log")], capture_output=True, text=True, timeout=600)
    if done.returncode != 0:
        raise CelemError(f"signoff extract failed: {(done.stderr or done.stdout).strip()[-400:]}")
    return {name: folder / f"{name}.spice" for name in others}


def run(form, netlists, header, folder, slew=SLEW_NS, load=LOAD_PF):
    folder = prepare_folder(folder)
    if form in SEQUENCES:
        deck = cell_deck(read_subckt(netlists[form], form), header, slew, load, form)
    elif form in KITS:
        subckts = {name: read_subckt(netlists[name], name) for name in KITS[form].wiring}
        deck = kit_deck(subckts, header, slew, load, form)
    else:
        raise CelemError(f"no C-element form {form}")
    (folder / "celem.sp").write_text(deck)
    with Session(folder / "celem.sp", folder) as session:
        values = session.values(["run", *measures(slew, form)])
    return figures(values, slew, form)


def _positive(figures, *names):
    values = []
    for name in names:
        if name not in figures:
            raise CelemError(f"no {name}")
        if not figures[name] > 0:
            raise CelemError(f"{name} is {figures[name]}, not a positive figure")
        values.append(figures[name])
    return values


def ratios(ours, kit):
    """Our cell over the kit C-element: mean delay of the two edges, the largest input capacitance
    of any pin on any edge, and energy."""
    caps = sorted(name for name in {*ours, *kit} if name.startswith("cap_"))
    out = {}
    for key, names, pick in (("delay_ratio", ("delay_rise_ps", "delay_fall_ps"), sum),
                             ("input_cap_ratio", caps, max),
                             ("energy_ratio", ("energy_fj",), sum)):
        out[key] = pick(_positive(ours, *names)) / pick(_positive(kit, *names))
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m plaid.celem")
    parser.add_argument("--cell", required=True, choices=FORMS)
    parser.add_argument("--config", default="signoff/plaid.toml", help="configuration for extracting the kit cells")
    parser.add_argument("--kit-netlists", help="folder with the kit cells' extracted netlists, but the bench's own")
    parser.add_argument("--lef", help="the kit's LEF, for the kit form's area (default: the PDK's)")
    parser.add_argument("--plaid-lef", default="lef/plaid.lef", help="the library's LEF, for C3's and C2P's area")
    parser.add_argument("--slew", type=float, default=SLEW_NS, help="input slew, 20 %% to 80 %%, ns")
    parser.add_argument("--load", type=float, default=LOAD_PF, help="load on Y, pF")
    args = bench_arguments(parser, argv)
    if args is None:
        return 1

    folder = Path(args.dir) / "celem"
    names = list(sequence(args.cell).figures())
    try:
        if args.cell in SEQUENCES:
            netlists = {args.cell: args.netlist}
        else:
            kit = KITS[args.cell]
            if args.kit_netlists:
                netlists = {name: Path(args.kit_netlists) / f"{name}.spice" for name in kit.wiring}
            else:
                netlists = kit_netlists(args.config, folder / "kit", args.cell)
            netlists[kit.bench] = args.netlist
        numbers = run(args.cell, netlists, args.header, folder, args.slew, args.load)
        # the C2R comparison keeps its figures as they were, with its area in a goal
        if args.cell in KITS and args.cell != "kit":
            numbers["area_um2"] = kit_area(args.cell, args.lef)
            names.append("area_um2")
        elif args.cell not in KITS and args.cell != "C2R":
            numbers["area_um2"] = cell_area(args.cell, args.plaid_lef)
            names.append("area_um2")
    except (SpiceError, CelemError, subprocess.TimeoutExpired) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    (folder / "celem.json").write_text(json.dumps(numbers, indent=1) + "\n")
    for name in names:
        print(f"{name} = {numbers[name]:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
