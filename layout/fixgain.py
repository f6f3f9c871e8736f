"""fixgain macro: three gain stages in a row, input to output, and the bias block at the input end."""

import json
import os
import sys

folder = os.path.dirname(os.path.abspath(__file__))
if folder not in sys.path:
    sys.path.insert(0, folder)

import pya

import bias
import clamp
import gain_stage
import kit
import straps
import tail

STAGES = ("s1", "s2", "s3")

# each stage's output pair as the schematic names it
OUTPUTS = {"s1": ("M1P", "M1N"), "s2": ("M2P", "M2N"), "s3": ("OUTP", "OUTN")}

# The stage outputs set the bandwidth and keep the fill's whole margin; the
# middle nodes sit at one diode's impedance and the tails carry common mode
# alone, so they keep half of it.
OUTPUT_SHARE = 1.0
NODE_SHARE = 0.5

# neutralisation plate width a stage, at gain_stage.CAP_Y
CAP_X = {
    # 30 fF, about the pair's Cbc and track coupling; from 34 fF the real
    # part of the input impedance goes negative
    "s1": 4.25,
    # 105 fF, about three Cbc: cancels the Miller charge at a gain of 2
    "s2": 15.2,
    "s3": 15.2,
}

# the stage that faces the source carries the common-mode damping
DAMPED = "s1"

STAGE_GAP = 4.0
BIAS_GAP = 4.0
IREF_WIDTH = 1.0
PORT_LENGTH = 3.0
RISER_WIDTH = 2.0

# ENR on Metal5 along the bottom, between the IREF feed (Metal4, up to 4.4 um)
# and the pads of the tails' VSS stacks (Metal5, from 5.5 um)
ENABLE = (4.75, 5.25)

# supply pins at the middle stage, so the outer stages see equal drops
SUPPLY_STAGE = "s2"

# DC currents at 120% of nominal
TAIL_CURRENT = tail.FINGER_CURRENT * tail.FINGERS
REFERENCE_CURRENT = tail.REFERENCE_CURRENT * tail.REFERENCE_FINGERS


def moved(shapes, transform):
    return [(metal, transform * shape) for metal, shape in shapes]


def first(pins, net, metal):
    for layer, shape in pins[net]:
        if layer == metal:
            return shape
    raise KeyError(f"no {metal} access to {net}")


def bridge(cell, metal, left_shape, right_shape):
    """Straight jumper across a gap between two access shapes at one height."""
    bottom = max(left_shape.bottom, right_shape.bottom)
    top = min(left_shape.top, right_shape.top)
    if top <= bottom:
        raise ValueError(f"{metal} shapes do not face each other: {left_shape} and {right_shape}")
    kit.box(cell, metal, left_shape.right, bottom, right_shape.left, top)


