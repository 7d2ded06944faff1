"""Critical charge of every struck net of a cell, from its extracted netlist, in ngspice."""

import argparse
import json
import math
import os
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import asdict, dataclass
from pathlib import Path

from . import logic
from .spice import Session, SpiceError, bench_arguments, net_named, prepare_folder, read_subckt

LOW = 0.1
HIGH = 1000.0
TOLERANCE = 0.01
STEPS = 24
RISE = 10e-12
FALL = 150e-12
STRIKE_AT = 0.2e-9
WINDOW = 5e-9
STEP_NS = 2.0
EDGE_NS = 0.05
BAND = 0.1
LOAD_FF = 5
TRAN_STEP = "50p"


class SearchError(Exception):
    pass


@dataclass(frozen=True)
class State:
    name: str
    steps: tuple
    output: int
    # the second cell's wiring where it is not the setup's
    second: tuple = ()


@dataclass(frozen=True)
class Setup:
    cell: str
    output: str
    state_nodes: tuple
    states: tuple
    supplies: tuple = ("VDD", "VSS")
    # port to top-level net of a second copy of the cell loading the output
    second: tuple = ()


def _steps(*levels):
    return tuple(tuple(sorted(step.items())) for step in levels)


# C2R after reset; X is the second cell's other input, so that it stores Y and a glitch on Y overwrites it
C2R = Setup(
    cell="C2R",
    output="Y",
    state_nodes=("S0", "S1", "S2", "S3"),
    second=(("A", "y"), ("B", "x"), ("RESET_B", "reset_b"), ("Y", "y2"), ("VDD", "vdd"), ("VSS", "vss")),
    states=(
        State("hold0_a1b0", _steps(dict(A=1, B=0, RESET_B=0, X=1), dict(A=1, B=0, RESET_B=1, X=1)), 0),
        State("hold0_a0b1", _steps(dict(A=0, B=1, RESET_B=0, X=1), dict(A=0, B=1, RESET_B=1, X=1)), 0),
        State("hold1_a1b0", _steps(dict(A=0, B=0, RESET_B=0, X=1), dict(A=1, B=1, RESET_B=1, X=1),
                                   dict(A=1, B=0, RESET_B=1, X=0)), 1),
        State("hold1_a0b1", _steps(dict(A=0, B=0, RESET_B=0, X=1), dict(A=1, B=1, RESET_B=1, X=1),
                                   dict(A=0, B=1, RESET_B=1, X=0)), 1),
        State("driven0", _steps(dict(A=0, B=0, RESET_B=0, X=1), dict(A=0, B=0, RESET_B=1, X=1)), 0),
        State("driven1", _steps(dict(A=0, B=0, RESET_B=0, X=1), dict(A=1, B=1, RESET_B=1, X=1),
                                dict(A=1, B=1, RESET_B=1, X=0)), 1),
    ),
)


def from_logic(cell, function=None, second=None):
    """Every state of plaid.logic for the cell, with the second cell's X added. X follows Y
    through the steps, so the second cell loads Y, and a last step of the same code sets X to
    !Y, so it holds Y. `second` gives the second cell's wiring by Y where it depends on Y."""
    found = []
    for name, steps, output in logic.states(cell, function):
        y, levels = 0, []
        for step in steps:
            y = logic.next_y(cell, step, y, step["RESET_B"], function)
            levels.append(dict(step, X=y))
        levels.append(dict(steps[-1], X=1 - output))
        found.append(State(name, _steps(*levels), output, (second or {}).get(output, ())))
    return tuple(found)


def wiring(setup, state):
    return state.second or setup.second


def _second(*inputs):
    return (*inputs, ("RESET_B", "reset_b"), ("Y", "y2"), ("VDD", "vdd"), ("VSS", "vss"))


# A follows Y and B and C sit at X = !Y, so the second cell holds Y, and a glitch on Y that it
# takes for a level puts all three inputs at one value, which overwrites what it holds
C3 = Setup(
    cell="C3",
    output="Y",
    state_nodes=("S0", "S1", "S2", "S3"),
    second=_second(("A", "y"), ("B", "x"), ("C", "x")),
    states=from_logic("C3"),
)

