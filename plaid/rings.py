import numpy as np


def reach(taps, contacts, resolution=0.02):
    """Longest distance in um from any point of the tap Activ to a contact on it, measured
    along the Activ (4-connected steps over a raster). The raster moves each edge by up to
    half a step, so one step is added and the figure is an upper bound. Unreachable Activ
    gives infinity."""
    if not taps:
        raise ValueError("no tap Activ to measure")
    x0 = min(b[0] for b in taps)
    y0 = min(b[1] for b in taps)
    x1 = max(b[2] for b in taps)
    y1 = max(b[3] for b in taps)
    nx = int(round((x1 - x0) / resolution)) + 1
    ny = int(round((y1 - y0) / resolution)) + 1
    activ = np.zeros((ny, nx), dtype=bool)
    seed = np.zeros_like(activ)

    def cells(box):
        i0 = int(round((box[0] - x0) / resolution))
        i1 = int(round((box[2] - x0) / resolution))
        j0 = int(round((box[1] - y0) / resolution))
        j1 = int(round((box[3] - y0) / resolution))
        return slice(max(j0, 0), max(j1, 0)), slice(max(i0, 0), max(i1, 0))

    for box in taps:
        activ[cells(box)] = True
    for box in contacts:
        seed[cells(box)] = True
    seed &= activ
    if not seed.any():
        return float("inf")

    reached = seed.copy()
    frontier = seed.copy()
    steps = 0
    while frontier.any():
        grown = np.zeros_like(frontier)
        grown[1:, :] |= frontier[:-1, :]
        grown[:-1, :] |= frontier[1:, :]
        grown[:, 1:] |= frontier[:, :-1]
        grown[:, :-1] |= frontier[:, 1:]
        frontier = grown & activ & ~reached
        reached |= frontier
        if frontier.any():
            steps += 1
    if (activ & ~reached).any():
        return float("inf")
    return round((steps + 1) * resolution, 6)