def draw(layout, network):
    top = layout.create_cell("fixgain")
    if sum(tail.REFERENCE[name] for name in STAGES) != tail.REFERENCE_FINGERS:
        raise ValueError(f"the tail rows must hold the reference's {tail.REFERENCE_FINGERS} fingers")

    # bias block at the left, flipped so that its IREF bar faces the first stage
    block = bias.draw(layout, ENABLE)
    flip = pya.DCplxTrans(1.0, 180, True, pya.DVector(block.width, 0))
    kit.place(top, block.cell, block.width, 0, 180, True)
    block_pins = {net: moved(shapes, flip) for net, shapes in block.pins.items()}

    # stages in a row
    stages, stage_pins, lefts = [], [], []
    x = block.width + BIAS_GAP
    for name in STAGES:
        stage = gain_stage.draw(layout, network, name, CAP_X[name], damping=name == DAMPED)
        kit.place(top, stage.cell, x, 0)
        shift = pya.DCplxTrans(pya.DVector(x, 0))
        stages.append(stage)
        stage_pins.append({net: moved(shapes, shift) for net, shapes in stage.pins.items()})
        lefts.append(x)
        x += stage.width + STAGE_GAP
    right = x - STAGE_GAP
    pins = dict(zip(STAGES, stage_pins))

    # outputs onto the next inputs, VSS bus across the gaps
    for before, after in zip(stage_pins, stage_pins[1:]):
        for output, following in (("OUTP", "INP"), ("OUTN", "INN")):
            metal, shape = before[output][0]
            bridge(top, metal, shape, first(after, following, metal))
        bridge(top, "TopMetal2", first(before, "VSS", "TopMetal2"), first(after, "VSS", "TopMetal2"))
    for name, following in zip(STAGES, STAGES[1:]):
        network.wire(f"{name}.vss.bus.right", f"{following}.vss.bus.left", "TopMetal2", STAGE_GAP,
                     tail.BUS[1] - tail.BUS[0])

    # VSS pin at the middle tail
    pin = first(pins[SUPPLY_STAGE], "VSS middle", "TopMetal2")
    network.inject(tail.middle_node(SUPPLY_STAGE), -(len(STAGES) * TAIL_CURRENT + REFERENCE_CURRENT))

    # bias block VSS onto the first substrate tie
    vss_block = first(block_pins, "VSS", "Metal2")
    tie = first(pins[STAGES[0]], "VSS", "Metal2")
    kit.box(top, "Metal2", vss_block.right - 1.0, tie.bottom, tie.left + 1.0, tie.top)
    network.wire("vss.bias", f"{STAGES[0]}.vss.tie.left", "Metal2", tie.left - vss_block.right + 1.0, tie.height())
    network.wire("vss.bias", "vss.bias.rail", "Metal2", vss_block.width(), vss_block.height())

    # VCC bus and a riser to each stage's lower rail
    # The risers end on the stages' left supply verticals, so each stage's
    # supply wiring meets the bus at one node and no stage feeds another.
    bus = kit.box(top, "TopMetal1", 0, tail.SUPPLY_BUS[0], right, tail.SUPPLY_BUS[1])
    taps = [(0, "vcc.bus.left"), (right, "vcc.bus.right")]
    for name, left in zip(STAGES, lefts):
        rail = min((shape for metal, shape in pins[name]["VCC"] if metal == "TopMetal1"), key=lambda shape: shape.bottom)
        kit.box(top, "TopMetal1", left, bus.bottom, left + RISER_WIDTH, rail.top)
        taps.append((left + RISER_WIDTH / 2, f"vcc.bus.{name}"))
        network.wire(f"vcc.bus.{name}", f"{name}.vcc.l.left.top", "TopMetal1", rail.center().y - bus.center().y, RISER_WIDTH)
    vcc_left = lefts[STAGES.index(SUPPLY_STAGE)]
    taps.append((vcc_left + PORT_LENGTH / 2, "vcc.pin"))
    network.inject("vcc.pin", len(STAGES) * TAIL_CURRENT)

    # bias block VCC down to the bus
    vcc_block = first(block_pins, "VCC", "Metal2")
    drop = pya.DBox(vcc_block.left + 1.5, vcc_block.bottom + 0.1, vcc_block.left + 3.5, vcc_block.top - 0.1)
    counts = kit.via(top, drop.left, drop.bottom, drop.right, drop.top, "Metal2", "TopMetal1")
    kit.box(top, "TopMetal1", drop.left - 0.42, bus.bottom, drop.right + 0.42, drop.top + 0.42)
    taps.append((drop.center().x, "vcc.bias"))
    network.wire("vcc.bias", "vcc.bias.top", "TopMetal1", drop.center().y - bus.center().y, drop.width() + 0.84)
    kit.stack_counts(network, "vcc.bias.rail", "vcc.bias.top", counts, "vcc.bias.rail")
    network.wire("vcc.bias.rail", "vcc.bias.end", "Metal2", vcc_block.width(), vcc_block.height())
    tail.chain(network, taps, "TopMetal1", bus.height())

    # IREF riser and feed to the reference fingers
    iref = first(block_pins, "IREF", "Metal3")
    riser = pya.DBox(iref.right - IREF_WIDTH, tail.FEED[0], iref.right + 0.5, iref.top)
    kit.box(top, "Metal3", riser.left, riser.bottom, riser.right, riser.top)
    kit.box(top, "Metal3", iref.left, iref.bottom, riser.right, iref.top)
    counts = kit.via(top, riser.left + 0.05, tail.FEED[0] + 0.05, riser.right - 0.05, tail.FEED[1] - 0.05,
                     "Metal3", "Metal4")
    feeds = [(name, first(pins[name], "IREF feed", "Metal4")) for name in STAGES]
    kit.box(top, "Metal4", riser.left, tail.FEED[0], max(shape.right for _, shape in feeds), tail.FEED[1])
    network.wire("iref.pin", "iref.riser", "Metal3", riser.top - 1.0 - (tail.FEED[0] + tail.FEED[1]) / 2, riser.width())
    network.cuts("iref.riser", "iref.feed", "Via3", counts["Via3"])
    taps = [(riser.center().x, "iref.feed")] + [(shape.center().x, f"iref.{name}.feed") for name, shape in feeds]
    tail.chain(network, taps, "Metal4", tail.FEED[1] - tail.FEED[0])

    # switch bar, which takes IREF in power-down, out to the left edge
    bar = first(block_pins, "IREF", "Metal2")
    kit.box(top, "Metal2", 0, bar.bottom, bar.left, bar.top)
    network.inject("iref.edge", REFERENCE_CURRENT)
    network.wire("iref.edge", "iref.bar", "Metal2", bar.left, bar.height())
    network.wire("iref.pin", "iref.bar", "Metal3", iref.width(), iref.height())
    network.wire("iref.bar", "iref.switch", "Metal2", bar.width() / 2, bar.height())

    # power-down clamp in the gap after the first stage, midway between its output bridges
    clamp_block = clamp.draw(layout)
    outputs = {net: first(pins[STAGES[0]], net, "Metal5") for net in ("OUTP", "OUTN")}
    gap_left = lefts[0] + stages[0].width
    pad_middle = sum(first(clamp_block.pins, net, "Metal5").center().y for net in outputs) / 2
    offset = pya.DCplxTrans(pya.DVector(gap_left + (STAGE_GAP - clamp_block.width) / 2,
                                        (outputs["OUTP"].bottom + outputs["OUTN"].top) / 2 - pad_middle))
    kit.place(top, clamp_block.cell, offset.disp.x, offset.disp.y)
    clamp_pins = {net: moved(shapes, offset) for net, shapes in clamp_block.pins.items()}

    # each strip's pad straight onto its bridge
    for net, output in outputs.items():
        pad = first(clamp_pins, net, "Metal5")
        kit.box(top, "Metal5", pad.left, min(pad.bottom, output.top), pad.right, max(pad.top, output.bottom))

    # clamp well onto the first stage's right supply vertical
    supply = first(clamp_pins, "VCC", "TopMetal1")
    kit.box(top, "TopMetal1", gap_left - gain_stage.TOP_WIDTH, supply.bottom, supply.right, supply.top)

    # ENR along the bottom on Metal5, then up the gap on Metal2 to the clamp gate
    enr = first(block_pins, "ENR", "Metal5")
    gate = first(clamp_pins, "ENR", "Metal2")
    kit.box(top, "Metal5", enr.left, ENABLE[0], gate.right, ENABLE[1])
    kit.via(top, gate.left + 0.05, ENABLE[0] + 0.05, gate.right - 0.05, ENABLE[1] - 0.05, "Metal2", "Metal5")
    kit.box(top, "Metal2", gate.left, ENABLE[0], gate.right, gate.top)
    kit.label(top, "Metal5", block.width + BIAS_GAP / 2, sum(ENABLE) / 2, "ENR")

    # ports, each labelled on its own metal in this cell
    head = stage_pins[0]
    for net in ("INP", "INN"):
        metal, shape = head[net][0]
        kit.box(top, metal, 0, shape.bottom, shape.right, shape.top)
        kit.pin(top, metal, 0, shape.bottom, PORT_LENGTH, shape.top, net)
    for net in ("OUTP", "OUTN"):
        metal, shape = stage_pins[-1][net][0]
        kit.pin(top, metal, shape.right - PORT_LENGTH, shape.bottom, shape.right, shape.top, net)
    en = first(block_pins, "EN", "Metal3")
    kit.box(top, "Metal3", 0, en.bottom, en.right, en.top)
    kit.pin(top, "Metal3", 0, en.bottom, min(en.right, PORT_LENGTH), en.top, "EN")
    kit.pin(top, "Metal2", 0, bar.bottom, PORT_LENGTH, bar.top, "IREF")
    kit.box(top, "TopMetal2", pin.left, pin.bottom, pin.right, pin.top)
    kit.pin(top, "TopMetal2", pin.left, pin.bottom, pin.right, pin.top, "VSS")
    kit.pin(top, "TopMetal1", vcc_left, bus.bottom, vcc_left + PORT_LENGTH, bus.top, "VCC")

    height = max(stage.height for stage in stages)
    kit.box(top, "prBoundary", 0, 0, right, height)
    return top, right, height, inner_nets(pins)


