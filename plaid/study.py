"""Sizing study of C2R: each variant in study/c2r/NAME is built, extracted and run through the
hardening, hold, half-flip, function, spacing and C-element benches by `signoff sim`, beside the kit
C-element in the same run."""

import argparse
import csv
import datetime
import json
import os
import subprocess
import sys
import textwrap
import time
import tomllib
from pathlib import Path

from . import celem, characterise, liberty, template
from .hardening import HIGH
from .template import ROOT

VARIANTS = ROOT / "study" / "c2r"
CONFIG = "signoff/plaid.toml"
CORNERS = tuple(characterise.corners())
TYP = CORNERS[0]
BENCHES = ("qcrit_c2r", "hold_c2r", "half_flip_c2r", "function_c2r", "pairs_c2r", "celem_c2r")
ADOPTED = "base"
# the variants weighed for adoption, run at every corner
CANDIDATES = (ADOPTED, "fb80", "fb80g3", "p3n2", "p3n2k2", "even84")

SPECIFICATION = (ROOT / "signoff" / "plaid.limits.toml", ROOT / "signoff" / "plaid.toml")
# the rows with limits that every variant is held to, at every corner it is run at
JUDGED = ("c2r_qcrit", "c2r_output_flip", "c2r_keeper_hold", "c2r_spacing", "c2r_half_flip", "c2r_function",
          "c2r_function_checked")
CELEM_ROWS = {"b_to_y_rise": "delay_rise_ps", "b_to_y_fall": "delay_fall_ps", "y_slew_rise": "slew_rise_ps",
              "y_slew_fall": "slew_fall_ps", "cap_a": "cap_a_ff", "cap_b": "cap_b_ff", "cap_a_hold": "cap_a_hold_ff",
              "cap_b_hold": "cap_b_hold_ff", "cycle_energy": "energy_fj"}


class StudyError(Exception):
    pass


def variants():
    found = sorted(path.name for path in VARIANTS.iterdir() if (path / "C2R.cdl").is_file())
    if not found:
        raise StudyError(f"no variants in {VARIANTS}")
    return found


def title(name):
    """A variant's description, the first comment line of its schematic."""
    first = (VARIANTS / name / "C2R.cdl").read_text().splitlines()[0]
    if not first.startswith("*"):
        raise StudyError(f"study/c2r/{name}/C2R.cdl does not start with a comment line that describes it")
    return first.lstrip("* ").strip()


def _call(command, log, missed_ok=False):
    """Run a command; `signoff sim` exits with 1 when a row is missed, which a study records."""
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0 and not (missed_ok and done.returncode == 1):
        raise StudyError(f"{' '.join(command)} failed; see {log}")


def read_values(path):
    """Rows of a `signoff sim` values.csv as {(row, corner): value}."""
    if not path.is_file():
        raise StudyError(f"no {path}")
    out = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            try:
                out[record["row"], record["where"]] = float(record["value"])
            except (KeyError, TypeError, ValueError):
                raise StudyError(f"{path}: cannot read {record}") from None
    return out


def _today():
    return datetime.date.today().isoformat()


class LayoutError(StudyError):
    pass


