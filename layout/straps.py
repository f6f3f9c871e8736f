"""Strap resistance of the drawn wiring, by a nodal solve over the drawn shapes."""

import json
import sys

import numpy

# kit extraction values, typical: ohm a square, ohm a cut
SHEET_OHM = {
    "Metal1": 0.110,
    "Metal2": 0.088,
    "Metal3": 0.088,
    "Metal4": 0.088,
    "Metal5": 0.088,
    "TopMetal1": 0.018,
    "TopMetal2": 0.011,
}
CUT_OHM = {
    "Cont": 17.0,
    "Via1": 9.0,
    "Via2": 9.0,
    "Via3": 9.0,
    "Via4": 9.0,
    "TopVia1": 2.2,
    "TopVia2": 1.1,
}


class StrapError(Exception):
    pass


class Network:
    """Resistors between named nodes, as the layout draws them."""

    def __init__(self):
        self.resistors = []
        # what each resistor is drawn as: (layer, width in um) or (cut layer, cuts), else None
        self.drawn = []
        self.injections = {}
        self.lines = []

    def wire(self, first, second, layer, length, width):
        if layer not in SHEET_OHM:
            raise StrapError(f"no sheet resistance for layer {layer!r}")
        if not (length >= 0 and width > 0):
            raise StrapError(f"wire {first}-{second} on {layer}: length {length}, width {width}")
        self.add(first, second, SHEET_OHM[layer] * length / width)
        self.drawn[-1] = ("wire", layer, float(width))

    def cuts(self, first, second, layer, count):
        if layer not in CUT_OHM:
            raise StrapError(f"no cut resistance for layer {layer!r}")
        if count < 1:
            raise StrapError(f"{layer} between {first} and {second} has no cut")
        self.add(first, second, CUT_OHM[layer] / count)
        self.drawn[-1] = ("cuts", layer, int(count))

    def inject(self, node, amperes):
        """DC current into the wiring at node from a device or a port (negative: out of it)."""
        self.injections[node] = self.injections.get(node, 0.0) + float(amperes)

    def line(self, name, feed, taps, ends):
        """A line along an array: the node where its signal enters or leaves, the
        device terminals along it, and its two far ends."""
        self.lines.append({"name": name, "feed": feed, "taps": list(taps), "ends": list(ends)})

    def add(self, first, second, ohm):
        if first == second:
            raise StrapError(f"resistor from {first} to itself")
        if not ohm >= 0:
            raise StrapError(f"resistor {first}-{second} of {ohm} ohm")
        self.resistors.append((first, second, float(ohm)))
        self.drawn.append(None)

    def to_json(self):
        return [[first, second, ohm] for first, second, ohm in self.resistors]

    @classmethod
    def from_json(cls, rows):
        network = cls()
        for row in rows:
            if not (isinstance(row, list) and len(row) == 3):
                raise StrapError(f"resistor entry {row!r} is not [first, second, ohm]")
            first, second, ohm = row
            network.add(str(first), str(second), float(ohm))
        return network

    def drop(self, sources, sinks, sense_from=None, sense_to=None):
        """Mean voltage from sense_from to sense_to for one ampere shared
        equally by the sources and taken out equally at the sinks, so an
        effective resistance in ohm.  Sense nodes default to the sources and
        the sinks; a sense node may carry no current (a tap)."""
        sense_from = list(sense_from or sources)
        sense_to = list(sense_to or sinks)
        if not sources or not sinks:
            raise StrapError("a drop needs at least one source and one sink")
        # the piece of wiring that holds the first sink; devices part the rest
        neighbours = {}
        for first, second, _ in self.resistors:
            neighbours.setdefault(first, set()).add(second)
            neighbours.setdefault(second, set()).add(first)
        for name in list(sources) + list(sinks) + sense_from + sense_to:
            if name not in neighbours:
                raise StrapError(f"node {name!r} is not in the network")
        piece, frontier = {sinks[0]}, [sinks[0]]
        while frontier:
            for name in neighbours[frontier.pop()]:
                if name not in piece:
                    piece.add(name)
                    frontier.append(name)
        for name in list(sources) + list(sinks) + sense_from + sense_to:
            if name not in piece:
                raise StrapError(f"the network falls apart: {name!r} does not reach {sinks[0]!r}")
        names = sorted(piece)
        index = {name: number for number, name in enumerate(names)}

        # shorts stand in as 1 micro-ohm
        size = len(names)
        conductance = numpy.zeros((size, size))
        for first, second, ohm in self.resistors:
            if first not in index:
                continue
            g = 1.0 / max(ohm, 1e-6)
            a, b = index[first], index[second]
            conductance[a, a] += g
            conductance[b, b] += g
            conductance[a, b] -= g
            conductance[b, a] -= g
        current = numpy.zeros(size)
        for name in sources:
            current[index[name]] += 1.0 / len(sources)
        for name in sinks:
            current[index[name]] -= 1.0 / len(sinks)

        # the first sink is the reference; every other node must reach it
        reference = index[sinks[0]]
        keep = [number for number in range(size) if number != reference]
        reduced = conductance[numpy.ix_(keep, keep)]
        try:
            solved = numpy.linalg.solve(reduced, current[keep])
        except numpy.linalg.LinAlgError:
            raise StrapError("the network falls apart: some node reaches no sink")
        voltage = numpy.zeros(size)
        voltage[keep] = solved
        if not numpy.all(numpy.isfinite(voltage)) or numpy.abs(voltage).max() > 1e6:
            raise StrapError("the network falls apart: some node reaches no sink")
        mean = lambda group: numpy.mean([voltage[index[name]] for name in group])
        return float(mean(sense_from) - mean(sense_to))


