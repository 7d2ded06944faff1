import argparse
import json
import re
import sys
import textwrap
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LEFS = ("before", "after")
METAL4 = "Metal4"

START = re.compile(r"\[INFO DRT-0195\] Start (\d+)(?:st|nd|rd|th) [a-z ]*iteration\.")
COUNT = re.compile(r"\[INFO DRT-0199\] +Number of violations = (\d+)\.")
CORE = re.compile(r"route: core of (\d+) rows by (\d+) sites(?: for ([\d.]+) % utilisation)?, "
                  r"cells take ([\d.]+) % of it")
GAPS = re.compile(r"route: tap gaps of row (\d+), in sites:((?: \d+)+)")
# route.tcl's own lines that report progress, so that any other one is the refusal it stopped on
PROGRESS = re.compile(r"route: (core of .*|tap gaps of .*|\d+ violations after detailed routing|\d+ \S+)")
UNPLACED = re.compile(r"\[INFO DPL-0034\] Detailed placement failed on the following (\d+) instances:")
ORIENTS = {"N", "S", "E", "W", "FN", "FS", "FE", "FW"}
BLOCKS = {
    "ring": "The Muller ring row of make row, with three C2R stages, their inverters, the reset buffer and the "
            "tie cell, on the row's own floorplan.",
    "pipeline": "Four independent Muller pipelines of eight C2R stages each. Every stage but the last takes B "
                "through an inverter from the next stage's Y, and every lane has its own reset buffer.",
}


class FiguresError(Exception):
    pass


class Missing(FiguresError):
    """A file or section that a run which stopped early does not write."""


def read(path, what):
    path = Path(path)
    if not path.is_file():
        raise Missing(f"{path}: no {what}")
    return path.read_text(errors="replace")


# detailed-route log

def violations(text, path):
    """Violations left after each detailed-route iteration, in order."""
    lines = text.splitlines()
    if not any("[INFO DRT-0194]" in line for line in lines):
        raise Missing(f"{path}: no detailed routing (DRT-0194)")
    counts, started = [], None
    for number, line in enumerate(lines, 1):
        line = line.strip()
        if "DRT-0195" in line:
            match = START.fullmatch(line)
            if not match:
                raise FiguresError(f"{path}:{number}: cannot read the iteration in {line!r}")
            if started is not None:
                raise FiguresError(f"{path}:{number}: iteration {started} has no violation count")
            if int(match[1]) != len(counts):
                raise FiguresError(f"{path}:{number}: iteration {match[1]} follows {len(counts)} iterations")
            started = int(match[1])
        elif "DRT-0199" in line or "Number of violations" in line:
            match = COUNT.fullmatch(line)
            if not match:
                raise FiguresError(f"{path}:{number}: cannot read the violation count in {line!r}")
            if started is None:
                raise FiguresError(f"{path}:{number}: violation count outside an iteration")
            counts.append(int(match[1]))
            started = None
    if started is not None:
        raise Missing(f"{path}: iteration {started} has no violation count")
    if not counts:
        raise Missing(f"{path}: no detailed-route iteration (DRT-0195)")
    return counts


def floorplan(text, path):
    found = None
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("route: core of"):
            match = CORE.fullmatch(line.strip())
            if not match:
                raise FiguresError(f"{path}:{number}: cannot read the core in {line!r}")
            found = match
    if not found:
        raise Missing(f"{path}: no core line (route: core of)")
    rows, sites, target, utilisation = found.groups()
    return {"rows": int(rows), "sites": int(sites), "target_percent": float(target) if target else None,
            "utilisation_percent": float(utilisation)}


def tap_gaps(text, path):
    """Free sites before, between and after the taps of each row, from the bottom row up."""
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.startswith("route: tap gaps"):
            continue
        match = GAPS.fullmatch(line.strip())
        if not match:
            raise FiguresError(f"{path}:{number}: cannot read the tap gaps in {line!r}")
        if int(match[1]) != len(rows) + 1:
            raise FiguresError(f"{path}:{number}: row {match[1]} follows {len(rows)} rows")
        rows.append([int(gap) for gap in match[2].split()])
    if not rows:
        raise Missing(f"{path}: no tap gaps (route: tap gaps of row)")
    return rows


