"""Delay, slew, pin capacitance, leakage and internal energy of the row cells, from ngspice runs
on the netlists that `signoff extract` writes."""

import argparse
import json
import os
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import logic
from .spice import NUMBER, Session, SpiceError, environment, prepare_folder, read_subckt

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "plaid.limits.toml"

# the kit's index values, ns and pF
SLEWS = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
LOADS = (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)
FIVE = (0, 1, 3, 5, 6)
SEVEN = tuple(range(7))

# a 20 % to 80 % slew is 60 % of a straight ramp
RAMP = 1 / 0.6
SETTLE_NS = 1.5
STEP_NS = 0.005
SETTLE_NS_PER_PF = 20.0
QUICK_NS = 0.05
BAND = 0.1
TIMEOUT = 1800
TAIL_SHARE = 0.01
TAIL_COULOMBS = 1e-15


class CharacteriseError(Exception):
    pass


@dataclass(frozen=True)
class Run:
    """One transient: inputs start at `start`, then each event moves one pin. The events that
    `measured` names, with the output edge each causes, ramp at the table's slew and are tabled."""
    name: str
    start: tuple
    events: tuple
    measured: tuple
    # events that leave the output where it is, which settle without the load's share
    quiet: tuple = ()
    # quiet events that ramp at the table's slew for their input charge alone
    probed: tuple = ()


@dataclass(frozen=True)
class Arc:
    """A Liberty arc, tabled from the events (run, index) that it names; one run may serve several arcs."""
    related: str
    sense: str
    kind: str
    when: str
    events: tuple

    @property
    def runs(self):
        return tuple(dict.fromkeys(arc_run for arc_run, _ in self.events))

    @property
    def edges(self):
        return {dict(arc_run.measured)[k] for arc_run, k in self.events}


@dataclass
class Cell:
    name: str
    inputs: tuple
    output: str
    function: str
    arcs: tuple = ()
    points: tuple = SEVEN
    leakage: tuple = ()
    statetable: tuple = ()
    constants: dict = field(default_factory=dict)
    # nodes set from the output's level before a leakage operating point, for the states that hold
    held: dict = field(default_factory=dict)
    # largest time step of a walk at the points past the fastest slew and the two least loads, in
    # ns; the default keeps 5 ps everywhere
    coarse_step: float = 0.0

    @property
    def runs(self):
        return tuple(dict.fromkeys(arc_run for arc in self.arcs for arc_run in arc.runs))


def run(name, start, events, *measured, quiet=()):
    return Run(name, tuple(sorted(start.items())), tuple(events), tuple(measured), tuple(quiet))


def walk(cell, name, start, events, measured, probed=()):
    """A run whose edges and quiet events follow from the cell's function in plaid.logic, from
    reset with the inputs at `start`. Every measured event must move Y and every probed one leave it."""
    levels, y = dict(start), 0
    edges, quiet = [], []
    for k, (pin, level) in enumerate(events):
        levels[pin] = level
        following = logic.next_y(cell, levels, y, levels["RESET_B"])
        if following == y:
            quiet.append(k)
        elif k in measured:
            edges.append((k, "rise" if following else "fall"))
        y = following
    still = [k for k in measured if k in quiet] + [k for k in probed if k not in quiet]
    if still or len(edges) != len(measured):
        raise CharacteriseError(f"{cell} {name}: events {still or measured} do not move Y as measured or probed")
    return Run(name, tuple(sorted(start.items())), tuple(events), tuple(edges), tuple(quiet), tuple(probed))


def held_states(cell):
    """Leakage states: reset with the inputs all low and all high, then every state that
    plaid.logic finds the cell can hold or be driven in."""
    pins = logic.inputs(cell)
    name = lambda levels, y: "&".join(  # noqa: E731
        pin if levels[pin] else f"!{pin}" for pin in ("RESET_B",) + pins) + ("&Y" if y else "&!Y")
    found = []
    for level in (0, 1):
        levels = dict.fromkeys(pins, level)
        found.append((name(dict(levels, RESET_B=0), 0), dict(levels, RESET_B=0)))
    for _, steps, y in logic.states(cell):
        levels = dict(steps[-1])
        found.append((name(levels, y), dict(levels, Y=1) if y else levels))
    return tuple(found)


def statetable(cell):
    """Liberty statetable rows: reset, then each input code in binary order, as it drives or holds Y."""
    pins = logic.inputs(cell)
    rows = [" ".join(["-"] * len(pins) + ["L"]) + " : - : L"]
    for levels in logic.codes(cell):
        following = {logic.next_y(cell, levels, y) for y in (0, 1)}
        given = " ".join("H" if levels[pin] else "L" for pin in pins)
        rows.append(f"{given} H : - : " + ("N" if len(following) == 2 else "H" if following == {1} else "L"))
    return " ".join(pins) + " RESET_B", "IQ", tuple(rows)


def every(arc_run):
    return tuple((arc_run, k) for k, _ in arc_run.measured)


