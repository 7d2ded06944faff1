"""doc/datasheet.rst: every cell at the typical corner beside the kit cell that it replaces."""

import argparse
import json
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import parse_liberty

from . import liberty, logic, template
from .characterise import LOADS, SLEWS

CORNER = "typ_1p20V_25C"
KIT_ROOT = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell"
# index 1 of every delay table, so that no figure is interpolated
SLEW_NS = SLEWS[1]
LOAD_PF = LOADS[1]

# what made each figure
BY_LIB = f"make lib, {CORNER}"
BY_LEF = "make cells, and the kit's LEF"
BY_CELEM = f"signoff run (celem_c2r, celem_kit), {CORNER}"
BY_QCRIT = f"signoff run (qcrit_c2r, qcrit_latch), {CORNER}"
BY_PAIRS = "signoff run (pairs_c2r, pairs_latch), from the layout"

KIT_AND, KIT_OR, KIT_AO, KIT_LATCH = "sg13g2_and2_1", "sg13g2_or2_1", "sg13g2_a21o_1", "sg13g2_dlhq_1"
KIT_CELEM = (KIT_AND, KIT_OR, KIT_AO)
REPLACES = {"INV_X1": "sg13g2_inv_1", "BUF_X4": "sg13g2_buf_4"}
SPACERS = {"TAP": None, "FILL_X1": "sg13g2_fill_1", "FILL_X2": "sg13g2_fill_2", "FILL_X4": "sg13g2_fill_4",
           "FILL_X8": "sg13g2_fill_8"}
DESCRIPTIONS = {
    "INV_X1": "Inverter, Y = !A.",
    "BUF_X4": "Buffer, Y = A, with four output fingers each side.",
    "TIE": "Tie cell. HI is held at 1 and LO at 0, each through a gate.",
    "C2R": "Muller C-element with reset. Y rises when A = B = 1, falls when A = B = 0 and holds otherwise. "
           "RESET_B = 0 forces Y to 0 from any inputs. The state is kept in four interlocked nodes "
           "that Y does not feed.",
    "C3": "3-input Muller C-element with reset. Y rises when A = B = C = 1, falls when A = B = C = 0 and holds "
          "otherwise. RESET_B = 0 forces Y to 0 from any inputs. The state is kept in four interlocked nodes "
          "that Y does not feed.",
    "C2P": "Asymmetric C-element with reset, Y = A (P + Y). Y rises when A = P = 1, falls when A = 0 whatever P "
           "is, and holds when A = 1 and P = 0. P is the plus-only input. RESET_B = 0 forces Y to 0 from any "
           "inputs. The state is kept in four interlocked nodes that Y does not feed.",
}


def _c3_form(levels, y):
    """and3 and or3 take A, B and C, and the a21o takes the or, Y and the and."""
    pins = ("A", "B", "C")
    every, some = int(all(levels[p] for p in pins)), int(any(levels[p] for p in pins))
    code = state(**{p: levels[p] for p in pins})
    return [("sg13g2_and3_1", code), ("sg13g2_or3_1", code), ("sg13g2_a21o_1", state(A1=some, A2=y, B1=every))]


def _c2p_form(levels, y):
    """The o21ai takes A1 = P, A2 = Y and B1 = A, and the inverter takes !Y."""
    return [("sg13g2_o21ai_1", state(A1=levels["P"], A2=y, B1=levels["A"])), ("sg13g2_inv_1", state(A=1 - y))]


@dataclass(frozen=True)
class KitForm:
    """The kit C-element that a release 2 cell is set beside, and the names of its figures."""
    cells: tuple
    equation: str
    related: str
    ours: str  # prefix of the cell's spec rows
    theirs: str  # prefix of the kit form's spec rows
    benches: str
    # kit cells and their leakage states with the inputs at given levels and Y at a given level
    leakage: object
    # wiring of the second copy that Y drives in the hardening bench
    second: str


