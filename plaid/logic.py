"""The function of PLAID's state-holding cells, from which their benches, hardening states and
gate-level references are derived. RESET_B at 0 forces Y to 0 from any inputs (design review C1)."""

import itertools
from collections import deque


class LogicError(Exception):
    pass


def c2(a, b, y):
    """Muller C-element: Y follows A and B where they agree and holds where they differ."""
    return a if a == b else y


def c3(a, b, c, y):
    """3-input C-element: Y rises when all three are 1, falls when all three are 0, holds otherwise."""
    return a if a == b == c else y


def c2p(a, p, y):
    """Asymmetric C-element, Y = A (P + Y): rises when A = P = 1, falls when A = 0 whatever P is,
    and holds when A = 1 and P = 0. P is the plus-only input."""
    return a & (p | y)


# cell: (inputs in port order, next Y from the inputs in that order and Y)
CELLS = {
    "C2R": (("A", "B"), c2),
    "C3": (("A", "B", "C"), c3),
    "C2P": (("A", "P"), c2p),
}


def inputs(cell):
    if cell not in CELLS:
        raise LogicError(f"no function is written for {cell}")
    return CELLS[cell][0]


def next_y(cell, levels, y, reset_b=1, function=None):
    """Y after the inputs settle at `levels` ({pin: 0 or 1}) from Y."""
    pins = inputs(cell)
    missing = [pin for pin in pins if pin not in levels]
    if missing:
        raise LogicError(f"{cell}: no level for {', '.join(missing)}")
    if not reset_b:
        return 0
    rule = function or CELLS[cell][1]
    return rule(*(levels[pin] for pin in pins), y)


def codes(cell):
    """Every input code of the cell, as {pin: level}, in binary order of the ports."""
    pins = inputs(cell)
    return [dict(zip(pins, bits)) for bits in itertools.product((0, 1), repeat=len(pins))]


def code_name(cell, levels):
    return "".join(f"{pin.lower()}{levels[pin]}" for pin in inputs(cell))


def states(cell, function=None):
    """Every state the cell can hold or be driven in: (name, steps, Y), where steps are the input
    levels from reset (RESET_B with the inputs) that reach it, shortest first, and the last step
    holds the state. A state is driven when its code sets Y whatever Y was, held otherwise."""
    pins = inputs(cell)
    rule = function or CELLS[cell][1]
    key = lambda levels: tuple(levels[pin] for pin in pins)  # noqa: E731
    start = {}
    queue = deque()
    for levels in codes(cell):
        # reset holds Y at 0, and its release lets the inputs set Y where they drive it
        first = (key(levels), next_y(cell, levels, 0, function=rule))
        if first not in start:
            start[first] = [dict(levels, RESET_B=0), dict(levels, RESET_B=1)]
            queue.append(first)
    while queue:
        code, y = queue.popleft()
        for levels in codes(cell):
            following = (key(levels), next_y(cell, levels, y, function=rule))
            if following not in start:
                start[following] = start[(code, y)] + [dict(levels, RESET_B=1)]
                queue.append(following)
    found = []
    for levels in codes(cell):
        for y in (0, 1):
            if (key(levels), y) not in start:
                continue
            set_from = {next_y(cell, levels, before, function=rule) for before in (0, 1)}
            kind = "held" if len(set_from) == 2 else "driven"
            found.append((f"{kind}{y}_{code_name(cell, levels)}", start[(key(levels), y)], y))
    return found
