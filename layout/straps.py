"""Strap resistance, DC current density and line figures of the drawn wiring, by nodal solves."""

import json
import math
import os
import sys

# OpenBLAS threads make each small solve about a hundred times slower on a
# loaded machine. The setting holds only if numpy is not yet imported.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
import numpy  # noqa: E402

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


# DC limits of the kit's tech LEF (DCCURRENTDENSITY AVERAGE): mA an um of width, mA a cut
DENSITY_MA_UM = {
    "Metal1": 1.0,
    "Metal2": 2.0,
    "Metal3": 2.0,
    "Metal4": 2.0,
    "Metal5": 2.0,
    "TopMetal1": 15.0,
    "TopMetal2": 16.0,
}
# The LEF gives Cont no figure, so a Cont field fails the check until a limit is entered here.
CUT_MA = {
    "Via1": 0.4,
    "Via2": 0.4,
    "Via3": 0.4,
    "Via4": 0.4,
    "TopVia1": 1.4,
    "TopVia2": 10.0,
}

# The check takes the currents the drawing code injects. Those are set at 120%
# of the nominal tail current, the largest the specification names (its
# tail-sensitivity row moves the tails by 20% either way). The drawing code
# owns that factor and the solve takes the injections as they are.

# a plain resistor has no drawn width, so it may carry no more than this
UNCHECKED_A = 1e-6
# injections of a piece cancel to float rounding, far below this
BALANCE_A = 1e-9
# Each node must close to this part of the largest injection after the solve.
# A 1 micro-ohm short leaves a few parts in 1e8 unaccounted at 50 mA.
CLOSURE = 1e-6

# The effective line resistance sits in series with each device's VT/I, which
# is 12 ohm at 2.2 mA. A quarter of that keeps the line a small part of it.
LINE_LIMIT_OHM = 3.0

# worst elements in the density report
WORST = 5


class StrapError(Exception):
    pass


def finite(value, what):
    """A finite JSON number, else a garbled record."""
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise StrapError(f"{what} is {value!r}, not a number")
    return float(value)


def node_names(value, what):
    """A list of node names, else a garbled record."""
    if not isinstance(value, list) or not all(isinstance(name, str) for name in value):
        raise StrapError(f"{what} is {value!r}, not a list of node names")
    return list(value)


def drawn_kind(values, what):
    """("wire", layer, width) or ("cuts", layer, count) from a record row, else a garbled record."""
    kind, layer, size = values
    if not isinstance(layer, str):
        raise StrapError(f"resistor {what} is drawn on {layer!r}, not a layer")
    if kind == "wire" and layer in SHEET_OHM and finite(size, f"width of {what}") > 0:
        return ("wire", layer, float(size))
    if kind == "cuts" and layer in CUT_OHM and isinstance(size, int) and not isinstance(size, bool) and size >= 1:
        return ("cuts", layer, size)
    raise StrapError(f"resistor {what} is drawn as {list(values)!r}, not a wire or a cut field of the kit")