# C2P holds only at A = 1, P = 0, and a fixed wiring can't hold both levels of Y there. With Y at 1
# A follows Y, so a low glitch pulls the second cell down. With Y at 0 P follows Y and A sits at X,
# so a high glitch completes its pull-up. With A on Y at 0 the second cell would be driven, and
# would come back after any glitch.
C2P = Setup(
    cell="C2P",
    output="Y",
    state_nodes=("S0", "S1", "S2", "S3"),
    second=_second(("A", "y"), ("P", "x")),
    states=from_logic("C2P", second={0: _second(("A", "x"), ("P", "y"))}),
)

# the kit latch in hold, D at the opposite level
LATCH = Setup(
    cell="sg13g2_dlhq_1",
    output="Q",
    state_nodes=("qint", "qint_b"),
    states=(
        State("store0", _steps(dict(D=0, GATE=1), dict(D=0, GATE=0), dict(D=1, GATE=0)), 0),
        State("store1", _steps(dict(D=1, GATE=1), dict(D=1, GATE=0), dict(D=0, GATE=0)), 1),
    ),
)

SETUPS = {setup.cell: setup for setup in (C2R, C3, C2P, LATCH)}


@dataclass
class Found:
    fc: float
    bound: str
    steps: int


def search(fails, known=None, low=LOW, high=HIGH, tolerance=TOLERANCE, steps=STEPS):
    """Bisect on log Q. The figure is the largest charge seen to pass; the least failing one is
    within the tolerance above it. A search with no failure at `high` reports `high` as a bound."""
    seen = dict(known or {})

    def check(charge):
        if charge not in seen:
            seen[charge] = bool(fails(charge))
        return seen[charge]

    if not check(high):
        return Found(high, "above", 0)
    if check(low):
        return Found(low, "below", 0)

    top = min(q for q, failed in seen.items() if failed and low <= q <= high)
    bottom = max(q for q, failed in seen.items() if not failed and low <= q < top)
    count = 0
    while top / bottom > 1 + tolerance:
        if count == steps:
            raise SearchError(f"not within {tolerance:.0%} after {steps} steps: {bottom:.4g} to {top:.4g} fC")
        middle = math.sqrt(top * bottom)
        count += 1
        if check(middle):
            top = middle
        else:
            bottom = middle
    return Found(bottom, "", count)


def polarity(kinds, level):
    """An n+ drain discharges a net at 1, a p+ drain charges a net at 0."""
    if level == 1 and "n" in kinds:
        return "discharge"
    if level == 0 and "p" in kinds:
        return "charge"
    return None


def pulse_points(charge_param, fall, rise=RISE, start=STRIKE_AT):
    """PWL vertices of Q/(tf - tr) (exp(-t/tf) - exp(-t/tr)), scaled so that their trapezoid
    integral is exactly Q. Every vertex is a breakpoint, so the step need not be small elsewhere."""
    times = [0.0]
    t = 1e-12
    while t < 30 * fall:
        times.append(t)
        t *= 1.1
    shape = [(math.exp(-t / fall) - math.exp(-t / rise)) / (fall - rise) for t in times]
    area = sum((a + b) / 2 * (t2 - t1) for a, b, t1, t2 in zip(shape, shape[1:], times, times[1:]))
    points = ["0 0", f"{start:.6g} 0"]
    points += [f"{start + t:.6g} {{{charge_param}*{1e-15 * s / area:.8g}}}" for t, s in zip(times[1:], shape[1:])]
    points.append(f"{start + 30 * fall + 1e-12:.6g} 0")
    return points


# deck

def _ports(subckt, mapping):
    return " ".join(mapping[port.upper()] for port in subckt.ports)