_A = run("a", {"A": 0}, [("A", 1), ("A", 0)], (0, "fall"), (1, "rise"))
INV = Cell("INV_X1", ("A",), "Y", "!A", (Arc("A", "negative_unate", "combinational", "", every(_A)),),
           leakage=(("!A", {"A": 0}), ("A", {"A": 1})))

_A = run("a", {"A": 0}, [("A", 1), ("A", 0)], (0, "rise"), (1, "fall"))
BUF = Cell("BUF_X4", ("A",), "Y", "A", (Arc("A", "positive_unate", "combinational", "", every(_A)),),
           leakage=(("!A", {"A": 0}), ("A", {"A": 1})))

TIE = Cell("TIE", (), "", "", leakage=(("", {}),), constants={"HI": "1", "LO": "0"})

# C2R: each walk starts in reset, and every measured event moves Y from the state that the one
# before it left
_R = dict(RESET_B=0, A=0, B=0)
_INPUTS = run("inputs", dict(_R, A=1), [("RESET_B", 1), ("B", 1), ("B", 0), ("A", 0), ("B", 1), ("A", 1), ("A", 0),
                                       ("B", 0)],
              (1, "rise"), (3, "fall"), (5, "rise"), (7, "fall"), quiet=(0, 2, 4, 6))
# the release comes first, from a settled reset, because a release 1.5 ns after a clear is 15 ps faster
_RESET = run("reset", dict(_R, A=1, B=1), [("RESET_B", 1), ("RESET_B", 0), ("RESET_B", 1), ("B", 0), ("RESET_B", 0),
                                          ("RESET_B", 1), ("B", 1), ("A", 0), ("RESET_B", 0)],
             (0, "rise"), (1, "fall"), (4, "fall"), (8, "fall"), quiet=(3, 5, 7))
C2R = Cell("C2R", ("A", "B", "RESET_B"), "Y", "IQ", (
    Arc("A", "positive_unate", "combinational", "B", ((_INPUTS, 5),)),
    Arc("A", "positive_unate", "combinational", "!B", ((_INPUTS, 3),)),
    Arc("B", "positive_unate", "combinational", "A", ((_INPUTS, 1),)),
    Arc("B", "positive_unate", "combinational", "!A", ((_INPUTS, 7),)),
    # the clear arc is the slowest of the states that hold Y at 1: A and B high, A alone, B alone
    Arc("RESET_B", "positive_unate", "clear", "", ((_RESET, 1), (_RESET, 4), (_RESET, 8))),
    Arc("RESET_B", "positive_unate", "combinational", "A&B", ((_RESET, 0),)),
), points=FIVE,
    leakage=(
        ("!RESET_B&!A&!B&!Y", dict(RESET_B=0, A=0, B=0)),
        ("!RESET_B&A&B&!Y", dict(RESET_B=0, A=1, B=1)),
        ("RESET_B&!A&!B&!Y", dict(RESET_B=1, A=0, B=0)),
        ("RESET_B&A&B&Y", dict(RESET_B=1, A=1, B=1, Y=1)),
        ("RESET_B&A&!B&!Y", dict(RESET_B=1, A=1, B=0)),
        ("RESET_B&A&!B&Y", dict(RESET_B=1, A=1, B=0, Y=1)),
        ("RESET_B&!A&B&!Y", dict(RESET_B=1, A=0, B=1)),
        ("RESET_B&!A&B&Y", dict(RESET_B=1, A=0, B=1, Y=1)),
    ),
    held={"Y": "Y", "YK": "!Y", "S0": "!Y", "S2": "!Y", "S1": "Y", "S3": "Y"},
    statetable=("A B RESET_B", "IQ", ("- - L : - : L", "H H H : - : H", "L L H : - : L",
                                     "H L H : - : N", "L H H : - : N")))

# C3: the input walk sets Y with the last of the three inputs to agree, once for each pin and
# edge. The reset walk clears Y from A, B and C high and from C alone low. A clear from any other
# held state was 0.4 % to 6.3 % faster than from C low, and the clear from all three high 2.7 % to
# 8.3 % slower than any, at six table points at typ.
_R = dict(RESET_B=0, A=1, B=1, C=0)
_INPUTS = walk("C3", "inputs", _R, [("RESET_B", 1), ("C", 1), ("A", 0), ("B", 0), ("C", 0), ("C", 1), ("A", 1),
                                   ("B", 1), ("C", 0), ("A", 0), ("B", 0), ("B", 1), ("C", 1), ("A", 1), ("B", 0),
                                   ("C", 0), ("A", 0)], (1, 4, 7, 10, 13, 16))
_RESET = walk("C3", "reset", dict(_R, C=1), [("RESET_B", 1), ("RESET_B", 0), ("RESET_B", 1), ("C", 0), ("RESET_B", 0)],
              (0, 1, 4))
