"""fixgain bias block: power-down switch and enable inverter; the reference sits in the tail rows."""

import os
import sys

# kit.py sits beside this file
folder = os.path.dirname(os.path.abspath(__file__))
if folder not in sys.path:
    sys.path.insert(0, folder)

import pya

import kit

SWITCH = {"w": "40u", "l": "0.45u", "ng": "4"}
INVERTER_P = {"w": "4u", "l": "0.45u", "ng": "1"}
INVERTER_N = {"w": "2u", "l": "0.45u", "ng": "1"}

RAIL = 1.4
IREF_BAR = 1.0
TAP = 1.0
THICK_OXIDE = (44, 0)


class Device:
    """A placed MOS PCell with its Metal1 strips and gate fingers, left to right."""

    def __init__(self, parent, name, parameters, x, y):
        self.cell = kit.pcell(parent.layout(), name, **parameters)
        kit.place(parent, self.cell, x, y)
        move = pya.DVector(x, y)
        self.strips = [shape.moved(move) for shape in boxes(self.cell, "Metal1")]
        self.gates = [shape.moved(move) for shape in boxes(self.cell, "GatPoly")]
        active = boxes(self.cell, "Activ")[0].moved(move)
        self.left, self.bottom, self.right, self.top = active.left, active.bottom, active.right, active.top

    def sources(self):
        return self.strips[0::2]

    def drains(self):
        return self.strips[1::2]


def boxes(cell, name):
    layout = cell.layout()
    region = pya.Region(cell.begin_shapes_rec(kit.layer(layout, name))).merged()
    found = [polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()]
    return sorted(found, key=lambda shape: (shape.left, shape.bottom))


