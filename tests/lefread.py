
def macros(path):
    """Pins and obstructions of every macro in a LEF file, as rectangles by layer."""
    cells = {}
    cell = pin = layer = None
    in_obs = False
    for number, raw in enumerate(open(path), 1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        words = line.replace(";", " ").split()
        if words[0] == "MACRO":
            cell = cells.setdefault(words[1], {"pins": {}, "obs": {}, "size": None, "antenna": {}})
        elif cell is None:
            continue
        elif words[0] == "SIZE":
            cell["size"] = (float(words[1]), float(words[3]))
        elif words[0] == "PIN":
            name = words[1]
            pin = cell["pins"].setdefault(name, {})
        elif words[0] in ("ANTENNAGATEAREA", "ANTENNADIFFAREA"):
            cell["antenna"][(name, words[0])] = float(words[1])
        elif words[0] == "OBS":
            in_obs = True
        elif words[0] == "LAYER":
            layer = words[1]
        elif words[0] == "RECT":
            box = tuple(float(v) for v in words[1:5])
            if len(box) != 4:
                raise ValueError(f"{path}:{number}: cannot read '{line}'")
            target = cell["obs"] if in_obs else pin
            if target is None:
                raise ValueError(f"{path}:{number}: RECT outside a pin or OBS")
            target.setdefault(layer, []).append(box)
        elif words[0] == "END":
            if len(words) == 1 and in_obs:
                in_obs = False
            elif len(words) > 1 and pin is not None and words[1] in cell["pins"]:
                pin = None
            elif len(words) > 1 and words[1] in cells:
                cell = None
    return cells


def spacing(a, b):
    dx = max(a[0] - b[2], b[0] - a[2], 0.0)
    dy = max(a[1] - b[3], b[1] - a[3], 0.0)
    return (dx * dx + dy * dy) ** 0.5 if dx > 0 and dy > 0 else max(dx, dy)
