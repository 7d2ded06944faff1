"""Extracted netlists and ngspice sessions for the benches that signoff runs as commands."""

import os
import re
import select
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from .netlist import MODELS, Device, NetlistError, length, logical_lines

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class SpiceError(Exception):
    pass


@dataclass
class Subckt:
    name: str
    ports: list
    lines: list
    devices: list = field(default_factory=list)
    nets: set = field(default_factory=set)

    def diffusions(self):
        """Net to the set of diffusion types ('n', 'p') of the drains and sources on it."""
        found = {}
        for device in self.devices:
            for net in (device.drain, device.source):
                found.setdefault(net, set()).add(device.kind)
        return found

    def text(self, name=None, extra=()):
        head = f".subckt {name or self.name} {' '.join(self.ports)}"
        return "\n".join([head, *self.lines, *extra, f".ends {name or self.name}"])


def read_subckt(path, cell):
    """Read one subcircuit of a flat extracted netlist: MOS, capacitors and resistors only."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"no netlist at {path}")
    lines = logical_lines(path.read_text())
    start = next((i for i, (_, line) in enumerate(lines)
                  if line.lower().split()[:2] == [".subckt", cell.lower()]), None)
    if start is None:
        raise SpiceError(f"{path} has no subcircuit {cell}")
    subckt = Subckt(lines[start][1].split()[1], lines[start][1].split()[2:], [])
    for number, line in lines[start + 1:]:
        words = line.split()
        if line.startswith("*"):
            continue
        if words[0].lower() == ".ends":
            break
        where = f"{path.name} line {number}"
        letter = words[0][0].upper()
        if letter == "X":
            nodes = [word for word in words[1:] if "=" not in word]
            if len(nodes) != 5 or nodes[-1].lower() not in MODELS:
                raise SpiceError(f"{where}: a device needs four nets and an sg13_lv model: {line}")
            params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            try:
                w, l = (length(params[key], where) for key in ("w", "l"))
            except (KeyError, NetlistError):
                raise SpiceError(f"{where}: a device needs w and l: {line}") from None
            drain, gate, source, bulk, model = nodes
            subckt.devices.append(Device(words[0], drain, gate, source, bulk, MODELS[model.lower()], w, l))
            subckt.nets.update(nodes[:4])
        elif letter in "CR":
            if len(words) != 4 or not re.fullmatch(NUMBER + r"[a-zA-Z]*", words[3]):
                raise SpiceError(f"{where}: a {letter} line needs two nets and a value: {line}")
            subckt.nets.update(words[1:3])
        else:
            raise SpiceError(f"{where}: cannot read: {line}")
        subckt.lines.append(line)
    else:
        raise SpiceError(f"{path}: subcircuit {cell} has no .ends")
    return subckt


def net_named(subckt, name):
    """The netlist's own spelling of a net, found without regard to case."""
    for net in sorted(subckt.nets | set(subckt.ports)):
        if net.lower() == name.lower():
            return net
    raise SpiceError(f"net {name} is not in subcircuit {subckt.name}")


def prepare_folder(folder):
    """A run folder with the kit's .spiceinit, which loads the PSP models."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    if not spiceinit.is_file():
        raise SpiceError(f"no .spiceinit at {spiceinit}; is PDK_ROOT set?")
    shutil.copy(spiceinit, folder / ".spiceinit")
    return folder


def environment():
    return dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")


FATAL = re.compile(r"^(error|fatal)|simulation interrupted|timestep too small|no such vector|"
                   r"measure .* failed|could not find|unknown (model|subckt)|cannot recover", re.I)


class Session:
    """One ngspice process in pipe mode, fed commands and read up to an echoed marker."""

    MARK = "plaid-session-mark"

    def __init__(self, deck, folder, timeout=600):
        self.timeout = timeout
        self.process = subprocess.Popen(
            ["ngspice", "-p", str(Path(deck).name)], cwd=folder, env=environment(),
            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self.pending = b""
        self.log = []
        self.command(["set num_threads=1"])

    def _line(self, deadline, lines):
        # raw reads, because a buffered reader can hold lines that select() no longer sees
        descriptor = self.process.stdout.fileno()
        while b"\n" not in self.pending:
            left = deadline - time.monotonic()
            if left <= 0 or not select.select([descriptor], [], [], left)[0]:
                self.close()
                raise SpiceError(f"ngspice gave no answer in {self.timeout} s to: {'; '.join(lines)}")
            chunk = os.read(descriptor, 1 << 16)
            if not chunk:
                raise SpiceError("ngspice stopped:\n" + "\n".join(self.log[-20:]))
            self.pending += chunk
        line, self.pending = self.pending.split(b"\n", 1)
        return line.decode(errors="replace").rstrip()

    def command(self, lines):
        self.process.stdin.write("".join(line + "\n" for line in [*lines, f"echo {self.MARK}"]).encode())
        self.process.stdin.flush()

        out = []
        deadline = time.monotonic() + self.timeout
        while True:
            line = self._line(deadline, lines)
            if line.strip() == self.MARK:
                break
            out.append(line)
        self.log.extend(out)
        bad = [line for line in out if "->" not in line and FATAL.search(line.strip())]
        if bad:
            raise SpiceError("ngspice: " + "; ".join(bad[:3]))
        return out

    def values(self, lines):
        """Run commands and return every 'name = number' that they print."""
        found = {}
        for line in self.command(lines):
            match = re.match(rf"^\s*(\w+)\s*=\s*({NUMBER})", line)
            if match and "->" not in line:
                found[match.group(1).lower()] = float(match.group(2))
        return found

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write(b"quit\n")
                self.process.stdin.flush()
                self.process.wait(timeout=10)
            except (OSError, subprocess.TimeoutExpired):
                self.process.kill()
                self.process.wait()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()


def bench_arguments(parser, argv):
    """Parse a command bench's arguments, whose netlist, header, folder and VDD default to what
    signoff sets; None after an error message when one is missing."""
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    args = parser.parse_args(argv)
    for key in ("netlist", "header", "dir", "vdd"):
        if getattr(args, key) is None:
            print(f"error: no {key} (give --{key} or run under signoff)", file=sys.stderr)
            return None
    return args
