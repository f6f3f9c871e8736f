"""fixgain bias block: power-down switch and enable buffer; the reference sits in the tail rows."""

import os
import sys

# kit.py sits beside this file
folder = os.path.dirname(os.path.abspath(__file__))
if folder not in sys.path:
    sys.path.insert(0, folder)

import pya

import kit

SWITCH = {"w": "40u", "l": "0.45u", "ng": "4"}
DRIVER_P = {"w": "4u", "l": "0.45u", "ng": "1"}
DRIVER_N = {"w": "2u", "l": "0.45u", "ng": "1"}
PULL_DOWN = {"w": "0.3u", "l": "10u", "ng": "1"}
INPUT_P = {"w": "0.3u", "l": "2u", "ng": "1"}
INPUT_N = {"w": "0.3u", "l": "10u", "ng": "1"}
RESTORE_P = {"w": "0.6u", "l": "0.45u", "ng": "1"}
RESTORE_N = {"w": "0.3u", "l": "0.45u", "ng": "1"}

RAIL = 1.4
IREF_BAR = 1.0
TAP = 1.0
THICK_OXIDE = (44, 0)

# enable buffer columns, by the right edge of their devices
# A gate contact sits 0.35 um right of its device: Cont 0.14 um off the
# active (Cnt.e) and its Metal1 0.22 um clear of the drain strips.
GATE_REACH = 0.35
COLUMN_PITCH = 1.5


class Device:
    """A placed MOS PCell with its Metal1 strips and gate fingers, left to right,
    or bottom to top when turned.  (x, y) is the lower left corner of its active."""

    def __init__(self, parent, name, parameters, x, y, rotation=0):
        self.cell = kit.pcell(parent.layout(), name, **parameters)
        turn = pya.DCplxTrans(1.0, rotation, False, pya.DVector())
        active = turn * boxes(self.cell, "Activ")[0]
        transform = pya.DCplxTrans(pya.DVector(x - active.left, y - active.bottom)) * turn
        kit.place(parent, self.cell, transform.disp.x, transform.disp.y, rotation)
        self.strips = in_order(transform * shape for shape in boxes(self.cell, "Metal1"))
        self.gates = in_order(transform * shape for shape in boxes(self.cell, "GatPoly"))
        active = transform * boxes(self.cell, "Activ")[0]
        self.left, self.bottom, self.right, self.top = active.left, active.bottom, active.right, active.top

    def sources(self):
        return self.strips[0::2]

    def drains(self):
        return self.strips[1::2]


def boxes(cell, name):
    layout = cell.layout()
    region = pya.Region(cell.begin_shapes_rec(kit.layer(layout, name))).merged()
    return in_order(polygon.bbox().to_dtype(layout.dbu) for polygon in region.each())


def in_order(shapes):
    return sorted(shapes, key=lambda shape: (shape.left, shape.bottom))