KIT_FORMS = {
    "C3": KitForm(("sg13g2_and3_1", "sg13g2_or3_1", "sg13g2_a21o_1"), "Y = A B C + Y (A + B + C)", "C", "c3", "kitc3",
                  "celem_c3, celem_kit3", _c3_form, "A on Y, B and C at its inverse"),
    "C2P": KitForm(("sg13g2_o21ai_1", "sg13g2_inv_1"), "Y = A (P + Y), the o21ai giving !Y", "A",
                   "c2p", "kitcp", "celem_c2p, celem_kitp", _c2p_form, "A on Y while Y is 1, P on Y while Y is 0"),
}
# the six states of a C-element with RESET_B high, as (A, B, Y)
HELD = ((0, 0, 0), (1, 1, 1), (1, 0, 0), (1, 0, 1), (0, 1, 0), (0, 1, 1))


class DatasheetError(Exception):
    pass


@dataclass(frozen=True)
class Figure:
    """A measured value, or with `bound` "above", a search that ended at `value` with no effect."""
    value: float
    bound: str = ""
    whole: bool = False

    def text(self):
        value = f"{self.value:.0f}" if self.whole else shown(self.value)
        return f"> {value}" if self.bound == "above" else value


def shown(value):
    """Three significant digits, as every figure of the datasheet is printed."""
    if value == 0:
        return "0"
    digits = max(0, 2 - math.floor(math.log10(abs(value))))
    return f"{round(value, digits):.{digits}f}"


def ratio(ours, theirs):
    if theirs.bound and ours.bound:
        return "both bounds"
    text = shown(ours.value / theirs.value)
    if ours.bound == "above":
        return f"> {text}"
    if theirs.bound == "above":
        return f"< {text}"
    return text


# sources

def number(value, what):
    try:
        found = float(str(value).strip('"'))
    except ValueError:
        raise DatasheetError(f"{what} is '{value}', not a number") from None
    if not math.isfinite(found):
        raise DatasheetError(f"{what} is '{value}', not a finite number")
    return found


