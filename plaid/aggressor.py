"""Block wires on Metal3 along the storage nodes of C2R, C3 or C2P, switching against every storage node at once."""

import argparse
import json
import os
import sys
from dataclasses import asdict
from pathlib import Path

from . import hardening, pairs
from .hardening import SETUPS, SearchError, search
from .spice import Session, SpiceError, bench_arguments, net_named, prepare_folder, read_subckt

NODES = ("S0", "S1", "S2", "S3")
WIDTH = 0.20
VARIANT = "(hrhc),(lrhc)"
EDGE = 20e-12
MAGIC = "ihp-sg13g2/libs.tech/magic/ihp-sg13g2-extract.tech"
CELLS = ("C2R", "C3", "C2P")


def coupling_per_um(tech, width=WIDTH, variant=VARIANT, lower="metal2"):
    """aF per um from a Metal3 wire of the given width lying along a wire on the lower layer: its
    overlap and the fringe of both its edges, from the kit's Magic rules at high capacitance.
    For a wire no wider than the lower one this is an upper bound."""
    tech = Path(tech)
    if not tech.is_file():
        raise SpiceError(f"no Magic extraction rules at {tech}")
    pair = ["allm3", "metal3", f"allm{lower[-1]}", lower]
    found, inside = {}, False
    for line in tech.read_text().splitlines():
        words = line.split()
        if words[:1] == ["variants"]:
            inside = " ".join(words[1:]) == variant
        elif inside and words[1:5] == pair and len(words) == 6:
            found.setdefault(words[0], float(words[5]))
    missing = {"defaultoverlap", "defaultsideoverlap"} - set(found)
    if missing:
        raise SpiceError(f"{tech}: no {', '.join(sorted(missing))} of metal3 over {lower} in variant {variant}")
    return width * found["defaultoverlap"] + 2 * found["defaultsideoverlap"]


def trunk_lengths(gds, cell, reference, nodes=NODES):
    """Metal2 length of each named net, the longer side of each merged shape summed."""
    lvs, layers, lookup = pairs.named_nets(gds, cell, reference)
    dbu = lvs.internal_layout().dbu
    lengths = {}
    for node in nodes:
        region = lvs.shapes_of_net(lookup(node), layers["metal2"], True).merged()
        lengths[node] = sum(max(box.width(), box.height()) for box in (p.bbox() for p in region.each())) * dbu
    return lengths


def metal1_across(gds, cell, reference, nodes=NODES):
    """Metal1 of each named net as far across the cell as a Metal3 wire can run over it: the
    widths of its merged shapes summed."""
    lvs, layers, lookup = pairs.named_nets(gds, cell, reference)
    dbu = lvs.internal_layout().dbu
    across = {}
    for node in nodes:
        region = lvs.shapes_of_net(lookup(node), layers["metal1"], True).merged()
        across[node] = sum(p.bbox().width() for p in region.each()) * dbu
    return across


def aggressors(subckt, couplings, levels):
    """A wire on each storage node, switching from the node's level to the other rail."""
    lines = []
    for node, farads in couplings.items():
        net = net_named(subckt, node)
        level = levels[f"xdut.{net.lower()}"]
        start, stop = (1, 0) if level else (0, 1)
        at = hardening.STRIKE_AT
        lines.append(f"caggr_{node.lower()} {net} aggr_{node.lower()} {{factor*{farads:.6g}}}")
        lines.append(f"vaggr_{node.lower()} aggr_{node.lower()} 0 pwl(0 {{{start}*vdd}} {at:.6g} {{{start}*vdd}} "
                     f"{at + EDGE:.6g} {{{stop}*vdd}})")
    return lines


