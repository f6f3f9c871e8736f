"""One fixgain gain stage: pair, diode loads, tail, neutralisation and bleed."""

import os
import sys

# kit.py sits beside this file
folder = os.path.dirname(os.path.abspath(__file__))
if folder not in sys.path:
    sys.path.insert(0, folder)

import pya

import kit
import tail

# npn13G2 Nx=1 as the kit's PCell draws it, about its origin
HBT_LEFT, HBT_RIGHT = -3.35, 3.35
HBT_BOTTOM, HBT_TOP = -3.33, 3.78
COLLECTOR_BOTTOM, COLLECTOR_TOP = 1.01, 1.25
BASE_BOTTOM, BASE_TOP = -1.26, -1.02
PAD_LEFT, PAD_BOTTOM, PAD_RIGHT, PAD_TOP = -0.925, -0.785, 0.925, 0.77

# array pitch: footprints abut
PITCH_X = HBT_RIGHT - HBT_LEFT
PITCH_Y = HBT_TOP - HBT_BOTTOM
COLUMNS = 16
PATTERN = "pnnp" * 4
SIDES = ("p", "n")
OTHER = {"p": "n", "n": "p"}

# one hop: Via1 field above a collector strip, Metal2 up to the next pad; the
# field stands 0.6 um clear of the device's own emitter pad to keep their side
# coupling down
FIELD_LEFT, FIELD_BOTTOM, FIELD_RIGHT, FIELD_TOP = -0.875, 1.40, 0.875, 2.24
HOP_WIDTH = PAD_RIGHT - PAD_LEFT
HOP_LENGTH = PITCH_Y + PAD_BOTTOM - (FIELD_BOTTOM + FIELD_TOP) / 2
LIFT = (FIELD_BOTTOM + FIELD_TOP - COLLECTOR_BOTTOM - COLLECTOR_TOP) / 2

# rows of a half, from the channel centre line outward
GAP = 0.3
PAIR_Y = PITCH_Y - FIELD_BOTTOM + 0.05 + GAP / 2
BOTTOM_Y = PAIR_Y + PITCH_Y
TOP_Y = BOTTOM_Y + PITCH_Y
RAIL_Y = TOP_Y + PITCH_Y
TAIL_BUS = GAP / 2 + FIELD_TOP - FIELD_BOTTOM + 0.1

# horizontal lines of a half, the first side's line first
# the second side's middle line is taken from the top diode's pad, far from the first
BASE_LINES = ((PAIR_Y - 1.25, PAIR_Y - 0.85), (TAIL_BUS + 0.9, TAIL_BUS + 1.3))
OUT_LINES = ((PAIR_Y + 3.0, PAIR_Y + 3.4), (BOTTOM_Y + 1.9, BOTTOM_Y + 2.3))
MID_LINES = ((BOTTOM_Y + 3.3, BOTTOM_Y + 3.7), (TOP_Y + 2.3, TOP_Y + 2.7))

# ports at the stage edges: inputs and outputs this far from the channel centre line
PORT_OFFSET = 4.8
TOP_WIDTH = 2.0

# supply rails: the Metal2 rail starts where a pad would, and grows outward only,
# so that the supply hop keeps the shape of the others
RAIL_HEIGHT = 3.0
RAIL_FIELD = 0.425
TOP_RAIL = RAIL_FIELD + 0.42

# line metals, the first side's first; the two input lines of a half differ,
# since their coupling counts twice for a differential signal
LINE_METALS = {"IN": ("Metal4", "Metal3"), "MID": ("Metal3", "Metal4")}

# left end: verticals joining the halves' lines, from the stage's left edge
LEFT_VERTICALS = {"MIDP": 3.2, "MIDN": 5.6, "INP": 8.0, "INN": 9.4}
VERTICAL_METAL = "Metal5"
VERTICAL_WIDTH = 0.6
ARRAY_LEFT = 10.6

# dummy collector riser, beside the emitter pad
DUMMY_RISER = (1.2, 1.6)

# right end, from the array's right edge: the capacitors sit between the two
# output verticals, which keeps those apart
CAP_OFFSET = 4.3
CAP_SIZE = 7.2
OUT_VERTICALS = {"OUTP": 1.0, "OUTN": CAP_OFFSET + CAP_SIZE + 1.3}
EDGE_AFTER_CAP = CAP_SIZE + 1.3 + 2.0 + 3.5 + 2.0

