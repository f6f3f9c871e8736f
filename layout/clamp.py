"""fixgain power-down clamp: one PMOS across the first stage's outputs, gate on ENR."""

import os
import sys

# kit.py sits beside this file
folder = os.path.dirname(os.path.abspath(__file__))
if folder not in sys.path:
    sys.path.insert(0, folder)

import pya

import bias
import kit

CLAMP = {"w": "1u", "l": "0.45u", "ng": "1"}

# NWell around the P+ and the tie inside the thick oxide (NW.c1, NW.e1)
WELL = 0.62
# the PMOS's pSD reaches 0.4 um past its active, and keeps 0.09 um off the tie's contacts (Cnt.g1)
TIE_GAP = 0.45


def draw(layout):
    cell = layout.create_cell("clamp")

    # well tie at the left, 1 um wide for NBL.a; the PMOS turned so that its
    # two strips face the bridges above and below
    device = bias.Device(cell, "pmosHV", CLAMP, WELL + 1.0 + TIE_GAP, WELL, 90)
    tie_x = WELL + 0.5
    tie_y = (device.bottom + device.top) / 2
    kit.place(cell, kit.pcell(layout, "ntap1", w="1u", l="1u"), WELL, tie_y - 0.5)
    width = device.right + WELL
    height = device.top + WELL

    # one well and one thick-oxide region over both
    kit.box(cell, "NWell", 0, 0, width, height)
    cell.shapes(layout.layer(*bias.THICK_OXIDE)).insert(pya.DBox(0, 0, width, height))

    # both strips straight up to Metal5
    pads = []
    for strip in device.strips:
        y = strip.center().y
        kit.via(cell, device.left + 0.1, y - 0.1, device.right - 0.1, y + 0.1, "Metal1", "Metal5")
        pads.append(pya.DBox(device.left + 0.05, y - 0.15, device.right - 0.05, y + 0.15))

    # gate onto Metal2
    y = device.gates[0].center().y
    x = bias.side_contact(cell, device, y)
    kit.via(cell, x - 0.1, y - 0.1, x + 0.1, y + 0.1, "Metal1", "Metal2")
    gate = pya.DBox(x - 0.15, y - 0.15, x + 0.15, y + 0.15)

    # tie up to TopMetal1; the pad is 1.64 um square (TM1.a) and reaches left
    kit.via(cell, tie_x - 0.22, tie_y - 0.22, tie_x + 0.22, tie_y + 0.22, "Metal1", "TopMetal1")
    supply = kit.box(cell, "TopMetal1", tie_x + 0.64 - 1.64, tie_y - 0.82, tie_x + 0.64, tie_y + 0.82)

    kit.box(cell, "prBoundary", 0, 0, width, height)
    lower, upper = pads
    pins = {
        "OUTP": [("Metal5", upper)],
        "OUTN": [("Metal5", lower)],
        "ENR": [("Metal2", gate)],
        "VCC": [("TopMetal1", supply)],
    }
    return kit.Block(cell, width, height, pins)
