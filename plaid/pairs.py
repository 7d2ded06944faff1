import argparse
import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from .template import TEMPLATE

MODELS = {"SG13_LV_NMOS": "n", "SG13_LV_PMOS": "p"}

# the template stops at Metal2, so the upper layers come from the kit's layer map
UPPER = {"Via2": (29, 0), "Metal3": (30, 0), "Metal2_text": (10, 25), "Metal3_text": (30, 25)}


class PairsError(Exception):
    pass


@dataclass
class Spacing:
    first: str
    second: str
    um: float
    kind: str
    kinds: dict


class Parser(argparse.ArgumentParser):
    def error(self, message):
        print(f"error: {message}", file=sys.stderr)
        sys.exit(1)


class Reader(db.NetlistSpiceReaderDelegate):
    def __init__(self, classes):
        super().__init__()
        self.classes = classes

    def wants_subcircuit(self, name):
        return name.upper() in MODELS

    def element(self, circuit, element, name, model, value, nets, params):
        # wiring capacitance from the extraction
        if element == "C":
            return True
        if element != "X" or model.upper() not in MODELS:
            self.error(f"cannot read element {element}{name} ({model or 'no model'})")
        if len(nets) != 4:
            self.error(f"X{name} has {len(nets)} terminals, not 4")
        if not all(isinstance(params.get(key), float) for key in ("W", "L")):
            self.error(f"X{name} has no w or l that reads as a number")
        for key in ("M", "NF", "NG"):
            if params.get(key, 1) != 1:
                self.error(f"X{name} uses {key.lower()}, which is not read")
        device = circuit.create_device(self.classes[MODELS[model.upper()]], f"X{name}")
        for terminal, net in zip("DGSB", nets):
            device.connect_terminal(terminal, net)
        device.set_parameter("W", params["W"] * 1e6)
        device.set_parameter("L", params["L"] * 1e6)
        return True


def read_reference(path, cell):
    if not Path(path).is_file():
        raise PairsError(f"no reference netlist at {path}")
    netlist = db.Netlist()
    classes = {}
    for kind, model in (("n", "sg13_lv_nmos"), ("p", "sg13_lv_pmos")):
        classes[kind] = db.DeviceClassMOS4Transistor()
        classes[kind].name = model
        netlist.add(classes[kind])
    try:
        netlist.read(str(path), db.NetlistSpiceReader(Reader(classes)))
    except RuntimeError as error:
        message = str(error).splitlines()[0].removesuffix(" in Netlist.read")
        raise PairsError(message if str(path) in message else f"{path}: {message}") from None

    circuit = netlist.circuit_by_name(cell)
    if circuit is None:
        raise PairsError(f"{path} has no subcircuit {cell}")
    for call in circuit.each_subcircuit():
        model = call.circuit_ref().name.split("(")[0]
        raise PairsError(f"{path}: X{call.expanded_name()} of {cell} calls {model}, which is no kit device")
    if not any(True for _ in circuit.each_device()):
        raise PairsError(f"{path}: {cell} has no devices")
    return netlist


def extract(gds_path, cell):
    if not Path(gds_path).is_file():
        raise PairsError(f"no layout at {gds_path}")
    layout = db.Layout()
    try:
        layout.read(str(gds_path))
    except RuntimeError as error:
        raise PairsError(f"{gds_path}: {str(error).splitlines()[0]}") from None
    top = layout.cell(cell)
    if top is None:
        raise PairsError(f"{gds_path} has no cell {cell}")

    with open(TEMPLATE, "rb") as handle:
        numbers = {name: tuple(value) for name, value in tomllib.load(handle)["layers"].items()} | UPPER
    lvs = db.LayoutVsSchematic(db.RecursiveShapeIterator(layout, top, []))

    def layer(name):
        return lvs.make_polygon_layer(layout.layer(*numbers[name]), name)

    def text(name):
        return lvs.make_text_layer(layout.layer(*numbers[name]), name)

    activ, poly, psd, nwell, cont = (layer(name) for name in ("Activ", "GatPoly", "pSD", "NWell", "Cont"))
    metals = [layer(name) for name in ("Metal1", "Via1", "Metal2", "Via2", "Metal3")]
    labels = [text(name) for name in ("Metal1_text", "Metal2_text", "Metal3_text")]

    # derived layers
    pactiv = activ & psd
    nactiv = activ - psd
    layers = {
        "ngate": nactiv & poly,
        "pgate": pactiv & poly,
        "nsd": nactiv - nwell - poly,
        "psd": (pactiv & nwell) - poly,
        "ntap": (nactiv & nwell) - poly,
        "ptap": pactiv - nwell - poly,
    }
    for name, region in layers.items():
        lvs.register(region, name)
    layers["metal1"] = metals[0]
    layers["metal2"] = metals[2]
    substrate = lvs.make_layer("substrate")

    # devices
    lvs.extract_devices(
        db.DeviceExtractorMOS4Transistor("sg13_lv_nmos"),
        {"SD": layers["nsd"], "G": layers["ngate"], "P": poly, "W": substrate},
    )
    lvs.extract_devices(
        db.DeviceExtractorMOS4Transistor("sg13_lv_pmos"),
        {"SD": layers["psd"], "G": layers["pgate"], "P": poly, "W": nwell},
    )

    # connectivity
    for region in (poly, nwell, cont, *metals, *(layers[name] for name in ("nsd", "psd", "ntap", "ptap"))):
        lvs.connect(region)
    for name in ("nsd", "psd", "ntap", "ptap"):
        lvs.connect(layers[name], cont)
    lvs.connect(poly, cont)
    lvs.connect(nwell, layers["ntap"])
    lvs.connect(cont, metals[0])
    for lower, upper in zip(metals, metals[1:]):
        lvs.connect(lower, upper)
    for metal, label in zip(metals[::2], labels):
        lvs.connect(metal, label)
    lvs.connect_global(substrate, "substrate")
    lvs.connect_global(layers["ptap"], "substrate")

    lvs.extract_netlist()
    lvs.netlist().combine_devices()
    lvs.netlist().make_top_level_pins()
    lvs.netlist().purge()
    return lvs, layers


