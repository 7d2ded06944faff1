import math
import os
from pathlib import Path

import gdstk
import pytest

from plaid import pairs, template
from plaid.pairs import PairsError

ROOT = Path(__file__).resolve().parent.parent
REFERENCE = ROOT / "tests" / "cases" / "pairs" / "PAIRS.spice"
KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "gds" / "sg13g2_stdcell.gds"

# drawn spacings of the PAIRS case, in um
X_Y = 1.234
Y_Z = 1.665
X_Z_N = 3.234
X_Z_P = math.hypot(2.934, 0.4)


def draw(path, unlabelled=()):
    """Nets x, y and z of PAIRS.spice: N drains of x, y and z in one row, P drains of x and z above."""
    layers = template.load().layers
    cell = gdstk.Cell("PAIRS")

    def add(layer, x0, y0, x1, y1):
        number, datatype = layers[layer]
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))

    def contact(x, y):
        add("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)

    # devices: Activ, then source and drain contacts
    for left, right, y, drain, source in (
        (0.0, 0.8, 0.0, 0.64, 0.16),
        (0.0, 1.1, 2.0, 0.64, 0.16),
        (2.034, 2.834, 0.0, 2.194, 2.674),
        (4.034, 4.834, 0.0, 4.194, 4.674),
        (4.034, 4.834, 2.9, 4.194, 4.674),
    ):
        add("Activ", left, y, right, y + 0.5)
        contact(drain, y + 0.25)
        contact(source, y + 0.25)
    add("pSD", -0.2, 1.8, 4.95, 3.6)
    add("NWell", -0.3, 1.7, 5.6, 4.3)

    # gates with their contact pads
    for gate, top, pad in ((0.335, 2.68, (0.0, 0.16)), (2.369, 1.3, (2.834, 2.674)), (4.369, 3.58, (4.834, 4.674))):
        add("GatPoly", gate, -0.18, gate + 0.13, top)
        add("GatPoly", min(gate, pad[0]), 1.0, max(gate + 0.13, pad[0]), 1.3)
        contact(pad[1], 1.15)
        add("Metal1", pad[1] - 0.1, 1.05, pad[1] + 0.1, 1.25)

    # taps
    add("Activ", 5.0, 3.2, 5.3, 3.5)
    contact(5.15, 3.35)
    add("Metal1", 5.05, 3.25, 5.25, 4.1)
    add("Activ", 5.0, -0.8, 5.3, -0.5)
    add("pSD", 4.9, -0.9, 5.4, -0.4)
    contact(5.15, -0.65)

    # rails, source straps and drain straps
    add("Metal1", -0.3, -0.8, 5.6, -0.5)
    add("Metal1", -0.3, 3.8, 5.6, 4.1)
    for x in (0.16, 2.674, 4.674):
        add("Metal1", x - 0.1, -0.8, x + 0.1, 0.35)
    add("Metal1", 0.06, 2.15, 0.26, 4.1)
    add("Metal1", 4.574, 3.05, 4.774, 4.1)
    add("Metal1", 0.54, 0.15, 0.74, 2.35)
    add("Metal1", 2.094, 0.15, 2.294, 0.35)
    add("Metal1", 4.094, 0.15, 4.294, 3.25)

    number, datatype = layers["Metal1_text"]
    for text, x, y in (("A", 0.16, 1.15), ("B", 2.674, 1.15), ("C", 4.674, 1.15), ("VDD", 2.5, 3.95), ("VSS", 2.5, -0.65)):
        if text not in unlabelled:
            cell.add(gdstk.Label(text, (x, y), layer=number, texttype=datatype))

    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    library.write_gds(path)
    return path


@pytest.fixture
def gds(tmp_path):
    return draw(tmp_path / "PAIRS.gds")


def garble(tmp_path, old, new):
    text = REFERENCE.read_text()
    assert old in text
    path = tmp_path / "PAIRS.spice"
    path.write_text(text.replace(old, new))
    return path


def test_spacing_is_the_drawn_distance(gds):
    result = pairs.measure(gds, "PAIRS", REFERENCE, [("X", "Y")])
    (spacing,) = result["pairs"]
    assert (spacing.first, spacing.second, spacing.kind) == ("x", "y", "n")
    assert spacing.um == pytest.approx(X_Y, abs=0.001)
    assert result["spacing_um"] == spacing.um


def test_type_and_euclidean_distance(gds):
    (spacing,) = pairs.measure(gds, "PAIRS", REFERENCE, [("x", "z")])["pairs"]
    assert spacing.kinds["n"] == pytest.approx(X_Z_N, abs=0.001)
    assert spacing.kinds["p"] == pytest.approx(X_Z_P, abs=0.001)
    assert spacing.kind == "p"


@pytest.mark.parametrize("order", [[("x", "z"), ("y", "z")], [("z", "y"), ("z", "x")]])
def test_least_of_two_pairs(gds, order):
    result = pairs.measure(gds, "PAIRS", REFERENCE, order)
    figures = {frozenset((s.first, s.second)): s.um for s in result["pairs"]}
    assert figures[frozenset("xz")] == pytest.approx(X_Z_P, abs=0.001)
    assert figures[frozenset("yz")] == pytest.approx(Y_Z, abs=0.001)
    assert result["spacing_um"] == pytest.approx(Y_Z, abs=0.001)


def test_command_prints_figures(gds, capsys):
    assert pairs.main(["--gds", str(gds), "--cell", "PAIRS", "--reference", str(REFERENCE), "--pair", "X", "Z", "--pair", "Y", "Z"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines == [
        "* x z: set by p+ (n+ 3.234, p+ 2.961)",
        "spacing_x_z_um = 2.961",
        "* y z: set by n+ (n+ 1.665)",
        "spacing_y_z_um = 1.665",
        "spacing_um = 1.665",
    ]


def test_command_fails_with_message(tmp_path, capsys):
    argv = ["--gds", str(tmp_path / "none.gds"), "--cell", "PAIRS", "--reference", str(REFERENCE), "--pair", "x", "y"]
    assert pairs.main(argv) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("error: no layout at")

    with pytest.raises(SystemExit) as stopped:
        pairs.main(argv[:-3])
    assert stopped.value.code == 1
    assert capsys.readouterr().err == "error: the following arguments are required: --pair\n"


@pytest.mark.parametrize(
    "gds_name, cell, reference, pair, message",
    [
        ("none.gds", "PAIRS", REFERENCE, "xy", "no layout at"),
        ("PAIRS.gds", "PAIRS", "none.spice", "xy", "no reference netlist at"),
        ("PAIRS.gds", "OTHER", REFERENCE, "xy", "has no cell OTHER"),
        ("PAIRS.gds", "PAIRS", REFERENCE, "xw", "has no net w in PAIRS"),
        ("PAIRS.gds", "PAIRS", REFERENCE, ("y", "vdd"), "no drain or source diffusion of one type in common"),
        ("PAIRS.gds", "PAIRS", REFERENCE, "xx", "names one net twice"),
    ],
)
def test_bad_input_fails(tmp_path, gds, gds_name, cell, reference, pair, message):
    reference = tmp_path / reference if isinstance(reference, str) else reference
    with pytest.raises(PairsError, match=message):
        pairs.measure(tmp_path / gds_name, cell, reference, [tuple(pair)])


@pytest.mark.parametrize(
    "line, message",
    [
        ("X2 y B VSS sg13_lv_nmos w=0.5u l=0.13u", "3 terminals"),
        ("X2 y B VSS VSS sg13_lv_nmos w=0.5u", "no w or l"),
        ("X2 y B VSS VSS sg13_lv_nmos w=0.5u l=zz", "no w or l"),
        ("X2 y B VSS VSS sg13_lv_nmos w=0.5u l=0.13u m=2", "uses m"),
        ("X2 y B VSS VSS nokit_nmos w=0.5u l=0.13u", "NOKIT_NMOS, which is no kit device"),
        ("M2 y B VSS VSS sg13_lv_nmos w=0.5u l=0.13u", "cannot read element M2"),
        ("R2 y B 1k", "cannot read element R2"),
        ("X2 y B VSS VSS sg13_lv_nmos w=0.5u l=", "Expected number"),
        ("X2 y B", "calls B, which is no kit device"),
    ],
)
def test_garbled_reference_fails(tmp_path, gds, line, message):
    reference = garble(tmp_path, "X2 y B VSS VSS sg13_lv_nmos w=0.5u l=0.13u", line)
    with pytest.raises(PairsError, match=message):
        pairs.measure(gds, "PAIRS", reference, [("x", "y")])


def test_ambiguous_net_fails(tmp_path):
    # without the A and C labels, x and z are twins that the comparer pairs by chance
    gds = draw(tmp_path / "PAIRS.gds", unlabelled=("A", "C"))
    reference = garble(tmp_path, ".subckt PAIRS A B C VDD VSS", ".subckt PAIRS B VDD VSS")
    with pytest.raises(PairsError, match="net x of PAIRS is matched only ambiguously"):
        pairs.measure(gds, "PAIRS", reference, [("x", "y")])


def test_other_circuit_fails_to_match(tmp_path, gds):
    reference = garble(tmp_path, "X3 z C VSS", "X3 z B VSS")
    with pytest.raises(PairsError, match="layout of PAIRS does not match"):
        pairs.measure(gds, "PAIRS", reference, [("x", "y")])


@pytest.mark.parametrize(
    "gds_path, cell, state",
    [
        (ROOT / "build" / "gds" / "C2R.gds", "C2R", [("S0", "S2"), ("S1", "S3")]),
        (ROOT / "build" / "gds" / "C3.gds", "C3", [("S0", "S2"), ("S1", "S3")]),
        (ROOT / "build" / "gds" / "C2P.gds", "C2P", [("S0", "S2"), ("S1", "S3")]),
        (KIT, "sg13g2_dlhq_1", [("qint", "qint_b")]),
    ],
)
def test_built_cell(gds_path, cell, state):
    reference = ROOT / "build" / "extracted" / f"{cell}.spice"
    absent = [str(path) for path in (gds_path, reference) if not path.is_file()]
    assert not absent, f"absent: {', '.join(absent)} (run make extract first)"
    result = pairs.measure(gds_path, cell, reference, state)
    for spacing in result["pairs"]:
        print(f"{cell} {spacing.first} {spacing.second}: {spacing.um:.3f} um, set by {spacing.kind}+ {spacing.kinds}")
    assert len(result["pairs"]) == len(state)
    assert result["spacing_um"] == min(spacing.um for spacing in result["pairs"]) > 0