def read_liberty(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no Liberty at {path}")
    try:
        library = parse_liberty(path.read_text())
    except Exception as error:
        raise DatasheetError(f"{path} cannot be read as Liberty: {error}") from None
    return path, {str(group.args[0]).strip('"'): group for group in library.get_groups("cell")}


def cell_of(liberty, name):
    path, cells = liberty
    if name not in cells:
        raise DatasheetError(f"{path} has no cell {name}")
    return cells[name]


def attribute(liberty, group, key, what):
    if key not in group:
        raise DatasheetError(f"{liberty[0]}: no {key} for {what}")
    return number(group[key], f"{liberty[0]}: {key} of {what}")


def pins(cell, direction):
    return [str(pin.args[0]).strip('"') for pin in cell.get_groups("pin")
            if str(pin["direction"]).strip('"') == direction]


def at_point(liberty, group, what):
    """The table entry at SLEW_NS and LOAD_PF."""
    try:
        rows = [number(v, what) for v in group.get_array("index_1").flatten()]
        cols = [number(v, what) for v in group.get_array("index_2").flatten()]
        values = group.get_array("values")
    except (KeyError, AttributeError, ValueError) as error:
        raise DatasheetError(f"{liberty[0]}: {what} is not a table: {error}") from None
    if SLEW_NS not in rows or LOAD_PF not in cols:
        raise DatasheetError(f"{liberty[0]}: {what} has no entry at {SLEW_NS} ns, {LOAD_PF} pF")
    try:
        return number(values[rows.index(SLEW_NS)][cols.index(LOAD_PF)], f"{liberty[0]}: {what}")
    except IndexError:
        raise DatasheetError(f"{liberty[0]}: {what} has fewer values than its indices") from None


def combinational(liberty, name):
    """Input capacitance, delay, slew, energy and leakage of a single-input cell, in fF, ps, fJ, pW."""
    cell = cell_of(liberty, name)
    inputs, outputs = pins(cell, "input"), pins(cell, "output")
    if len(inputs) != 1 or len(outputs) != 1:
        raise DatasheetError(f"{liberty[0]}: {name} has inputs {inputs} and outputs {outputs}, not one of each")
    pin_in, pin_out = cell.get_group("pin", inputs[0]), cell.get_group("pin", outputs[0])
    timing = pin_out.get_groups("timing")
    power = pin_out.get_groups("internal_power")
    if len(timing) != 1 or len(power) != 1:
        raise DatasheetError(f"{liberty[0]}: {name} has {len(timing)} timing and {len(power)} power groups, not one")
    figures = {"area": Figure(attribute(liberty, cell, "area", name)),
               "cap": Figure(attribute(liberty, pin_in, "capacitance", f"{name}/{inputs[0]}") * 1e3),
               "leakage": Figure(attribute(liberty, cell, "cell_leakage_power", name))}
    for key, group, scale in (("delay_rise", "cell_rise", 1e3), ("delay_fall", "cell_fall", 1e3),
                              ("slew_rise", "rise_transition", 1e3), ("slew_fall", "fall_transition", 1e3)):
        figures[key] = Figure(at_point(liberty, table_group(liberty, timing[0], group, name), f"{group} of {name}") * scale)
    for key, group in (("energy_rise", "rise_power"), ("energy_fall", "fall_power")):
        figures[key] = Figure(at_point(liberty, table_group(liberty, power[0], group, name), f"{group} of {name}") * 1e3)
    return inputs[0], outputs[0], figures


def table_group(liberty, parent, name, cell):
    found = parent.get_groups(name)
    if len(found) != 1:
        raise DatasheetError(f"{liberty[0]}: {cell} has {len(found)} {name} tables, not one")
    return found[0]


def leakage_states(liberty, name):
    """Leakage in pW by the `when` of each state."""
    cell = cell_of(liberty, name)
    states = {}
    for group in cell.get_groups("leakage_power"):
        when = str(group["when"]).strip('"') if "when" in group else ""
        states[when] = attribute(liberty, group, "value", f"leakage of {name} when '{when}'")
    if not states:
        raise DatasheetError(f"{liberty[0]}: no leakage_power of {name}")
    return states


def state(**levels):
    return "&".join(pin if level else f"!{pin}" for pin, level in levels.items())


def state_leakage(states, when, liberty, name):
    if when not in states:
        raise DatasheetError(f"{liberty[0]}: no leakage of {name} when '{when}'")
    return states[when]


def celem_leakage(plaid, kit):
    """Mean leakage over the six held states, of C2R and of the kit C-element of three cells."""
    ours = leakage_states(plaid, "C2R")
    parts = {name: leakage_states(kit, name) for name in KIT_CELEM}
    c2r, kit_celem = [], []
    for a, b, y in HELD:
        c2r.append(state_leakage(ours, state(RESET_B=1, A=a, B=b, Y=y), plaid, "C2R"))
        kit_celem.append(state_leakage(parts[KIT_AND], state(A=a, B=b), kit, KIT_AND)
                         + state_leakage(parts[KIT_OR], state(A=a, B=b), kit, KIT_OR)
                         + state_leakage(parts[KIT_AO], state(A1=a | b, A2=y, B1=a & b), kit, KIT_AO))
    return Figure(sum(c2r) / len(c2r)), Figure(sum(kit_celem) / len(kit_celem))


def read_json(path, what):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no {what} at {path}")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path} is not JSON: {error}") from None


def report_figure(report, key):
    figures = report.get("figures")
    if not isinstance(figures, dict) or key not in figures:
        raise DatasheetError(f"the signoff report has no figure {key}")
    return Figure(number(figures[key], f"the signoff report's {key}"))


def charges(path):
    """Least internal and output-flip charge of a hardening run, and its pulse's tf in ps."""
    found = read_json(path, "hardening run")
    figures = found.get("figures")
    if not isinstance(figures, dict):
        raise DatasheetError(f"{path} has no figures")
    out = []
    for key in ("least_fc", "output_flip_fc"):
        if key not in figures or f"{key}_bound" not in figures:
            raise DatasheetError(f"{path} has no {key} with its bound")
        bound = number(figures[f"{key}_bound"], f"{path}: {key}_bound")
        if bound not in (0, 1):
            raise DatasheetError(f"{path}: {key}_bound is {bound}, not 0 or 1")
        out.append(Figure(number(figures[key], f"{path}: {key}"), "above" if bound else ""))
    if "fall_ps" not in found:
        raise DatasheetError(f"{path} has no fall_ps")
    return out[0], out[1], number(found["fall_ps"], f"{path}: fall_ps")


