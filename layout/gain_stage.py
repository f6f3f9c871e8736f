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

# Each half is a cross-coupled quad: the upper half holds side p in its left
# eight columns and side n in its right eight, the lower half the reverse, so
# every device is two diagonal blocks of eight about the array centre and each
# line spans eight columns.  A gap at the centre holds the joins.
PITCH_X = HBT_RIGHT - HBT_LEFT
PITCH_Y = HBT_TOP - HBT_BOTTOM
COLUMNS = 16
BLOCK = COLUMNS // 2
CENTRE_GAP = 3.5
SIDES = ("p", "n")
OTHER = {"p": "n", "n": "p"}

# one hop: Via1 field above a collector strip, Metal2 up to the next pad; the
# field stands 0.6 um clear of the device's own emitter pad to keep their side
# coupling down
FIELD_LEFT, FIELD_BOTTOM, FIELD_RIGHT, FIELD_TOP = -0.875, 1.40, 0.875, 2.24
HOP_WIDTH = PAD_RIGHT - PAD_LEFT
HOP_LENGTH = PITCH_Y + PAD_BOTTOM - (FIELD_BOTTOM + FIELD_TOP) / 2
LIFT = (FIELD_BOTTOM + FIELD_TOP - COLLECTOR_BOTTOM - COLLECTOR_TOP) / 2

# The output hop, pair collector to bottom diode emitter, is in series with the
# pair's collector and so with no part of the gain.  It is drawn narrow, since
# every square of it loads an output.
OUTPUT_HOP = 0.7

# rows of a half, from the channel centre line outward
GAP = 0.3
PAIR_Y = PITCH_Y - FIELD_BOTTOM + 0.05 + GAP / 2
BOTTOM_Y = PAIR_Y + PITCH_Y
TOP_Y = BOTTOM_Y + PITCH_Y
RAIL_Y = TOP_Y + PITCH_Y
TAIL_BUS = GAP / 2 + FIELD_TOP - FIELD_BOTTOM + 0.1

# one track a kind in each half, split at the centre between the two sides:
# (bottom, top, metal), measured outward from the channel centre line
TRACKS = {
    "in": (PAIR_Y - 2.45, PAIR_Y + 0.55, "Metal5"),
    "out": (BOTTOM_Y - 0.82, BOTTOM_Y + 0.82, "TopMetal1"),
    "mid": (TOP_Y - 2.5, TOP_Y - 1.0, "Metal3"),
}

# Joins across the centre.  Side n's upper segment (right) and lower segment
# (left) both run on to one straight vertical on the track's own metal; side
# p's cross it on a Z of a metal of their own, from the end of the upper-left
# segment to the start of the lower-right one, through a via field at each end.
# (kind, side): x from the centre, width, metal; a Z's x is its left vertical's
STRAIGHT = {"out": (0.0, 1.64, "TopMetal1"), "in": (1.4, 1.2, "Metal5"), "mid": (-1.4, 1.0, "Metal3")}
CROSSING = {"out": (-3.6, 2.0, "TopMetal2"), "in": (-3.2, 1.6, "Metal4"), "mid": (-2.95, 1.4, "Metal2")}
# a Z's via fields reach back along its segment, for more cuts
PAD_BACK = {"out": 3.0, "in": 1.8, "mid": 0.0}

# stage edges: input and output access on the input track's metal
PORT_WIDTH = TRACKS["in"][1] - TRACKS["in"][0]
TOP_WIDTH = 2.0

# supply rails: the Metal2 rail starts where a pad would, and grows outward only,
# so that the supply hop keeps the shape of the others
RAIL_HEIGHT = 3.0
RAIL_FIELD = 0.425
TOP_RAIL = RAIL_FIELD + 0.42

# Each half's rail carries the two sides' differential current from one block
# to the other, so TopMetal1 over the Metal2 rail and TopMetal2 over both,
# joined at every column: (inner edge, outer edge) from the rail's centre line
# TopMetal2 lies on the inner side, 5 um clear of the VSS bus under the lower
# half (TM2.bR), over the top diodes' supply hops.
RAILS = {"Metal2": (PAD_BOTTOM, PAD_BOTTOM + RAIL_HEIGHT), "TopMetal1": (-4.3, PAD_BOTTOM + RAIL_HEIGHT),
         "TopMetal2": (-5.0, -1.0)}
RAIL_EDGE = RAIL_Y + max(outer for _, outer in RAILS.values())
RAIL_SPAN = 3.0
# the tail straps cross the lower rail between columns on Metal4
RAIL_SPAN_BY_STRAP = 2.4

# dummy collector riser, beside the emitter pad
DUMMY_RISER = (1.2, 1.6)

