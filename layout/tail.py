"""Tail current source of a gain stage: fingers, bleed, VSS rail and BIAS line."""

import pya

import kit

FINGERS = 84
FINGER_PITCH = 0.88
FINGER_LENGTH = 12.5
# straps cross the array between columns, under its Metal5 input tracks
STRAP_METAL = "Metal4"
STRAP_WIDTH = 1.0
SOURCE_STRIP = (2.0, 4.0)
DRAIN_STRIP = (9.0, 11.0)
VSS_STRAPS = 8
VSS_STRAP_PITCH = 9.5
SIDE_TIE = 0.5

# fingers start here above the stage bottom; the array may start at HEIGHT
FET_Y = 3.5
HEIGHT = FET_Y + FINGER_LENGTH + 1.5


def draw(cell, network, name, middle, straps, centre, width, height):
    """Tail fingers centred on middle under the lower half, bleed beside them,
    VSS rail, side ties and BIAS line.  straps: (x, node) of each strap up to
    the channel at height centre, node being where the strap meets the channel
    in the strap record."""
    layout = cell.layout()
    fet_y = FET_Y
    fet = kit.pcell(layout, "nmosHV", w=f"{FINGERS * FINGER_LENGTH:g}u", l="0.5u", ng=FINGERS)
    fet_width = FINGERS * FINGER_PITCH + 0.3
    fet_x = middle - fet_width / 2
    kit.place(cell, fet, fet_x, fet_y)

    # drains on the upper strip, sources on the lower, alternate stripes
    for number in range(FINGERS + 1):
        x = fet_x + 0.15 + number * FINGER_PITCH
        low, high = DRAIN_STRIP if number % 2 else SOURCE_STRIP
        kit.via(cell, x - 0.1, fet_y + low + 0.1, x + 0.1, fet_y + high - 0.1, "Metal1", "Metal2")
    for low, high in (DRAIN_STRIP, SOURCE_STRIP):
        kit.box(cell, "Metal2", fet_x, fet_y + low, fet_x + fet_width, fet_y + high)

    # gates: poly bar under the fingers, contacted at every finger, BIAS on Metal2 below
    thick_oxide = layout.layer(44, 0)
    cell.shapes(thick_oxide).insert(pya.DBox(fet_x - 0.27, fet_y - 1.0, fet_x + fet_width + 0.27,
                                             fet_y + FINGER_LENGTH + 0.52))
    kit.box(cell, "GatPoly", fet_x + 0.34, fet_y - 0.6, fet_x + fet_width - 0.34, fet_y - 0.18)
    for number in range(FINGERS):
        x = fet_x + 0.59 + number * FINGER_PITCH
        kit.box(cell, "Cont", x - 0.08, fet_y - 0.47, x + 0.08, fet_y - 0.31)
    kit.box(cell, "Metal1", fet_x + 0.34, fet_y - 1.3, fet_x + fet_width - 0.34, fet_y - 0.26)
    kit.via(cell, fet_x + 0.5, fet_y - 1.25, fet_x + fet_width - 0.5, fet_y - 0.9, "Metal1", "Metal2")
    bias = pya.DBox(0, fet_y - 1.3, width, fet_y - 0.85)
    kit.box(cell, "Metal2", bias.left, bias.bottom, bias.right, bias.top)

    # VSS rail: substrate tie under Metal1 to Metal3, sources strapped down to it,
    # and a tie up each side edge, under the supply verticals, so that the array has
    # substrate contacts close by
    tie = kit.pcell(layout, "ptap1", w=f"{width - 0.4:.3f}u", l="1u")
    kit.place(cell, tie, 0.2, 0.2)
    # a whole number of contact pitches, or the PCell leaves a notch in its Metal1
    contacts = int((height - 2.1) / 0.34)
    side_tie = kit.pcell(layout, "ptap1", w="1u", l=f"{0.3 + 0.34 * contacts:.2f}u")
    for x in (SIDE_TIE, width - SIDE_TIE - 1.0):
        kit.place(cell, side_tie, x, 1.6)
        kit.box(cell, "Metal1", x + 0.08, 0.5, x + 0.92, 2.0)
    kit.via(cell, 0.5, 0.45, width - 0.5, 0.95, "Metal1", "Metal3")
    vss = pya.DBox(0, 0.3, width, 1.1)
    kit.box(cell, "Metal3", vss.left, vss.bottom, vss.right, vss.top)
    for number in range(VSS_STRAPS):
        x = fet_x + fet_width / 2 + (number - (VSS_STRAPS - 1) / 2) * VSS_STRAP_PITCH
        kit.box(cell, "Metal3", x - 0.5, vss.bottom, x + 0.5, fet_y + SOURCE_STRIP[1])
        kit.via(cell, x - 0.4, fet_y + SOURCE_STRIP[0] + 0.5, x + 0.4, fet_y + SOURCE_STRIP[1] - 0.5,
                "Metal2", "Metal3")

    # tail straps from the channel bus down to the drain strip
    for number, (x, node) in enumerate(straps):
        kit.box(cell, STRAP_METAL, x - STRAP_WIDTH / 2, fet_y + DRAIN_STRIP[0] + 0.5, x + STRAP_WIDTH / 2, centre)
        kit.record_stack(network, cell, (x - 0.5, fet_y + DRAIN_STRIP[0] + 0.5, x + 0.5, fet_y + DRAIN_STRIP[1] - 0.5),
                         "Metal2", STRAP_METAL, f"{name}.tail.drain.{number}", f"{name}.tail.strap.{number}")
        network.wire(f"{name}.tail.strap.{number}", node, STRAP_METAL, centre - fet_y - DRAIN_STRIP[1], STRAP_WIDTH)

    # bleed beside the fingers, turned so that both ends face them
    bleed = kit.pcell(layout, "rhigh", w="0.5u", l="31u", b=9)
    bleed_x = fet_x + fet_width + 2.5
    bleed_y = fet_y + 10.0
    kit.place(cell, bleed, bleed_x, bleed_y, 270)
    for y in (bleed_y - 0.25, bleed_y - 6.37):
        x = bleed_x - 0.3
        kit.via(cell, x - 0.1, y - 0.1, x + 0.1, y + 0.1, "Metal1", "Metal2")
        kit.box(cell, "Metal2", fet_x + fet_width - 1.0, y - 0.3, x + 0.15, y + 0.3)
    return {"VSS": [("Metal3", vss)], "BIAS": [("Metal2", bias)]}