def sizes(path):
    """Width and height of every macro of a LEF, in um."""
    try:
        return liberty.sizes(path)
    except liberty.LibertyError as error:
        raise DatasheetError(str(error)) from None


def size_of(found, name, path):
    if name not in found:
        raise DatasheetError(f"{path} has no MACRO {name} with a SIZE")
    return found[name]


# pictures

def picture(gds, png, lyp):
    """The cell's layout as KLayout draws it with the kit's layer colours."""
    import klayout.lay as lay

    for path, what in ((gds, "GDS"), (lyp, "layer properties")):
        if not Path(path).is_file():
            raise DatasheetError(f"no {what} at {path}")
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(lyp))
    box = view.active_cellview().cell.dbbox()
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_box(box.enlarged(0.3, 0.3))
    height = 240
    width = max(120, round(height * (box.width() + 0.6) / (box.height() + 0.6)))
    Path(png).parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), width, height)


# the page

def rows_table(header, rows, widths):
    out = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(str(w) for w in widths)}", ""]
    for row in [header] + rows:
        for k, item in enumerate(row):
            if not str(item).strip():
                raise DatasheetError(f"an empty entry in the row {row}")
            out.append(f"   {'*' if k == 0 else ' '} - {item}")
    return out + [""]


def figure_row(label, unit, ours, theirs, made_by):
    return [label, unit, ours.text(), theirs.text(), ratio(ours, theirs), made_by]


HEADER = ["figure", "unit", "PLAID", "kit", "PLAID / kit", "made by"]
WIDTHS = (30, 6, 9, 9, 9, 37)


def section(name, text, image):
    return [name, "-" * len(name), "", text, "", f".. image:: {image}", f"   :alt: layout of {name}", ""]


def sites(width, site):
    count = width / site
    if abs(count - round(count)) > 1e-6:
        raise DatasheetError(f"a width of {width} um is not a whole number of {site} um sites")
    return Figure(round(count), whole=True)


class Sources:
    def __init__(self, plaid_liberty, kit_liberty, report, hardening, lef, kit_lef):
        self.plaid = read_liberty(plaid_liberty)
        self.kit = read_liberty(kit_liberty)
        self.report = read_json(report, "signoff report")
        self.c2r_least, self.c2r_flip, self.fall_ps = charges(Path(hardening) / "qcrit_c2r" / CORNER / "hardening.json")
        self.latch_least, self.latch_flip, latch_fall = charges(Path(hardening) / "qcrit_latch" / CORNER / "hardening.json")
        if latch_fall != self.fall_ps:
            raise DatasheetError(f"the latch was struck with tf = {latch_fall} ps and C2R with {self.fall_ps} ps")
        self.charges = {}
        for name in KIT_FORMS:
            least, flip, fall = charges(Path(hardening) / f"qcrit_{name.lower()}" / CORNER / "hardening.json")
            if fall != self.fall_ps:
                raise DatasheetError(f"{name} was struck with tf = {fall} ps and C2R with {self.fall_ps} ps")
            self.charges[name] = (least, flip)
        self.lef, self.kit_lef = lef, os.path.expandvars(kit_lef)
        self.sizes, self.kit_sizes = sizes(self.lef), sizes(self.kit_lef)
        self.site = template.load().site_width