class Network:
    """Resistors between named nodes, as the layout draws them."""

    def __init__(self):
        self.resistors = []
        # what each resistor is drawn as: ("wire", layer, width in um) or ("cuts", cut layer, count), else None
        self.drawn = []
        self.injections = {}
        self.lines = []
        self.stages = []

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
        if not isinstance(node, str):
            raise StrapError(f"injection at {node!r}, not a node name")
        amperes = finite(amperes, f"injection at {node}")
        self.injections[node] = self.injections.get(node, 0.0) + amperes

    def line(self, name, feed, taps, ends):
        """A line along an array: the node where its signal enters or leaves, the
        device terminals along it, and its two far ends."""
        if not isinstance(name, str) or not isinstance(feed, str):
            raise StrapError(f"line {name!r} fed at {feed!r} needs a name and a feed node")
        taps = node_names(list(taps) if isinstance(taps, tuple) else taps, f"taps of line {name}")
        ends = node_names(list(ends) if isinstance(ends, tuple) else ends, f"ends of line {name}")
        if not taps:
            raise StrapError(f"line {name} has no tap")
        if len(ends) != 2 or ends[0] == ends[1]:
            raise StrapError(f"line {name} needs two different ends, not {ends}")
        if any(line["name"] == name for line in self.lines):
            raise StrapError(f"line {name} recorded twice")
        self.lines.append({"name": name, "feed": feed, "taps": taps, "ends": ends})

    def add(self, first, second, ohm):
        if first == second:
            raise StrapError(f"resistor from {first} to itself")
        if not ohm >= 0:
            raise StrapError(f"resistor {first}-{second} of {ohm} ohm")
        self.resistors.append((first, second, float(ohm)))
        self.drawn.append(None)

    def to_json(self):
        """Rows [first, second, ohm], and for a drawn resistor its kind, layer and width or cuts after."""
        return [[first, second, ohm] + list(drawn or ())
                for (first, second, ohm), drawn in zip(self.resistors, self.drawn)]

    @classmethod
    def from_json(cls, rows):
        network = cls()
        if not isinstance(rows, list):
            raise StrapError("the resistors are not a list")
        for row in rows:
            if not (isinstance(row, list) and len(row) in (3, 6)):
                raise StrapError(f"resistor entry {row!r} is not [first, second, ohm] "
                                 "or [first, second, ohm, kind, layer, size]")
            first, second = node_names(row[:2], f"resistor entry {row!r}")
            network.add(first, second, finite(row[2], f"resistance of {first}-{second}"))
            if len(row) == 6:
                network.drawn[-1] = drawn_kind(row[3:], f"{first}-{second}")
        return network

    def record(self, stages):
        """What the layout script writes: stages, resistors, injections and lines."""
        return {
            "stages": list(stages),
            "resistors": self.to_json(),
            "injections": dict(sorted(self.injections.items())),
            "lines": [dict(line) for line in self.lines],
        }

    @classmethod
    def from_record(cls, record):
        """The network of a record, with its stages.  A record written before
        injections and lines were kept reads as having none."""
        if not isinstance(record, dict):
            raise StrapError("the record is not a JSON object")
        unknown = set(record) - {"stages", "resistors", "injections", "lines"}
        if unknown:
            raise StrapError(f"the record has unknown entries {sorted(unknown)}")
        stages = node_names(record.get("stages"), "the record's stages")
        if not stages:
            raise StrapError("the record names no stages")
        network = cls.from_json(record.get("resistors"))
        network.stages = stages
        injections = record.get("injections", {})
        if not isinstance(injections, dict):
            raise StrapError("the record's injections are not an object of node and amperes")
        for node, amperes in injections.items():
            network.inject(node, amperes)
        lines = record.get("lines", [])
        if not isinstance(lines, list):
            raise StrapError("the record's lines are not a list")
        for line in lines:
            if not (isinstance(line, dict) and set(line) == {"name", "feed", "taps", "ends"}):
                raise StrapError(f"line entry {line!r} is not name, feed, taps and ends")
            network.line(line["name"], line["feed"], line["taps"], line["ends"])
        return network

    def pieces(self):
        """Node names, and for each node the number of the connected piece it sits in."""
        nodes = sorted({name for first, second, _ in self.resistors for name in (first, second)})
        index = {name: position for position, name in enumerate(nodes)}
        neighbours = [[] for _ in nodes]
        for first, second, _ in self.resistors:
            neighbours[index[first]].append(index[second])
            neighbours[index[second]].append(index[first])
        piece = numpy.full(len(nodes), -1)
        count = 0
        for start in range(len(nodes)):
            if piece[start] >= 0:
                continue
            piece[start], frontier = count, [start]
            while frontier:
                for other in neighbours[frontier.pop()]:
                    if piece[other] < 0:
                        piece[other] = count
                        frontier.append(other)
            count += 1
        return nodes, piece

    def currents(self):
        """Branch current of every resistor for the recorded injections, in
        amperes from its first node to its second.  Each piece is solved on
        its own, and its injections must cancel."""
        nodes, piece = self.pieces()
        index = {name: position for position, name in enumerate(nodes)}
        injected = numpy.zeros(len(nodes))
        for name, amperes in self.injections.items():
            if name not in index:
                raise StrapError(f"injection at {name!r}, a node not in the network")
            injected[index[name]] += amperes
        first = numpy.array([index[a] for a, _, _ in self.resistors], dtype=int)
        second = numpy.array([index[b] for _, b, _ in self.resistors], dtype=int)
        # shorts stand in as 1 micro-ohm, as in drop
        conductance = 1.0 / numpy.maximum([ohm for _, _, ohm in self.resistors], 1e-6)
        currents = numpy.zeros(len(self.resistors))

        for label in range(piece.max() + 1 if len(nodes) else 0):
            members = numpy.flatnonzero(piece == label)
            total = injected[members].sum()
            if abs(total) > BALANCE_A:
                held = [nodes[k] for k in members if injected[k] != 0.0]
                raise StrapError(f"the piece of {len(members)} nodes holding {held[0]} is fed {total:+.3e} A in all, not 0")
            if not numpy.any(injected[members]):
                continue

            # the piece's first node is the reference
            local = numpy.full(len(nodes), -1)
            local[members] = numpy.arange(len(members))
            inside = numpy.flatnonzero(piece[first] == label)
            a, b, g = local[first[inside]], local[second[inside]], conductance[inside]
            matrix = numpy.zeros((len(members), len(members)))
            numpy.add.at(matrix, (a, a), g)
            numpy.add.at(matrix, (b, b), g)
            numpy.add.at(matrix, (a, b), -g)
            numpy.add.at(matrix, (b, a), -g)
            voltage = numpy.zeros(len(members))
            try:
                voltage[1:] = numpy.linalg.solve(matrix[1:, 1:], injected[members][1:])
            except numpy.linalg.LinAlgError:
                raise StrapError(f"the piece holding {nodes[members[0]]} cannot be solved")
            currents[inside] = g * (voltage[a] - voltage[b])

        # what enters each node leaves it through its resistors
        leaving = numpy.zeros(len(nodes))
        numpy.add.at(leaving, first, currents)
        numpy.add.at(leaving, second, -currents)
        worst = numpy.abs(leaving - injected).max(initial=0.0)
        if not worst <= max(BALANCE_A, CLOSURE * numpy.abs(injected).max(initial=0.0)):
            raise StrapError(f"the current solve leaves {worst:.3e} A unaccounted at a node")
        return currents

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


