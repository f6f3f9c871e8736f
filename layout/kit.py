"""Drawing helpers for the fixgain layout: kit PCells, boxes, via arrays, labels."""

import pya

LIBRARY = "SG13_dev"

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "TopVia2": (133, 0),
    "TopMetal2": (134, 0),
    "MIM": (36, 0),
    "prBoundary": (189, 4),
}
PIN, LABEL = 2, 25

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
CUT_BELOW = {"Metal2": "Via1", "Metal3": "Via2", "Metal4": "Via3", "Metal5": "Via4",
             "TopMetal1": "TopVia1", "TopMetal2": "TopVia2"}

# cut size, cut space in an array, enclosure by the lower and the upper metal
CUT_RULES = {
    "Via1": (0.19, 0.29, 0.05, 0.05),
    "Via2": (0.19, 0.29, 0.05, 0.05),
    "Via3": (0.19, 0.29, 0.05, 0.05),
    "Via4": (0.19, 0.29, 0.05, 0.05),
    "TopVia1": (0.42, 0.42, 0.10, 0.42),
    "TopVia2": (0.90, 1.06, 0.50, 0.50),
}
GRID = 0.005


class Block:
    """A drawn block: its cell at the origin, its size, and where its nets may be reached."""

    def __init__(self, cell, width, height, pins):
        self.cell = cell
        self.width = width
        self.height = height
        self.pins = pins


def snap(value):
    return round(value / GRID) * GRID


def layer(layout, name, purpose=0):
    number, datatype = LAYERS[name]
    return layout.layer(number, purpose or datatype)


def pcell(layout, name, **parameters):
    """One kit PCell variant, made on its own."""
    cell = layout.create_cell(name, LIBRARY, parameters)
    if cell is None:
        raise RuntimeError(f"the kit has no PCell {name!r} (is KLAYOUT_PATH set?)")
    return cell


def place(parent, child, x, y, rotation=0, mirror=False):
    transform = pya.DCplxTrans(1.0, rotation, mirror, pya.DVector(x, y))
    return parent.insert(pya.DCellInstArray(child.cell_index(), transform))


def box(cell, name, left, bottom, right, top):
    shape = pya.DBox(snap(left), snap(bottom), snap(right), snap(top))
    cell.shapes(layer(cell.layout(), name)).insert(shape)
    return shape


def cut_array(left, bottom, right, top, cut):
    """Cut boxes centred in an area, and their count."""
    size, space, _, _ = CUT_RULES[cut]
    pitch = size + space
    columns = max(0, int((right - left - size) / pitch + 1e-9) + 1)
    rows = max(0, int((top - bottom - size) / pitch + 1e-9) + 1)
    if right - left < size or top - bottom < size:
        return []
    x0 = snap((left + right - (columns - 1) * pitch - size) / 2)
    y0 = snap((bottom + top - (rows - 1) * pitch - size) / 2)
    return [pya.DBox(x0 + c * pitch, y0 + r * pitch, x0 + c * pitch + size, y0 + r * pitch + size)
            for c in range(columns) for r in range(rows)]


def via(cell, left, bottom, right, top, lower, upper):
    """Cuts from metal lower up to metal upper over one area, with every metal
    between drawn over it.  The area is the cut field; each metal is grown by
    its enclosure.  Returns {cut layer: count}."""
    first, last = METALS.index(lower), METALS.index(upper)
    if last <= first:
        raise ValueError(f"via from {lower} up to {upper}")
    counts = {}
    for metal in METALS[first + 1:last + 1]:
        cut = CUT_BELOW[metal]
        size, space, below, above = CUT_RULES[cut]
        cuts = cut_array(left, bottom, right, top, cut)
        if not cuts:
            raise ValueError(f"{cut} does not fit in {right - left:.3f} x {top - bottom:.3f} um")
        for shape in cuts:
            cell.shapes(layer(cell.layout(), cut)).insert(shape)
        box(cell, METALS[METALS.index(metal) - 1], left - below, bottom - below, right + below, top + below)
        box(cell, metal, left - above, bottom - above, right + above, top + above)
        counts[cut] = len(cuts)
    return counts


def label(cell, metal, x, y, text):
    """Port label on the metal's label layer, over a drawn shape of this cell."""
    number, _ = LAYERS[metal]
    cell.shapes(cell.layout().layer(number, LABEL)).insert(pya.DText(text, x, y))


def pin(cell, metal, left, bottom, right, top, text):
    """Pin shape and its label, on a metal already drawn there."""
    number, _ = LAYERS[metal]
    shape = pya.DBox(snap(left), snap(bottom), snap(right), snap(top))
    cell.shapes(cell.layout().layer(number, PIN)).insert(shape)
    label(cell, metal, shape.center().x, shape.center().y, text)
    return shape


def stack_counts(network, first, last, counts, stem):
    """Record a via stack as its cut layers in series."""
    order = [cut for cut in ("Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2") if cut in counts]
    node = first
    for number, cut in enumerate(order):
        following = last if number == len(order) - 1 else f"{stem}.{cut}"
        network.cuts(node, following, cut, counts[cut])
        node = following


def record_stack(network, cell, box, lower, upper, first, last):
    """Draw a via stack and record it."""
    counts = via(cell, *box, lower, upper)
    stack_counts(network, first, last, counts, first)
    return counts