# Neutralisation at the left end of the array where both its nets end: each
# bottom plate abuts its input track, and its top plate is strapped to the
# output track of the other half.  Both input tracks pass between the plates,
# and each plate keeps 1.2 um from the other input's track, which sets CAP_Y;
# each stage gives its own plate width.  At this end each capacitor is within
# 10 ohm of the node where the extraction joins its nets' transistors, the
# leftmost of each.
CAP_Y = 4.6
CAP_MARGIN = 0.6
CAP_LEFT = TOP_WIDTH + 1.64 + CAP_MARGIN
FEED_WIDTH = 5.0
STRIP = 1.64
EDGE_AFTER_ARRAY = 0.6 + STRIP + 1.64 + TOP_WIDTH

# Common-mode damping of the first stage, in a strip at its left edge.  Each
# input's rppd lies along the channel between the input feeds, on its own
# feed's side, and a TopMetal1 strap takes its far end across the channel to a
# MIM in the other half, whose bottom plate sits on that half's middle track:
# the other side's middle node.  The long part of each branch is the strap,
# behind the resistor, so that its capacitance stays off the middle node.
DAMPING_WIDTH = 15.6
DAMPING_RESISTOR = {"w": "2u", "l": "5.9u"}
DAMPING_CAP = {"w": "14.1u", "l": "11.7u"}
# resistor bodies: the first's left end, the second's step to the right, the
# body's centre line from the channel centre
DAMPING_BODY_LEFT = TOP_WIDTH + 2.0
DAMPING_STEP = 4.0
DAMPING_BODY_Y = 1.7
# MIM: left edge 1.64 um of TopMetal1 space clear of the supply vertical, and
# between the input feed and the supply rail's TopMetal1
DAMPING_MIM_LEFT = TOP_WIDTH + 1.7 - 0.15
DAMPING_MIM_Y = 9.7
# bottom plate tab above the MIM, where the middle track climbs to Metal5
DAMPING_TAB = (15.5, 17.3)
DAMPING_TAB_TOP = 24.0

# tail straps from the channel, at these gaps
TAIL_GAPS = (4, 7, 9, 12)

# DC current of one instance for the density check: 120% of 4.4 mA over 32
INSTANCE_AMPERES = 1.2 * 4.4e-3 / COLUMNS / 2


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
        """The side of a column: the first side's block is on the left."""
        return self.first if column < BLOCK else OTHER[self.first]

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


def hop(half, x, device_y, half_width=PAD_RIGHT):
    """Via1 field above the collector strip of the device at device_y and Metal2 up
    to the pad one pitch beyond.  Returns the Via1 count."""
    field = min(half_width - 0.05, FIELD_RIGHT)
    counts = half.via(x - field, device_y + FIELD_BOTTOM, x + field, device_y + FIELD_TOP, "Metal1", "Metal2")
    half.rect("Metal1", x - half_width, device_y + COLLECTOR_BOTTOM, x + half_width, device_y + FIELD_BOTTOM)
    half.rect("Metal2", x - half_width, device_y + FIELD_BOTTOM - 0.05, x + half_width, device_y + PITCH_Y + PAD_BOTTOM)
    return counts["Via1"]


def record_hop(network, strip, field, pad, cuts, tap=None, lift=LIFT, width=HOP_WIDTH):
    """A hop's resistance: Metal1 from a collector strip up to the field, its
    cuts, Metal2 to the pad, split at tap = (node, distance from the field
    centre) if given.  An emitter hop's Metal1 belongs to the tail bus."""
    if lift:
        network.wire(strip, field + ".lift", "Metal1", lift, width)
        strip = field + ".lift"
    network.cuts(strip, field, "Via1", cuts)
    if tap is None:
        network.wire(field, pad, "Metal2", HOP_LENGTH, width)
    else:
        node, distance = tap
        network.wire(field, node, "Metal2", distance, width)
        network.wire(node, pad, "Metal2", HOP_LENGTH - distance, width)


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


def track_node(name, kind, side, half, column):
    return f"{name}.{kind}{side}.{half.tag}.{column}"