def density(network, currents):
    """Each drawn resistor's current against its DC limit, worst first, and
    the plain resistors apart, which have no width to check."""
    checked, unchecked = [], []
    for (first, second, _), drawn, current in zip(network.resistors, network.drawn, currents):
        name = f"{first} to {second}"
        if drawn is None:
            unchecked.append({"name": name, "current": float(current)})
            continue
        kind, layer, size = drawn
        if kind == "wire":
            limit = DENSITY_MA_UM[layer] * 1e-3 * size if layer in DENSITY_MA_UM else None
        else:
            limit = CUT_MA[layer] * 1e-3 * size if layer in CUT_MA else None
        ratio = abs(current) / limit if limit else math.inf
        checked.append({"name": name, "layer": layer, "current": float(current), "limit": limit, "ratio": ratio})
    checked.sort(key=lambda element: -element["ratio"])
    unchecked.sort(key=lambda element: -abs(element["current"]))
    return checked, unchecked


def check_density(network):
    """Lines of the density report and its failures."""
    if not network.injections:
        return [], ["density: the record carries no injections, so no current was checked"]
    try:
        checked, unchecked = density(network, network.currents())
    except StrapError as error:
        return [], [f"density: {error}"]

    lines = [f"density: {len(checked)} drawn elements checked against the kit's DC limits, "
             f"{len(unchecked)} plain resistors against {UNCHECKED_A * 1e6:.0f} uA"]
    for element in checked[:WORST]:
        limit = "none" if element["limit"] is None else f"{element['limit'] * 1e3:.3f} mA"
        lines.append(f"  {element['name']} ({element['layer']}): {abs(element['current']) * 1e3:.3f} mA, "
                     f"limit {limit}, ratio {element['ratio']:.2f}")

    # one failure a kind, naming the worst
    failures = []
    over = [element for element in checked if element["limit"] is not None and element["ratio"] > 1.0]
    if over:
        worst = over[0]
        failures.append(f"density: {len(over)} elements over the kit's DC limit, the worst {worst['name']} "
                        f"on {worst['layer']} carrying {abs(worst['current']) * 1e3:.3f} mA, "
                        f"{worst['ratio']:.2f} times its limit")
    limitless = [element for element in checked if element["limit"] is None]
    if limitless:
        layers = sorted({element["layer"] for element in limitless})
        failures.append(f"density: {len(limitless)} elements on {', '.join(layers)} with no DC limit in the kit, "
                        f"the first {limitless[0]['name']}")
    loaded = [element for element in unchecked if abs(element["current"]) > UNCHECKED_A]
    if loaded:
        failures.append(f"density: {len(loaded)} plain resistors carry more than {UNCHECKED_A * 1e6:.0f} uA with no width "
                        f"to check, the most {loaded[0]['name']} with {abs(loaded[0]['current']) * 1e3:.4f} mA")
    return lines, failures


def line_figures(network, line):
    """End-to-end resistance of a line, and its effective resistance in series
    with its devices: the mean drop from the feed to the taps for one ampere
    shared equally by the taps."""
    end_to_end = network.drop([line["ends"][0]], [line["ends"][1]])
    effective = network.drop([line["feed"]], line["taps"])
    return end_to_end, effective


def check_lines(network):
    """Lines of the line report and the failures against LINE_LIMIT_OHM."""
    if not network.lines:
        return [], ["lines: the record names no lines"]
    lines, failures = [], []
    for line in network.lines:
        try:
            end_to_end, effective = line_figures(network, line)
        except StrapError as error:
            failures.append(f"line {line['name']}: {error}")
            continue
        lines.append(f"line {line['name']}: end to end {end_to_end:.4f} ohm, "
                     f"effective {effective:.4f} ohm over {len(line['taps'])} taps")
        if effective > LINE_LIMIT_OHM:
            failures.append(f"line {line['name']}: effective {effective:.4f} ohm, over {LINE_LIMIT_OHM} ohm")
    return lines, failures


def read(path):
    """The network of a record file, or StrapError."""
    try:
        with open(path) as handle:
            record = json.load(handle)
    except (OSError, ValueError) as error:
        raise StrapError(f"{path}: {error}")
    return Network.from_record(record)


def main(arguments):
    if len(arguments) != 2:
        print("usage: straps.py STRAPS_JSON", file=sys.stderr)
        return 2
    try:
        network = read(arguments[1])
        figures = {stage: stage_report(network, stage) for stage in network.stages}
    except StrapError as error:
        print(f"straps: {error}", file=sys.stderr)
        return 1

    lines, failures = check(figures)
    for report in (check_density, check_lines):
        more_lines, more_failures = report(network)
        lines += more_lines
        failures += more_failures
    print("\n".join(lines + failures))
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