def page(sources, images):
    s = sources
    out = [f".. generated by plaid/datasheet.py from {s.plaid[0]}, {s.kit[0]}, the report of signoff run and "
           "its hardening runs; do not edit", "",
           "PLAID datasheet", "===============", "",
           f"Every PLAID cell is 5.04 um high and a whole number of {s.site} um sites wide, and runs from 1.2 V on "
           "sg13_lv_nmos and sg13_lv_pmos. Every figure is taken at the typical corner, typ_1p20V_25C (tt, 1.2 V, "
           "25 C), and the kit cell beside each PLAID cell was measured by the same command in the same run. "
           "The last column names that command.", "",
           f"Delay, slew and energy of INV_X1, BUF_X4 and their kit cells are table entries at an input slew of "
           f"{shown(SLEW_NS * 1e3)} ps and a load of {shown(LOAD_PF * 1e3)} fF, with no interpolation. C2R and the "
           "kit C-element, and C3 and C2P beside their kit forms, are measured in the C-element bench with 50 ps "
           "input slews into 5 fF. Delays run from "
           "50 % to 50 % and slews from 20 % to 80 %. Input capacitance is the charge drawn through the pin over "
           "its swing. The energy of a table entry is the internal energy of one output edge, without the charge "
           "of the load, and the leakage over the edge's window is taken off. The C-element bench takes all the "
           "energy drawn from VDD over a whole cycle of A and B, or of Y for C3 and C2P. A negative energy is charge that the input "
           "pushes into VDD through the PMOS gates. Leakage is the mean over the input states. "
           "A charge marked > is the top of the search, at which no strike had an effect. The output-flip charge "
           "depends on the cell that Y drives, and is taken with a second copy of the struck cell.", ""]

    for name in ("INV_X1", "BUF_X4"):
        kit_name = REPLACES[name]
        pin_in, pin_out, ours = combinational(s.plaid, name)
        kit_in, kit_out, theirs = combinational(s.kit, kit_name)
        out += section(name, f"{DESCRIPTIONS[name]} Ports {pin_in} (input) and {pin_out} (output). "
                             f"The kit cell is {kit_name}, with ports {kit_in} and {kit_out}.", images[name])
        rows = [figure_row("width", "sites",
                           sites(size_of(s.sizes, name, s.lef)[0], s.site),
                           sites(size_of(s.kit_sizes, kit_name, s.kit_lef)[0], s.site), BY_LEF),
                figure_row("area", "um2", ours["area"], theirs["area"], BY_LIB),
                figure_row(f"input capacitance of {pin_in}", "fF", ours["cap"], theirs["cap"], BY_LIB),
                figure_row(f"delay {pin_in} to {pin_out}, {pin_out} rising", "ps", ours["delay_rise"], theirs["delay_rise"], BY_LIB),
                figure_row(f"delay {pin_in} to {pin_out}, {pin_out} falling", "ps", ours["delay_fall"], theirs["delay_fall"], BY_LIB),
                figure_row(f"slew of {pin_out} rising", "ps", ours["slew_rise"], theirs["slew_rise"], BY_LIB),
                figure_row(f"slew of {pin_out} falling", "ps", ours["slew_fall"], theirs["slew_fall"], BY_LIB),
                figure_row(f"energy per {pin_out} rise", "fJ", ours["energy_rise"], theirs["energy_rise"], BY_LIB),
                figure_row(f"energy per {pin_out} fall", "fJ", ours["energy_fall"], theirs["energy_fall"], BY_LIB),
                figure_row("leakage", "pW", ours["leakage"], theirs["leakage"], BY_LIB)]
        out += rows_table(HEADER, rows, WIDTHS)

    # TIE beside the kit's two tie cells
    tie = cell_of(s.plaid, "TIE")
    hi, lo = cell_of(s.kit, "sg13g2_tiehi"), cell_of(s.kit, "sg13g2_tielo")
    out += section("TIE", f"{DESCRIPTIONS['TIE']} Ports {', '.join(pins(tie, 'output'))} (outputs). It replaces the "
                          "kit's sg13g2_tiehi and sg13g2_tielo together, whose figures are summed.", images["TIE"])
    kit_width = sum(size_of(s.kit_sizes, kit, s.kit_lef)[0] for kit in ("sg13g2_tiehi", "sg13g2_tielo"))
    rows = [figure_row("width", "sites", sites(size_of(s.sizes, "TIE", s.lef)[0], s.site),
                       sites(kit_width, s.site), BY_LEF),
            figure_row("area", "um2", Figure(attribute(s.plaid, tie, "area", "TIE")),
                       Figure(attribute(s.kit, hi, "area", "sg13g2_tiehi") + attribute(s.kit, lo, "area", "sg13g2_tielo")),
                       BY_LIB),
            figure_row("leakage", "pW", Figure(attribute(s.plaid, tie, "cell_leakage_power", "TIE")),
                       Figure(attribute(s.kit, hi, "cell_leakage_power", "sg13g2_tiehi")
                              + attribute(s.kit, lo, "cell_leakage_power", "sg13g2_tielo")), BY_LIB)]
    out += rows_table(HEADER, rows, WIDTHS)

    # C2R beside the kit C-element, and beside the kit latch for the charges
    c2r = cell_of(s.plaid, "C2R")
    spec = {key: report_figure(s.report, f"spec.c2r_{key}") for key in (
        "b_to_y_rise", "b_to_y_fall", "y_slew_rise", "y_slew_fall", "cap_a", "cap_b", "cycle_energy", "spacing")}
    kitc = {key: report_figure(s.report, f"spec.kitc_{key}") for key in (
        "b_to_y_rise", "b_to_y_fall", "y_slew_rise", "y_slew_fall", "cap_a", "cap_b", "cycle_energy")}
    latch_spacing = report_figure(s.report, "spec.latch_spacing")
    leak_ours, leak_kit = celem_leakage(s.plaid, s.kit)
    kit_area = sum(attribute(s.kit, cell_of(s.kit, name), "area", name) for name in KIT_CELEM)
    kit_width = sum(size_of(s.kit_sizes, name, s.kit_lef)[0] for name in KIT_CELEM)
    out += section("C2R", f"{DESCRIPTIONS['C2R']} Ports {', '.join(pins(c2r, 'input'))} (inputs) and "
                          f"{', '.join(pins(c2r, 'output'))} (output). The kit C-element is {KIT_AND}, {KIT_OR} and "
                          f"{KIT_AO} with Y fed back, Y = A B + Y (A + B), and has no reset. The charges and the "
                          f"spacing are set beside the kit latch {KIT_LATCH} in hold. Every net with a drain "
                          f"diffusion is struck with a double-exponential current of tf = {shown(s.fall_ps)} ps.",
                   images["C2R"])
    reset = Figure(attribute(s.plaid, c2r.get_group("pin", "RESET_B"), "capacitance", "C2R/RESET_B") * 1e3)
    rows = [figure_row("width", "sites", sites(size_of(s.sizes, "C2R", s.lef)[0], s.site),
                       sites(kit_width, s.site), BY_LEF),
            figure_row("area", "um2", Figure(attribute(s.plaid, c2r, "area", "C2R")), Figure(kit_area), BY_LIB),
            figure_row("input capacitance of A, edges that move Y", "fF", spec["cap_a"], kitc["cap_a"], BY_CELEM),
            figure_row("input capacitance of B, edges that move Y", "fF", spec["cap_b"], kitc["cap_b"], BY_CELEM),
            ["input capacitance of RESET_B", "fF", reset.text(), "no reset", "no reset", BY_LIB],
            figure_row("delay B to Y, Y rising", "ps", spec["b_to_y_rise"], kitc["b_to_y_rise"], BY_CELEM),
            figure_row("delay B to Y, Y falling", "ps", spec["b_to_y_fall"], kitc["b_to_y_fall"], BY_CELEM),
            figure_row("slew of Y rising", "ps", spec["y_slew_rise"], kitc["y_slew_rise"], BY_CELEM),
            figure_row("slew of Y falling", "ps", spec["y_slew_fall"], kitc["y_slew_fall"], BY_CELEM),
            figure_row("energy per cycle of A and B", "fJ", spec["cycle_energy"], kitc["cycle_energy"], BY_CELEM),
            figure_row("leakage, mean of the six states held with RESET_B high", "pW", leak_ours, leak_kit, BY_LIB),
            figure_row(f"least internal charge (kit: {KIT_LATCH})", "fC", s.c2r_least, s.latch_least, BY_QCRIT),
            figure_row(f"output-flip charge (kit: {KIT_LATCH})", "fC", s.c2r_flip, s.latch_flip, BY_QCRIT),
            figure_row(f"state-pair spacing (kit: {KIT_LATCH})", "um", spec["spacing"], latch_spacing, BY_PAIRS)]
    out += rows_table(HEADER, rows, WIDTHS)

    for name in KIT_FORMS:
        out += kit_form_section(s, name, images[name])

    # tap and fillers
    out += ["TAP and fillers", "---------------", "",
            "TAP joins both rings to the rails and holds no logic. A block places one so that no site lies more "
            "than 20 um along its row from a TAP in its own row or a neighbouring one. The fillers carry only the "
            "rings. The kit has fillers but no tap cell.", ""]
    for name in SPACERS:
        out += [f".. image:: {images[name]}", f"   :alt: layout of {name}", ""]
    rows = []
    for name, kit_name in SPACERS.items():
        width, height = size_of(s.sizes, name, s.lef)
        row = [name, sites(width, s.site).text(), shown(width * height)]
        if kit_name is None:
            rows.append(row + ["no kit cell", "no kit cell", BY_LEF])
            continue
        kit_width, kit_height = size_of(s.kit_sizes, kit_name, s.kit_lef)
        rows.append(row + [kit_name, shown(kit_width * kit_height), BY_LEF])
    out += rows_table(["cell", "width, sites", "area, um2", "kit cell", "kit area, um2", "made by"], rows,
                      (12, 10, 10, 14, 12, 42))
    return "\n".join(out).rstrip() + "\n"