def state_run(job):
    setup = SETUPS[job["cell"]]
    subckt = read_subckt(job["netlist"], job["cell"])
    state = next(s for s in setup.states if s.name == job["state"])
    folder = prepare_folder(job["folder"])
    levels = {node: int(value > job["vdd"] / 2) for node, value in job["initial"].items()}
    (folder / "aggressor.sp").write_text(hardening.deck(
        setup, subckt, state, job["header"], initial=job["initial"],
        body=aggressors(subckt, job["couplings"], levels), params=[".param factor=0"]))
    outcomes = {}

    def simulate(factor):
        glitch, flipped = hardening.judge(session, [f"alterparam factor={factor:.6g}"], job["rails"], job["vdd"], "Y")
        outcomes[factor] = (glitch, bool(flipped))
        return outcomes[factor]

    with Session(folder / "aggressor.sp", folder) as session:
        glitch = search(lambda k: simulate(k)[0])
        flip = search(lambda k: simulate(k)[1], known={k: o[1] for k, o in outcomes.items()})
    return dict(state=state.name, glitch=asdict(glitch), flip=asdict(flip), runs=len(outcomes))


def run(cell, netlist, header, gds, tech, folder, vdd, workers=None):
    setup = SETUPS[cell]
    subckt = read_subckt(netlist, cell)
    per_um = coupling_per_um(tech)
    per_um_metal1 = coupling_per_um(tech, lower="metal1")
    lengths = trunk_lengths(gds, cell, netlist)
    across = metal1_across(gds, cell, netlist)
    couplings = {node: (lengths[node] * per_um + across[node] * per_um_metal1) * 1e-18 for node in lengths}
    folder = Path(folder)
    base = dict(cell=cell, netlist=str(netlist), header=str(header), vdd=vdd)
    workers = min(len(setup.states), workers or len(os.sched_getaffinity(0)))
    _, initial, watched = hardening.settle(setup, subckt, base, folder, workers)
    jobs = [dict(base, state=state.name, rails=watched[state.name], initial=initial[state.name], couplings=couplings,
                 folder=str(folder / f"{state.name}-aggressor")) for state in setup.states]
    results = hardening._pool(state_run, jobs, workers)
    return dict(per_um_af=per_um, per_um_metal1_af=per_um_metal1, lengths_um=lengths, metal1_um=across,
                couplings_ff={k: v * 1e15 for k, v in couplings.items()},
                states=results)


def least(results):
    """The least factor over states and kinds, with the state and kind that set it."""
    best = None
    for result in results:
        for kind in ("glitch", "flip"):
            candidate = (result[kind]["fc"], result[kind]["bound"], result["state"], kind)
            if best is None or candidate[0] < best[0]:
                best = candidate
    if best is None:
        raise SearchError("no state was run")
    return best


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m plaid.aggressor")
    parser.add_argument("--cell", choices=CELLS, default="C2R")
    parser.add_argument("--gds", help="default: build/gds/<cell>.gds")
    parser.add_argument("--workers", type=int, help="ngspice runs at once; default: one for each core")
    parser.add_argument("--tech", default=str(Path(os.environ.get("PDK_ROOT", "/nonexistent")) / MAGIC))
    args = bench_arguments(parser, argv)
    if args is None:
        return 1
    try:
        gds = args.gds or f"build/gds/{args.cell}.gds"
        report = run(args.cell, args.netlist, args.header, gds, args.tech, Path(args.dir) / "aggressor",
                     float(args.vdd), args.workers)
        factor, bound, state, kind = least(report["states"])
    except (SpiceError, SearchError, pairs.PairsError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    report["least"] = dict(factor=factor, bound=bound, state=state, kind=kind)
    (Path(args.dir) / "aggressor.json").write_text(json.dumps(report, indent=1) + "\n")

    print(f"margin = {factor:.4g}")
    print(f"margin_bound = {int(bound == 'above')}")
    print(f"coupling_ff = {max(report['couplings_ff'].values()):.4g}")
    print(f"runs = {sum(r['runs'] for r in report['states'])}")
    lengths = ", ".join(f"{node} {length:.2f} um" for node, length in report["lengths_um"].items())
    print(f"* Metal2 trunks: {lengths}; {report['per_um_af']:.1f} aF/um")
    across = ", ".join(f"{node} {length:.2f} um" for node, length in report["metal1_um"].items())
    print(f"* Metal1 across: {across}; {report['per_um_metal1_af']:.1f} aF/um")
    print(f"* least: {state}, {kind}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
