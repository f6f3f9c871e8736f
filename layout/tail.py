"""Tail current source of a gain stage, with its share of the mirror's reference."""

import pya

import kit

FINGERS = 88
FINGER_PITCH = 0.88
FINGER_LENGTH = 12.5
STRIPE_WIDTH = 0.16
# straps cross the array between columns, under its Metal5 input tracks
STRAP_METAL = "Metal4"
STRAP_WIDTH = 1.0
SOURCE_STRIP = (2.0, 4.0)
DRAIN_STRIP = (9.0, 11.0)
SIDE_TIE = 0.5

# The four fingers of the mirror's reference lie at the left end of the stages'
# rows, each on its own stage's source strip. A tail then carries 88 times the
# finger current of its own row, whatever the VSS wiring between the rows drops.
REFERENCE = {"s1": 1, "s2": 2, "s3": 1}
REFERENCE_FINGERS = 4

# DC current a finger at 120% of nominal
FINGER_CURRENT = 1.2 * 4.4e-3 / FINGERS
REFERENCE_CURRENT = 1.2 * 200e-6 / REFERENCE_FINGERS

# bottom band, along the whole macro
SUPPLY_BUS = (0.3, 3.3)
FEED = (1.6, 4.4)
TIE_RAIL = (0.3, 1.1)

# VSS stacks, pad and bus; the bus keeps 2 um (TM2.b) below the array
VSS_STACKS = 8
VSS_STACK_PITCH = 9.5
VSS_STACK_WIDTH = 2.4
PAD = (SUPPLY_BUS[1] + 1.65, 12.0)
BUS = (4.3, 15.5)

# reference drain piece, its feed riser and gate tie, from the row's left end
FEED_RISER = (-3.6, -2.6)
DIODE = (-1.6, -1.0)
PIECE_LEFT = -4.0

# fingers start here above the stage bottom; the array may start at HEIGHT
FET_Y = 3.5
HEIGHT = FET_Y + FINGER_LENGTH + 1.5

# bleed beside the fingers: the rhigh PCell's length across, and the reach of
# the tail row right of its middle, side tie included
BLEED_GAP = 2.5
BLEED_LENGTH = 32.92
REACH = (FINGERS * FINGER_PITCH + 0.3) / 2 + BLEED_GAP + BLEED_LENGTH + 1.0 + SIDE_TIE + 1.0


def chain(network, taps, metal, width):
    """A straight strip tapped at (x, node) points, recorded between neighbours."""
    ordered = sorted(taps)
    for (x, first), (following, second) in zip(ordered, ordered[1:]):
        network.wire(first, second, metal, following - x, width)


def middle_node(name):
    """The VSS bus node at the middle of a stage's tail."""
    return f"{name}.vss.middle"


