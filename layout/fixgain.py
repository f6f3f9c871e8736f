"""fixgain macro: three gain stages in a row, input to output, and the bias block at the input end."""

import json
import os
import sys

folder = os.path.dirname(os.path.abspath(__file__))
if folder not in sys.path:
    sys.path.insert(0, folder)

import pya

import bias
import gain_stage
import kit
import straps

STAGES = ("s1", "s2", "s3")
STAGE_GAP = 4.0
BIAS_GAP = 4.0
IREF_WIDTH = 1.0
PORT_LENGTH = 3.0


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

    # bias block at the left, flipped so that its reference faces the first tail
    block = bias.draw(layout)
    flip = pya.DCplxTrans(1.0, 180, True, pya.DVector(block.width, 0))
    kit.place(top, block.cell, block.width, 0, 180, True)
    block_pins = {net: moved(shapes, flip) for net, shapes in block.pins.items()}

    # stages in a row
    stages, stage_pins = [], []
    x = block.width + BIAS_GAP
    for name in STAGES:
        stage = gain_stage.draw(layout, network, name)
        kit.place(top, stage.cell, x, 0)
        shift = pya.DCplxTrans(pya.DVector(x, 0))
        stages.append(stage)
        stage_pins.append({net: moved(shapes, shift) for net, shapes in stage.pins.items()})
        x += stage.width + STAGE_GAP
    right = x - STAGE_GAP

    # stage to stage: outputs onto the next inputs, rails across the gaps
    for before, after in zip(stage_pins, stage_pins[1:]):
        for output, following in (("OUTP", "INP"), ("OUTN", "INN")):
            metal, shape = before[output][0]
            bridge(top, metal, shape, first(after, following, metal))
        for net in ("VCC", "VSS", "BIAS"):
            for metal, shape in before[net]:
                bridge(top, metal, shape, first_facing(after, net, metal, shape))

    # bias block to the first stage
    head = stage_pins[0]
    stage_left = head["BIAS"][0][1].left
    bias_line = first(head, "BIAS", "Metal2")
    iref = first(block_pins, "IREF", "Metal3")
    riser = pya.DBox(iref.right - IREF_WIDTH, bias_line.bottom, iref.right + 0.5, iref.top)
    kit.box(top, "Metal3", riser.left, riser.bottom, riser.right, riser.top)
    kit.box(top, "Metal3", iref.left, iref.bottom, riser.right, iref.top)
    kit.box(top, "Metal2", riser.left, bias_line.bottom, stage_left, bias_line.top)
    kit.via(top, riser.left + 0.05, bias_line.bottom + 0.05, riser.right - 0.05, bias_line.top - 0.05, "Metal2", "Metal3")

    vss_stage = first(head, "VSS", "Metal3")
    vss_block = first(block_pins, "VSS", "Metal2")
    kit.box(top, "Metal2", vss_block.right, vss_block.bottom, stage_left, vss_block.top)
    kit.box(top, "Metal3", vss_block.right - 1.0, vss_stage.bottom, stage_left, vss_stage.top)
    kit.via(top, vss_block.right - 0.9, vss_stage.bottom + 0.05, vss_block.right - 0.1, vss_stage.top - 0.05,
            "Metal2", "Metal3")

    # supply: the lower stage rail carried over the bias block and dropped onto its VCC rail
    vcc_stage = min((shape for metal, shape in head["VCC"] if metal == "TopMetal1"), key=lambda shape: shape.bottom)
    vcc_block = first(block_pins, "VCC", "Metal2")
    kit.box(top, "TopMetal1", 0, vcc_stage.bottom, stage_left, vcc_stage.top)
    drop = pya.DBox(vcc_block.left + 1.0, vcc_block.bottom, vcc_block.left + 3.0, vcc_block.top)
    kit.box(top, "TopMetal1", drop.left - 0.5, drop.bottom - 0.5, drop.right + 0.5, vcc_stage.top)
    kit.via(top, drop.left + 0.1, drop.bottom + 0.1, drop.right - 0.1, drop.top - 0.1, "Metal2", "TopMetal1")

    # ports, each labelled on its own metal in this cell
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
    kit.pin(top, "Metal3", riser.left, riser.top - 2.0, riser.right, riser.top, "IREF")
    kit.pin(top, "Metal3", vss_stage.left, vss_stage.bottom, vss_stage.left + PORT_LENGTH, vss_stage.top, "VSS")
    kit.pin(top, "TopMetal1", 0, vcc_stage.bottom, PORT_LENGTH, vcc_stage.top, "VCC")

    height = max(stage.height for stage in stages)
    kit.box(top, "prBoundary", 0, 0, right, height)
    return top, right, height


def first_facing(pins, net, metal, shape):
    """The access shape of net on metal that faces a shape at the same height."""
    for layer, candidate in pins[net]:
        if layer == metal and candidate.bottom < shape.top and candidate.top > shape.bottom:
            return candidate
    raise KeyError(f"no {metal} access to {net} facing {shape}")


if __name__ == "__main__":
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    network = straps.Network()
    top, width, height = draw(layout, network)
    gds_path = globals().get("gds", "build/gds/fixgain.gds")
    record_path = globals().get("record", "build/gds/fixgain_straps.json")
    layout.write(gds_path)
    with open(record_path, "w") as handle:
        json.dump(network.record(STAGES), handle)
    figures = {name: straps.stage_report(network, name) for name in STAGES}
    lines, failures = straps.check(figures)
    for report in (straps.check_density(network), straps.check_lines(network)):
        lines += report[0]
        failures += report[1]
    print(f"{gds_path}: fixgain {width:.2f} x {height:.2f} um, {width * height:.0f} um2")
    print("\n".join(lines + failures))
