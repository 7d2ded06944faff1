"""Verilog models of the library, with specify delays taken from its Liberty."""

import argparse
import re
import sys
from pathlib import Path

from liberty.parser import parse_liberty

# the table entry that a specify delay takes: second input slew, second load
POINT = (1, 1)


class VerilogError(Exception):
    pass


def text(value):
    return None if value is None else str(value).strip('"')


def expression(function):
    """A Liberty function as a Verilog expression."""
    if function.strip() in ("0", "1"):
        return f"1'b{function.strip()}"
    function = function.replace("!", "~").replace("*", "&").replace("+", "|")
    return re.sub(r"(?<=[\w)])\s+(?=[\w(~])", " & ", function.strip())


def udp(name, inputs, rows):
    """A user primitive from a Liberty statetable whose only state is the output."""
    lines = [f"primitive {name} (Q, {', '.join(inputs)});", "  output Q;", "  reg Q;",
             f"  input {', '.join(inputs)};", "  table"]
    codes = {"H": "1", "L": "0", "-": "?", "N": "-"}
    for row in rows:
        given, _, following = (part.strip() for part in row.split(":"))
        levels = given.split()
        if len(levels) != len(inputs):
            raise VerilogError(f"statetable row '{row}' does not give every input of {name}")
        lines.append(f"    {' '.join(codes[level] for level in levels)} : ? : {codes[following]} ;")
    return lines + ["  endtable", "endprimitive", ""]


def delay(timing, group):
    if group not in [g.group_name for g in timing.groups]:
        return None
    values = timing.get_group(group).get_array("values")
    try:
        return float(values[POINT[0]][POINT[1]])
    except (IndexError, ValueError):
        raise VerilogError(f"{group} of {text(timing['related_pin'])} has no entry at {POINT}") from None


def module(cell):
    name = text(cell.args[0])
    pins = {text(pin.args[0]): pin for pin in cell.get_groups("pin")}
    inputs = [p for p, g in pins.items() if text(g["direction"]) == "input"]
    outputs = [p for p, g in pins.items() if text(g["direction"]) == "output"]
    lines = [f"module {name} ({', '.join(inputs + outputs)});"]
    lines += [f"  input {pin};" for pin in inputs] + [f"  output {pin};" for pin in outputs]
    head = []
    statetables = cell.get_groups("statetable")
    for pin in outputs:
        function = text(pins[pin]["function"]) or text(pins[pin]["state_function"])
        if function is None:
            raise VerilogError(f"{name}.{pin} has no function")
        if statetables:
            columns = text(statetables[0].args[0]).split()
            rows = [row.strip() for row in text(statetables[0]["table"]).replace("\\", "").split(",")]
            head += udp(f"{name}_state", columns, rows)
            lines.append(f"  {name}_state state ({pin}, {', '.join(columns)});")
        else:
            lines.append(f"  assign {pin} = {expression(function)};")

    paths = []
    for pin in inputs:
        checks = {}
        for timing in pins[pin].get_groups("timing"):
            kind = text(timing["timing_type"])
            if kind in ("recovery_falling", "removal_falling"):
                key = (text(timing["related_pin"]), text(timing["when"]))
                checks.setdefault(key, {})[kind.split("_")[0]] = delay(timing, "rise_constraint")
        for (related, when), limits in sorted(checks.items()):
            if set(limits) != {"recovery", "removal"}:
                raise VerilogError(f"{name}.{pin} has {', '.join(limits)} against {related} but not both")
            condition = f" &&& ({expression(when)})" if when else ""
            paths.append(f"    $recrem(posedge {pin}, negedge {related}{condition}, "
                         f"{limits['recovery']:.6g}, {limits['removal']:.6g});")
    for pin in outputs:
        timings = pins[pin].get_groups("timing")
        for timing in timings:
            related = text(timing["related_pin"])
            when = text(timing["when"])
            rise, fall = delay(timing, "cell_rise"), delay(timing, "cell_fall")
            if rise is None and fall is None:
                raise VerilogError(f"{name}: the arc from {related} has no delay table")
            # an unconditional arc with one edge (the clear arc) takes its other edge from the arc
            # of the same pin that has it, because it is active whenever that one is
            if not when:
                siblings = [t for t in timings if t is not timing and text(t["related_pin"]) == related]
                rise = rise if rise is not None else next((d for d in (delay(t, "cell_rise") for t in siblings) if d), None)
                fall = fall if fall is not None else next((d for d in (delay(t, "cell_fall") for t in siblings) if d), None)
            # an arc with one edge gives that edge's delay to both, so that each lies in a table
            rise, fall = (rise if rise is not None else fall), (fall if fall is not None else rise)
            values = f"({rise:.6g}, {fall:.6g})"
            condition = f"if ({expression(when)}) " if when else ""
            paths.append(f"    {condition}({related} => {pin}) = {values};")
    if paths:
        lines += ["  specify"] + paths + ["  endspecify"]
    return head + lines + ["endmodule", ""]


def verilog(liberty_path):
    path = Path(liberty_path)
    if not path.is_file():
        raise VerilogError(f"no Liberty at {path}")
    library = parse_liberty(path.read_text())
    out = [f"// generated by plaid/verilog.py from {path.name}; do not edit", "`timescale 1ns / 1ps", ""]
    for cell in library.get_groups("cell"):
        out += module(cell)
    return "\n".join(out)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m plaid.verilog")
    parser.add_argument("liberty")
    parser.add_argument("--out", default="build/verilog/plaid.v")
    args = parser.parse_args(argv)
    try:
        result = verilog(args.liberty)
    except VerilogError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(result)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