def gate_contact(cell, x, y):
    """One Cont on poly at (x, y), with its poly and Metal1 pads."""
    kit.box(cell, "Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    kit.box(cell, "GatPoly", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    kit.box(cell, "Metal1", x - 0.13, y - 0.15, x + 0.13, y + 0.15)


def draw(layout):
    cell = layout.create_cell("bias_block")

    # switch, its gate bar and the inverter's NMOS below it
    base = RAIL + 0.7
    switch = Device(cell, "nmosHV", SWITCH, 0.5, base + 2.5)
    top = switch.top

    # inverter column, NMOS below its PMOS; NWell 0.62 um clear of the switch's N+ (NW.d1)
    column = switch.right + 1.26
    inverter_n = Device(cell, "nmosHV", INVERTER_N, column, switch.bottom - 0.7)
    inverter_p = Device(cell, "pmosHV", INVERTER_P, column, inverter_n.top + 1.24)

    # EN pin column at the right edge
    width = kit.snap(column + 2.4)
    tie_left = inverter_p.strips[1].center().x - 0.5
    tie_bottom = inverter_p.top + 0.86
    iref_bottom = top + 0.3
    iref_top = iref_bottom + IREF_BAR
    vcc_bottom = iref_top + 0.4
    height = kit.snap(vcc_bottom + RAIL)

    # one thick-oxide region over every MOS, so no TGO.e gap between devices
    cell.shapes(layout.layer(*THICK_OXIDE)).insert(
        pya.DBox(switch.left - 0.27, base - 0.52, tie_left + 1.62, top + 0.52))

    # substrate tie row under the VSS rail
    tap = kit.pcell(layout, "ptap1", w=f"{width - 0.6:.3f}u", l=f"{TAP}u")
    kit.place(cell, tap, 0.3, 0.2)
    kit.box(cell, "Metal1", 0.3, 0.2, width - 0.3, 0.2 + TAP)
    kit.via(cell, 0.6, 0.45, width - 0.6, 0.95, "Metal1", "Metal2")
    vss = kit.box(cell, "Metal2", 0, 0, width, RAIL)

    # sources down to the tie row; the inverter's are its right strips, so its
    # drain line stays clear of the EN pad
    drain_n, source_n = inverter_n.strips
    drain_p, source_p = inverter_p.strips
    for strip in switch.sources() + [source_n]:
        kit.box(cell, "Metal1", strip.left, 0.6, strip.right, strip.bottom)

    # IREF bar over the switch drains, Metal1 and Metal2
    for strip in switch.drains():
        kit.box(cell, "Metal1", strip.left, strip.top, strip.right, iref_bottom)
    kit.box(cell, "Metal1", 0.15, iref_bottom, switch.right, iref_top)
    kit.via(cell, 0.2, iref_bottom + 0.15, switch.right - 0.2, iref_top - 0.15, "Metal1", "Metal2")
    iref = kit.box(cell, "Metal2", 0, iref_bottom, switch.right, iref_top)
    kit.via(cell, 0.15, iref_bottom + 0.15, 1.35, iref_top - 0.15, "Metal2", "Metal3")
    iref_upper = kit.box(cell, "Metal3", 0, iref_bottom + 0.1, 1.5, iref_top - 0.1)

    # switch gate bar below the switch, contacted at its right end
    enb_y = switch.bottom - 1.3
    for gate in switch.gates:
        kit.box(cell, "GatPoly", gate.left, enb_y - 0.2, gate.right, switch.bottom)
    contact_x = switch.right + 0.34
    kit.box(cell, "GatPoly", switch.gates[0].left, enb_y - 0.2, contact_x + 0.15, enb_y + 0.2)
    gate_contact(cell, contact_x, enb_y)

    # ENB from the switch gate to both inverter drains
    kit.box(cell, "Metal1", contact_x - 0.13, enb_y - 0.2, drain_n.right, enb_y + 0.2)
    kit.box(cell, "Metal1", drain_n.left, enb_y - 0.2, drain_n.right, drain_p.top)

    # common gate and the EN pad between the two devices
    gate_n = inverter_n.gates[0]
    en_y = (inverter_n.top + inverter_p.bottom) / 2
    kit.box(cell, "GatPoly", gate_n.left, inverter_n.top, gate_n.right, inverter_p.bottom)
    en_x = gate_n.center().x
    gate_contact(cell, en_x, en_y)
    kit.box(cell, "Metal1", en_x, en_y - 0.15, width - 0.8, en_y + 0.15)
    kit.box(cell, "Metal1", width - 1.1, en_y - 0.6, width - 0.2, en_y + 0.6)
    kit.via(cell, width - 0.95, en_y - 0.45, width - 0.25, en_y + 0.45, "Metal1", "Metal3")
    en = kit.box(cell, "Metal2", width - 1.1, en_y - 0.6, width, en_y + 0.6)
    en_upper = kit.box(cell, "Metal3", width - 1.1, en_y - 0.6, width, en_y + 0.6)

    # NWell tie above the PMOS, 1 um wide for NBL.a
    well_tie = kit.pcell(layout, "ntap1", w="1u", l="1u")
    kit.place(cell, well_tie, tie_left, tie_bottom)
    kit.box(cell, "NWell", inverter_p.left - 0.62, inverter_p.bottom - 0.62,
            tie_left + 1.62, tie_bottom + 1.62)

    # VCC from the PMOS source through the tie to the top rail
    kit.box(cell, "Metal1", source_p.left, inverter_p.top, source_p.right, tie_bottom + 0.5)
    kit.box(cell, "Metal1", tie_left + 0.08, tie_bottom + 0.16, tie_left + 0.92, height - 0.2)
    kit.via(cell, tie_left + 0.2, vcc_bottom + 0.3, tie_left + 0.8, height - 0.35, "Metal1", "Metal2")
    vcc = kit.box(cell, "Metal2", 0, vcc_bottom, width, height)

    kit.box(cell, "prBoundary", 0, 0, width, height)
    pins = {
        "VCC": [("Metal2", vcc)],
        "VSS": [("Metal2", vss)],
        "IREF": [("Metal2", iref), ("Metal3", iref_upper)],
        "EN": [("Metal2", en), ("Metal3", en_upper)],
    }
    return kit.Block(cell, width, height, pins)

