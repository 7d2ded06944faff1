"""B to Y delay, Y slew, input capacitance and energy per cycle of a C-element into a small load:
C2R, or the kit C-element of sg13g2_and2_1, sg13g2_or2_1 and sg13g2_a21o_1 with Y fed back."""

import argparse
import json
import subprocess
import sys
from pathlib import Path

from .characterise import BAND, RAMP, TAIL_COULOMBS, TAIL_SHARE
from .spice import Session, SpiceError, bench_arguments, net_named, prepare_folder, read_subckt

KIT_AND, KIT_OR, KIT_AO = "sg13g2_and2_1", "sg13g2_or2_1", "sg13g2_a21o_1"
KIT = (KIT_AND, KIT_OR, KIT_AO)
SLEW_NS = 0.05
LOAD_PF = 0.005
START_NS = 1.0
GAP_NS = 1.5

# in the first cycle A leads and B moves Y, in the second the other way round
EVENTS = (("A", 1), ("B", 1), ("A", 0), ("B", 0), ("B", 1), ("A", 1), ("B", 0), ("A", 0))
LEVELS = (0, 1, 1, 0, 0, 1, 1, 0)
DELAYS = {1: "rise", 3: "fall"}
SWITCHING = {"A": (5, 7), "B": (1, 3)}
HOLDING = {"A": (0, 2), "B": (4, 6)}

FIGURES = ("delay_rise_ps", "delay_fall_ps", "slew_rise_ps", "slew_fall_ps", "cap_a_ff", "cap_b_ff",
           "cap_a_hold_ff", "cap_b_hold_ff", "energy_fj")
CAPS = ("cap_a_ff", "cap_b_ff", "cap_a_hold_ff", "cap_b_hold_ff")


class CelemError(Exception):
    pass


def timeline(slew=SLEW_NS):
    """Start of each event and the end of the run, in ns."""
    width = slew * RAMP
    starts = [START_NS + k * (width + GAP_NS) for k in range(len(EVENTS))]
    return starts, width, starts[-1] + width + GAP_NS


def sources(slew=SLEW_NS):
    starts, width, _ = timeline(slew)
    lines = []
    for pin in ("A", "B"):
        level, points = 0, ["0 0"]
        for start, (moved, new) in zip(starts, EVENTS):
            if moved == pin:
                points += [f"{start:.6g}n {{{level}*vdd}}", f"{start + width:.6g}n {{{new}*vdd}}"]
                level = new
        lines.append(f"v{pin.lower()} {pin.lower()} 0 pwl({' '.join(points)})")
    return lines


def c2r_deck(subckt, header, slew=SLEW_NS, load=LOAD_PF):
    _, _, stop = timeline(slew)
    ports = {net_named(subckt, port): port.lower() for port in ("A", "B", "RESET_B", "Y", "VDD", "VSS")}
    order = " ".join(ports.get(port, port) for port in subckt.ports)
    return "\n".join([
        "C2R, B to Y delay, slew, input charge and energy per cycle",
        f".include {Path(header).resolve()}",
        subckt.text(),
        "vvdd vdd 0 {vdd}",
        "vvss vss 0 0",
        "vreset reset_b 0 pwl(0 0 0.2n 0 0.25n {vdd})",
        *sources(slew),
        f"xdut {order} {subckt.name}",
        f"cload y 0 {load * 1e3:.6g}f",
        f".tran 5p {stop + 0.05:.6g}n",
        ".end",
    ]) + "\n"


def kit_deck(subckts, header, slew=SLEW_NS, load=LOAD_PF):
    """Y = A B + Y (A + B): the and and the or feed the a21o, whose A2 is its own output."""
    _, _, stop = timeline(slew)
    wiring = {
        KIT_AND: dict(A="a", B="b", X="ab"),
        KIT_OR: dict(A="a", B="b", X="aorb"),
        KIT_AO: dict(A1="aorb", A2="y", B1="ab", X="y"),
    }
    lines = ["kit C-element of and2, or2 and a21o, B to Y delay, slew, input charge and energy per cycle",
             f".include {Path(header).resolve()}"]
    lines += [subckts[name].text() for name in KIT]
    lines += ["vvdd vdd 0 {vdd}", "vvss vss 0 0", *sources(slew)]
    for k, name in enumerate(KIT):
        nets = dict(wiring[name], VDD="vdd", VSS="vss")
        try:
            order = [nets[next(key for key in nets if key.lower() == port.lower())] for port in subckts[name].ports]
        except StopIteration:
            raise CelemError(f"{name} has ports {' '.join(subckts[name].ports)}, not those of the kit cell") from None
        lines.append(f"x{k} {' '.join(order)} {name}")
    lines += [f"cload y 0 {load * 1e3:.6g}f", ".ic v(y)=0", f".tran 5p {stop + 0.05:.6g}n", ".end"]
    return "\n".join(lines) + "\n"


def measures(slew=SLEW_NS):
    starts, width, stop = timeline(slew)
    lines = ["let vs = v(vdd)[0]", "let th = vs/2", "let tl = vs*0.2", "let tu = vs*0.8"]
    ends = starts[1:] + [stop]
    for k, (pin, _) in enumerate(EVENTS):
        t0, t1 = starts[k] * 1e-9, ends[k] * 1e-9
        lines += [f"meas tran q{k} integ i(v{pin.lower()}) from={t0:.6g} to={t1:.6g}",
                  f"meas tran y{k} find v(y) at={t1:.6g}"]
        if k in DELAYS:
            edge = DELAYS[k]
            lines += [f"meas tran mid{k} when v(y)=$&th {edge}=1 td={t0:.6g}",
                      f"meas tran low{k} when v(y)=$&tl {edge}=1 td={t0:.6g}",
                      f"meas tran high{k} when v(y)=$&tu {edge}=1 td={t0:.6g}"]
    lines += [f"meas tran qdd integ i(vvdd) from={starts[0] * 1e-9:.6g} to={stop * 1e-9:.6g}",
              f"meas tran idd avg i(vvdd) from={(stop - GAP_NS / 10) * 1e-9:.6g} to={stop * 1e-9:.6g}",
              "print vs"]
    return lines


