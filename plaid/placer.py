import itertools
import math
import random
from dataclasses import dataclass, field

from .netlist import Device


class PlaceError(Exception):
    pass


@dataclass
class Slot:
    kind: str  # sd, gate, gap, rib
    net: str = ""
    device: str = ""
    width: float = 0.0  # Activ width of the chain the slot belongs to
    length: float = 0.0  # gate length
    contacted: bool = False
    chain: int = -1


@dataclass
class Placement:
    rows: dict  # "n" and "p": list of Slot, equal lengths
    boundaries: list  # first column after each boundary between two entries of the order
    xs: list = field(default_factory=list)  # x of every column, set by the compactor
    width: float = 0.0
    sites: int = 0
    snapped: dict = field(default_factory=dict)  # port -> column placed on a Metal2 track
    order: list = field(default_factory=list)  # ("group", (index, mirrored)) or ("rib", None), as placed
    sampled: list = field(default_factory=list)  # (groups, orders) of each stretch whose orders were sampled

    def rib_positions(self):
        """Positions in the order before which another rib can go: between two groups."""
        return [k for k in range(1, len(self.order)) if self.order[k][0] == self.order[k - 1][0] == "group"]


def _fingers(device):
    """Split a multi-finger device into single-finger devices with alternating orientation."""
    if device.fingers == 1:
        return [device]
    parts = []
    for k in range(device.fingers):
        drain, source = (device.drain, device.source) if k % 2 == 0 else (device.source, device.drain)
        parts.append(
            Device(f"{device.name}.{k}", drain, device.gate, source, device.bulk, device.kind, device.finger_w, device.l)
        )
    return parts


def _breaks(order):
    """Diffusion breaks of a device order with the best orientation of each device, and the orientation."""
    best = None
    first = order[0]
    for start in ((first.source, first.drain), (first.drain, first.source)):
        sides = [start]
        breaks = 0
        for device in order[1:]:
            right = sides[-1][1]
            prev = order[len(sides) - 1]
            same_size = abs(device.w - prev.w) < 1e-9 or abs(device.finger_w - prev.finger_w) < 1e-9
            if device.source == right and same_size:
                sides.append((device.source, device.drain))
            elif device.drain == right and same_size:
                sides.append((device.drain, device.source))
            else:
                breaks += 1
                sides.append(_open_side(device, order, len(sides)))
        if best is None or breaks < best[0]:
            best = (breaks, sides)
    return best


def _open_side(device, order, index):
    """Orientation for a device after a break: face the next device where possible."""
    if index + 1 < len(order):
        following = order[index + 1]
        if device.source in (following.source, following.drain):
            return (device.drain, device.source)
    return (device.source, device.drain)


def order_chain(devices, search):
    """Order devices of one group along an Euler path. The hint order wins ties."""
    devices = [f for d in devices for f in _fingers(d)]
    if not search or len(devices) > 8:
        breaks, sides = _breaks(devices)
        return devices, sides
    best = None
    for count, perm in enumerate(itertools.permutations(devices)):
        if count >= 50000:
            break
        breaks, sides = _breaks(list(perm))
        if best is None or breaks < best[0]:
            best = (breaks, list(perm), sides)
            if breaks == 0:
                break
    return best[1], best[2]


def _row_slots(devices, sides, chain_base):
    slots = []
    chain = chain_base
    for index, (device, (left, right)) in enumerate(zip(devices, sides)):
        if index == 0 or slots[-1].net != left or abs(slots[-1].width - device.finger_w) > 1e-9:
            if index:
                slots.append(Slot("gap"))
                chain += 1
            slots.append(Slot("sd", net=left, width=device.finger_w, chain=chain))
        slots.append(Slot("gate", net=device.gate, device=device.name, width=device.finger_w, length=device.l, chain=chain))
        slots.append(Slot("sd", net=right, width=device.finger_w, chain=chain))
    return slots, chain + 1


def _mirror(slots):
    return list(reversed(slots))


def _group_slots(subckt, group, index, by_name, used):
    """The n and p slot sequences of one group, each in its own chain numbering from 0."""
    seqs = {}
    for side in ("n", "p"):
        devices = []
        for name in group.get(side, []):
            if name not in by_name:
                raise PlaceError(f"{subckt.name}: group {index + 1} names {name}, which is not in the schematic")
            if name in used:
                raise PlaceError(f"{subckt.name}: {name} is placed twice")
            if by_name[name].kind != side:
                raise PlaceError(f"{subckt.name}: {name} is not an {side.upper()}MOS device")
            used.add(name)
            devices.append(by_name[name])
        if devices:
            ordered, sides = order_chain(devices, group.get("order") == "euler")
            seqs[side], _ = _row_slots(ordered, sides, 0)
        else:
            seqs[side] = []
    return seqs


def _append(row, seq, chain):
    """Add a group's slots to a row. Where the row ends on the diffusion that the group starts
    with, of the same net and width, the two share it. Returns the next free chain number."""
    if not seq:
        return chain
    shared = bool(row) and row[-1].kind == "sd" and seq[0].kind == "sd" and row[-1].net == seq[0].net \
        and abs(row[-1].width - seq[0].width) < 1e-9
    if not shared and row and row[-1].kind not in ("gap", "rib"):
        row.append(Slot("gap"))
    numbers = {seq[0].chain: row[-1].chain} if shared else {}
    for slot in seq[1:] if shared else seq:
        copy = Slot(**vars(slot))
        if copy.kind != "gap":
            if slot.chain not in numbers:
                numbers[slot.chain] = chain
                chain += 1
            copy.chain = numbers[slot.chain]
        row.append(copy)
    return chain


