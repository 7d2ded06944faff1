"""Keeper hold of C2R, C3 and C2P: Y in hold while one storage node is pulled to the other rail."""

import argparse
import json
import sys
from pathlib import Path

from . import logic
from .spice import Session, SpiceError, bench_arguments, net_named, prepare_folder, read_subckt

CELLS = ("C2R", "C3", "C2P")
NODES = ("S0", "S1", "S2", "S3")
PULL_OHMS = "100"
LOAD_OHMS = "1meg"
START_NS = 0.2
EDGE_NS = 0.05
LENGTH_NS = 10.0
AFTER_NS = 5.0
BAND = 0.1


def deck(cell, subckt, header):
    """Every storage node gets a switch to each rail, all open unless a case closes one."""
    vdd, vss = net_named(subckt, "VDD"), net_named(subckt, "VSS")
    pins = logic.inputs(cell)
    stop = START_NS + LENGTH_NS
    extra = []
    for node in NODES:
        net = net_named(subckt, node)
        for rail, target in (("up", vdd), ("down", vss)):
            control = f"{rail}_{node.lower()}"
            extra.append(f"s{control} {net} {target} c{control} 0 disturb")
            extra.append(f"v{control} c{control} 0 pwl(0 0 {START_NS}n 0 {START_NS + EDGE_NS}n {{{control}}} "
                         f"{stop}n {{{control}}} {stop + EDGE_NS}n 0)")
    parameters = " ".join(f"{rail}_{node.lower()}=0" for node in NODES for rail in ("up", "down"))
    levels = " ".join(f"in_{pin.lower()}=0" for pin in pins)

    def ic(node, level):
        return f"v(xdut.{net_named(subckt, node).lower()})={{vdd*{level}}}"

    return "\n".join([
        f"{cell} keeper hold with one storage node disturbed",
        f".include {Path(header).resolve()}",
        f".param hold=1 {levels} {parameters}",
        f".model disturb sw vt=0.5 vh=0.1 ron={PULL_OHMS} roff=1t",
        subckt.text(f"{cell}_HELD", extra),
        "vvdd vdd 0 {vdd}",
        "vvss vss 0 0",
        *(f"v{pin.lower()} {pin.lower()} 0 {{in_{pin.lower()}*vdd}}" for pin in pins),
        "vreset reset_b 0 {vdd}",
        f"xdut {' '.join(port.lower() for port in subckt.ports)} {cell}_HELD",
        "cy y 0 5f",
        "* a weak pull toward the other rail, which only the keeper holds off while the guard stage is open",
        f"rpull y pull {LOAD_OHMS}",
        "vpull pull 0 {(1-hold)*vdd}",
        ".ic " + " ".join([ic("S0", "(1-hold)"), ic("S2", "(1-hold)"), ic("S1", "hold"), ic("S3", "hold"),
                           "v(y)={vdd*hold}", ic("YK", "(1-hold)")]),
        f".tran 20p {stop + AFTER_NS + 0.1}n",
        ".end",
    ]) + "\n"


def held(cell):
    """(Y, {pin: level}) of every held state, Y at 1 first, then the codes from the top."""
    found = []
    for name, steps, y in logic.states(cell):
        if name.startswith("held"):
            found.append((y, {pin: steps[-1][pin] for pin in logic.inputs(cell)}))
    return sorted(found, key=lambda state: (state[0], tuple(state[1].values())), reverse=True)


def cases(cell="C2R"):
    for hold, levels in held(cell):
        for node in NODES:
            # S0 and S2 hold the inverse of Y, S1 and S3 hold Y
            level = 1 - hold if node in ("S0", "S2") else hold
            yield hold, levels, node, "down" if level else "up"


def excursions(hold, low, high, vdd):
    """Percent of VDD that Y moved toward the other rail (droop) and past its own (overshoot)."""
    rail = hold * vdd
    if hold:
        return (rail - low) / vdd * 100, (high - rail) / vdd * 100
    return (high - rail) / vdd * 100, (rail - low) / vdd * 100