C3 = Cell("C3", ("A", "B", "C", "RESET_B"), "Y", "IQ", (
    Arc("A", "positive_unate", "combinational", "B&C", ((_INPUTS, 13),)),
    Arc("A", "positive_unate", "combinational", "!B&!C", ((_INPUTS, 16),)),
    Arc("B", "positive_unate", "combinational", "A&C", ((_INPUTS, 7),)),
    Arc("B", "positive_unate", "combinational", "!A&!C", ((_INPUTS, 10),)),
    Arc("C", "positive_unate", "combinational", "A&B", ((_INPUTS, 1),)),
    Arc("C", "positive_unate", "combinational", "!A&!B", ((_INPUTS, 4),)),
    Arc("RESET_B", "positive_unate", "clear", "", ((_RESET, 1), (_RESET, 4))),
    Arc("RESET_B", "positive_unate", "combinational", "A&B&C", ((_RESET, 0),)),
), points=FIVE, leakage=held_states("C3"), held=C2R.held, statetable=statetable("C3"), coarse_step=0.02)

# C2P: P never moves Y down, so its fall is probed for its charge and tables no arc
_R = dict(RESET_B=0, A=1, P=0)
_INPUTS = walk("C2P", "inputs", _R, [("RESET_B", 1), ("P", 1), ("P", 0), ("A", 0), ("P", 1), ("A", 1), ("A", 0)],
               (1, 3, 5, 6), probed=(2,))
_RESET = walk("C2P", "reset", dict(_R, P=1), [("RESET_B", 1), ("RESET_B", 0), ("RESET_B", 1), ("P", 0),
                                             ("RESET_B", 0)], (0, 1, 4))
C2P = Cell("C2P", ("A", "P", "RESET_B"), "Y", "IQ", (
    Arc("A", "positive_unate", "combinational", "P", ((_INPUTS, 5), (_INPUTS, 6))),
    Arc("A", "positive_unate", "combinational", "!P", ((_INPUTS, 3),)),
    Arc("P", "positive_unate", "combinational", "A", ((_INPUTS, 1),)),
    Arc("RESET_B", "positive_unate", "clear", "", ((_RESET, 1), (_RESET, 4))),
    Arc("RESET_B", "positive_unate", "combinational", "A&P", ((_RESET, 0),)),
), points=FIVE, leakage=held_states("C2P"), held=C2R.held, statetable=statetable("C2P"), coarse_step=0.02)

CELLS = {cell.name: cell for cell in (INV, BUF, TIE, C2R, C3, C2P)}

# kit cells, characterised beside PLAID's for the datasheet and to hold the characteriser to the kit's tables
KIT_INV = Cell("sg13g2_inv_1", ("A",), "Y", "!A", INV.arcs, leakage=INV.leakage)
KIT_BUF = Cell("sg13g2_buf_4", ("A",), "X", "A", BUF.arcs, leakage=BUF.leakage)


def _leakage_only(name, inputs, function, output="X"):
    """A kit cell of a kit C-element form, whose leakage is wanted in every input state."""
    states = []
    for code in range(2 ** len(inputs)):
        levels = {pin: (code >> k) & 1 for k, pin in enumerate(inputs)}
        states.append(("&".join(pin if levels[pin] else f"!{pin}" for pin in inputs), levels))
    return Cell(name, inputs, output, function, leakage=tuple(states))


KIT_AND = _leakage_only("sg13g2_and2_1", ("A", "B"), "A&B")
KIT_OR = _leakage_only("sg13g2_or2_1", ("A", "B"), "A|B")
KIT_AO = _leakage_only("sg13g2_a21o_1", ("A1", "A2", "B1"), "A1&A2|B1")
KIT_AND3 = _leakage_only("sg13g2_and3_1", ("A", "B", "C"), "A&B&C")
KIT_OR3 = _leakage_only("sg13g2_or3_1", ("A", "B", "C"), "A|B|C")
KIT_OAI = _leakage_only("sg13g2_o21ai_1", ("A1", "A2", "B1"), "!((A1|A2)&B1)", output="Y")
KIT_TIEHI = Cell("sg13g2_tiehi", (), "", "", leakage=(("", {}),), constants={"L_HI": "1"})
KIT_TIELO = Cell("sg13g2_tielo", (), "", "", leakage=(("", {}),), constants={"L_LO": "0"})
REFERENCES = {cell.name: cell for cell in (KIT_INV, KIT_BUF, KIT_AND, KIT_OR, KIT_AO, KIT_AND3, KIT_OR3, KIT_OAI,
                                           KIT_TIEHI, KIT_TIELO)}


def cell_named(name):
    if name in CELLS:
        return CELLS[name]
    if name in REFERENCES:
        return REFERENCES[name]
    raise CharacteriseError(f"no characterisation set up for {name}")


def corners(path=LIMITS):
    with open(path, "rb") as handle:
        return {c["name"]: c for c in tomllib.load(handle)["corner"]}