def draw_half(half, hbt, origin, network, name, indices, taps):
    """Devices, hops, taps and track segments of one half.  indices counts
    instances per side; taps collects each line's device nodes."""
    field_middle = (FIELD_BOTTOM + FIELD_TOP) / 2
    mid_low, mid_high, mid_metal = TRACKS["mid"]
    for column in range(-1, COLUMNS + 1):
        x = column_x(origin, column)
        for device_y in (PAIR_Y, BOTTOM_Y, TOP_Y):
            half.place(hbt, x, device_y)

        # dummies: collector on the supply rail, base and emitter on the middle
        # track of their block's side, so one VBE across them and no current.  With
        # all three terminals on one net the HBT model's operating point stalls.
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
        inner = lambda part: f"{name}.{side}.via.{part}.{k}"
        amperes = INSTANCE_AMPERES

        # emitter hop from the tail bus, then output, middle and supply hops
        cuts = hop(half, x, PAIR_Y - PITCH_Y)
        record_hop(network, f"{name}.tail.{half.tag}.{column}", inner("pair.e"), node("pair.e"), cuts, lift=0)
        cuts = hop(half, x, PAIR_Y, OUTPUT_HOP / 2)
        record_hop(network, node("pair.c"), inner("pair.c"), node("bot.e"), cuts, width=OUTPUT_HOP)
        diode_short(half, x, BOTTOM_Y)
        cuts = hop(half, x, BOTTOM_Y)
        mid_tap = inner("mid")
        record_hop(network, node("bot.c"), inner("bot.c"), node("top.e"), cuts,
                   (mid_tap, (mid_low + mid_high) / 2 - BOTTOM_Y - field_middle))
        diode_short(half, x, TOP_Y)
        cuts = hop(half, x, TOP_Y)
        record_hop(network, node("top.c"), inner("top.c"), f"{name}.vcc.{half.tag}.{column}", cuts)
        for part, sign in (("pair.e", 1), ("pair.c", -1), ("bot.e", 1), ("bot.c", -1), ("top.e", 1), ("top.c", -1)):
            network.inject(node(part), sign * amperes)

        # middle node onto its track from the hop
        counts = half.via(x - 0.6, mid_low + 0.05, x + 0.6, mid_high - 0.05, "Metal2", mid_metal)
        kit.stack_counts(network, mid_tap, track_node(name, "mid", side, half, column), counts, mid_tap)
        taps[("mid", side)].append(node("top.e"))

        # output taken at the bottom diode's emitter pad, straight up to its track
        # through as many cuts as the pad holds; TopMetal1 overhangs the track
        low, high, metal = TRACKS["out"]
        counts = half.via(x - 0.87, BOTTOM_Y - 0.73, x + 0.87, BOTTOM_Y + 0.72, "Metal2", metal)
        kit.stack_counts(network, node("bot.e"), track_node(name, "out", side, half, column), counts, inner("out"))
        taps[("out", side)].append(node("bot.e"))

        # base: pad on the side away from the centre, straight up to its track,
        # kept short beside a tail strap
        away = -1 if column < BLOCK else 1
        strap_side = column if away < 0 else column + 1
        reach = 2.6 if strap_side in TAIL_GAPS else 3.05
        pad = sorted((x + away * 0.9, x + away * reach))
        stack = sorted((x + away * 1.8, x + away * (reach - 0.05)))
        half.rect("Metal1", pad[0], PAIR_Y - 1.8, pad[1], PAIR_Y + BASE_TOP)
        low, high, metal = TRACKS["in"]
        counts = half.via(stack[0], PAIR_Y - 1.75, stack[1], PAIR_Y - 1.07, "Metal1", metal)
        base = node("pair.b")
        kit.stack_counts(network, base, track_node(name, "in", side, half, column), counts, inner("base"))
        taps[("in", side)].append(base)

    # track segments along each block
    for kind in ("in", "out", "mid"):
        low, high, metal = TRACKS[kind]
        for first_column, last_column in ((0, BLOCK - 1), (BLOCK, COLUMNS - 1)):
            side = half.side(first_column)
            half.rect(metal, column_x(origin, first_column), low, column_x(origin, last_column), high)
            for column in range(first_column, last_column):
                network.wire(track_node(name, kind, side, half, column), track_node(name, kind, side, half, column + 1),
                             metal, PITCH_X, high - low)

    # supply rail: Metal2, TopMetal1 and TopMetal2, stacks at every column
    left, right = column_x(origin, -1) + PAD_LEFT, column_x(origin, COLUMNS) + DUMMY_RISER[1]
    inner, outer = RAILS["Metal2"]
    half.rect("Metal2", left, RAIL_Y + inner, right, RAIL_Y + outer)
    top_inner, top_outer = RAILS["TopMetal1"]
    for column in range(-1, COLUMNS + 1):
        x = column_x(origin, column)
        rail = f"{name}.vcc.{half.tag}.{column}"
        left_span = RAIL_SPAN_BY_STRAP if column in TAIL_GAPS else RAIL_SPAN
        right_span = RAIL_SPAN_BY_STRAP if column + 1 in TAIL_GAPS else RAIL_SPAN
        counts = half.via(x - left_span, RAIL_Y + max(inner + 0.05, top_inner + 0.42), x + right_span,
                          RAIL_Y + min(outer - 0.05, top_outer - 0.42), "Metal2", "TopMetal1")
        kit.stack_counts(network, rail, rail + ".top", counts, rail)
        top2_inner, top2_outer = RAILS["TopMetal2"]
        counts = half.via(x - left_span, RAIL_Y + max(top_inner, top2_inner) + 0.5, x + right_span,
                          RAIL_Y + min(top_outer, top2_outer) - 0.5, "TopMetal1", "TopMetal2")
        kit.stack_counts(network, rail + ".top", rail + ".top2", counts, rail + ".top")
        if column < COLUMNS:
            step = column_x(origin, column + 1) - x
            for metal, suffix in (("Metal2", ""), ("TopMetal1", ".top"), ("TopMetal2", ".top2")):
                low, high = RAILS[metal]
                network.wire(rail + suffix, f"{name}.vcc.{half.tag}.{column + 1}{suffix}", metal, step, high - low)