def build(name, folder, corners, cores):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    done = subprocess.run([sys.executable, "-m", "plaid", "C2R", "--cells-dir", str(VARIANTS / name),
                           "--out", str(folder)], cwd=ROOT, capture_output=True, text=True)
    (folder / "build.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        # a variant that the generator cannot lay out stays in the table with the reason
        lines = (done.stderr or done.stdout).strip().splitlines()
        raise LayoutError(lines[-1].removeprefix("plaid: C2R: ") if lines else "the generator failed")
    _call(["signoff", "sim", CONFIG, *BENCHES, "-D", f"build={folder}", "-D", f"source=study/c2r/{name}",
           "--corner", ",".join(corners), "--out", str(folder / "sim"), "-j", str(cores)],
          folder / "sim.log", missed_ok=True)


def kit(folder, cores):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    _call(["signoff", "sim", CONFIG, "celem_kit", "--corner", TYP, "--out", str(folder / "sim"), "-j", str(cores)],
          folder / "sim.log")
    values = read_values(folder / "sim" / "spec" / "values.csv")
    return {figure: _row(values, f"kitc_{row}", TYP) for row, figure in CELEM_ROWS.items()}


def _row(values, row, corner):
    if (row, corner) not in values:
        raise StudyError(f"no figure for {row} at {corner}")
    return values[row, corner]


def sites(folder):
    """Width of the built C2R in sites, from its LEF."""
    try:
        found = liberty.sizes(Path(folder) / "lef" / "plaid.lef")
    except liberty.LibertyError as error:
        raise StudyError(str(error)) from None
    if "C2R" not in found:
        raise StudyError(f"no size of C2R in {folder}/lef/plaid.lef")
    return round(found["C2R"][0] / template.load().site_width)


def limits(paths=SPECIFICATION):
    """(row, bound, 'min' or 'max') of each judged row, from the specification's files."""
    found = {}
    for path in paths:
        with open(path, "rb") as handle:
            for spec in tomllib.load(handle).get("spec", []):
                for sense in ("min", "max"):
                    if spec["name"] in JUDGED and sense in spec:
                        found.setdefault(spec["name"], []).append((spec["name"], spec[sense], sense))
    missing = [row for row in JUDGED if row not in found]
    if missing:
        raise StudyError(f"no limit for {', '.join(missing)} in {', '.join(str(path) for path in paths)}")
    return tuple(limit for row in JUDGED for limit in found[row])


def judge(values, bounds=None):
    """Every limit row at every corner that it was run at; the rows that fail, with the figure."""
    failed = []
    for row, bound, sense in bounds or limits():
        found = sorted((corner, value) for (name, corner), value in values.items() if name == row)
        if not found:
            raise StudyError(f"no figure for {row}")
        for corner, value in found:
            if (sense == "min" and value < bound) or (sense == "max" and value > bound):
                failed.append(f"{row} {value:.4g} at {corner}")
    return failed


def strike_runs(folder):
    """ngspice runs that the hardening bench made for a variant, over its corners."""
    total = 0
    for path in sorted(Path(folder).glob("sim/spec/qcrit_c2r/*/hardening.json")):
        try:
            total += int(json.loads(path.read_text())["figures"]["runs"])
        except (json.JSONDecodeError, KeyError, TypeError, ValueError):
            raise StudyError(f"cannot read the run count in {path}") from None
    if not total:
        raise StudyError(f"no hardening report under {folder}")
    return total


def summary(name, values, corners, kit_figures, width, runs):
    ours = {figure: _row(values, f"c2r_{row}", TYP) for row, figure in CELEM_ROWS.items()}
    return dict(
        variant=name, title=title(name), sites=width, date=_today(), corners=list(corners), runs=runs,
        figures=ours, kit=kit_figures, ratios=celem.ratios(ours, kit_figures),
        least_fc=_row(values, "c2r_qcrit", TYP), output_flip_fc=_row(values, "c2r_output_flip", TYP),
        droop_pct=max(_row(values, "c2r_keeper_hold", corner) for corner in corners),
        by_corner={corner: dict(delay_rise_ps=_row(values, "c2r_b_to_y_rise", corner),
                                delay_fall_ps=_row(values, "c2r_b_to_y_fall", corner),
                                output_flip_fc=_row(values, "c2r_output_flip", corner),
                                droop_pct=_row(values, "c2r_keeper_hold", corner))
                   for corner in corners},
        failed=judge(values))


def _cell(value, digits=3):
    return f"{value:.{digits}g}" if isinstance(value, float) else str(value)


def table(folder, names):
    """The variant table for doc/c2r_variants.rst, from each variant's study.json."""
    folder = Path(folder)
    results = []
    for name in names:
        path = folder / name / "study.json"
        if not path.is_file():
            raise StudyError(f"no {path}; run make study first")
        results.append(json.loads(path.read_text()))
    kit_figures = next((result["kit"] for result in results if "kit" in result), None)
    if kit_figures is None:
        raise StudyError("no variant was simulated, so there is no kit figure")
    dates = sorted({result["date"] for result in results})

    header = ["variant", "sites", "B to Y rise ps", "B to Y fall ps", "delay ratio", "input cap fF", "cap ratio",
              "energy fJ", "energy ratio", "least fC", "output flip fC", "droop %", "limits missed"]
    rows = [["kit C-element", "", _cell(kit_figures["delay_rise_ps"]), _cell(kit_figures["delay_fall_ps"]), "1",
             _cell(max(kit_figures[name] for name in celem.CAPS)), "1", _cell(kit_figures["energy_fj"]), "1",
             "", "", "", ""]]
    for result in results:
        if "figures" not in result:
            rows.append([result["variant"]] + [""] * 11 + ["; ".join(result["failed"])])
            continue
        ours, ratios = result["figures"], result["ratios"]
        least = ("> " if result["least_fc"] >= HIGH else "") + _cell(result["least_fc"], 4)
        rows.append([result["variant"], str(result["sites"]), _cell(ours["delay_rise_ps"]),
                     _cell(ours["delay_fall_ps"]), f"{ratios['delay_ratio']:.2f}",
                     _cell(max(ours[name] for name in celem.CAPS)), f"{ratios['input_cap_ratio']:.2f}",
                     _cell(ours["energy_fj"]), f"{ratios['energy_ratio']:.2f}", least,
                     _cell(result["output_flip_fc"], 4), f"{result['by_corner'][TYP]['droop_pct']:.2f}",
                     "; ".join(result["failed"]) or "none"])

    out = [f".. generated by plaid/study.py from the runs of make study on {', '.join(dates)}; do not edit", "",
           *textwrap.wrap(f"The rows below come from ``python3 -m plaid.study`` at {TYP}, and the corner table "
                          "from ``python3 -m plaid.study --candidates``, both run by ``make study``. The ratios are "
                          "over the kit C-element in the same run, and the input capacitance is the largest of "
                          "either pin on either edge. The limits column names each row that a variant missed, at "
                          "every corner it was run at, the output flip included (design review C3).", 96), "",
           ".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        out.append(f"   * - {row[0]}")
        out += [f"     - {cell}".rstrip() for cell in row[1:]]
    by_name = {result["variant"]: result for result in results}
    out += ["", "The variants weighed for adoption, at every corner:", "", ".. list-table::", "   :header-rows: 1", "",
            "   * - variant", "     - corner", "     - B to Y rise ps", "     - B to Y fall ps", "     - output flip fC",
            "     - droop %"]
    for name in CANDIDATES:
        found = by_name.get(name, {}).get("by_corner")
        if found is None:
            raise StudyError(f"no figures of {name}, a variant weighed for adoption")
        missing = [corner for corner in CORNERS if corner not in found]
        if missing:
            raise StudyError(f"{name} was not run at {', '.join(missing)}")
        for corner in CORNERS:
            figures = found[corner]
            out += [f"   * - {name}", f"     - {corner}", f"     - {_cell(figures['delay_rise_ps'])}",
                    f"     - {_cell(figures['delay_fall_ps'])}", f"     - {_cell(figures['output_flip_fc'], 4)}",
                    f"     - {figures['droop_pct']:.2f}"]
    run = [result for result in results if "figures" in result]
    out += ["", *textwrap.wrap(
        f"{len(results)} variants, {len(run)} of them laid out and run. Their hardening benches made "
        f"{sum(result.get('runs', 0) for result in run)} ngspice runs, and the variants took "
        f"{sum(result.get('seconds', 0) for result in results) / 60:.0f} minutes of wall time on "
        f"{max(result.get('cores', 0) for result in results)} cores, with the candidates' runs at every "
        "corner counted in place of their runs at typ.", 96)]
    out += ["", "Each variant differs from the C2R of release 1 as follows.", ""]
    for result in results:
        out += [f"{result['variant']}", f"   {result['title']}", ""]
    return "\n".join(out).rstrip() + "\n"


def run_variant(name, folder, corners, cores, kit_figures):
    """Build and run one variant and write its study.json; False when its benches did not run.
    A variant that cannot be laid out, or that misses a limit, is a result of the study."""
    started = time.monotonic()
    result = dict(variant=name, title=title(name), corners=list(corners), date=_today())
    try:
        build(name, folder, corners, cores)
    except LayoutError as error:
        result.update(layout=str(error), failed=[f"layout: {error}"])
        print(f"{name}: not laid out: {error}")
    else:
        try:
            values = read_values(folder / "sim" / "spec" / "values.csv")
            result = summary(name, values, corners, kit_figures, sites(folder), strike_runs(folder))
        except StudyError as error:
            result.update(failed=[f"benches: {error}"])
            print(f"{name}: {error}; see {folder / 'sim.log'}")
    result.update(seconds=round(time.monotonic() - started), cores=cores)
    (folder / "study.json").write_text(json.dumps(result, indent=1) + "\n")
    if "ratios" in result:
        ratios = result["ratios"]
        print(f"{name}: {result['sites']} sites, delay {ratios['delay_ratio']:.3f}, "
              f"input cap {ratios['input_cap_ratio']:.3f}, energy {ratios['energy_ratio']:.3f}, "
              f"least {result['least_fc']:.4g} fC, output flip {result['output_flip_fc']:.4g} fC, "
              f"droop {result['droop_pct']:.3g} %, {result['seconds']} s; "
              f"{'failed ' + '; '.join(result['failed']) if result['failed'] else 'every limit met'}")
    return not any(item.startswith("benches:") for item in result.get("failed", []))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m plaid.study")
    parser.add_argument("variants", nargs="*", help="names under study/c2r (default: all)")
    parser.add_argument("--corners", default=TYP, help="corners, with commas between them")
    parser.add_argument("--out", default=str(ROOT / "build" / "study"))
    parser.add_argument("--cores", type=int, default=0, help="cores for signoff sim (default: all)")
    parser.add_argument("--candidates", action="store_true",
                        help=f"run the variants weighed for adoption ({', '.join(CANDIDATES)}) at every corner")
    parser.add_argument("--table", action="store_true", help="print the variant table from the last runs")
    args = parser.parse_args(argv)

    if args.table:
        try:
            print(table(args.out, args.variants or variants()), end="")
        except StudyError as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        return 0

    cores = args.cores or len(os.sched_getaffinity(0))
    out = Path(args.out)
    corners = CORNERS if args.candidates else tuple(args.corners.split(","))
    try:
        names = list(CANDIDATES) if args.candidates else args.variants or variants()
        kit_figures = kit(out / "kit", cores)
        broken = [name for name in names if not run_variant(name, out / name, corners, cores, kit_figures)]
    except (StudyError, celem.CelemError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    if broken:
        print(f"error: the benches did not run for {', '.join(broken)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