def figures(values, slew=SLEW_NS):
    """The bench's figures from the measured values; every level and the supply's tail are checked."""
    starts, width, _ = timeline(slew)
    wanted = ["vs", "qdd", "idd"] + [f"{kind}{k}" for k in range(len(EVENTS)) for kind in ("q", "y")] \
        + [f"{kind}{k}" for k in DELAYS for kind in ("mid", "low", "high")]
    missing = [key for key in wanted if key not in values]
    if missing:
        raise CelemError(f"no {', '.join(missing)} in the run")
    vdd = values["vs"]

    for k, level in enumerate(LEVELS):
        if abs(values[f"y{k}"] - level * vdd) > BAND * vdd:
            raise CelemError(f"Y at {values[f'y{k}']:.3f} V after {EVENTS[k][0]} moved to {EVENTS[k][1]}, "
                             f"not within {BAND * 100:.0f} % of {level * vdd:.2f} V")

    qdd = values["qdd"]
    if abs(values["idd"]) * GAP_NS * 1e-9 > max(TAIL_SHARE * abs(qdd), TAIL_COULOMBS):
        raise CelemError(f"{-values['idd']:.3g} A still drawn from VDD at the end of the run")

    out = {}
    for k, edge in DELAYS.items():
        out[f"delay_{edge}_ps"] = (values[f"mid{k}"] - (starts[k] + width / 2) * 1e-9) * 1e12
        out[f"slew_{edge}_ps"] = abs(values[f"high{k}"] - values[f"low{k}"]) * 1e12
    # charge over swing on the edges that move Y, as Liberty takes it, and on those that do not
    for pin in ("A", "B"):
        for suffix, edges in (("", SWITCHING[pin]), ("_hold", HOLDING[pin])):
            charge = sum(abs(values[f"q{k}"]) for k in edges) / len(edges)
            out[f"cap_{pin.lower()}{suffix}_ff"] = charge / vdd * 1e15
    out["energy_fj"] = -qdd * vdd / 2 * 1e15
    bad = [name for name in FIGURES if out[name] <= 0]
    if bad:
        raise CelemError(f"not positive: {', '.join(bad)}")
    return out


def kit_netlists(config, folder):
    """The and and the or from `signoff extract`, because a bench has one cell's netlist."""
    folder = Path(folder)
    done = subprocess.run(["signoff", "extract", config, KIT_AND, KIT_OR, "--to", str(folder),
                           "--out", str(folder / "log")], capture_output=True, text=True, timeout=600)
    if done.returncode != 0:
        raise CelemError(f"signoff extract failed: {(done.stderr or done.stdout).strip()[-400:]}")
    return {name: folder / f"{name}.spice" for name in (KIT_AND, KIT_OR)}


def run(cell, netlists, header, folder, slew=SLEW_NS, load=LOAD_PF):
    folder = prepare_folder(folder)
    if cell == "C2R":
        deck = c2r_deck(read_subckt(netlists["C2R"], "C2R"), header, slew, load)
    else:
        deck = kit_deck({name: read_subckt(netlists[name], name) for name in KIT}, header, slew, load)
    (folder / "celem.sp").write_text(deck)
    with Session(folder / "celem.sp", folder) as session:
        values = session.values(["run", *measures(slew)])
    return figures(values, slew)


def _positive(figures, *names):
    values = []
    for name in names:
        if name not in figures:
            raise CelemError(f"no {name}")
        if not figures[name] > 0:
            raise CelemError(f"{name} is {figures[name]}, not a positive figure")
        values.append(figures[name])
    return values


def ratios(c2r, kit):
    """C2R over the kit C-element: mean delay of the two edges, the largest input capacitance of
    either pin on any edge, and energy."""
    out = {}
    for key, names, pick in (("delay_ratio", ("delay_rise_ps", "delay_fall_ps"), sum),
                             ("input_cap_ratio", CAPS, max),
                             ("energy_ratio", ("energy_fj",), sum)):
        out[key] = pick(_positive(c2r, *names)) / pick(_positive(kit, *names))
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m plaid.celem")
    parser.add_argument("--cell", required=True, choices=["C2R", "kit"])
    parser.add_argument("--config", default="signoff/plaid.toml", help="configuration for extracting the kit cells")
    parser.add_argument("--kit-netlists", help="folder with the and's and the or's extracted netlists")
    parser.add_argument("--slew", type=float, default=SLEW_NS, help="input slew, 20 %% to 80 %%, ns")
    parser.add_argument("--load", type=float, default=LOAD_PF, help="load on Y, pF")
    args = bench_arguments(parser, argv)
    if args is None:
        return 1

    folder = Path(args.dir) / "celem"
    try:
        if args.cell == "C2R":
            netlists = {"C2R": args.netlist}
        else:
            if args.kit_netlists:
                netlists = {name: Path(args.kit_netlists) / f"{name}.spice" for name in (KIT_AND, KIT_OR)}
            else:
                netlists = kit_netlists(args.config, folder / "kit")
            netlists[KIT_AO] = args.netlist
        numbers = run(args.cell, netlists, args.header, folder, args.slew, args.load)
    except (SpiceError, CelemError, subprocess.TimeoutExpired) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    (folder / "celem.json").write_text(json.dumps(numbers, indent=1) + "\n")
    for name in FIGURES:
        print(f"{name} = {numbers[name]:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