def inner_nets(pins):
    """One shape of each inner net, by its name in the extracted netlist, and
    its share of the fill's keep-out margin."""
    nets = {}
    for name in STAGES:
        for net, pin in zip(OUTPUTS[name], ("OUTP", "OUTN")):
            nets[net] = pins[name][pin][0] + (OUTPUT_SHARE,)
        for node in ("midp", "midn", "tail"):
            nets[f"x{name}_{node}"] = pins[name][node.upper()][0] + (NODE_SHARE,)
    return {net: [metal, [shape.left, shape.bottom, shape.right, shape.top], share]
            for net, (metal, shape, share) in nets.items()}


if __name__ == "__main__":
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    network = straps.Network()
    top, width, height, inner = draw(layout, network)
    gds_path = globals().get("gds", "build/gds/fixgain_drawn.gds")
    record_path = globals().get("record", "build/gds/fixgain_straps.json")
    nets_path = globals().get("nets", "build/gds/fixgain_nets.json")
    layout.write(gds_path)
    with open(record_path, "w") as handle:
        json.dump(network.record(STAGES), handle)
    with open(nets_path, "w") as handle:
        json.dump(inner, handle, indent=1)
    figures = {name: straps.stage_report(network, name) for name in STAGES}
    lines, failures = straps.check(figures)
    for report in (straps.check_density(network), straps.check_lines(network)):
        lines += report[0]
        failures += report[1]
    print(f"{gds_path}: fixgain {width:.2f} x {height:.2f} um, {width * height:.0f} um2")
    print("\n".join(lines + failures))
