from . import tech

CUTS = {
    # layer: (size, spacing)
    "licon": (tech.RULES["licon.1"], tech.RULES["licon.2"]),
    "mcon": (tech.RULES["ct.1"], tech.RULES["ct.2"]),
    "via": (tech.RULES["via.1a"], tech.RULES["via.2"]),
}


def fit(start, stop, layer):
    """Lower edges of as many cuts as fit in [start, stop], centred on the grid."""
    size, space = CUTS[layer]
    length = stop - start
    if length + 1e-9 < size:
        raise ValueError(f"{layer} does not fit in {length:.3f} um")
    count = int((length - size) / (size + space) + 1e-9) + 1
    used = count * size + (count - 1) * space
    first = start + tech.snap((length - used) / 2)
    return [round(first + index * (size + space), 4) for index in range(count)]


def column(canvas, layer, x0, y0, y1):
    """A column of cuts of one size starting at x0, filling y0..y1."""
    size = CUTS[layer][0]
    cuts = []
    for y in fit(y0, y1, layer):
        cuts.append(canvas.rect(layer, x0, y, x0 + size, y + size))
    return cuts


def row(canvas, layer, y0, x0, x1):
    """A row of cuts of one size starting at y0, filling x0..x1."""
    size = CUTS[layer][0]
    cuts = []
    for x in fit(x0, x1, layer):
        cuts.append(canvas.rect(layer, x, y0, x + size, y0 + size))
    return cuts