def deck(setup, subckt, state, header, strike=None, initial=None, fall=FALL, body=(), params=()):
    """The level run (no strike, inputs stepping from reset) or a strike run (inputs at their
    last levels, every net started from the level run's values). `body` adds lines to the
    struck cell and `params` adds .param lines."""
    name = f"{subckt.name}_STRUCK"
    extra = list(body)
    if strike:
        net, sense = strike
        vdd, vss = (net_named(subckt, port) for port in setup.supplies)
        current = " pwl(" + " ".join(pulse_points("qstrike", fall)) + ")"
        if sense == "discharge":
            extra += [f"vstrike_sense {net} strike_mid 0", f"istrike strike_mid {vss}" + current]
        else:
            extra += [f"istrike {vdd} strike_mid" + current, f"vstrike_sense strike_mid {net} 0"]
    lines = [f"{setup.cell} {state.name} strike", f".include {Path(header).resolve()}", ".param qstrike=0", *params,
             subckt.text(), subckt.text(name, extra), "vvdd vdd 0 {vdd}", "vvss vss 0 0"]

    pins = sorted({pin for step in state.steps for pin, _ in step})
    for pin in pins:
        levels = [dict(step)[pin] for step in state.steps]
        if initial is not None:
            lines.append(f"v{pin.lower()} {pin.lower()} 0 {{{levels[-1]}*vdd}}")
            continue
        points = [f"0 {{{levels[0]}*vdd}}"]
        for k, level in enumerate(levels[1:], 1):
            points += [f"{k * STEP_NS}n {{{levels[k - 1]}*vdd}}", f"{k * STEP_NS + EDGE_NS}n {{{level}*vdd}}"]
        lines.append(f"v{pin.lower()} {pin.lower()} 0 pwl({' '.join(points)})")

    own = {port.upper(): port.lower() for port in subckt.ports}
    lines.append(f"xdut {_ports(subckt, own)} {name}")
    lines.append(f"cout {setup.output.lower()} 0 {LOAD_FF}f")
    if wiring(setup, state):
        second = dict(wiring(setup, state))
        lines.append(f"xsecond {_ports(subckt, second)} {subckt.name}")
        lines.append(f"csecond {second[setup.output.upper()]} 0 {LOAD_FF}f")

    if initial:
        for node, value in sorted(initial.items()):
            lines.append(f".ic v({node})={value:.6g}")
        lines.append(f".tran {TRAN_STEP} {(STRIKE_AT + WINDOW) * 1e9 + 0.1:.6g}n")
    else:
        lines.append(f".tran 10p {len(state.steps) * STEP_NS + 1}n")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def probes(setup, subckt):
    """Top-level names of every net of the struck cell and of the second cell, and the inputs."""
    ports = {port.lower() for port in subckt.ports}
    inner = sorted(net.lower() for net in subckt.nets if net.lower() not in ports)
    found = [f"xdut.{net}" for net in inner]
    found += [port.lower() for port in subckt.ports if port.upper() not in setup.supplies]
    found += [pin.lower() for state in setup.states for step in state.steps for pin, _ in step]
    for state in setup.states:
        if wiring(setup, state):
            found += [f"xsecond.{net}" for net in inner] + [dict(wiring(setup, state))[setup.output.upper()]]
    return sorted(set(found))


# runs

def _measure(session, names, at):
    commands = [f"meas tran p{k} find v({node}) at={at:.6g}" for k, node in enumerate(names)]
    values = session.values(commands)
    missing = [node for k, node in enumerate(names) if f"p{k}" not in values]
    if missing:
        raise SpiceError(f"no value for {', '.join(missing)}")
    return [values[f"p{k}"] for k in range(len(names))]


def level_run(job):
    setup, subckt = SETUPS[job["cell"]], read_subckt(job["netlist"], job["cell"])
    state = next(s for s in setup.states if s.name == job["state"])
    folder = prepare_folder(job["folder"])
    (folder / "levels.sp").write_text(deck(setup, subckt, state, job["header"]))
    found = probes(setup, subckt)
    with Session(folder / "levels.sp", folder) as session:
        session.command(["run"])
        values = _measure(session, found, len(state.steps) * STEP_NS * 1e-9 + 0.9e-9)
    return dict(zip(found, values))