# tail straps from the channel, at these gaps
TAIL_GAPS = (4, 7, 9, 12)

class Half:
    """Drawing frame of one half of the array: x as in the stage, y from the
    channel centre line outward, so the lower half is the upper one mirrored."""

    def __init__(self, cell, centre, outward, first):
        self.cell = cell
        self.centre = centre
        self.outward = outward
        self.first = first
        self.tag = "u" if outward > 0 else "l"

    def side(self, column):
        return PATTERN[column] if self.first == "p" else OTHER[PATTERN[column]]

    def line(self, lines, side):
        return lines[0] if side == self.first else lines[1]

    def y(self, value):
        return self.centre + self.outward * value

    def span(self, bottom, top):
        return tuple(sorted((self.y(bottom), self.y(top))))

    def rect(self, metal, left, bottom, right, top):
        low, high = self.span(bottom, top)
        return kit.box(self.cell, metal, left, low, right, high)

    def via(self, left, bottom, right, top, lower, upper):
        low, high = self.span(bottom, top)
        return kit.via(self.cell, left, low, right, high, lower, upper)

    def place(self, child, x, y):
        return kit.place(self.cell, child, x, self.y(y), 0, self.outward < 0)


def hop(half, x, device_y):
    """Via1 field above the collector strip of the device at device_y and Metal2 up
    to the pad one pitch beyond.  Returns the Via1 count."""
    counts = half.via(x + FIELD_LEFT, device_y + FIELD_BOTTOM, x + FIELD_RIGHT, device_y + FIELD_TOP,
                      "Metal1", "Metal2")
    half.rect("Metal1", x + PAD_LEFT, device_y + COLLECTOR_BOTTOM, x + PAD_RIGHT, device_y + FIELD_BOTTOM)
    half.rect("Metal2", x + PAD_LEFT, device_y + FIELD_BOTTOM - 0.05, x + PAD_RIGHT, device_y + PITCH_Y + PAD_BOTTOM)
    return counts["Via1"]


def record_hop(network, strip, field, pad, cuts, tap=None, lift=LIFT):
    """A hop's resistance: Metal1 from a collector strip up to the field, its
    cuts, Metal2 to the pad, split at tap = (node, distance from the field
    centre) if given.  An emitter hop's Metal1 belongs to the tail bus."""
    if lift:
        network.wire(strip, field + ".lift", "Metal1", lift, HOP_WIDTH)
        strip = field + ".lift"
    network.cuts(strip, field, "Via1", cuts)
    if tap is None:
        network.wire(field, pad, "Metal2", HOP_LENGTH, HOP_WIDTH)
    else:
        node, distance = tap
        network.wire(field, node, "Metal2", distance, HOP_WIDTH)
        network.wire(node, pad, "Metal2", HOP_LENGTH - distance, HOP_WIDTH)


def diode_short(half, x, device_y):
    """Collector to base in Metal1 beside the emitter pad, out of its shadow."""
    half.rect("Metal1", x + PAD_RIGHT, device_y + BASE_BOTTOM, x + 1.5, device_y + BASE_TOP)
    half.rect("Metal1", x + PAD_RIGHT, device_y + COLLECTOR_TOP - 0.24, x + 1.5, device_y + COLLECTOR_TOP)
    half.rect("Metal1", x + 1.15, device_y + BASE_BOTTOM, x + 1.5, device_y + COLLECTOR_TOP)


def dummy_off(half, x, device_y):
    """A dummy held off: base onto its emitter, which rises on Metal3, and the
    collector out through a hop's field to a Metal2 riser beside the column."""
    half.rect("Metal1", x - 0.3, device_y + BASE_TOP - 0.05, x + 0.3, device_y + PAD_BOTTOM + 0.05)
    half.via(x - 0.3, device_y - 0.3, x + 0.3, device_y + 0.3, "Metal2", "Metal3")
    half.via(x + FIELD_LEFT, device_y + FIELD_BOTTOM, x + FIELD_RIGHT, device_y + FIELD_TOP, "Metal1", "Metal2")
    half.rect("Metal1", x + PAD_LEFT, device_y + COLLECTOR_BOTTOM, x + PAD_RIGHT, device_y + FIELD_BOTTOM)
    half.rect("Metal2", x + PAD_LEFT, device_y + FIELD_BOTTOM - 0.05, x + DUMMY_RISER[1], device_y + FIELD_TOP + 0.05)