def column_x(origin, column):
    """Centre of a column; columns -1 and COLUMNS are the dummies, and the
    right block starts after the centre gap."""
    return origin + (column + 1) * PITCH_X + (CENTRE_GAP if column >= BLOCK else 0)


def cap_pitch(cap_x):
    """Slot of one neutralisation capacitor of plate width cap_x."""
    return cap_x + 2 * CAP_MARGIN + 1.5


def centre_x(origin):
    return (column_x(origin, BLOCK - 1) + column_x(origin, BLOCK)) / 2


def gap_node(name, gap):
    """Tail bus node at a gap; the middle one is where the two sides' currents merge."""
    return f"{name}.tail" if gap == BLOCK else f"{name}.tail.gap.{gap}"


def gap_x(origin, gap):
    """Centre of the gap before column gap."""
    if gap == BLOCK:
        return centre_x(origin)
    return column_x(origin, gap) - PITCH_X / 2


def draw_joins(cell, halves, origin, network, name):
    """Each net's upper segment joined across the channel to its lower segment,
    the segments run in from their blocks' last columns.  Returns, for each
    (kind, side), the node at the middle of its join."""
    upper, lower = halves
    middle = centre_x(origin)
    centre = upper.centre
    joins = {}
    for kind in ("in", "out", "mid"):
        low, high, metal = TRACKS[kind]
        track_y = (low + high) / 2

        # side n: upper-right and lower-left segments on to one vertical
        offset, width, vertical_metal = STRAIGHT[kind]
        x = middle + offset
        for half, column, reach in ((upper, BLOCK, x - width / 2), (lower, BLOCK - 1, x + width / 2)):
            last_x = column_x(origin, column)
            half.rect(metal, min(last_x, reach), low, max(last_x, reach), high)
            network.wire(track_node(name, kind, "n", half, column), f"{name}.{kind}n.{half.tag}.centre", metal,
                         abs(x - last_x), high - low)
        kit.box(cell, vertical_metal, x - width / 2, centre - high, x + width / 2, centre + high)
        joint = f"{name}.{kind}n.join"
        for half in halves:
            network.wire(f"{name}.{kind}n.{half.tag}.centre", joint, vertical_metal, track_y, width)
        joins[(kind, "n")] = joint

        # side p: upper-left segment, Z across, lower-right segment
        offset, width, z_metal = CROSSING[kind]
        ends = []
        for half, column, x in ((upper, BLOCK - 1, middle + offset), (lower, BLOCK, middle - offset)):
            last_x = column_x(origin, column)
            pad = max(width, high - low)
            reach = x + (width / 2 if column < BLOCK else -width / 2)
            back = x - (width / 2 + PAD_BACK[kind] if column < BLOCK else -width / 2 - PAD_BACK[kind])
            half.rect(metal, min(last_x, reach), low, max(last_x, reach), high)
            half.rect(metal, min(back, reach), track_y - pad / 2, max(back, reach), track_y + pad / 2)
            end = f"{name}.{kind}p.{half.tag}.centre"
            network.wire(track_node(name, kind, "p", half, column), end, metal, abs(x - last_x), high - low)
            lower_metal, upper_metal = sorted((metal, z_metal), key=METAL_ORDER.get)
            enclosure = max(kit.CUT_RULES[kit.CUT_BELOW[m]][2:][0] for m in kit.METALS[METAL_ORDER[lower_metal] + 1:
                                                                                    METAL_ORDER[upper_metal] + 1])
            enclosure = max(enclosure, max(kit.CUT_RULES[kit.CUT_BELOW[m]][3] for m in
                                           kit.METALS[METAL_ORDER[lower_metal] + 1:METAL_ORDER[upper_metal] + 1]))
            field = (min(back, reach) + enclosure, track_y - pad / 2 + enclosure,
                     max(back, reach) - enclosure, track_y + pad / 2 - enclosure)
            counts = half.via(*field, lower_metal, upper_metal)
            kit.stack_counts(network, end, end + ".z", counts, end)
            ends.append((x, end + ".z"))
        (x_upper, upper_end), (x_lower, lower_end) = ends
        joint = f"{name}.{kind}p.join"
        kit.box(cell, z_metal, x_upper - width / 2, centre - width / 2, x_upper + width / 2, centre + track_y)
        kit.box(cell, z_metal, x_upper - width / 2, centre - width / 2, x_lower + width / 2, centre + width / 2)
        kit.box(cell, z_metal, x_lower - width / 2, centre - track_y, x_lower + width / 2, centre + width / 2)
        network.wire(upper_end, joint + ".upper", z_metal, track_y, width)
        network.wire(joint + ".upper", joint, z_metal, abs(x_lower - x_upper) / 2, width)
        network.wire(joint, joint + ".lower", z_metal, abs(x_lower - x_upper) / 2, width)
        network.wire(joint + ".lower", lower_end, z_metal, track_y, width)
        joins[(kind, "p")] = joint
    return joins