def stage_report(network, stage):
    """Load and emitter wiring of each side of one stage, in ohm.

    Node names follow the layout script: STAGE.SIDE.top.c.K (top diode
    collector and base), .top.e.K, .bot.c.K, .bot.e.K, .pair.c.K, .pair.e.K
    for instance K, with STAGE.vcc (where the sides' supply wiring parts),
    STAGE.SIDE.tap (where the next base and the port take the output) and
    STAGE.tail (where the sides' emitter currents merge)."""
    figures = {}
    for side, other in (("p", "n"), ("n", "p")):
        nodes = lambda part: sorted(
            (name for first, second, _ in network.resistors for name in (first, second)
             if name.startswith(f"{stage}.{side}.{part}.")),
        )
        names = {part: sorted(set(nodes(part))) for part in ("top.c", "top.e", "bot.c", "bot.e", "pair.c", "pair.e")}
        for part, group in names.items():
            if not group:
                raise StrapError(f"{stage} side {side} has no {part} nodes")
        other_top = sorted({name for first, second, _ in network.resistors for name in (first, second)
                            if name.startswith(f"{stage}.{other}.top.c.")})
        other_pair = sorted({name for first, second, _ in network.resistors for name in (first, second)
                             if name.startswith(f"{stage}.{other}.pair.e.")})

        # differential: the other side's current flows the other way
        supply = network.drop(other_top, names["top.c"], sense_from=[f"{stage}.vcc"])
        middle = network.drop(names["top.e"], names["bot.c"])
        output = network.drop(names["bot.e"], names["pair.c"], sense_to=[f"{stage}.{side}.tap"])
        emitter = network.drop(names["pair.e"], other_pair, sense_to=[f"{stage}.tail"])
        load = supply + middle + output
        figures[side] = {"supply": supply, "middle": middle, "output": output,
                         "load": load, "emitter": emitter, "imbalance": load - 2 * emitter}
    return figures


LIMIT_OHM = 0.05


def check(figures_by_stage):
    """Lines of the strap report and the failures against the 0.05 ohm bound."""
    lines, failures = [], []
    for stage, figures in figures_by_stage.items():
        for side in ("p", "n"):
            f = figures[side]
            lines.append(
                f"{stage} {side}: load {f['load']:.4f} ohm (supply {f['supply']:.4f}, middle {f['middle']:.4f}, "
                f"output {f['output']:.4f}), emitter {f['emitter']:.4f} ohm, load - 2 emitter {f['imbalance']:+.4f} ohm"
            )
            if abs(f["imbalance"]) > LIMIT_OHM:
                failures.append(f"strap imbalance: {stage} side {side} load - 2 emitter is {f['imbalance']:+.4f} ohm")
        sides = figures["p"]["imbalance"] - figures["n"]["imbalance"]
        lines.append(f"{stage}: p - n {sides:+.4f} ohm")
        if abs(sides) > LIMIT_OHM:
            failures.append(f"strap imbalance: {stage} sides differ by {sides:+.4f} ohm")
    return lines, failures


def main(arguments):
    if len(arguments) != 2:
        print("usage: straps.py STRAPS_JSON", file=sys.stderr)
        return 2
    try:
        with open(arguments[1]) as handle:
            record = json.load(handle)
        if not isinstance(record, dict) or not record.get("stages"):
            raise StrapError(f"{arguments[1]} names no stages")
        network = Network.from_json(record["resistors"])
        figures = {stage: stage_report(network, stage) for stage in record["stages"]}
    except (OSError, ValueError, KeyError, StrapError) as error:
        print(f"straps: {error}", file=sys.stderr)
        return 1
    lines, failures = check(figures)
    print("\n".join(lines + failures))
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