def slots(gaps, width):
    """How many cells of the given width in sites fit in the gaps between taps."""
    return sum(gap // width for row in gaps for gap in row)


def failure(text, status):
    """The refusal or error that a failed run stopped on, as the log gives it."""
    cause = None
    for line in text.splitlines():
        line = line.strip()
        if (line.startswith("route: ") and not PROGRESS.fullmatch(line)) or line.startswith("Error: ") \
                or "[ERROR" in line:
            cause = line.removeprefix("route: ")
    if cause is None:
        return f"exit status {status}, and the log gives no reason"
    unplaced = UNPLACED.search(text)
    if unplaced:
        cause += f" ({unplaced[1]} instances could not be placed)"
    return cause


# routed DEF

def tokens(text, start):
    for number, line in enumerate(text.splitlines(), start):
        for token in line.split():
            yield number, token


def bracket(stream, number, path):
    """The tokens up to the closing bracket."""
    values = []
    for number, token in stream:
        if token == ")":
            return values, number
        values.append(token)
    raise FiguresError(f"{path}:{number}: unclosed bracket at the end of NETS")


def wiring(text, path):
    """Signal wirelength per layer and via count of the DEF's NETS, in um."""
    units = re.search(r"^\s*UNITS DISTANCE MICRONS (\d+) ;", text, re.M)
    if not units:
        raise FiguresError(f"{path}: no UNITS DISTANCE MICRONS")
    section = re.search(r"^NETS \d+ ;\n(.*?)^END NETS", text, re.M | re.S)
    if not section:
        raise FiguresError(f"{path}: no NETS section")

    layers, vias, nets = {}, 0, 0
    stream = iter(tokens(section[1], text[:section.start(1)].count("\n") + 1))
    pending = next(stream, None)
    while pending:
        number, token = pending
        if token != "-":
            raise FiguresError(f"{path}:{number}: expected a net, not {token!r}")
        net = next(stream, (number, None))[1]
        routed = False
        pending = next(stream, None)

        # connections and options up to the end of the net
        while pending and pending[1] != ";":
            number, token = pending
            if token == "(":
                bracket(stream, number, path)
                pending = next(stream, None)
            elif token == "+":
                keyword = next(stream, (number, None))[1]
                pending = next(stream, None)
                if keyword in ("ROUTED", "FIXED", "COVER", "NOSHIELD"):
                    pending, wire_vias = route(stream, pending, layers, path)
                    vias += wire_vias
                    routed = True
                else:
                    while pending and pending[1] not in ("+", ";"):
                        pending = next(stream, None)
            else:
                raise FiguresError(f"{path}:{number}: cannot read {token!r} in net {net}")
        if not pending:
            raise FiguresError(f"{path}: net {net} does not end before END NETS")
        nets += routed
        pending = next(stream, None)

    if not nets:
        raise FiguresError(f"{path}: no routed net in NETS")
    scale = int(units[1])
    return {
        "routed_nets": nets,
        "wirelength_um": sum(layers.values()) / scale,
        "metal4_um": layers.get(METAL4, 0) / scale,
        "vias": vias,
        "layers_um": {name: length / scale for name, length in sorted(layers.items())},
    }


def route(stream, pending, layers, path):
    """Reads one ROUTED wiring from its first layer name, adding up lengths per layer."""
    vias, layer, last = 0, None, None
    expect_layer = True
    while pending and pending[1] not in ("+", ";"):
        number, token = pending
        if expect_layer:
            if token in ("(", ")"):
                raise FiguresError(f"{path}:{number}: expected a layer, not {token!r}")
            layer, last, expect_layer = token, None, False
            layers.setdefault(layer, 0)
        elif token == "NEW":
            expect_layer = True
        elif token in ("TAPERRULE", "STYLE", "MASK"):
            next(stream, None)
        elif token == "TAPER":
            pass
        elif token == "(":
            values, number = bracket(stream, number, path)
            if len(values) not in (2, 3) or not all(re.fullmatch(r"-?\d+|\*", value) for value in values[:2]) \
                    or not all(re.fullmatch(r"\d+", value) for value in values[2:]):
                raise FiguresError(f"{path}:{number}: cannot read the point ( {' '.join(values)} )")
            x, y = values[:2]
            if last is None and "*" in (x, y):
                raise FiguresError(f"{path}:{number}: a wire starts at ( {x} {y} )")
            here = (last[0] if x == "*" else int(x), last[1] if y == "*" else int(y))
            if last is not None:
                layers[layer] += abs(here[0] - last[0]) + abs(here[1] - last[1])
            last = here
        elif token in ("RECT", "VIRTUAL"):
            opening = next(stream, (number, None))[1]
            if opening != "(":
                raise FiguresError(f"{path}:{number}: {token} without its coordinates")
            values, number = bracket(stream, number, path)
            if len(values) != (4 if token == "RECT" else 2) or not all(re.fullmatch(r"-?\d+", v) for v in values):
                raise FiguresError(f"{path}:{number}: cannot read {token} ( {' '.join(values)} )")
            if token == "VIRTUAL":
                last = (int(values[0]), int(values[1]))
        elif token in ORIENTS:
            pass
        elif re.fullmatch(r"[A-Za-z_][\w\[\]$.-]*", token) and last is not None:
            vias += 1
        else:
            raise FiguresError(f"{path}:{number}: cannot read {token!r} in a routed wire")
        pending = next(stream, None)
    return pending, vias


def figures(log, def_path):
    counts = violations(read(log, "detailed-route log"), log)
    result = {"violations": counts}
    result.update(wiring(read(def_path, "routed DEF"), def_path))
    return result


# runs of make routing and their report

def cell_widths(lef, masters):
    """Width in sites of each master, from the LEF."""
    text = read(lef, "LEF")
    site = re.search(r"^SITE (\S+)\s.*?^\s*SIZE ([\d.]+) BY ([\d.]+) ;.*?^END \1", text, re.M | re.S)
    if not site:
        raise FiguresError(f"{lef}: no SITE with a SIZE")
    pitch = float(site[2])
    widths = {}
    for macro in re.finditer(r"^MACRO (\S+)\s(.*?)^END \1", text, re.M | re.S):
        if macro[1] not in masters:
            continue
        size = re.search(r"^\s*SIZE ([\d.]+) BY ([\d.]+) ;", macro[2], re.M)
        if not size:
            raise FiguresError(f"{lef}: MACRO {macro[1]} has no SIZE")
        sites = float(size[1]) / pitch
        if abs(sites - round(sites)) > 1e-6:
            raise FiguresError(f"{lef}: {macro[1]} is {size[1]} um wide, not a whole number of {pitch} um sites")
        widths[macro[1]] = round(sites)
    if missing := [name for name in masters if name not in widths]:
        raise FiguresError(f"{lef}: no MACRO {', '.join(missing)}")
    return widths


def masters(netlist):
    """Instances of each master in the netlist."""
    text = read(netlist, "netlist")
    names = re.findall(r"^\s*([A-Za-z_]\w*)\s+[A-Za-z_]\w*\s*\(\s*\.", text, re.M)
    if not names:
        raise FiguresError(f"{netlist}: no instances")
    return {name: names.count(name) for name in sorted(set(names))}


def run(folder, top):
    """Figures of one run, where a run that failed keeps what it reached and says why it failed."""
    folder = Path(folder)
    status_path = folder / "status"
    try:
        status_text = read(status_path, "exit status").strip()
    except Missing as error:
        raise FiguresError(f"{error}; run make routing first") from None
    if not re.fullmatch(r"\d+", status_text):
        raise FiguresError(f"{status_path}: cannot read the exit status {status_text!r}")
    status = int(status_text)
    log = folder / "route.log"
    try:
        text = read(log, "log")
    except Missing as error:
        raise FiguresError(str(error)) from None

    unplaced = UNPLACED.search(text)
    result = {"status": status, "failure": failure(text, status) if status else None,
              "unplaced": int(unplaced[1]) if unplaced else None}
    def_path = folder / (f"{top}.def" if status == 0 else f"{top}_failed.def")
    for key, reader in (("floorplan", lambda: floorplan(text, log)),
                        ("gaps", lambda: tap_gaps(text, log)),
                        ("violations", lambda: violations(text, log)),
                        ("wiring", lambda: wiring(read(def_path, "routed DEF"), def_path))):
        try:
            result[key] = reader()
        except Missing:
            if status == 0:
                raise
            result[key] = None

    core, gaps = result["floorplan"], result["gaps"]
    if core and gaps and len(gaps) != core["rows"]:
        raise FiguresError(f"{log}: tap gaps of {len(gaps)} rows in a core of {core['rows']} rows")
    return result


def number(value, digits=0):
    return "not reached" if value is None else f"{value:.{digits}f}"


def change(before, after):
    if before is None or after is None or before == 0:
        return ""
    return f"{100 * (after - before) / before:+.0f} %"


def cell(counts, iteration):
    if counts is None:
        return "not reached"
    return counts[iteration] if iteration < len(counts) else ""


def table(rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in rows:
        cells = [f"{cell}" for cell in row]
        lines.append(f"   * - {cells[0]}".rstrip())
        lines += [f"     - {cell}".rstrip() for cell in cells[1:]]
    return lines


def block_section(title, text, runs, widths):
    rows = [["", "before", "after", "change"]]
    for name in sorted(set(widths["before"]) | set(widths["after"])):
        rows.append([f"{name} width, sites", widths["before"][name], widths["after"][name], ""])

    cores = [runs[lef]["floorplan"] for lef in LEFS]
    rows.append(["core, rows by sites"] + [f"{core['rows']} by {core['sites']}" if core else "not reached"
                                           for core in cores] + [""])
    rows.append(["utilisation"] + [f"{core['utilisation_percent']:.1f} %" if core else "not reached"
                                         for core in cores] + [""])
    rows.append(["result"] + [f"failed: {runs[lef]['failure']}" if runs[lef]["status"] else "routed"
                              for lef in LEFS] + [""])

    counts = [runs[lef]["violations"] for lef in LEFS]
    if all(count is None for count in counts):
        rows.append(["violations after iteration 0", "not reached", "not reached", ""])
    for iteration in range(max(len(count or []) for count in counts)):
        rows.append([f"violations after iteration {iteration}"]
                    + [cell(count, iteration) for count in counts] + [""])

    wires = [runs[lef]["wiring"] for lef in LEFS]
    for label, key, digits in (("wirelength, um", "wirelength_um", 1), ("Metal4 length, um", "metal4_um", 1),
                               ("vias", "vias", 0)):
        values = [wire[key] if wire else None for wire in wires]
        rows.append([label] + [number(value, digits) for value in values] + [change(*values)])

    return [title, "-" * len(title), ""] + textwrap.wrap(text, 100) + [""] + table(rows) + [""]


def block_names(names):
    """(folder, top) of each block, given as FOLDER or as FOLDER=TOP."""
    blocks = []
    for name in names:
        if not re.fullmatch(r"\w+(=\w+)?", name):
            raise FiguresError(f"cannot read the block {name!r}, which must be FOLDER or FOLDER=TOP")
        folder, _, top = name.partition("=")
        blocks.append((folder, top or folder))
    return blocks


def utilisation(runs, folder):
    """The utilisation that the core of every run was sized for."""
    targets = {result["floorplan"]["target_percent"] if result["floorplan"] else None for result in runs.values()}
    if len(targets) != 1 or None in targets:
        raise FiguresError(f"{folder}: the runs do not give one utilisation that their cores were sized for")
    return targets.pop()


def pair(values, unit=""):
    """'41 sites' when every LEF gives the same figure, else '53 sites before and 42 after'."""
    if len(set(values.values())) == 1:
        return f"{next(iter(values.values()))}{unit}"
    figures = [f"{value}{unit if index == 0 else ''} {lef}" for index, (lef, value) in enumerate(values.items())]
    return " and ".join(figures)


def rerun(top, netlist, folder, runs, reference, widths, counts):
    """Why the block is placed again on a larger core, from the gaps that tapcell leaves."""
    target = utilisation(runs, folder)
    text = f"The {top} netlist ({netlist}) is placed here on a core sized for {target:g} % utilisation"
    failed = {lef: result for lef, result in (reference or {}).items() if result["unplaced"]}
    if not failed:
        return text + "."

    earlier = utilisation(reference, top)
    where = "either LEF" if len(failed) == len(LEFS) else f"the {next(iter(failed))} LEF"
    text += (f" instead of {earlier:g} %, because at {earlier:g} % it did not place on {where}. Detailed placement "
             f"could not place {pair({lef: result['unplaced'] for lef, result in failed.items()}, ' instances')} "
             "(DPL-0036).")
    for lef, result in failed.items():
        if result["gaps"] is None:
            raise Missing(f"{top} on the {lef} LEF did not place, and its log gives no tap gaps")

    # the first master that is too wide for the first and last rows and too many for the gaps of the others
    edges = {lef: max(result["gaps"][0] + result["gaps"][-1]) for lef, result in failed.items()}
    for name, count in counts.items():
        sizes = {lef: widths[lef][name] for lef in failed}
        room = {lef: slots(result["gaps"], sizes[lef]) for lef, result in failed.items()}
        if all(sizes[lef] > edges[lef] and room[lef] < count for lef in failed):
            break
    else:
        return text

    text += (f" {name} ({pair(sizes, ' sites')}) is wider than any gap that tapcell leaves in the first and last "
             f"rows ({pair(edges, ' sites')}), so every {name} must be placed in the other rows. At {earlier:g} % "
             f"their gaps hold {pair(room, ' ' + name)}, fewer than the {count} in the netlist.")
    if all(result["gaps"] for result in runs.values()):
        here = {lef: slots(runs[lef]["gaps"], widths[lef][name]) for lef in LEFS}
        short = [lef for lef in LEFS if runs[lef]["unplaced"] and here[lef] < count]
        text += f" At {target:g} % they hold {pair(here, ' ' + name)}"
        lefs = "LEFs" if len(short) > 1 else "LEF"
        text += f", so on the {' and '.join(short)} {lefs} it does not place there either." if short else "."
    return text


def report(root, names, netlists, before):
    root, netlists = Path(root), Path(netlists)
    blocks = block_names(names)
    runs = {folder: {lef: run(root / lef / folder, top) for lef in LEFS} for folder, top in blocks}
    counts, widths = {}, {}
    for top in dict.fromkeys(top for _, top in blocks):
        counts[top] = masters(netlists / f"{top}.v")
        widths[top] = {lef: cell_widths(root / f"{lef}.lef", counts[top]) for lef in LEFS}

    intro = (f"Each block is placed and routed by flow/route.tcl twice, once on the LEF of commit {before} "
             "(before) and once on build/lef/plaid.lef (after), with the same settings and seeds. Utilisation "
             "is the LEF area of the netlist's cells over the core area, before taps and fillers are placed. "
             "The violations are those that OpenROAD's detailed router counts after each of its iterations, "
             "numbered from 0 as in its log. Wirelength, Metal4 length and vias are those of the signal nets "
             "in the routed DEF.")
    lines = [".. generated by make routing, through flow/route_figures.py report; do not edit", "",
             "Routing before and after", "========================", ""]
    lines += textwrap.wrap(intro, 100) + [""]

    failed = [(top, lef, runs[folder][lef]) for folder, top in blocks for lef in LEFS if runs[folder][lef]["status"]]
    if failed:
        lines += ["These runs failed, and their columns hold only what was reached before the failure:", ""]
        for top, lef, result in failed:
            core = result["floorplan"]
            where = ""
            if core:
                where = f" in a core of {core['rows']} rows by {core['sites']} sites"
                if core["target_percent"] is not None:
                    where += f" sized for {core['target_percent']:g} % utilisation"
            lines += textwrap.wrap(f"{top} on the {lef} LEF{where}: {result['failure']}.", 100,
                                   initial_indent="* ", subsequent_indent="  ")
        lines.append("")
    else:
        lines += ["Every run was placed and routed without violations.", ""]

    for folder, top in blocks:
        netlist = netlists / f"{top}.v"
        name = netlist.relative_to(ROOT) if netlist.is_relative_to(ROOT) else netlist
        if folder == top:
            title, text = top, f"{BLOCKS.get(top, '')} Its netlist is {name}.".strip()
        else:
            title = f"{top} at {utilisation(runs[folder], folder):g} %"
            text = rerun(top, name, folder, runs[folder], runs.get(top), widths[top], counts[top])
        lines += block_section(title, text, runs[folder], widths[top])
    return "\n".join(lines).rstrip() + "\n", runs


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of OpenROAD's routing runs, of one run or of make routing.")
    commands = parser.add_subparsers(dest="command", required=True)
    one = commands.add_parser("figures", help="violations per iteration, wirelength, Metal4 length and vias, as JSON")
    one.add_argument("log", help="OpenROAD log of the run")
    one.add_argument("def_path", metavar="def", help="routed DEF of the run")
    every = commands.add_parser("report", help="reStructuredText report of the runs under a folder of make routing")
    every.add_argument("root", help="folder holding before.lef, after.lef and before/FOLDER, after/FOLDER")
    every.add_argument("--block", action="append", required=True, metavar="FOLDER[=TOP]",
                       help="runs in before/FOLDER and after/FOLDER of top module TOP, routed from NETLISTS/TOP.v; "
                            "TOP is FOLDER unless given")
    every.add_argument("--netlists", default=str(ROOT / "flow"))
    every.add_argument("--before", required=True, help="commit the before LEF was taken from")
    every.add_argument("--json", help="also write every run's figures here")
    args = parser.parse_args(argv)

    try:
        if args.command == "figures":
            print(json.dumps(figures(args.log, args.def_path), indent=2))
            return 0
        text, runs = report(args.root, args.block, args.netlists, args.before)
    except FiguresError as error:
        print(f"route_figures: {error}", file=sys.stderr)
        return 1
    if args.json:
        Path(args.json).write_text(json.dumps(runs, indent=2) + "\n")
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