def draw_half(half, hbt, origin, network, name, indices):
    """Devices, hops and lines of one half; indices counts instances per side."""
    field_middle = (FIELD_BOTTOM + FIELD_TOP) / 2
    for column in range(-1, COLUMNS + 1):
        x = column_x(origin, column)
        for device_y in (PAIR_Y, BOTTOM_Y, TOP_Y):
            half.place(hbt, x, device_y)

        # dummies: collector on the supply rail, base and emitter on the half's
        # first middle line (Metal3), so one VBE across them and no current.  With all three
        # terminals on one net the HBT model's operating point stalls.
        if column in (-1, COLUMNS):
            for device_y in (PAIR_Y, BOTTOM_Y, TOP_Y):
                dummy_off(half, x, device_y)
            half.rect("Metal3", x - 0.35, PAIR_Y - 0.35, x + 0.35, TOP_Y + 0.35)
            half.rect("Metal2", x + DUMMY_RISER[0], PAIR_Y + FIELD_BOTTOM - 0.05, x + DUMMY_RISER[1], RAIL_Y)
            continue

        side = half.side(column)
        k = indices[side]
        indices[side] += 1
        node = lambda part: f"{name}.{side}.{part}.{k}"
        inner = lambda part: f"{name}.{side}.{part}.{k}".replace(f".{side}.", f".{side}.via.", 1)

        # emitter hop from the tail bus, then output, middle and supply hops
        cuts = hop(half, x, PAIR_Y - PITCH_Y)
        record_hop(network, f"{name}.tail.{half.tag}.{column}", inner("pair.e"), node("pair.e"), cuts, lift=0)
        cuts = hop(half, x, PAIR_Y)
        record_hop(network, node("pair.c"), inner("pair.c"), node("bot.e"), cuts)
        diode_short(half, x, BOTTOM_Y)
        cuts = hop(half, x, BOTTOM_Y)
        low, high = half.line(MID_LINES, side)
        if side == half.first:
            mid_tap = inner("mid")
            record_hop(network, node("bot.c"), inner("bot.c"), node("top.e"), cuts,
                       (mid_tap, (low + high) / 2 - BOTTOM_Y - field_middle))
        else:
            mid_tap = node("top.e")
            record_hop(network, node("bot.c"), inner("bot.c"), node("top.e"), cuts)
        diode_short(half, x, TOP_Y)
        cuts = hop(half, x, TOP_Y)
        record_hop(network, node("top.c"), inner("top.c"), f"{name}.vcc.{half.tag}.{column}", cuts)

        # middle node onto its line: from the hop, or by a Metal3 stub from the top diode's pad
        line_metal = half.line(LINE_METALS["MID"], side)
        if side == half.first:
            counts = half.via(x - 0.6, low + 0.05, x + 0.6, high - 0.05, "Metal2", "Metal3")
            kit.stack_counts(network, mid_tap, f"{name}.mid{side}.{half.tag}.{column}", counts, mid_tap)
        else:
            counts = half.via(x - 0.3, TOP_Y - 0.45, x + 0.3, TOP_Y + 0.45, "Metal2", "Metal3")
            kit.stack_counts(network, mid_tap, inner("mid"), counts, mid_tap)
            half.rect("Metal3", x - 0.35, TOP_Y - 0.5, x + 0.35, high)
            counts = half.via(x - 0.3, low + 0.05, x + 0.3, high - 0.05, "Metal3", line_metal)
            network.wire(inner("mid"), inner("mid") + ".stub", "Metal3", high - TOP_Y, 0.7)
            kit.stack_counts(network, inner("mid") + ".stub", f"{name}.mid{side}.{half.tag}.{column}", counts,
                         inner("mid") + ".stub")

        # output taken at the bottom diode's emitter pad, by a Metal3 stub to its line
        low, high = half.line(OUT_LINES, side)
        counts = half.via(x - 0.3, BOTTOM_Y - 0.45, x + 0.3, BOTTOM_Y + 0.45, "Metal2", "Metal3")
        kit.stack_counts(network, node("bot.e"), inner("out"), counts, inner("out"))
        stub_low, stub_high = sorted((BOTTOM_Y, (low + high) / 2))
        half.rect("Metal3", x - 0.35, min(stub_low, low), x + 0.35, max(stub_high, high))
        network.wire(inner("out"), inner("stub"), "Metal3", stub_high - stub_low, 0.7)
        counts = half.via(x - 0.3, low + 0.05, x + 0.3, high - 0.05, "Metal3", "Metal4")
        kit.stack_counts(network, inner("stub"), f"{name}.out{side}.{half.tag}.{column}", counts, inner("stub"))

        # base: side pad, Via1, Metal2 stub to its line
        half.rect("Metal1", x + 0.9, PAIR_Y - 1.8, x + 2.6, PAIR_Y + BASE_TOP)
        half.via(x + 1.8, PAIR_Y - 1.75, x + 2.5, PAIR_Y - 1.35, "Metal1", "Metal2")
        low, high = half.line(BASE_LINES, side)
        half.rect("Metal2", x + 1.75, min(low, PAIR_Y - 1.8), x + 2.55, max(high, PAIR_Y - 1.3))
        half.via(x + 1.8, low + 0.05, x + 2.5, high - 0.05, "Metal2", half.line(LINE_METALS["IN"], side))

    # lines along the half
    for side in SIDES:
        for lines, metals, tag in ((MID_LINES, LINE_METALS["MID"], "mid"), (OUT_LINES, ("Metal4", "Metal4"), "out")):
            low, high = half.line(lines, side)
            metal = half.line(metals, side)
            for column in range(COLUMNS - 1):
                network.wire(f"{name}.{tag}{side}.{half.tag}.{column}", f"{name}.{tag}{side}.{half.tag}.{column + 1}",
                             metal, PITCH_X, high - low)

    # supply rail: Metal2 under TopMetal1, a stack at every column
    left, right = column_x(origin, -1) + PAD_LEFT, column_x(origin, COLUMNS) + DUMMY_RISER[1]
    half.rect("Metal2", left, RAIL_Y + PAD_BOTTOM, right, RAIL_Y + PAD_BOTTOM + RAIL_HEIGHT)
    for column in range(-1, COLUMNS + 1):
        x = column_x(origin, column)
        counts = half.via(x - 0.6, RAIL_Y - RAIL_FIELD, x + 0.6, RAIL_Y + RAIL_FIELD, "Metal2", "TopMetal1")
        kit.stack_counts(network, f"{name}.vcc.{half.tag}.{column}", f"{name}.vcc.{half.tag}.{column}.top",
                     counts, f"{name}.vcc.{half.tag}.{column}")
        if column < COLUMNS:
            for metal, width, suffix in (("Metal2", RAIL_HEIGHT, ""), ("TopMetal1", 2 * TOP_RAIL, ".top")):
                network.wire(f"{name}.vcc.{half.tag}.{column}{suffix}", f"{name}.vcc.{half.tag}.{column + 1}{suffix}",
                             metal, PITCH_X, width)