def gate_contact(cell, x, y):
    """One Cont on poly at (x, y), with its poly and Metal1 pads."""
    kit.box(cell, "Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    kit.box(cell, "GatPoly", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    kit.box(cell, "Metal1", x - 0.13, y - 0.15, x + 0.13, y + 0.15)


def side_contact(cell, device, y):
    """Gate contact right of a turned device, its poly run out from the gate at height y."""
    x = device.right + GATE_REACH
    kit.box(cell, "GatPoly", device.right, y - 0.15, x, y + 0.15)
    gate_contact(cell, x, y)
    return x


def draw(layout, enable):
    """enable: bottom and top of the ENR line, which leaves at the left edge on Metal5."""
    cell = layout.create_cell("bias_block")

    # switch, its gate bar and the driver's NMOS below it
    base = RAIL + 0.7
    switch = Device(cell, "nmosHV", SWITCH, 0.5, base + 2.5)
    top = switch.top

    # switch driver column, NMOS below its PMOS; NWell 0.62 um clear of the switch's N+ (NW.d1)
    column = switch.right + 1.26
    driver_n = Device(cell, "nmosHV", DRIVER_N, column, switch.bottom - 0.7)
    driver_p = Device(cell, "pmosHV", DRIVER_P, column, driver_n.top + 1.24)

    # EN pin column at the right edge
    width = kit.snap(column + 2.4)
    tie_left = driver_p.strips[1].center().x - 0.5
    tie_bottom = driver_p.top + 0.86
    iref_bottom = top + 0.3
    iref_top = iref_bottom + IREF_BAR
    vcc_bottom = iref_top + 0.4
    vcc_top = vcc_bottom + RAIL

    # one thick-oxide region over every MOS, so no TGO.e gap between devices
    cell.shapes(layout.layer(*THICK_OXIDE)).insert(
        pya.DBox(switch.left - 0.27, base - 0.52, tie_left + 1.62, top + 0.52))

    # substrate tie row under the VSS rail
    tap = kit.pcell(layout, "ptap1", w=f"{width - 0.6:.3f}u", l=f"{TAP}u")
    kit.place(cell, tap, 0.3, 0.2)
    kit.box(cell, "Metal1", 0.3, 0.2, width - 0.3, 0.2 + TAP)
    kit.via(cell, 0.6, 0.45, width - 0.6, 0.95, "Metal1", "Metal2")
    vss = kit.box(cell, "Metal2", 0, 0, width, RAIL)

    # sources down to the tie row; the driver's are its right strips, so its
    # drain line stays clear of the EN pad
    drain_n, source_n = driver_n.strips
    drain_p, source_p = driver_p.strips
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

    # ENB from the switch gate to both driver drains
    kit.box(cell, "Metal1", contact_x - 0.13, enb_y - 0.2, drain_n.right, enb_y + 0.2)
    kit.box(cell, "Metal1", drain_n.left, enb_y - 0.2, drain_n.right, drain_p.top)

    # driver gate, up to ENR on Metal5
    gate_n = driver_n.gates[0]
    driver_y = (driver_n.top + driver_p.bottom) / 2
    kit.box(cell, "GatPoly", gate_n.left, driver_n.top, gate_n.right, driver_p.bottom)
    driver_x = gate_n.center().x
    gate_contact(cell, driver_x, driver_y)
    kit.via(cell, driver_x - 0.1, driver_y - 0.25, driver_x + 0.1, driver_y + 0.25, "Metal1", "Metal5")
    kit.box(cell, "Metal5", driver_x - 0.15, enable[0], driver_x + 0.15, driver_y + 0.3)
    enr = kit.box(cell, "Metal5", 0, enable[0], driver_x + 0.15, enable[1])

    # EN pad at the right edge
    en = kit.box(cell, "Metal3", width - 1.1, driver_y - 0.6, width, driver_y + 0.6)

    # NWell tie above the PMOS, 1 um wide for NBL.a
    well_tie = kit.pcell(layout, "ntap1", w="1u", l="1u")
    kit.place(cell, well_tie, tie_left, tie_bottom)
    kit.box(cell, "NWell", driver_p.left - 0.62, driver_p.bottom - 0.62,
            tie_left + 1.62, tie_bottom + 1.62)

    # VCC from the PMOS source through the tie to the rail
    kit.box(cell, "Metal1", source_p.left, driver_p.top, source_p.right, tie_bottom + 0.5)
    kit.box(cell, "Metal1", tie_left + 0.08, tie_bottom + 0.16, tie_left + 0.92, vcc_top - 0.2)
    kit.via(cell, tie_left + 0.2, vcc_bottom + 0.3, tie_left + 0.8, vcc_top - 0.35, "Metal1", "Metal2")
    vcc = kit.box(cell, "Metal2", 0, vcc_bottom, width, vcc_top)

    # enable buffer above the VCC rail, PMOS row then NMOS row
    # Each inverter is a column of turned devices, drains meeting between the
    # rows: from the left the restore inverter, the input inverter, the pull-down.
    well_bottom = top + 0.52 + 0.9  # thick oxide 0.9 um over the switch's (TGO.e)
    row_p = well_bottom + 0.62
    right_pull = tie_left + 0.5 - GATE_REACH
    right_input = right_pull - COLUMN_PITCH
    right_restore = right_input - COLUMN_PITCH
    input_p = Device(cell, "pmosHV", INPUT_P, right_input - 0.3, row_p, 90)
    restore_p = Device(cell, "pmosHV", RESTORE_P, right_restore - 0.6, input_p.top - 1.13, 90)
    row_n = input_p.top + 1.24
    pull = Device(cell, "nmosHV", PULL_DOWN, right_pull - 0.3, row_n, 90)
    input_n = Device(cell, "nmosHV", INPUT_N, right_input - 0.3, row_n, 90)
    restore_n = Device(cell, "nmosHV", RESTORE_N, right_restore - 0.3, row_n, 90)
    buffer_top = pull.top + 0.27
    well_top = input_p.top + 0.62

    # buffer well, thick oxide and well tie
    # The tie has no cuts of its own: it sits on the lower tie's VCC column.
    kit.place(cell, well_tie, tie_left, row_p)
    kit.box(cell, "NWell", restore_p.left - 0.62, well_bottom, tie_left + 1.62, well_top)
    cell.shapes(layout.layer(*THICK_OXIDE)).insert(
        pya.DBox(restore_p.left - 0.62, well_bottom, tie_left + 1.62, buffer_top))

    # VSS rail on top, its tie row 0.3 um clear of the thick oxide (TGO.b)
    height = kit.snap(buffer_top + 0.3 + 1.2)
    tap = kit.pcell(layout, "ptap1", w=f"{width - 0.6:.3f}u", l=f"{TAP}u")
    kit.place(cell, tap, 0.3, height - 1.2)
    kit.box(cell, "Metal1", 0.3, height - 1.2, width - 0.3, height - 0.2)
    kit.via(cell, 0.6, height - 0.95, width - 0.6, height - 0.45, "Metal1", "Metal2")
    vss_upper = kit.box(cell, "Metal2", 0, height - RAIL, width, height)

    # VSS rails joined on Metal4, between the IREF feed and the ENR riser
    kit.via(cell, 1.5, 0.45, 2.0, 0.95, "Metal2", "Metal4")
    kit.via(cell, 1.5, height - 0.95, 2.0, height - 0.45, "Metal2", "Metal4")
    kit.box(cell, "Metal4", 1.5, 0.45, 2.0, height - 0.45)

    # PMOS sources onto the VCC rail, NMOS sources up to the tie row
    x, y = input_p.strips[0].center().x, input_p.strips[0].center().y
    kit.via(cell, x - 0.1, y - 0.1, x + 0.1, y + 0.1, "Metal1", "Metal2")
    source = restore_p.strips[0]
    kit.box(cell, "Metal1", source.left, vcc_top - 0.8, source.right, source.top)
    kit.via(cell, source.left + 0.05, vcc_top - 0.75, source.right - 0.05, vcc_top - 0.05, "Metal1", "Metal2")
    for device in (pull, input_n, restore_n):
        source = device.strips[1]
        kit.box(cell, "Metal1", source.left, source.bottom, source.right, height - 1.1)

    # pull-down gate to the well tie
    x = side_contact(cell, pull, pull.gates[0].bottom + 0.15)
    kit.box(cell, "Metal1", x - 0.13, row_p + 0.5, x + 0.13, pull.gates[0].bottom + 0.3)

    # EN to the input gates and the pull-down drain, up from the pad on Metal3
    en_x = side_contact(cell, input_p, input_p.gates[0].top - 0.15)
    side_contact(cell, input_n, input_n.gates[0].bottom + 0.15)
    kit.box(cell, "Metal1", en_x - 0.13, input_p.gates[0].top - 0.3, en_x + 0.13, input_n.gates[0].bottom + 0.3)
    kit.box(cell, "Metal1", en_x - 0.13, row_n, pull.right, row_n + 0.3)
    via_x = (en_x + 0.13 + pull.left) / 2
    kit.via(cell, via_x - 0.25, row_n + 0.05, via_x + 0.25, row_n + 0.25, "Metal1", "Metal3")
    kit.box(cell, "Metal3", via_x - 0.3, row_n, width - 0.2, row_n + 0.3)
    kit.box(cell, "Metal3", width - 0.7, en.bottom, width - 0.2, row_n + 0.3)

    # ENX: input drains to the restore gates
    kit.box(cell, "Metal1", input_p.left, input_p.strips[1].bottom, input_p.right, input_n.strips[0].top)
    middle = (input_p.top + row_n) / 2
    enx_x = side_contact(cell, restore_p, restore_p.gates[0].center().y)
    side_contact(cell, restore_n, restore_n.gates[0].center().y)
    kit.box(cell, "Metal1", enx_x - 0.13, restore_p.gates[0].center().y - 0.15,
            enx_x + 0.13, restore_n.gates[0].center().y + 0.15)
    kit.box(cell, "Metal1", enx_x - 0.13, middle - 0.15, input_p.right, middle + 0.15)

    # ENR: restore drains, down on Metal5 to the line
    kit.box(cell, "Metal1", restore_n.left, restore_p.strips[1].bottom, restore_n.right, restore_n.strips[0].top)
    riser = restore_p.left + 0.15
    kit.box(cell, "Metal1", riser - 0.15, middle - 0.15, restore_n.right, middle + 0.15)
    kit.via(cell, riser - 0.1, middle - 0.25, riser + 0.1, middle + 0.25, "Metal1", "Metal5")
    kit.box(cell, "Metal5", riser - 0.15, enable[0], riser + 0.15, middle + 0.3)

    kit.box(cell, "prBoundary", 0, 0, width, height)
    pins = {
        "VCC": [("Metal2", vcc)],
        "VSS": [("Metal2", vss), ("Metal2", vss_upper)],
        "IREF": [("Metal2", iref), ("Metal3", iref_upper)],
        "EN": [("Metal3", en)],
        "ENR": [("Metal5", pya.DBox(0, enr.bottom, 1.0, enr.top))],
    }
    return kit.Block(cell, width, height, pins)