def pulled_over(before, during, rail, vdd):
    """The node sat within the band of its own rail before the pull and of the other during it."""
    target = vdd if rail == "up" else 0.0
    return abs(during - target) <= BAND * vdd and abs(before - (vdd - target)) <= BAND * vdd


def worst(results):
    return max(results, key=lambda result: result["droop_pct"])


def run(cell, netlist, header, folder, vdd):
    subckt = read_subckt(netlist, cell)
    ports = {port.upper() for port in subckt.ports}
    missing = [pin for pin in (*logic.inputs(cell), "RESET_B", "Y", "VDD", "VSS") if pin not in ports]
    if missing:
        raise SpiceError(f"{cell} in {netlist} has no port {', '.join(missing)}")
    folder = prepare_folder(folder)
    (folder / "hold.sp").write_text(deck(cell, subckt, header))
    start, stop = START_NS * 1e-9, (START_NS + LENGTH_NS) * 1e-9
    end = stop + AFTER_NS * 1e-9
    results = []
    with Session(folder / "hold.sp", folder) as session:
        for hold, levels, node, rail in cases(cell):
            control = f"{rail}_{node.lower()}"
            probe = f"v(xdut.{net_named(subckt, node).lower()})"
            values = session.values([
                f"alterparam hold={hold}",
                *(f"alterparam in_{pin.lower()}={level}" for pin, level in levels.items()),
                *(f"alterparam {r}_{n.lower()}=0" for n in NODES for r in ("up", "down")),
                f"alterparam {control}=1", "reset", "run",
                f"meas tran y_min min v(y) from={start:.6g} to={stop:.6g}",
                f"meas tran y_max max v(y) from={start:.6g} to={stop:.6g}",
                f"meas tran after_min min v(y) from={stop:.6g} to={end:.6g}",
                f"meas tran after_max max v(y) from={stop:.6g} to={end:.6g}",
                f"meas tran node_before find {probe} at={start / 2:.6g}",
                f"meas tran node_mid find {probe} at={(start + stop) / 2:.6g}",
            ])
            missing = [key for key in ("y_min", "y_max", "after_min", "after_max", "node_before", "node_mid")
                       if key not in values]
            if missing:
                raise SpiceError(f"hold {hold}, {node} {rail}: no {', '.join(missing)}")
            droop, over = excursions(hold, values["y_min"], values["y_max"], vdd)
            dip, _ = excursions(hold, values["after_min"], values["after_max"], vdd)
            moved = pulled_over(values["node_before"], values["node_mid"], rail, vdd)
            results.append(dict(hold=hold, a_high=levels["A"], inputs=levels, node=node, rail=rail,
                                droop_pct=droop, overshoot_pct=over, release_dip_pct=dip, node_moved=moved))
    return results


def described(cell, result):
    # B of C2R is the other level of A in every held state, so A alone names the case
    shown = ("A",) if cell == "C2R" else logic.inputs(cell)
    return ", ".join(f"{pin} at {result['inputs'][pin]}" for pin in shown)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m plaid.hold")
    parser.add_argument("--cell", choices=CELLS, default="C2R")
    args = bench_arguments(parser, argv)
    if args is None:
        return 1
    try:
        results = run(args.cell, args.netlist, args.header, Path(args.dir) / "hold", float(args.vdd))
    except SpiceError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # a node that did not start on its own rail, or did not reach the other, tests nothing
    weak = [r for r in results if not r["node_moved"]]
    if weak:
        cases = ", ".join(f"{r['node']} (Y at {r['hold']})" for r in weak)
        print(f"error: the pull did not take from one rail to the other: {cases}", file=sys.stderr)
        return 1

    least_held = worst(results)
    (Path(args.dir) / "hold.json").write_text(json.dumps(dict(cases=results, worst=least_held), indent=1) + "\n")
    print(f"droop_pct = {least_held['droop_pct']:.4g}")
    print(f"overshoot_pct = {max(r['overshoot_pct'] for r in results):.4g}")
    print(f"release_dip_pct = {max(r['release_dip_pct'] for r in results):.4g}")
    print(f"cases = {len(results)}")
    print(f"* worst: Y held at {least_held['hold']}, {described(args.cell, least_held)}, "
          f"{least_held['node']} pulled {least_held['rail']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