def header(corner):
    models = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.tech/ngspice/models"
    process = corner["process"]
    return "\n".join([
        f".lib {models}/cornerMOSlv.lib mos_{process}",
        f".lib {models}/cornerMOShv.lib mos_{process}",
        f".lib {models}/cornerRES.lib res_typ",
        f".lib {models}/cornerCAP.lib cap_typ",
        f".lib {models}/cornerDIO.lib dio_{process}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ])


# arcs

def timeline(arc_run, slew, load):
    """Start and ramp width of each event, and the stop time, in ns: every event is followed by
    a gap that lets the cell settle, and the output into the load where the event moves it."""
    starts, widths, t = [], [], 0.2
    measured = {k for k, _ in arc_run.measured} | set(arc_run.probed)
    for k, _ in enumerate(arc_run.events):
        width = slew * RAMP if k in measured else QUICK_NS * RAMP
        starts.append(t)
        widths.append(width)
        t += 2 * width + SETTLE_NS + (0.0 if k in arc_run.quiet else SETTLE_NS_PER_PF * load)
    return starts, widths, t


def arc_deck(cell, arc_run, netlist, corner):
    subckt = read_subckt(netlist, cell.name)
    count = len(arc_run.events)
    params = " ".join([f"e{k}=0 w{k}=0" for k in range(count)] + ["load=0.001 stop=1"])
    tran = ".tran 5p {stop*1n}"
    if cell.coarse_step:
        # the step is set for each table point by the control script
        params += f" step={STEP_NS}"
        tran = ".tran 5p {stop*1n} 0 {step*1n}"
    lines = [f"{cell.name} {arc_run.name}", header(corner), Path(netlist).read_text(), f".param {params}",
             "vvdd vdd 0 {vdd}", "vvss vss 0 0"]
    for pin in cell.inputs:
        level = dict(arc_run.start)[pin]
        points = [f"0 {{{level}*vdd}}"]
        for k, (moved, new) in enumerate(arc_run.events):
            if moved == pin:
                points += [f"{{e{k}*1n}} {{{level}*vdd}}", f"{{(e{k}+w{k})*1n}} {{{new}*vdd}}"]
                level = new
        lines.append(f"v{pin.lower()} {pin.lower()} 0 pwl({' '.join(points)})")
    ports = " ".join(port.lower() for port in subckt.ports)
    lines += [f"xdut {ports} {subckt.name}", f"cload {cell.output.lower()} 0 {{load*1p}}", tran, ".end"]
    return "\n".join(lines) + "\n"


def control(cell, arc_run, slews, loads):
    """Sweep the table in one process, printing one line of figures for each tabled edge of a point."""
    out = cell.output.lower()
    lines = ["set num_threads=1"]
    for slew in slews:
        for load in loads:
            starts, widths, stop = timeline(arc_run, slew, load)
            lines += [f"alterparam e{j}={starts[j]:.6g}" for j in range(len(starts))]
            lines += [f"alterparam w{j}={widths[j]:.6g}" for j in range(len(starts))]
            if cell.coarse_step:
                fine = slew <= SLEWS[0] or load <= LOADS[1]
                lines.append(f"alterparam step={STEP_NS if fine else cell.coarse_step:.6g}")
            lines += [f"alterparam load={load}", f"alterparam stop={stop + 0.05:.6g}", "reset", "run",
                      "let vs = v(vdd)[0]", "let th = vs/2", "let tl = vs*0.2", "let tu = vs*0.8"]
            for k, edge in arc_run.measured:
                pin = arc_run.events[k][0].lower()
                t0 = starts[k] * 1e-9
                t1 = (starts[k + 1] if k + 1 < len(starts) else stop) * 1e-9
                lines += [
                    f"meas tran out50 when v({out})=$&th {edge}=1 td={t0:.6g}",
                    f"meas tran out20 when v({out})=$&tl {edge}=1 td={t0:.6g}",
                    f"meas tran out80 when v({out})=$&tu {edge}=1 td={t0:.6g}",
                    f"meas tran qin integ i(v{pin}) from={t0:.6g} to={t1:.6g}",
                    f"meas tran qdd integ i(vvdd) from={t0:.6g} to={t1:.6g}",
                    f"meas tran idd avg i(vvdd) from={t1 - (t1 - t0) / 10:.6g} to={t1:.6g}",
                    f"meas tran vend find v({out}) at={t1:.6g}",
                    f"let delay = out50 - {t0 + widths[k] * 1e-9 / 2:.6g}",
                    "let slewout = abs(out80 - out20)",
                    f'echo "point {k} {edge} {slew} {load} $&delay $&slewout $&qin $&qdd $&idd $&vend {t0:.6g} {t1:.6g} '
                    f'$&vs"',
                ]
            for k in arc_run.probed:
                pin = arc_run.events[k][0].lower()
                t0 = starts[k] * 1e-9
                t1 = (starts[k + 1] if k + 1 < len(starts) else stop) * 1e-9
                lines += [f"meas tran qin integ i(v{pin}) from={t0:.6g} to={t1:.6g}",
                          f'echo "charge {k} {slew} {load} $&qin"']
    return lines


POINT = re.compile(rf"^point (\d+) (rise|fall) (\S+) (\S+)" + rf" ({NUMBER})" * 9 + r"\s*$")


def parse_points(lines, count):
    points = []
    for line in lines:
        if not line.startswith("point"):
            continue
        match = POINT.match(line)
        if not match:
            raise CharacteriseError(f"cannot read the point line: {line}")
        event, edge = int(match.group(1)), match.group(2)
        slew, load, delay, slewout, qin, qdd, idd, vend, t0, t1, vdd = (float(g) for g in match.groups()[2:])
        rail = vdd if edge == "rise" else 0.0
        if abs(vend - rail) > BAND * vdd:
            raise CharacteriseError(f"output at {vend:.3f} V, not settled at its rail, at slew {slew} ns, load {load} pF")
        if delay <= -1e-9 or slewout <= 0:
            raise CharacteriseError(f"delay {delay} and slew {slewout} at slew {slew} ns, load {load} pF")
        # the charge still to come, from the current at the end of the window, must be small
        if abs(idd) * (t1 - t0) / 10 > max(TAIL_SHARE * abs(qdd), TAIL_COULOMBS):
            raise CharacteriseError(f"{-idd:.3g} A still drawn at the end of the window, at slew {slew} ns, "
                                    f"load {load} pF")
        supply = -qdd * vdd
        energy = supply - (load * 1e-12 * vdd * vdd if edge == "rise" else 0.0)
        points.append(dict(event=event, edge=edge, slew=slew, load=load, delay=delay, transition=slewout, charge=abs(qin),
                           energy=energy, window=t1 - t0, vdd=vdd))
    if len(points) != count:
        raise CharacteriseError(f"{len(points)} points read, {count} expected")
    return points


CHARGE = re.compile(rf"^charge (\d+) (\S+) (\S+) ({NUMBER})\s*$")


def parse_charges(lines, count):
    """Input charge of the probed events, as {event, slew, load, charge}."""
    found = []
    for line in lines:
        if not line.startswith("charge"):
            continue
        match = CHARGE.match(line)
        if not match:
            raise CharacteriseError(f"cannot read the charge line: {line}")
        event, slew, load, charge = int(match.group(1)), *(float(g) for g in match.groups()[1:])
        found.append(dict(event=event, slew=slew, load=load, charge=abs(charge)))
    if len(found) != count:
        raise CharacteriseError(f"{len(found)} charges read, {count} expected")
    return found


def run_arc(job):
    cell = cell_named(job["cell"])
    arc_run = next(r for r in cell.runs if r.name == job["run"])
    folder = prepare_folder(job["folder"])
    slews = [SLEWS[k] for k in cell.points]
    loads = [LOADS[k] for k in cell.points]
    (folder / "arc.sp").write_text(arc_deck(cell, arc_run, job["netlist"], job["corner"]))
    (folder / "control.txt").write_text("\n".join(control(cell, arc_run, slews, loads)) + "\nquit\n")
    result = ngspice(folder, "arc.sp", folder / "control.txt")
    count = len(slews) * len(loads)
    found = dict(cell=cell.name, run=arc_run.name, points=parse_points(result, count * len(arc_run.measured)),
                 runs=count)
    if arc_run.probed:
        found["charges"] = parse_charges(result, count * len(arc_run.probed))
    return found


def ngspice(folder, deck, commands):
    try:
        done = subprocess.run(["ngspice", "-p", deck], cwd=folder, env=environment(), stdin=open(commands),
                              capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise CharacteriseError(f"ngspice ran past {TIMEOUT} s in {folder}") from None
    (Path(folder) / "ngspice.log").write_text(done.stdout + done.stderr)
    lines = done.stdout.splitlines()
    said = lines + done.stderr.splitlines()
    bad = [line for line in said if re.search(r"^(error|fatal)|failed|simulation interrupted|timestep too small",
                                              line.strip(), re.I) and "->" not in line]
    if done.returncode != 0 or bad:
        raise CharacteriseError(f"ngspice failed in {folder}: {'; '.join(bad[:3]) or done.returncode}")
    return lines


# leakage

def leakage_deck(cell, netlist, corner):
    """A DC operating point a state; a held state is found from node sets on its storage nodes.
    Power is taken from every source, inputs included, because gate current flows in through them."""
    subckt = read_subckt(netlist, cell.name)
    lines = [f"{cell.name} leakage", header(corner), Path(netlist).read_text(),
             "vvdd vdd 0 {vdd}", "vvss vss 0 0"]
    params = [f"lv_{pin.lower()}=0" for pin in cell.inputs] + ["held=0"]
    lines += [f"v{pin.lower()} {pin.lower()} 0 {{lv_{pin.lower()}*vdd}}" for pin in cell.inputs]
    lines.append(".param " + " ".join(params))
    ports = " ".join(port.lower() for port in subckt.ports)
    lines.append(f"xdut {ports} {subckt.name}")
    for node, level in cell.held.items():
        probe = "y" if node == cell.output else f"xdut.{node.lower()}"
        value = "{held*vdd}" if level == cell.output else "{(1-held)*vdd}"
        lines.append(f".nodeset v({probe})={value}")
    lines += [".op", ".end"]
    sources = ["vdd"] + [pin.lower() for pin in cell.inputs]
    power = " + ".join(f"v({node})*i(v{node})" for node in sources)
    controls = ["set num_threads=1"]
    for k, (_, state) in enumerate(cell.leakage):
        controls += [f"alterparam lv_{pin.lower()}={state.get(pin, 0)}" for pin in cell.inputs]
        level = f"v({cell.output.lower()})" if cell.output else "0"
        controls += [f"alterparam held={state.get(cell.output, 0)}", "reset", "run",
                     f"let power = -({power})", f"let level = {level}", f'echo "leak {k} $&power $&level"']
    return "\n".join(lines) + "\n", controls


def run_leakage(job):
    cell = cell_named(job["cell"])
    folder = prepare_folder(job["folder"])
    text, controls = leakage_deck(cell, job["netlist"], job["corner"])
    (folder / "leak.sp").write_text(text)
    (folder / "control.txt").write_text("\n".join(controls) + "\nquit\n")
    lines = ngspice(folder, "leak.sp", folder / "control.txt")
    found = {}
    vdd = job["corner"]["vdd"]
    for line in lines:
        match = re.match(rf"^leak (\d+) ({NUMBER}) ({NUMBER})\s*$", line)
        if match:
            k, power, level = int(match.group(1)), float(match.group(2)), float(match.group(3))
            when = cell.leakage[k][0].split("&")
            expected = None
            if cell.output:
                expected = 1 if cell.output in when else 0 if f"!{cell.output}" in when else None
            # a held state whose operating point fell to the other one would give the wrong figure
            if expected is not None and abs(level - expected * vdd) > BAND * vdd:
                raise CharacteriseError(f"{cell.name}: {cell.output} is {level:.3f} V in the state {cell.leakage[k][0]}")
            found[k] = power
    if sorted(found) != list(range(len(cell.leakage))):
        raise CharacteriseError(f"{cell.name}: leakage read for {sorted(found)} of {len(cell.leakage)} states")
    return dict(cell=cell.name, leakage=[(cell.leakage[k][0], found[k]) for k in sorted(found)], runs=len(found))


# recovery and removal

@dataclass(frozen=True)
class Constraint:
    """The constrained pin rises against the related pin falling, with the other pins held."""
    pin: str
    related: str
    held: tuple


# the inputs whose fall, against the release, decides Y; C2P's A is not among them because its
# fall sends Y to 0 in either order
CONSTRAINTS = {"C2R": (Constraint("RESET_B", "A", (("B", 1),)), Constraint("RESET_B", "B", (("A", 1),))),
               "C3": (Constraint("RESET_B", "A", (("B", 1), ("C", 1))),
                      Constraint("RESET_B", "B", (("A", 1), ("C", 1))),
                      Constraint("RESET_B", "C", (("A", 1), ("B", 1)))),
               "C2P": (Constraint("RESET_B", "P", (("A", 1),)),)}
CONSTRAINT_POINTS = (0, 3, 6)
CONSTRAINT_LOAD = 0.001
# a bump of Y above this share of VDD on its way back to 0 counts as a runt
RUNT = 0.1
START_NS = 0.3
# the release gap is searched between these multiples of the clear arc's delay at the constrained
# slew, the upper end widened by a quarter of the related pin's ramp, in a fixed count of halvings
BRACKET_LOW = 0.25
BRACKET_HIGH = 2.0
STEPS = 8


def constraint_deck(cell, constraint, netlist, corner):
    subckt = read_subckt(netlist, cell.name)
    lines = [f"{cell.name} {constraint.pin} against {constraint.related}", header(corner),
             Path(netlist).read_text(), ".param tc=3 wc=0.1 tr=3 wr=0.1 stop=8",
             "vvdd vdd 0 {vdd}", "vvss vss 0 0",
             f"v{constraint.pin.lower()} {constraint.pin.lower()} 0 pwl(0 0 {{tc*1n}} 0 {{(tc+wc)*1n}} {{vdd}})",
             f"v{constraint.related.lower()} {constraint.related.lower()} 0 pwl(0 {{vdd}} {{tr*1n}} {{vdd}} "
             f"{{(tr+wr)*1n}} 0)"]
    for pin, level in constraint.held:
        lines.append(f"v{pin.lower()} {pin.lower()} 0 {{{level}*vdd}}")
    ports = " ".join(port.lower() for port in subckt.ports)
    lines += [f"xdut {ports} {subckt.name}", f"cload {cell.output.lower()} 0 {CONSTRAINT_LOAD}p",
              ".tran 20p {stop*1n}", ".end"]
    return "\n".join(lines) + "\n"


def gap_outcome(session, constraint, output, gap, constrained_slew, related_slew, vdd):
    """(final level, runt) of Y when the related pin crosses 50 % `gap` ns after the constrained one.
    The sources are altered in place and the transient rerun, which saves a reset a point."""
    wc, wr = constrained_slew * RAMP, related_slew * RAMP
    offset = wc / 2 + gap - wr / 2
    tc = START_NS + max(0.0, -offset)
    tr = tc + offset
    stop = max(tc + wc, tr + wr) + SETTLE_NS * 1.5
    values = session.values([
        f"alter @v{constraint.pin.lower()}[pwl] = [ 0 0 {tc:.6g}n 0 {tc + wc:.6g}n {vdd} ]",
        f"alter @v{constraint.related.lower()}[pwl] = [ 0 {vdd} {tr:.6g}n {vdd} {tr + wr:.6g}n 0 ]",
        f"tran 20p {stop + 0.05:.6g}n",
        f"meas tran yend find v({output}) at={stop * 1e-9:.6g}",
        f"meas tran ypeak max v({output}) from={min(tc, tr) * 1e-9:.6g} to={stop * 1e-9:.6g}"])
    if "yend" not in values or "ypeak" not in values:
        raise CharacteriseError(f"no final level of {output} at a gap of {gap} ns")
    final = values["yend"] > vdd / 2
    return final, (not final) and values["ypeak"] > RUNT * vdd


def bracket(clear_ns, related_slew):
    """The gaps, in ns, between which recovery and removal are searched."""
    return BRACKET_LOW * clear_ns, BRACKET_HIGH * clear_ns + related_slew * RAMP / 4


def boundary(good, low, high, steps=STEPS, what="the search"):
    """The last interval, after `steps` halvings of [low, high], across which `good` changes,
    and `good` at the high end; both ends must differ."""
    at_low, at_high = good(low), good(high)
    if at_low == at_high:
        raise CharacteriseError(f"{what}: both ends of the bracket ({low:.4g} and {high:.4g} ns) give the "
                                f"same outcome")
    for _ in range(steps):
        middle = (low + high) / 2
        if good(middle) == at_low:
            low = middle
        else:
            high = middle
    return (low, high), at_high


def search(outcome, clear_ns, related_slew, what):
    """Recovery, the removal lead (clean) and the resolution of one slew pair, in ns. Each
    limit is the simulated gap on its passing side, so it errs by at most one resolution
    towards the safe side."""
    low, high = bracket(clear_ns, related_slew)
    # both searches halve the same bracket, so they share their first steps
    resolution = (high - low) / 2 ** STEPS

    # recovery: released this long before the related edge, Y ends at 1
    (_, recovery), _ = boundary(lambda gap: outcome(gap)[0], low, high, what=f"{what}, recovery")
    # removal: released no later than this before the related edge, Y stays at 0 with no runt
    (clean, _), late_clean = boundary(lambda gap: not any(outcome(gap)), low, high, what=f"{what}, removal")
    if late_clean:
        raise CharacteriseError(f"{what}: Y stays at 0 only for late releases")
    check_window(what, recovery, clean, resolution)
    return recovery, clean, resolution


def check_window(name, recovery, clean, resolution):
    """Between the last clean 0 and the first 1 the cell may end either way. Both limits lie on
    the grid of one bracket, and a window of one step means that the two were not told apart."""
    if round((recovery - clean) / resolution) <= 1:
        raise CharacteriseError(f"{name}: recovery and removal leave no window wider than the "
                                f"{resolution * 1e3:.3g} ps that the search resolves")


def clear_delays(cell, runs):
    """The slowest clear arc delay into the constraint load, in ns, at each constrained slew."""
    found = {}
    for arc in cell.arcs:
        if arc.kind == "clear":
            for arc_run, k in arc.events:
                for point in runs[arc_run.name]["points"]:
                    if point["event"] == k and point["load"] == CONSTRAINT_LOAD:
                        found[point["slew"]] = max(found.get(point["slew"], 0.0), point["delay"] * 1e9)
    missing = [SLEWS[k] for k in CONSTRAINT_POINTS if SLEWS[k] not in found]
    if missing:
        raise CharacteriseError(f"{cell.name}: no clear arc delay at {missing} ns into {CONSTRAINT_LOAD} pF")
    return {slew: found[slew] for slew in (SLEWS[k] for k in CONSTRAINT_POINTS)}


def run_constraint(job):
    cell = CELLS[job["cell"]]
    constraint = next(c for c in CONSTRAINTS[cell.name] if c.related == job["related"])
    folder = prepare_folder(job["folder"])
    (folder / "constraint.sp").write_text(constraint_deck(cell, constraint, job["netlist"], job["corner"]))
    vdd = job["corner"]["vdd"]
    slews = [SLEWS[k] for k in CONSTRAINT_POINTS]
    points, runs = [], 0
    with Session(folder / "constraint.sp", folder, timeout=TIMEOUT) as session:
        for constrained in slews:
            for related in slews:
                seen = {}

                def outcome(gap):
                    if gap not in seen:
                        seen[gap] = gap_outcome(session, constraint, cell.output.lower(), gap, constrained,
                                                related, vdd)
                    return seen[gap]

                what = f"{cell.name}: {constraint.pin} against {constraint.related} falling at slews {constrained} " \
                       f"and {related} ns"
                recovery, clean, resolution = search(outcome, job["clear"][constrained], related, what)
                points.append(dict(constrained=constrained, related=related, recovery=recovery, removal=-clean,
                                   resolution=resolution, runs=len(seen)))
                runs += len(seen)
    return dict(cell=cell.name, constraint=f"{constraint.pin}:{constraint.related}", points=points, runs=runs)


# whole library

def jobs_for(cells, corner_name, corner, extracted, folder):
    """Arc and leakage runs; the constraint runs follow, because their brackets come from the clear arc."""
    jobs = []
    for name in cells:
        cell = cell_named(name)
        netlist = Path(extracted) / f"{name}.spice"
        if not netlist.is_file():
            raise CharacteriseError(f"no extracted netlist at {netlist}; run make extract")
        for arc_run in cell.runs:
            jobs.append((run_arc, dict(cell=name, run=arc_run.name, netlist=str(netlist), corner=corner,
                                       folder=str(Path(folder) / corner_name / name / arc_run.name))))
        jobs.append((run_leakage, dict(cell=name, netlist=str(netlist), corner=corner,
                                       folder=str(Path(folder) / corner_name / name / "leakage"))))
    return jobs


def constraint_jobs(cells, corner_name, corner, extracted, folder, done):
    jobs = []
    for name in cells:
        if name not in CONSTRAINTS:
            continue
        runs = {result["run"]: result for result in done if result["cell"] == name and "run" in result}
        clear = clear_delays(CELLS[name], runs)
        for constraint in CONSTRAINTS[name]:
            jobs.append((run_constraint, dict(cell=name, related=constraint.related, clear=clear,
                                              netlist=str(Path(extracted) / f"{name}.spice"), corner=corner,
                                              folder=str(Path(folder) / corner_name / name /
                                                         f"constraint_{constraint.related}"))))
    return jobs


def _call(item):
    function, job = item
    started = time.monotonic()
    result = function(job)
    result["seconds"] = round(time.monotonic() - started, 1)
    return result


def characterise(cells, corner_names, extracted, folder, workers):
    """Every corner's arcs and leakage in one pool, then every corner's constraints."""
    found = corners()
    unknown = [name for name in corner_names if name not in found]
    if unknown:
        raise CharacteriseError(f"no corner {', '.join(unknown)} in {LIMITS}")
    first = {name: jobs_for(cells, name, found[name], extracted, folder) for name in corner_names}
    done, second = {}, {}
    with ProcessPoolExecutor(max_workers=workers) as pool:
        try:
            futures = {name: [pool.submit(_call, job) for job in jobs] for name, jobs in first.items()}
            for name in corner_names:
                done[name] = [future.result() for future in futures[name]]
                jobs = constraint_jobs(cells, name, found[name], extracted, folder, done[name])
                second[name] = [pool.submit(_call, job) for job in jobs]
            for name in corner_names:
                done[name] += [future.result() for future in second[name]]
        except BaseException:
            # the first failure ends the run, not the last queued job
            pool.shutdown(cancel_futures=True)
            raise
    return {name: dict(corner=found[name], runs=done[name]) for name in corner_names}


def counts(result):
    """Transient and operating-point runs of each cell at one corner."""
    found = {}
    for item in result["runs"]:
        found[item["cell"]] = found.get(item["cell"], 0) + item["runs"]
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m plaid.characterise")
    parser.add_argument("cells", nargs="*", default=list(CELLS))
    parser.add_argument("--corner", action="append", help="default: every corner of the limits")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--out", default="build/characterise")
    parser.add_argument("--workers", type=int, default=len(os.sched_getaffinity(0)))
    args = parser.parse_args(argv)
    started = time.monotonic()
    try:
        unknown = [name for name in args.cells if name not in CELLS and name not in REFERENCES]
        if unknown:
            raise CharacteriseError(f"no characterisation set up for {', '.join(unknown)}")
        results = characterise(args.cells, args.corner or list(corners()), args.extracted, args.out, args.workers)
    except (CharacteriseError, SpiceError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for corner_name, result in results.items():
        path = Path(args.out) / f"{corner_name}.json"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(result, indent=1) + "\n")
        by_cell = counts(result)
        print(f"{corner_name}: {sum(by_cell.values())} runs in {len(result['runs'])} processes, "
              + ", ".join(f"{name} {count}" for name, count in by_cell.items()) + f"; {path}")
    print(f"{time.monotonic() - started:.1f} s on {args.workers} workers")
    return 0


if __name__ == "__main__":
    sys.exit(main())