def _assemble(parts, order, ribs):
    """Rows from the groups' slot sequences in the given order. A rib goes before each group
    position listed in ribs. Returns the rows and the column of every group boundary."""
    rows = {"n": [], "p": []}
    chains = {"n": 0, "p": 0}
    boundaries = []
    for position, entry in enumerate(order):
        kind, value = entry
        if position:
            boundaries.append(max(len(rows["n"]), len(rows["p"])))
        if kind == "rib" or position in ribs:
            _pad(rows)
            for side in rows:
                if rows[side] and rows[side][-1].kind not in ("gap", "rib"):
                    rows[side].append(Slot("gap"))
            _pad(rows)
            for side in rows:
                rows[side].append(Slot("rib"))
            if kind == "rib":
                continue
        index, mirrored = value
        seqs = parts[index]
        for side in rows:
            seq = _mirror(seqs[side]) if mirrored else seqs[side]
            chains[side] = _append(rows[side], seq, chains[side])
        _pad(rows)
    return rows, boundaries


def _pad(rows):
    size = max(len(rows["n"]), len(rows["p"]))
    for side in rows:
        rows[side] += [Slot("gap") for _ in range(size - len(rows[side]))]


def _score(rows):
    """Trunk length in columns, summed over nets, then the column count."""
    spans = {}
    for row in rows.values():
        for i, slot in enumerate(row):
            if slot.kind in ("sd", "gate") and slot.net not in ("VDD", "VSS") and (slot.kind == "gate" or slot.contacted):
                lo, hi = spans.get(slot.net, (i, i))
                spans[slot.net] = (min(lo, i), max(hi, i))
    return sum(hi - lo for lo, hi in spans.values()), len(rows["n"])


def place(subckt, spec, template, ribs=()):
    """Rows of slots for a cell. With order = "search" in [cell], the groups between two rib
    groups of the source are placed in the order, and each one either way round, that gives the
    shortest trunks; else as the source lists them. ribs lists the positions in the order before
    which another rib goes."""
    by_name = {d.name: d for d in subckt.devices}
    used = set()
    groups = spec.get("group", [])
    if not groups and subckt.devices:
        raise PlaceError(f"{subckt.name}: the cell source has no [[group]]")
    fixed = spec.get("cell", {}).get("sites")
    if subckt.devices and fixed:
        raise PlaceError(f"{subckt.name}: a cell with devices takes its width from its columns, not from [cell] sites")
    if not subckt.devices and not fixed:
        raise PlaceError(f"{subckt.name}: a cell without devices needs [cell] sites")

    parts = {}
    fences = [[]]
    for index, group in enumerate(groups):
        if group.get("rib"):
            fences.append(("rib", None))
            fences.append([])
            continue
        parts[index] = _group_slots(subckt, group, index, by_name, used)
        fences[-1].append(index)
    missing = set(by_name) - used
    if missing:
        raise PlaceError(f"{subckt.name}: devices not placed: {', '.join(sorted(missing))}")
    terminals = _terminals(subckt)

    budget = template.data["placer"]["orders"]
    search = spec.get("cell", {}).get("order") == "search"
    choices = []
    sampled = []
    for fence in fences:
        if isinstance(fence, tuple):
            choices.append([[fence]])
            continue
        if not search:
            choices.append([[("group", (index, False)) for index in fence]])
            continue
        count = math.factorial(len(fence)) * 2 ** len(fence)
        if count <= budget:
            options = [[("group", (index, flip)) for index, flip in zip(perm, flips)]
                       for perm in itertools.permutations(fence)
                       for flips in itertools.product((False, True), repeat=len(perm))]
        else:
            # too many to try all: the source's order and a sample drawn with a fixed seed
            sampler = random.Random(len(fence))
            options = [[("group", (index, False)) for index in fence]]
            while len(options) < budget:
                perm = sampler.sample(fence, len(fence))
                options.append([("group", (index, sampler.random() < 0.5)) for index in perm])
            sampled.append((len(fence), count))
        choices.append(options)
    # each fenced stretch is chosen on its own, the stretches before it as already chosen
    order = []
    for options in choices:
        best = None
        for option in options:
            rows, _ = _assemble(parts, order + option, ())
            _mark_all(rows, terminals, subckt)
            score = _score(rows)
            if best is None or score < best[0]:
                best = (score, option)
        order += best[1]

    rows, boundaries = _assemble(parts, order, set(ribs))
    _mark_all(rows, terminals, subckt)
    return Placement(rows=rows, boundaries=boundaries, order=order, sampled=sampled)


def _terminals(subckt):
    terminals = {}
    for d in subckt.devices:
        for net in (d.drain, d.source):
            terminals[net] = terminals.get(net, 0) + d.fingers
        terminals[d.gate] = terminals.get(d.gate, 0) + 100
    return terminals


def _mark_contacts(row, terminals, ports):
    """A shared diffusion needs no contact when it is a series node between its two neighbours only."""
    for i, slot in enumerate(row):
        if slot.kind != "sd":
            continue
        inner = 0 < i < len(row) - 1 and row[i - 1].kind == "gate" and row[i + 1].kind == "gate"
        series = inner and terminals.get(slot.net, 0) == 2 and slot.net not in ports
        slot.contacted = not series


def _mark_all(rows, terminals, subckt):
    for row in rows.values():
        _mark_contacts(row, terminals, set(subckt.ports))


def pin_columns(rows, net):
    """Columns with a pin of the net: those where both rows carry it first, then gates, then diffusions."""
    found = []
    for i, (n, p) in enumerate(zip(rows["n"], rows["p"])):
        carried = [s for s in (n, p) if s.net == net and (s.kind == "gate" or (s.kind == "sd" and s.contacted))]
        if carried:
            found.append((len(carried) < 2, carried[0].kind != "gate", i))
    return [i for *_, i in sorted(found)]