def rails(setup, subckt, state, levels, vdd):
    """Rail of each watched node after the level run, which must have settled on one."""
    watched = [f"xdut.{net_named(subckt, node).lower()}" for node in setup.state_nodes] + [setup.output.lower()]
    if wiring(setup, state):
        second = dict(wiring(setup, state))
        watched += [f"xsecond.{net_named(subckt, node).lower()}" for node in setup.state_nodes]
        watched.append(second[setup.output.upper()])
    found = {}
    for node in watched:
        value = levels[node]
        level = round(value / vdd)
        if level not in (0, 1) or abs(value - level * vdd) > BAND * vdd:
            raise SpiceError(f"{state.name}: {node} settled at {value:.3f} V, on neither rail")
        found[node] = level
    if found[setup.output.lower()] != state.output:
        raise SpiceError(f"{state.name}: {setup.output} is {found[setup.output.lower()]}, not {state.output}")
    for pin, level in state.steps[-1]:
        value = levels.get(pin.lower())
        if value is None or abs(value - level * vdd) > BAND * vdd:
            raise SpiceError(f"{state.name}: input {pin} is not at {level} after the last step")
    return found


def judge(session, settings, watched, vdd, output, injected=None):
    """Run once after `settings`; return whether the output glitched and the watched nodes
    that ended out of band. With `injected` (fC), the strike's charge must match it to 1 %."""
    end = STRIKE_AT + WINDOW
    output = output.lower()
    commands = [*settings, "reset", "run",
                f"meas tran out_min min v({output}) from={STRIKE_AT:.6g} to={end:.6g}",
                f"meas tran out_max max v({output}) from={STRIKE_AT:.6g} to={end:.6g}"]
    if injected is not None:
        commands.append(f"meas tran injected integ i(v.xdut.vstrike_sense) from=0 to={end:.6g}")
    values = session.values(commands)
    for key in ("out_min", "out_max") + (("injected",) if injected is not None else ()):
        if key not in values:
            raise SpiceError(f"{'; '.join(settings)}: no {key}")
    if injected is not None and abs(values["injected"] * 1e15 - injected) > 0.01 * injected:
        raise SpiceError(f"{values['injected'] * 1e15:.4g} fC injected, not {injected:.4g} fC")
    names = list(watched)
    ends = _measure(session, names, end)
    glitch = (values["out_min"] < vdd / 2) if watched[output] else (values["out_max"] > vdd / 2)
    return glitch, [node for node, value in zip(names, ends) if abs(value - watched[node] * vdd) > BAND * vdd]


def strike_run(job):
    setup, subckt = SETUPS[job["cell"]], read_subckt(job["netlist"], job["cell"])
    state = next(s for s in setup.states if s.name == job["state"])
    vdd, watched, fall = job["vdd"], job["rails"], job["fall"]
    folder = prepare_folder(job["folder"])
    (folder / "strike.sp").write_text(
        deck(setup, subckt, state, job["header"], (job["net"], job["sense"]), job["initial"], fall))
    outcomes = {}

    def simulate(charge):
        glitch, flipped = judge(session, [f"alterparam qstrike={charge:.6g}"], watched, vdd, setup.output,
                                injected=charge)
        outcomes[charge] = (glitch, bool(flipped), flipped)
        return outcomes[charge]

    with Session(folder / "strike.sp", folder) as session:
        glitch = search(lambda q: simulate(q)[0])
        flip = search(lambda q: simulate(q)[1], known={q: o[1] for q, o in outcomes.items()})
    failing = [q for q, outcome in outcomes.items() if outcome[1]]
    flipped = outcomes[min(failing)][2] if failing else []
    return dict(state=job["state"], net=job["net"], sense=job["sense"],
                glitch=asdict(glitch), flip=asdict(flip), flipped=flipped, runs=len(outcomes))


def _pool(function, jobs, workers):
    if workers == 1:
        return [function(job) for job in jobs]
    with ProcessPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(function, jobs))


def plan(setup, subckt, levels, vdd, skipped):
    """(state, net, polarity) of every strike, from each state's levels; the rest go to skipped."""
    kinds = subckt.diffusions()
    supplies = {net_named(subckt, port) for port in setup.supplies}
    for state in setup.states:
        for net in sorted(kinds):
            if net in supplies:
                continue
            node = net.lower() if net in subckt.ports else f"xdut.{net.lower()}"
            if node not in levels[state.name]:
                raise SpiceError(f"{state.name}: no level for {net}")
            level = int(levels[state.name][node] > vdd / 2)
            sense = polarity(kinds[net], level)
            if sense is None:
                skipped.append(dict(state=state.name, net=net, level=level, kinds="".join(sorted(kinds[net]))))
            else:
                yield state, net, sense