def form_leakage(s, name, form):
    """Mean leakage over the states that the cell holds or is driven in with RESET_B high, of the
    cell and of its kit form."""
    ours = leakage_states(s.plaid, name)
    parts = {kit: leakage_states(s.kit, kit) for kit in set(form.cells)}
    cell, kit = [], []
    for _, steps, y in logic.states(name):
        levels = {pin: steps[-1][pin] for pin in logic.inputs(name)}
        cell.append(state_leakage(ours, state(RESET_B=1, **levels) + ("&Y" if y else "&!Y"), s.plaid, name))
        kit.append(sum(state_leakage(parts[part], when, s.kit, part) for part, when in form.leakage(levels, y)))
    return Figure(sum(cell) / len(cell)), Figure(sum(kit) / len(kit)), len(cell)


def kit_form_section(s, name, image):
    """A release 2 C-element beside its kit form, and beside the kit latch for the charges."""
    form = KIT_FORMS[name]
    cell = cell_of(s.plaid, name)
    inputs = [pin for pin in pins(cell, "input") if pin != "RESET_B"]
    made_by = f"signoff run ({form.benches}), {CORNER}"
    ours = lambda key: report_figure(s.report, f"spec.{form.ours}_{key}")  # noqa: E731
    theirs = lambda key: report_figure(s.report, f"spec.{form.theirs}_{key}")  # noqa: E731
    related = form.related.lower()
    leak_ours, leak_kit, count = form_leakage(s, name, form)
    kit_area = sum(attribute(s.kit, cell_of(s.kit, kit), "area", kit) for kit in form.cells)
    kit_width = sum(size_of(s.kit_sizes, kit, s.kit_lef)[0] for kit in form.cells)
    least, flip = s.charges[name]
    out = section(name, f"{DESCRIPTIONS[name]} Ports {', '.join(pins(cell, 'input'))} (inputs) and "
                        f"{', '.join(pins(cell, 'output'))} (output). The kit form is {', '.join(form.cells[:-1])} and "
                        f"{form.cells[-1]} with "
                        f"Y fed back, {form.equation}, and has no reset. Delays are taken from {form.related}, "
                        f"arriving last. The charges and the spacing are set beside the kit latch {KIT_LATCH} in "
                        f"hold, struck as C2R is, but with a second {name} on Y ({form.second}) in place of the "
                        f"second C2R.", image)
    reset = Figure(attribute(s.plaid, cell.get_group("pin", "RESET_B"), "capacitance", f"{name}/RESET_B") * 1e3)
    rows = [figure_row("width", "sites", sites(size_of(s.sizes, name, s.lef)[0], s.site), sites(kit_width, s.site),
                       BY_LEF),
            figure_row("area", "um2", Figure(attribute(s.plaid, cell, "area", name)), Figure(kit_area), BY_LIB)]
    rows += [figure_row(f"input capacitance of {pin}, edges that move Y", "fF", ours(f"cap_{pin.lower()}"),
                        theirs(f"cap_{pin.lower()}"), made_by) for pin in inputs]
    rows += [["input capacitance of RESET_B", "fF", reset.text(), "no reset", "no reset", BY_LIB],
             figure_row(f"delay {form.related} to Y, Y rising", "ps", ours(f"{related}_to_y_rise"),
                        theirs(f"{related}_to_y_rise"), made_by),
             figure_row(f"delay {form.related} to Y, Y falling", "ps", ours(f"{related}_to_y_fall"),
                        theirs(f"{related}_to_y_fall"), made_by),
             figure_row("slew of Y rising", "ps", ours("y_slew_rise"), theirs("y_slew_rise"), made_by),
             figure_row("slew of Y falling", "ps", ours("y_slew_fall"), theirs("y_slew_fall"), made_by),
             figure_row("energy per cycle of Y", "fJ", ours("cycle_energy"), theirs("cycle_energy"), made_by),
             figure_row(f"leakage, mean of the {count} states held or driven with RESET_B high", "pW", leak_ours,
                        leak_kit, BY_LIB),
             figure_row(f"least internal charge (kit: {KIT_LATCH})", "fC", least, s.latch_least,
                        f"signoff run (qcrit_{name.lower()}, qcrit_latch), {CORNER}"),
             figure_row(f"output-flip charge (kit: {KIT_LATCH})", "fC", flip, s.latch_flip,
                        f"signoff run (qcrit_{name.lower()}, qcrit_latch), {CORNER}"),
             figure_row(f"state-pair spacing (kit: {KIT_LATCH})", "um", ours("spacing"),
                        report_figure(s.report, "spec.latch_spacing"),
                        f"signoff run (pairs_{name.lower()}, pairs_latch), from the layout")]
    return out + rows_table(HEADER, rows, WIDTHS)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m plaid.datasheet")
    parser.add_argument("--liberty", default=f"lib/plaid_{CORNER}.lib")
    parser.add_argument("--kit-liberty", default=f"build/lib/kit_{CORNER}.lib")
    parser.add_argument("--report", default="build/signoff/plaid/report.json")
    parser.add_argument("--hardening", default="build/signoff/plaid/spec", help="folder of the hardening benches' runs")
    parser.add_argument("--lef", default="lef/plaid.lef")
    parser.add_argument("--kit-lef", default=f"{KIT_ROOT}/lef/sg13g2_stdcell.lef")
    parser.add_argument("--gds", default="build/gds", help="folder of the cells' GDS, for the pictures")
    parser.add_argument("--lyp", default="$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    parser.add_argument("--pictures", default="build/doc")
    parser.add_argument("--out", default="build/doc/datasheet.rst")
    args = parser.parse_args(argv)

    out = Path(args.out)
    names = list(DESCRIPTIONS) + list(SPACERS)
    images = {name: os.path.relpath(Path(args.pictures) / f"{name}.png", Path("doc")) for name in names}
    try:
        sources = Sources(args.liberty, args.kit_liberty, args.report, args.hardening, args.lef, args.kit_lef)
        text = page(sources, images)
        for name in names:
            picture(Path(args.gds) / f"{name}.gds", Path(args.pictures) / f"{name}.png", os.path.expandvars(args.lyp))
    except DatasheetError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"wrote {out} and {len(names)} pictures in {args.pictures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