METAL_ORDER = {metal: number for number, metal in enumerate(kit.METALS)}


def draw_ends(cell, layout, halves, origin, width, network, name, cap_x, left=0.0):
    """Neutralisation at the left end of the array, the input tracks out to the
    left edge and the output tracks round to the right edge.  Returns the
    stage's input and output access shapes and the far ends of every line."""
    upper, lower = halves
    centre = upper.centre
    in_low, in_high, in_metal = TRACKS["in"]
    out_low, out_high, out_metal = TRACKS["out"]
    mid_low, mid_high, mid_metal = TRACKS["mid"]
    cap = kit.pcell(layout, "cmim", w=f"{cap_x}u", l=f"{CAP_Y}u")
    top_plate = pya.Region(cap.begin_shapes_rec(kit.layer(layout, "TopMetal1"))).bbox().to_dtype(layout.dbu)
    array_left = column_x(origin, -1) + HBT_LEFT
    array_right = column_x(origin, COLUMNS) + HBT_RIGHT
    ends = {}
    pins = {}

    # middle tracks run over the dummy columns, whose risers join them
    for half in halves:
        for column, side in ((-1, half.side(0)), (COLUMNS, half.side(COLUMNS - 1))):
            x = column_x(origin, column)
            inner_column = 0 if column < 0 else COLUMNS - 1
            half.rect(mid_metal, min(x, column_x(origin, inner_column)) - 0.5, mid_low,
                      max(x, column_x(origin, inner_column)) + 0.5, mid_high)
            ends[("mid", side, half.tag)] = track_node(name, "mid", side, half, inner_column)

    # one capacitor: bottom plate abutting its input track in half
    # input_half, top plate strapped on TopMetal1 to the output track of the
    # other half.  x is the plate's left edge.
    def capacitor(x, input_half, output_half, tag):
        # place so that the plate's far edge overlaps the input track by 0.1 um
        y_low, y_high = input_half.span(in_low + 0.1 - (CAP_Y + 2 * CAP_MARGIN), in_low + 0.1)
        origin_y = y_low + CAP_MARGIN
        kit.place(cell, cap, x + CAP_MARGIN, origin_y)
        top_low, top_high = origin_y + top_plate.bottom, origin_y + top_plate.top
        left, right = x + CAP_MARGIN + top_plate.left, x + CAP_MARGIN + top_plate.right
        strip_left = left if tag.endswith("left") else right - STRIP
        out_bottom, out_top = output_half.span(out_low, out_high)
        kit.box(cell, "TopMetal1", strip_left, min(top_low, out_bottom), strip_left + STRIP, max(top_high, out_top))
        return strip_left

    # left end, outward from the array: INP's capacitor on the upper input
    # track, its top strapped to OUTP (lower out, side n), then INN's on the lower
    # input track, its top strapped to OUTN (upper out, side p)
    first_slot = left + CAP_LEFT - CAP_MARGIN
    left_caps = [(first_slot + cap_pitch(cap_x), upper, lower), (first_slot, lower, upper)]
    for x, input_half, output_half in left_caps:
        strip = capacitor(x, input_half, output_half, "right")
        output_side = output_half.first
        track = track_node(name, "out", output_side, output_half, 0)
        end = f"{name}.out{output_side}.{output_half.tag}.left"
        output_half.rect(out_metal, strip, out_low, column_x(origin, 0), out_high)
        network.wire(track, end, out_metal, column_x(origin, 0) - strip - STRIP / 2, out_high - out_low)
        ends[("out", output_side, output_half.tag)] = end

    # input tracks from the left edge to the first columns, wide where no tap hangs on them
    for half in halves:
        side = half.first
        feed = f"{name}.in{side}.feed"
        half.rect(in_metal, 0, in_low, column_x(origin, 0) + 0.5, in_high)
        half.rect(in_metal, 0, in_low, array_left - 0.3, in_low + FEED_WIDTH)
        network.wire(feed, f"{name}.in{side}.{half.tag}.array", in_metal, array_left, FEED_WIDTH)
        network.wire(f"{name}.in{side}.{half.tag}.array", track_node(name, "in", side, half, 0), in_metal,
                     column_x(origin, 0) - array_left, in_high - in_low)
        ends[("in", side, half.tag)] = feed
        low, high = half.span(in_low, in_high)
        pins["INP" if side == "p" else "INN"] = [(in_metal, pya.DBox(0, low, PORT_WIDTH, high))]

    # right end: input tracks reach the last columns' taps
    for half in halves:
        side = OTHER[half.first]
        last = column_x(origin, COLUMNS - 1)
        half.rect(in_metal, last, in_low, last + 3.1, in_high)
        end = f"{name}.in{side}.{half.tag}.right"
        network.wire(track_node(name, "in", side, half, COLUMNS - 1), end, in_metal, 3.1, in_high - in_low)
        ends[("in", side, half.tag)] = end

    # outputs: right along the output track, down or up to the input track's
    # height near the edge, and out on the input track's metal
    exit_x = width - TOP_WIDTH - 1.64 - STRIP
    for half in halves:
        side = OTHER[half.first]
        net = "OUTP" if side == "n" else "OUTN"
        last = column_x(origin, COLUMNS - 1)
        half.rect(out_metal, last, out_low, exit_x + STRIP, out_high)
        half.rect(out_metal, exit_x, in_low, exit_x + STRIP, out_high)
        half.rect(in_metal, exit_x, in_low, exit_x + STRIP, in_high + 1.0)
        counts = half.via(exit_x + 0.42, in_low + 0.42, exit_x + STRIP - 0.42, in_high + 0.58, in_metal, out_metal)
        half.rect(in_metal, exit_x, in_low, width, in_high)
        track = track_node(name, "out", side, half, COLUMNS - 1)
        corner = f"{name}.out{side}.exit"
        network.wire(track, corner, out_metal, exit_x + STRIP / 2 - last, out_high - out_low)
        network.wire(corner, corner + ".down", out_metal, (out_low + out_high - in_low - in_high) / 2, STRIP)
        kit.stack_counts(network, corner + ".down", corner + ".port", counts, corner + ".down")
        tap = f"{name}.{side}.tap"
        network.wire(corner + ".port", tap, in_metal, width - exit_x - STRIP / 2, in_high - in_low)
        ends[("out", side, half.tag)] = tap
        low, high = half.span(in_low, in_high)
        pins[net] = [(in_metal, pya.DBox(width - PORT_WIDTH, low, width, high))]
    return pins, ends