def settle(setup, subckt, base, folder, workers):
    """Every state from reset: the levels of all nets, the starting values of a strike run
    (the driven inputs left out) and the rail of each watched node."""
    jobs = [dict(base, state=state.name, folder=str(Path(folder) / f"{state.name}-levels")) for state in setup.states]
    levels = dict(zip((state.name for state in setup.states), _pool(level_run, jobs, workers)))
    driven = {port.lower() for port in subckt.ports} - {setup.output.lower()}
    initial = {name: {node: value for node, value in found.items() if node not in driven}
               for name, found in levels.items()}
    watched = {state.name: rails(setup, subckt, state, levels[state.name], base["vdd"]) for state in setup.states}
    return levels, initial, watched


def study(cell, netlist, header, folder, vdd, fall=FALL, workers=None):
    setup = SETUPS[cell]
    subckt = read_subckt(netlist, cell)
    for node in setup.state_nodes + (setup.output,):
        net_named(subckt, node)
    folder = Path(folder)
    workers = workers or len(os.sched_getaffinity(0))
    base = dict(cell=cell, netlist=str(netlist), header=str(header), vdd=vdd, fall=fall)

    levels, initial, watched = settle(setup, subckt, base, folder, workers)
    jobs, skipped = [], []
    for state, net, sense in plan(setup, subckt, levels, vdd, skipped):
        jobs.append(dict(base, state=state.name, net=net, sense=sense, initial=initial[state.name],
                         rails=watched[state.name], folder=str(folder / f"{state.name}-{net}")))
    results = _pool(strike_run, jobs, workers)
    return dict(cell=cell, fall_ps=round(fall * 1e12), output=setup.output, strikes=results, skipped=skipped)


# figures

def least(strikes, nets, kinds=("glitch", "flip")):
    """The strike with the least figure over the given nets and kinds; ties go to the first."""
    best = None
    for strike in strikes:
        if strike["net"].lower() not in nets:
            continue
        for kind in kinds:
            candidate = (strike[kind]["fc"], kind, strike)
            if best is None or candidate[0] < best[0]:
                best = candidate
    if best is None:
        raise SearchError("no strike on " + ", ".join(sorted(nets)))
    return best


def figures(report):
    strikes = report["strikes"]
    output = report["output"].lower()
    inner = {s["net"].lower() for s in strikes} - {output}
    fc, kind, strike = least(strikes, inner)
    out_fc, _, out_strike = least(strikes, {output}, ("flip",))
    return {
        "least_fc": fc,
        "least_fc_bound": int(strike[kind]["bound"] == "above"),
        "output_flip_fc": out_fc,
        "output_flip_fc_bound": int(out_strike["flip"]["bound"] == "above"),
        "strikes": len(strikes),
        "runs": sum(s["runs"] for s in strikes),
    }, (strike, kind), out_strike


def _seconds(text):
    scale = {"p": 1e-12, "n": 1e-9}
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m plaid.hardening")
    parser.add_argument("--cell", required=True, choices=sorted(SETUPS))
    parser.add_argument("--fall", default=os.environ.get("SIGNOFF_FALL", "150p"), help="tf of the pulse")
    args = bench_arguments(parser, argv)
    if args is None:
        return 1

    started = time.monotonic()
    try:
        report = study(args.cell, args.netlist, args.header, Path(args.dir) / "hardening",
                       float(args.vdd), _seconds(args.fall))
        numbers, (strike, kind), out_strike = figures(report)
    except (SpiceError, SearchError, KeyError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    report["figures"] = numbers
    report["seconds"] = round(time.monotonic() - started, 1)
    (Path(args.dir) / "hardening.json").write_text(json.dumps(report, indent=1) + "\n")

    for name, value in numbers.items():
        print(f"{name} = {value:.4g}")
    print(f"* least internal: {strike['net']} in {strike['state']}, {kind}, {strike['sense']}")
    print(f"* output flip: {out_strike['net']} in {out_strike['state']}")
    print(f"* {numbers['runs']} runs in {report['seconds']} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
