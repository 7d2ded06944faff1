import re
from dataclasses import dataclass, field
from pathlib import Path

MODELS = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}
SCALE = {"": 1.0, "u": 1.0, "n": 1e-3, "m": 1e3, "p": 1e-6}


class NetlistError(Exception):
    pass


@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    kind: str
    w: float
    l: float
    fingers: int = 1

    @property
    def finger_w(self):
        return round(self.w / self.fingers, 6)


@dataclass
class Subckt:
    name: str
    ports: list
    devices: list = field(default_factory=list)
    pininfo: dict = field(default_factory=dict)


def length(text, where):
    match = re.fullmatch(r"([0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)([unmp]?)", text.strip().lower())
    if not match:
        raise NetlistError(f"{where}: cannot read the length '{text}'")
    return round(float(match.group(1)) * SCALE[match.group(2)], 6)


def logical_lines(text):
    """(line number, text) of each non-blank line, with '+' continuations joined to it."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        elif line:
            lines.append((number, line))
    return lines


def read(path):
    path = Path(path)
    if not path.exists():
        raise NetlistError(f"{path}: no such schematic")
    lines = logical_lines(path.read_text())

    cells = {}
    current = None
    for number, line in lines:
        where = f"{path}:{number}"
        word = line.split()[0].upper()
        if line.startswith("*.PININFO") and current is not None:
            for item in line.split()[1:]:
                name, _, direction = item.partition(":")
                current.pininfo[name] = direction
        elif line.startswith("*"):
            continue
        elif word == ".SUBCKT":
            parts = line.split()
            if len(parts) < 2:
                raise NetlistError(f"{where}: .SUBCKT without a name")
            current = Subckt(parts[1], parts[2:])
        elif word == ".ENDS":
            if current is None:
                raise NetlistError(f"{where}: .ENDS outside a subcircuit")
            cells[current.name] = current
            current = None
        elif word.startswith("M") and current is not None:
            current.devices.append(_device(line, where))
        else:
            raise NetlistError(f"{where}: cannot read '{line}'")
    if current is not None:
        raise NetlistError(f"{path}: subcircuit {current.name} has no .ENDS")
    if not cells:
        raise NetlistError(f"{path}: no subcircuit")
    return cells


def _device(line, where):
    parts = line.split()
    if len(parts) < 6:
        raise NetlistError(f"{where}: a MOS line needs drain, gate, source, bulk and model")
    name, drain, gate, source, bulk, model = parts[:6]
    if model not in MODELS:
        raise NetlistError(f"{where}: model {model} is not one of {', '.join(MODELS)}")
    params = {}
    for item in parts[6:]:
        key, sep, value = item.partition("=")
        if not sep:
            raise NetlistError(f"{where}: cannot read the parameter '{item}'")
        params[key.lower()] = value
    for key in ("w", "l"):
        if key not in params:
            raise NetlistError(f"{where}: {name} has no {key}")
    if params.get("m", "1") != "1":
        raise NetlistError(f"{where}: {name} uses m; give fingers with ng")
    fingers = int(params.get("ng", "1"))
    return Device(
        name=name,
        drain=drain,
        gate=gate,
        source=source,
        bulk=bulk,
        kind=MODELS[model],
        w=length(params["w"], where),
        l=length(params["l"], where),
        fingers=fingers,
    )


def check_sizes(subckt, limits):
    """Refuse a device that the row cannot draw, by the template's [devices] limits."""
    for device in subckt.devices:
        widest = "wn_max" if device.kind == "n" else "wp_max"
        if device.finger_w < limits["w_min"] - 1e-9:
            problem = f"{device.finger_w} um wide per finger, under w_min ({limits['w_min']} um)"
        elif device.finger_w > limits[widest] + 1e-9:
            problem = f"{device.finger_w} um wide per finger, over {widest} ({limits[widest]} um)"
        elif device.l < limits["l_min"] - 1e-9:
            problem = f"{device.l} um long, under l_min ({limits['l_min']} um)"
        else:
            continue
        raise NetlistError(f"{subckt.name}: {device.name} is {problem}")


def read_cell(path, name):
    cells = read(path)
    if name not in cells:
        raise NetlistError(f"{path}: no subcircuit {name}")
    return cells[name]