def column_x(origin, column):
    """Centre of a column; columns -1 and COLUMNS are the dummies."""
    return origin + (column + 1) * PITCH_X


def gap_node(name, gap):
    """Tail bus node at a gap; the middle one is where the two sides' currents merge."""
    return f"{name}.tail" if gap == COLUMNS // 2 else f"{name}.tail.gap.{gap}"


def gap_x(origin, gap):
    """Centre of the gap before column gap."""
    return column_x(origin, gap) - PITCH_X / 2


def draw(layout, network, name):
    cell = layout.create_cell(f"gain_stage_{name}")
    hbt = kit.pcell(layout, "npn13G2", Nx=1)

    # vertical plan, from the bottom: VSS rail, BIAS line, tail, lower rail, array, upper rail
    rail_edge = RAIL_Y + PAD_BOTTOM + RAIL_HEIGHT
    centre = kit.snap(tail.HEIGHT + rail_edge)
    height = kit.snap(centre + rail_edge)
    origin = ARRAY_LEFT - HBT_LEFT
    array_right = column_x(origin, COLUMNS) + HBT_RIGHT
    cap_x = array_right + CAP_OFFSET
    width = kit.snap(cap_x + EDGE_AFTER_CAP)

    # the two halves, mirrored, the lower with its sides swapped
    indices = {"p": 0, "n": 0}
    halves = [Half(cell, centre, 1, "p"), Half(cell, centre, -1, "n")]
    for half in halves:
        draw_half(half, hbt, origin, network, name, indices)

    # channel: Metal1 bus joining both halves' emitter fields, stacks up to the tail straps
    first_gap, last_gap = gap_x(origin, 0), gap_x(origin, COLUMNS)
    kit.box(cell, "Metal1", first_gap, centre - TAIL_BUS, last_gap, centre + TAIL_BUS)
    field_offset = GAP / 2 + (FIELD_TOP - FIELD_BOTTOM) / 2 + 0.05
    for column in range(COLUMNS):
        for tag in ("u", "l"):
            network.wire(f"{name}.tail.{tag}.{column}", f"{name}.tail.bus.{column}", "Metal1", field_offset, HOP_WIDTH)
        network.wire(gap_node(name, column), f"{name}.tail.bus.{column}", "Metal1", PITCH_X / 2, 2 * TAIL_BUS)
        network.wire(f"{name}.tail.bus.{column}", gap_node(name, column + 1), "Metal1", PITCH_X / 2, 2 * TAIL_BUS)
    for gap in TAIL_GAPS:
        x = gap_x(origin, gap)
        kit.record_stack(network, cell, (x - 0.5, centre - 0.6, x + 0.5, centre + 0.6), "Metal1", "Metal5",
                     gap_node(name, gap), f"{name}.tail.top.{gap}")

    # left end: inputs and middle nodes joined across the halves
    upper, lower = halves
    for net, side in (("INP", "p"), ("INN", "n"), ("MIDP", "p"), ("MIDN", "n")):
        x = LEFT_VERTICALS[net]
        lines = BASE_LINES if net.startswith("IN") else MID_LINES
        ends = []
        for half in halves:
            low, high = half.line(lines, side)
            line_metal = half.line(LINE_METALS[net[:-1]], side)
            if net.startswith("MID"):
                end = column_x(origin, COLUMNS) + 0.65
            elif side == half.first:
                end = cap_x - 0.15
            else:
                end = column_x(origin, COLUMNS - 1) + 2.6
            half.rect(line_metal, x, low, end, high)
            half.via(x + 0.05, low + 0.05, x + VERTICAL_WIDTH - 0.05, high - 0.05, line_metal, VERTICAL_METAL)
            ends.append(half.y((low + high) / 2))
        if net.startswith("IN"):
            port_y = centre + (PORT_OFFSET if side == "p" else -PORT_OFFSET)
            ends.append(port_y + 0.95 if side == "p" else port_y - 0.95)
            middle = x + VERTICAL_WIDTH / 2
            kit.via(cell, middle - 0.46, port_y - 0.46, middle + 0.46, port_y + 0.46, VERTICAL_METAL, "TopMetal2")
            kit.box(cell, "TopMetal2", 0, port_y - TOP_WIDTH / 2, middle + TOP_WIDTH / 2, port_y + TOP_WIDTH / 2)
        kit.box(cell, VERTICAL_METAL, x, min(ends) - 0.3, x + VERTICAL_WIDTH, max(ends) + 0.3)
        if net.startswith("MID"):
            for half in halves:
                low, high = half.line(lines, side)
                network.wire(f"{name}.mid{side}.{half.tag}.0", f"{name}.mid{side}.{half.tag}.left",
                             half.line(LINE_METALS["MID"], side), column_x(origin, 0) - x, high - low)
            network.wire(f"{name}.mid{side}.u.left", f"{name}.mid{side}.l.left", VERTICAL_METAL,
                         abs(ends[0] - ends[1]), VERTICAL_WIDTH)

    # right end: outputs joined across the halves on TopMetal1, leaving on TopMetal2
    for net, side in (("OUTP", "n"), ("OUTN", "p")):
        x = array_right + OUT_VERTICALS[net]
        middle = x + TOP_WIDTH / 2
        ends = []
        for half in halves:
            low, high = half.line(OUT_LINES, side)
            half.rect("Metal4", column_x(origin, 0) - 0.35, low, middle + 0.5, high)
            counts = half.via(middle - 0.5, (low + high) / 2 - 0.25, middle + 0.5, (low + high) / 2 + 0.25,
                              "Metal4", "TopMetal1")
            end = f"{name}.out{side}.{half.tag}.end"
            network.wire(f"{name}.out{side}.{half.tag}.{COLUMNS - 1}", end, "Metal4",
                         middle - column_x(origin, COLUMNS - 1), high - low)
            kit.stack_counts(network, end, end + ".top", counts, end)
            ends.append(half.y((low + high) / 2))
        port_y = centre + (PORT_OFFSET if net == "OUTP" else -PORT_OFFSET)
        kit.box(cell, "TopMetal1", x, min(ends) - 0.7, x + TOP_WIDTH, max(ends) + 0.7)
        for half, y in zip(halves, ends):
            network.wire(f"{name}.out{side}.{half.tag}.end.top", f"{name}.out{side}.exit", "TopMetal1",
                         abs(y - port_y), TOP_WIDTH)
        counts = kit.via(cell, middle - 0.46, port_y - 0.46, middle + 0.46, port_y + 0.46, "TopMetal1", "TopMetal2")
        network.cuts(f"{name}.out{side}.exit", f"{name}.out{side}.exit.top", "TopVia2", counts["TopVia2"])
        network.wire(f"{name}.out{side}.exit.top", f"{name}.{side}.tap", "TopMetal2", width - middle, TOP_WIDTH)
        plate = cap_x + CAP_SIZE / 2
        kit.box(cell, "TopMetal2", min(middle, plate) - TOP_WIDTH / 2, port_y - TOP_WIDTH / 2, width,
                port_y + TOP_WIDTH / 2)

        # neutralisation: top plate on this output, bottom plate on the opposite input
        cap = kit.pcell(layout, "cmim", w=f"{CAP_SIZE}u", l=f"{CAP_SIZE}u")
        kit.place(cell, cap, cap_x, port_y - CAP_SIZE / 2)
        kit.via(cell, plate - 0.46, port_y - 0.46, plate + 0.46, port_y + 0.46, "TopMetal1", "TopMetal2")
        input_half = upper if net == "OUTP" else lower
        low, high = input_half.line(BASE_LINES, input_half.first)
        input_half.via(cap_x - 0.5, (low + high) / 2 - 0.15, cap_x - 0.2, (low + high) / 2 + 0.15, "Metal4", "Metal5")

    # supply: TopMetal1 rails over both halves, joined at both edges
    for half in halves:
        half.rect("TopMetal1", 0, RAIL_Y - TOP_RAIL, width, RAIL_Y + TOP_RAIL)
    for left in (0, width - TOP_WIDTH):
        kit.box(cell, "TopMetal1", left, centre - RAIL_Y - TOP_RAIL, left + TOP_WIDTH, centre + RAIL_Y + TOP_RAIL)
    for half in halves:
        network.wire(f"{name}.vcc.{half.tag}.-1.top", f"{name}.vcc.{half.tag}.left", "TopMetal1",
                     origin - TOP_WIDTH / 2, 2 * TOP_RAIL)
        network.wire(f"{name}.vcc.{half.tag}.{COLUMNS}.top", f"{name}.vcc.{half.tag}.right", "TopMetal1",
                     width - TOP_WIDTH / 2 - column_x(origin, COLUMNS), 2 * TOP_RAIL)
        network.wire(f"{name}.vcc.{half.tag}.left", f"{name}.vcc", "TopMetal1", RAIL_Y, TOP_WIDTH)
    network.wire(f"{name}.vcc.u.right", f"{name}.vcc.l.right", "TopMetal1", 2 * RAIL_Y, TOP_WIDTH)

    pins = {
        "VCC": [("TopMetal1", pya.DBox(0, centre + RAIL_Y - TOP_RAIL, width, centre + RAIL_Y + TOP_RAIL)),
                ("TopMetal1", pya.DBox(0, centre - RAIL_Y - TOP_RAIL, width, centre - RAIL_Y + TOP_RAIL))],
        "INP": [("TopMetal2", pya.DBox(0, centre + PORT_OFFSET - 1, TOP_WIDTH, centre + PORT_OFFSET + 1))],
        "INN": [("TopMetal2", pya.DBox(0, centre - PORT_OFFSET - 1, TOP_WIDTH, centre - PORT_OFFSET + 1))],
        "OUTP": [("TopMetal2", pya.DBox(width - TOP_WIDTH, centre + PORT_OFFSET - 1, width, centre + PORT_OFFSET + 1))],
        "OUTN": [("TopMetal2", pya.DBox(width - TOP_WIDTH, centre - PORT_OFFSET - 1, width, centre - PORT_OFFSET + 1))],
    }
    straps = [(gap_x(origin, gap), f"{name}.tail.top.{gap}") for gap in TAIL_GAPS]
    pins.update(tail.draw(cell, network, name, gap_x(origin, COLUMNS // 2), straps, centre, width, height))
    kit.box(cell, "prBoundary", 0, 0, width, height)
    return kit.Block(cell, width, height, pins)