def draw_damping(cell, layout, halves, origin):
    """The first stage's common-mode damping: each input through an rppd and a
    MIM to the other side's middle node, in the strip left of the neutralisation."""
    resistor = kit.pcell(layout, "rppd", **DAMPING_RESISTOR)
    cap = kit.pcell(layout, "cmim", **DAMPING_CAP)
    terminals = [polygon.bbox().to_dtype(layout.dbu)
                 for polygon in pya.Region(resistor.begin_shapes_rec(kit.layer(layout, "Metal1"))).each()]
    if len(terminals) != 2:
        raise ValueError(f"the rppd PCell has {len(terminals)} Metal1 terminals, expected 2")
    mim = pya.Region(cap.begin_shapes_rec(kit.layer(layout, "MIM"))).bbox().to_dtype(layout.dbu)
    body = float(DAMPING_RESISTOR["l"].rstrip("u"))
    in_low, in_high, in_metal = TRACKS["in"]
    mid_low, mid_high, mid_metal = TRACKS["mid"]
    feed_field = (in_low + 0.7, in_low + 2.1)

    upper, lower = halves
    for step, half, other in ((0.0, upper, lower), (DAMPING_STEP, lower, upper)):
        # body along x, turned from the PCell's y; its width is the PCell's x
        right = DAMPING_BODY_LEFT + step + body
        low, high = half.span(DAMPING_BODY_Y - 1.0, DAMPING_BODY_Y + 1.0)
        turn = pya.DCplxTrans(1.0, 90, False, pya.DVector(right, low))
        kit.place(cell, resistor, right, low, 90)
        near, far = sorted((turn * terminal for terminal in terminals), key=lambda shape: shape.left)

        # near end up or down into its own input feed
        stub = (near.right - 1.2, near.right)
        kit.box(cell, "Metal1", stub[0], low, stub[1], high)
        feed_low, feed_high = half.span(*feed_field)
        bottom, top = half.span(DAMPING_BODY_Y, feed_field[1] + 0.1)
        kit.box(cell, "Metal1", stub[0], bottom, stub[1], top)
        kit.via(cell, stub[0] + 0.1, feed_low, stub[1] - 0.1, feed_high, "Metal1", in_metal)

        # far end up to TopMetal1 beside the body
        field = (far.right + 0.2, far.right + 1.5)
        kit.box(cell, "Metal1", far.left, low, field[1] + 0.05, high)
        field_low, field_high = half.span(DAMPING_BODY_Y - 0.65, DAMPING_BODY_Y + 0.65)
        kit.via(cell, field[0], field_low, field[1], field_high, "Metal1", "TopMetal1")

        # MIM in the other half, its top plate reached by the strap
        mim_low, mim_high = other.span(DAMPING_MIM_Y, DAMPING_MIM_Y + mim.height())
        kit.place(cell, cap, DAMPING_MIM_LEFT - mim.left, mim_low - mim.bottom)
        middle = (field[0] + field[1]) / 2
        strap_low, strap_high = sorted((half.y(DAMPING_BODY_Y + 1.07), other.y(DAMPING_MIM_Y + 1.0)))
        kit.box(cell, "TopMetal1", middle - 0.82, strap_low, middle + 0.82, strap_high)

        # bottom plate onto the other half's middle track, through a tab above the MIM
        dummy = column_x(origin, -1)
        other.rect(mid_metal, DAMPING_TAB[0], mid_low, dummy, mid_high)
        other.rect(mid_metal, DAMPING_TAB[0], mid_low, DAMPING_TAB[1], DAMPING_TAB_TOP)
        plate_edge = DAMPING_MIM_Y + mim.height() + 0.4
        other.rect("Metal5", DAMPING_TAB[0], plate_edge, DAMPING_TAB[1], DAMPING_TAB_TOP)
        tab_low, tab_high = other.span(plate_edge + 0.5, DAMPING_TAB_TOP - 0.2)
        kit.via(cell, DAMPING_TAB[0] + 0.15, tab_low, DAMPING_TAB[1] - 0.15, tab_high, mid_metal, "Metal5")