def distance(first, second):
    """Least Euclidean distance between the edges of two regions, in database units."""
    least = math.inf
    for a in first.edges():
        for b in second.edges():
            if a.intersects(b):
                return 0.0
            for point, edge in ((a.p1, b), (a.p2, b), (b.p1, a), (b.p2, a)):
                least = min(least, to_segment(point, edge))
    return least


def to_segment(point, edge):
    dx, dy = edge.dx(), edge.dy()
    length = dx * dx + dy * dy
    t = 0.0 if length == 0 else max(0.0, min(1.0, ((point.x - edge.p1.x) * dx + (point.y - edge.p1.y) * dy) / length))
    return math.hypot(point.x - edge.p1.x - t * dx, point.y - edge.p1.y - t * dy)


def named_nets(gds_path, cell, reference_path):
    """The extracted layout, its layers, and a lookup from a reference net name to its layout net."""
    lvs, layers = extract(gds_path, cell)
    reference = read_reference(reference_path, cell)

    # name the layout nets from the reference
    reference.simplify()
    lvs.reference = reference
    matched = lvs.compare(db.NetlistComparer())
    xref = lvs.xref()
    if not matched:
        bad = sorted({
            (pair.second() or pair.first()).expanded_name()
            for circuit in xref.each_circuit_pair()
            for pair in xref.each_net_pair(circuit)
            if pair.status() not in (xref.Match, xref.MatchWithWarning)
        })
        raise PairsError(f"layout of {cell} does not match {reference_path} (nets {', '.join(bad[:8]) or 'none'} differ)")
    named = {
        pair.second().name.lower(): pair
        for circuit in xref.each_circuit_pair()
        for pair in xref.each_net_pair(circuit)
        if pair.second() is not None and pair.second().name
    }

    def lookup(name):
        name = name.lower()
        if name not in named:
            raise PairsError(f"{reference_path} has no net {name} in {cell}")
        pair = named[name]
        if pair.first() is None:
            raise PairsError(f"net {name} of {cell} has no layout counterpart")
        # a symmetric twin can take the name in an ambiguous match, which would measure the wrong node
        if pair.status() != xref.Match:
            raise PairsError(f"net {name} of {cell} is matched only ambiguously")
        return pair.first()

    return lvs, layers, lookup


def measure(gds_path, cell, reference_path, pairs):
    if not pairs:
        raise PairsError("no pairs given")
    lvs, layers, lookup = named_nets(gds_path, cell, reference_path)

    def diffusion(name):
        shapes = {}
        for kind in ("n", "p"):
            region = lvs.shapes_of_net(lookup(name), layers[f"{kind}sd"], True)
            if not region.is_empty():
                shapes[kind] = region.merged()
        return shapes

    dbu = lvs.internal_layout().dbu
    found = []
    for first, second in pairs:
        first, second = first.lower(), second.lower()
        if first == second:
            raise PairsError(f"pair {first} {second} names one net twice")
        a, b = diffusion(first), diffusion(second)
        kinds = {kind: round(distance(a[kind], b[kind]) * dbu, 6) for kind in ("n", "p") if kind in a and kind in b}
        if not kinds:
            raise PairsError(f"{first} and {second} have no drain or source diffusion of one type in common")
        kind = min(kinds, key=kinds.get)
        found.append(Spacing(first, second, kinds[kind], kind, kinds))
    return {"pairs": found, "spacing_um": min(spacing.um for spacing in found)}


def main(argv=None):
    parser = Parser(prog="python -m plaid.pairs", description="Spacing of state-holding node pairs.")
    parser.add_argument("--gds", required=True)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--reference", required=True, help="SPICE netlist of the cell with inner net names")
    parser.add_argument("--pair", nargs=2, action="append", required=True, metavar=("NET1", "NET2"))
    args = parser.parse_args(argv)

    try:
        result = measure(args.gds, args.cell, args.reference, args.pair)
    except PairsError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for spacing in result["pairs"]:
        others = ", ".join(f"{kind}+ {um:.3f}" for kind, um in sorted(spacing.kinds.items()))
        print(f"* {spacing.first} {spacing.second}: set by {spacing.kind}+ ({others})")
        print(f"spacing_{spacing.first}_{spacing.second}_um = {spacing.um:.3f}")
    print(f"spacing_um = {result['spacing_um']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