def draw(cell, network, name, middle, straps, centre, width, height):
    """Tail fingers centred on middle under the lower half, with the stage's
    reference fingers to their left.  straps: (x, node) of each strap up to the
    channel at height centre, node being where the strap meets the channel in
    the strap record."""
    layout = cell.layout()
    fet_y = FET_Y
    references = REFERENCE.get(name, 0)
    gates = FINGERS + references
    fet = kit.pcell(layout, "nmosHV", w=f"{gates * FINGER_LENGTH:g}u", l="0.5u", ng=gates)
    tail_width = FINGERS * FINGER_PITCH + 0.3
    tail_x = middle - tail_width / 2
    fet_x = tail_x - references * FINGER_PITCH
    fet_right = tail_x + tail_width
    kit.place(cell, fet, fet_x, fet_y)

    # stripe vias, sources down and drains up
    stripes = [fet_x + 0.15 + number * FINGER_PITCH for number in range(gates + 1)]

    def role(number):
        if (number - references) % 2 == 0:
            return "source"
        return "reference" if number < references else "drain"

    def stripe_node(number):
        return {"source": f"{name}.vss.stripe.{number}", "drain": f"{name}.tail.stripe.{number}",
                "reference": f"iref.{name}.stripe.{number}"}[role(number)]

    def strip_node(number):
        return {"source": f"{name}.vss.strip.{number}", "drain": f"{name}.tail.strip.{number}",
                "reference": f"iref.{name}.piece.{number}"}[role(number)]

    source_taps, drain_taps, piece_taps = [], [], []
    for number, x in enumerate(stripes):
        low, high = SOURCE_STRIP if role(number) == "source" else DRAIN_STRIP
        counts = kit.via(cell, x - 0.1, fet_y + low + 0.1, x + 0.1, fet_y + high - 0.1, "Metal1", "Metal2")

        # stripe from the finger's middle to its via
        reach = abs(FINGER_LENGTH / 2 - (low + high) / 2)
        network.wire(stripe_node(number), stripe_node(number) + ".via", "Metal1", reach, STRIPE_WIDTH)
        network.cuts(stripe_node(number) + ".via", strip_node(number), "Via1", counts["Via1"])
        {"source": source_taps, "drain": drain_taps, "reference": piece_taps}[role(number)].append(
            (x, strip_node(number)))

    # finger currents, drain to source
    for finger in range(gates):
        drain, source = (finger, finger + 1) if role(finger) != "source" else (finger + 1, finger)
        current = REFERENCE_CURRENT if finger < references else FINGER_CURRENT
        network.inject(stripe_node(drain), -current)
        network.inject(stripe_node(source), current)

    first_drain = min(x for x, _ in drain_taps)
    kit.box(cell, "Metal2", fet_x, fet_y + SOURCE_STRIP[0], fet_right, fet_y + SOURCE_STRIP[1])
    kit.box(cell, "Metal2", first_drain - 0.4, fet_y + DRAIN_STRIP[0], fet_right, fet_y + DRAIN_STRIP[1])

    # gate bar, contacts and gate line
    thick_oxide = layout.layer(44, 0)
    cell.shapes(thick_oxide).insert(pya.DBox(fet_x - 0.27, fet_y - 1.0, fet_right + 0.27,
                                             fet_y + FINGER_LENGTH + 0.52))
    kit.box(cell, "GatPoly", fet_x + 0.34, fet_y - 0.6, fet_right - 0.34, fet_y - 0.18)
    for number in range(gates):
        x = fet_x + 0.59 + number * FINGER_PITCH
        kit.box(cell, "Cont", x - 0.08, fet_y - 0.47, x + 0.08, fet_y - 0.31)
    kit.box(cell, "Metal1", fet_x + 0.34, fet_y - 1.3, fet_right - 0.34, fet_y - 0.26)
    kit.via(cell, fet_x + 0.5, fet_y - 1.25, fet_right - 0.5, fet_y - 0.9, "Metal1", "Metal2")
    diode_x = fet_x + sum(DIODE) / 2
    bias = pya.DBox(fet_x + DIODE[0] - 0.3, fet_y - 1.3, fet_right, fet_y - 0.85)
    kit.box(cell, "Metal2", bias.left, bias.bottom, bias.right, bias.top)

    # reference drain piece, feed riser and gate tie
    if references:
        piece_right = max(x for x, _ in piece_taps) + 0.3
        kit.box(cell, "Metal2", fet_x + PIECE_LEFT, fet_y + DRAIN_STRIP[0], piece_right, fet_y + DRAIN_STRIP[1])
        riser_x = fet_x + sum(FEED_RISER) / 2
        stack = kit.via(cell, fet_x + FEED_RISER[0], fet_y + DRAIN_STRIP[0] + 0.1, fet_x + FEED_RISER[1],
                        fet_y + DRAIN_STRIP[1] - 0.1, "Metal2", "Metal4")
        kit.box(cell, "Metal4", fet_x + FEED_RISER[0], FEED[0], fet_x + FEED_RISER[1], fet_y + DRAIN_STRIP[1] - 0.05)
        kit.via(cell, fet_x + DIODE[0], fet_y + DRAIN_STRIP[0] + 0.1, fet_x + DIODE[1],
                fet_y + DRAIN_STRIP[1] - 0.1, "Metal2", "Metal3")
        kit.box(cell, "Metal3", fet_x + DIODE[0], bias.bottom, fet_x + DIODE[1], fet_y + DRAIN_STRIP[1] - 0.05)
        kit.via(cell, fet_x + DIODE[0], bias.bottom + 0.05, fet_x + DIODE[1], bias.top - 0.05, "Metal2", "Metal3")

        # The feed lands on the drain piece, not on the gate line, so no DC
        # current runs along the tail's gates.
        piece_y = fet_y + sum(DRAIN_STRIP) / 2
        feed = f"iref.{name}.feed"
        network.wire(feed, f"iref.{name}.riser", "Metal4", piece_y - sum(FEED) / 2, FEED_RISER[1] - FEED_RISER[0])
        kit.stack_counts(network, f"iref.{name}.piece", f"iref.{name}.riser", stack, f"iref.{name}.piece")
        chain(network, piece_taps + [(riser_x, f"iref.{name}.piece"), (diode_x, f"iref.{name}.diode")],
              "Metal2", DRAIN_STRIP[1] - DRAIN_STRIP[0])
        network.wire(f"iref.{name}.diode", f"iref.{name}.gate", "Metal3", piece_y - (bias.bottom + bias.top) / 2,
                     DIODE[1] - DIODE[0])
        network.wire(f"iref.{name}.gate", f"iref.{name}.gate.end", "Metal2", bias.right - diode_x, bias.height())

    # VSS stacks up to the bus
    pad = kit.box(cell, "TopMetal1", fet_x - 0.5, PAD[0], fet_right + 0.5, PAD[1])
    bus = kit.box(cell, "TopMetal2", 0, BUS[0], width, BUS[1])
    pad_taps, bus_taps = [], [(0, f"{name}.vss.bus.left"), (width, f"{name}.vss.bus.right"),
                              (middle, middle_node(name))]
    for number in range(VSS_STACKS):
        x = middle + (number - (VSS_STACKS - 1) / 2) * VSS_STACK_PITCH
        stack = kit.via(cell, x - VSS_STACK_WIDTH / 2, fet_y + SOURCE_STRIP[0] + 0.1, x + VSS_STACK_WIDTH / 2,
                        fet_y + SOURCE_STRIP[1] - 0.1, "Metal2", "TopMetal1")
        top = kit.via(cell, x - VSS_STACK_WIDTH / 2, PAD[0] + 0.5, x + VSS_STACK_WIDTH / 2, PAD[1] - 0.5,
                      "TopMetal1", "TopMetal2")
        node = f"{name}.vss.stack.{number}"
        kit.stack_counts(network, node, f"{name}.vss.pad.{number}", stack, node)
        network.cuts(f"{name}.vss.pad.{number}", f"{name}.vss.bus.{number}", "TopVia2", top["TopVia2"])
        source_taps.append((x, node))
        pad_taps.append((x, f"{name}.vss.pad.{number}"))
        bus_taps.append((x, f"{name}.vss.bus.{number}"))
    chain(network, pad_taps, "TopMetal1", pad.height())
    chain(network, bus_taps, "TopMetal2", bus.height())

    # substrate ties, a row and both side edges
    # The side ties run under the supply verticals, close to the array. A single
    # strap joins the row to the source strip, so the row carries no tail current.
    tie = kit.pcell(layout, "ptap1", w=f"{width - 0.4:.3f}u", l="1u")
    kit.place(cell, tie, 0.2, 0.2)
    # a whole number of contact pitches, or the PCell leaves a notch in its Metal1
    contacts = int((height - 2.1) / 0.34)
    side_tie = kit.pcell(layout, "ptap1", w="1u", l=f"{0.3 + 0.34 * contacts:.2f}u")
    for x in (SIDE_TIE, width - SIDE_TIE - 1.0):
        kit.place(cell, side_tie, x, 1.6)
        kit.box(cell, "Metal1", x + 0.08, 0.5, x + 0.92, 2.0)
    kit.via(cell, 0.5, 0.45, width - 0.5, 0.95, "Metal1", "Metal3")
    rail = kit.box(cell, "Metal3", 0, TIE_RAIL[0], width, TIE_RAIL[1])
    strap_x = middle + (VSS_STACKS // 2 - 1 - (VSS_STACKS - 1) / 2) * VSS_STACK_PITCH
    kit.box(cell, "Metal3", strap_x - 0.5, rail.bottom, strap_x + 0.5, fet_y + SOURCE_STRIP[0] + 0.05)
    strap = f"{name}.vss.stack.{VSS_STACKS // 2 - 1}.Via2"
    network.wire(strap, f"{name}.vss.tie", "Metal3", fet_y + sum(SOURCE_STRIP) / 2 - rail.center().y, 1.0)
    chain(network, [(0, f"{name}.vss.tie.left"), (strap_x, f"{name}.vss.tie")], "Metal3", rail.height())

    # tail straps from the channel bus down to the drain strip
    for number, (x, node) in enumerate(straps):
        kit.box(cell, STRAP_METAL, x - STRAP_WIDTH / 2, fet_y + DRAIN_STRIP[0] + 0.1, x + STRAP_WIDTH / 2, centre)
        kit.record_stack(network, cell, (x - 1.2, fet_y + DRAIN_STRIP[0] + 0.1, x + 1.2, fet_y + DRAIN_STRIP[1] - 0.1),
                         "Metal2", STRAP_METAL, f"{name}.tail.drain.{number}", f"{name}.tail.strap.{number}")
        network.wire(f"{name}.tail.strap.{number}", node, STRAP_METAL, centre - fet_y - DRAIN_STRIP[1], STRAP_WIDTH)
        drain_taps.append((x, f"{name}.tail.drain.{number}"))

    # bleed beside the fingers, turned so that both ends face them
    bleed = kit.pcell(layout, "rhigh", w="0.5u", l="31u", b=9)
    bleed_x = fet_right + BLEED_GAP
    bleed_y = fet_y + 10.0
    kit.place(cell, bleed, bleed_x, bleed_y, 270)
    for y, taps, end in ((bleed_y - 0.25, drain_taps, "tail"), (bleed_y - 6.37, source_taps, "vss")):
        x = bleed_x - 0.3
        kit.via(cell, x - 0.1, y - 0.1, x + 0.1, y + 0.1, "Metal1", "Metal2")
        kit.box(cell, "Metal2", fet_right - 1.0, y - 0.3, x + 0.15, y + 0.3)
        taps.append((fet_right - 0.5, f"{name}.{end}.bleed"))
        network.wire(f"{name}.{end}.bleed", f"{name}.{end}.bleed.end", "Metal2", x - fet_right + 0.5, 0.6)

    chain(network, source_taps, "Metal2", SOURCE_STRIP[1] - SOURCE_STRIP[0])
    chain(network, drain_taps, "Metal2", DRAIN_STRIP[1] - DRAIN_STRIP[0])
    pins = {"VSS": [("TopMetal2", bus), ("Metal2", pya.DBox(0.45, 0.4, width - 0.45, 1.0))],
            "VSS middle": [("TopMetal2", pya.DBox(middle - 1.5, BUS[0], middle + 1.5, BUS[1]))]}
    if references:
        pins["IREF feed"] = [("Metal4", pya.DBox(fet_x + FEED_RISER[0], FEED[0], fet_x + FEED_RISER[1], FEED[1]))]
    return pins
