class UnknownGate(Exception):
    pass


def conducts(devices, values, start, rail, kind):
    """True if start reaches rail through devices of kind (n or p) that are on for these gate values."""
    unknown = [f"{d.name} (gate {d.gate})" for d in devices if d.gate not in values]
    if unknown:
        raise UnknownGate(f"gates on nets outside the table: {', '.join(unknown)}")
    on = [d for d in devices if d.kind == kind and values[d.gate] == (1 if kind == "n" else 0)]
    seen = {start}
    frontier = [start]
    while frontier:
        net = frontier.pop()
        if net == rail:
            return True
        for d in on:
            for a, b in ((d.drain, d.source), (d.source, d.drain)):
                if a == net and b not in seen:
                    seen.add(b)
                    frontier.append(b)
    return False