def draw(layout, network, name, cap_x, damping=False):
    """One stage, its neutralisation plates cap_x wide, with the common-mode
    damping strip at its left edge if damping is set."""
    cell = layout.create_cell(f"gain_stage_{name}")
    hbt = kit.pcell(layout, "npn13G2", Nx=1)

    # vertical plan, from the bottom: tail block, lower rail, array, upper rail
    centre = kit.snap(tail.HEIGHT + RAIL_EDGE)
    height = kit.snap(centre + RAIL_EDGE)
    left = DAMPING_WIDTH if damping else 0.0
    origin = left + CAP_LEFT + 2 * cap_pitch(cap_x) - CAP_MARGIN + 0.2 - HBT_LEFT
    array_right = column_x(origin, COLUMNS) + HBT_RIGHT
    width = kit.snap(max(array_right + EDGE_AFTER_ARRAY, centre_x(origin) + tail.REACH))

    # the two halves, mirrored, the lower with its sides swapped
    indices = {"p": 0, "n": 0}
    taps = {(kind, side): [] for kind in ("in", "out", "mid") for side in SIDES}
    halves = [Half(cell, centre, 1, "p"), Half(cell, centre, -1, "n")]
    for half in halves:
        draw_half(half, hbt, origin, network, name, indices, taps)

    # channel: Metal1 bus joining both halves' emitter fields, stacks up to the tail straps
    first_gap, last_gap = gap_x(origin, 0), gap_x(origin, COLUMNS)
    kit.box(cell, "Metal1", first_gap, centre - TAIL_BUS, last_gap, centre + TAIL_BUS)
    field_offset = GAP / 2 + (FIELD_TOP - FIELD_BOTTOM) / 2 + 0.05
    for column in range(COLUMNS):
        for tag in ("u", "l"):
            network.wire(f"{name}.tail.{tag}.{column}", f"{name}.tail.bus.{column}", "Metal1", field_offset, HOP_WIDTH)
        x = column_x(origin, column)
        network.wire(gap_node(name, column), f"{name}.tail.bus.{column}", "Metal1", x - gap_x(origin, column),
                     2 * TAIL_BUS)
        network.wire(f"{name}.tail.bus.{column}", gap_node(name, column + 1), "Metal1",
                     gap_x(origin, column + 1) - x, 2 * TAIL_BUS)
    for gap in TAIL_GAPS:
        x = gap_x(origin, gap)
        kit.record_stack(network, cell, (x - 0.5, centre - 0.6, x + 0.5, centre + 0.6), "Metal1", tail.STRAP_METAL,
                         gap_node(name, gap), f"{name}.tail.top.{gap}")

    # joins at the centre, capacitors and ports at the ends
    joins = draw_joins(cell, halves, origin, network, name)
    pins, ends = draw_ends(cell, layout, halves, origin, width, network, name, cap_x, left)
    if damping:
        draw_damping(cell, layout, halves, origin)

    # lines along the array, for the strap report
    upper, lower = halves
    nets = {("in", "p"): "INP", ("in", "n"): "INN", ("out", "p"): "OUTN", ("out", "n"): "OUTP",
            ("mid", "p"): "MIDP", ("mid", "n"): "MIDN"}
    for (kind, side), net in nets.items():
        first_end, second_end = ends[(kind, side, "u")], ends[(kind, side, "l")]
        if kind == "in":
            feed = f"{name}.in{side}.feed"
        elif kind == "out":
            feed = f"{name}.{side}.tap"
        else:
            feed = joins[(kind, side)]
        network.line(f"{name}.{net}", feed, taps[(kind, side)], [first_end, second_end])

    # supply: rails over both halves, joined at both edges on TopMetal1 and TopMetal2
    for half in halves:
        for metal in ("TopMetal1", "TopMetal2"):
            low, high = RAILS[metal]
            half.rect(metal, 0, RAIL_Y + low, width, RAIL_Y + high)
    for left in (0, width - TOP_WIDTH):
        for metal in ("TopMetal1", "TopMetal2"):
            low, high = RAILS[metal]
            kit.box(cell, metal, left, centre - RAIL_Y - high, left + TOP_WIDTH, centre + RAIL_Y + high)
    for half in halves:
        for metal, suffix in (("TopMetal1", ".top"), ("TopMetal2", ".top2")):
            low, high = RAILS[metal]
            network.wire(f"{name}.vcc.{half.tag}.-1{suffix}", f"{name}.vcc.{half.tag}.left{suffix}", metal,
                         origin - TOP_WIDTH / 2, high - low)
            network.wire(f"{name}.vcc.{half.tag}.{COLUMNS}{suffix}", f"{name}.vcc.{half.tag}.right{suffix}", metal,
                         width - TOP_WIDTH / 2 - column_x(origin, COLUMNS), high - low)
            network.wire(f"{name}.vcc.{half.tag}.left{suffix}", f"{name}.vcc{suffix}", metal, RAIL_Y, TOP_WIDTH)
            network.wire(f"{name}.vcc.u.right{suffix}" if half.tag == "u" else f"{name}.vcc.l.right{suffix}",
                         f"{name}.vcc.right{suffix}", metal, RAIL_Y, TOP_WIDTH)
    network.wire(f"{name}.vcc.top", f"{name}.vcc", "TopMetal1", 0.0, TOP_WIDTH)
    network.wire(f"{name}.vcc.top2", f"{name}.vcc", "TopMetal2", 0.0, TOP_WIDTH)
    network.wire(f"{name}.vcc.right.top", f"{name}.vcc.right.top2", "TopMetal2", 0.0, TOP_WIDTH)

    top_low, top_high = RAILS["TopMetal1"]
    pins["VCC"] = [("TopMetal1", pya.DBox(0, centre + RAIL_Y + top_low, width, centre + RAIL_Y + top_high)),
                   ("TopMetal1", pya.DBox(0, centre - RAIL_Y - top_high, width, centre - RAIL_Y - top_low))]
    # inner nodes, where the fill's keep-out traces them from
    mid_low, mid_high, mid_metal = TRACKS["mid"]
    first, last = column_x(origin, 0), column_x(origin, BLOCK - 1)
    for half in halves:
        low, high = half.span(mid_low, mid_high)
        pins["MIDP" if half.first == "p" else "MIDN"] = [(mid_metal, pya.DBox(first, low, last, high))]
    pins["TAIL"] = [("Metal1", pya.DBox(first_gap, centre - TAIL_BUS, last_gap, centre + TAIL_BUS))]

    straps = [(gap_x(origin, gap), f"{name}.tail.top.{gap}") for gap in TAIL_GAPS]
    pins.update(tail.draw(cell, network, name, centre_x(origin), straps, centre, width, height))
    kit.box(cell, "prBoundary", 0, 0, width, height)
    return kit.Block(cell, width, height, pins)
