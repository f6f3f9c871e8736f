"""Wiring capacitance of the inner nets in extracted netlists, one column each."""

import math
import pathlib
import re
import sys

# inner nets as the extraction names them; a net's other pieces are NET__*
NETS = ("M1P", "M1N", "M2P", "M2N", "OUTP", "OUTN",
        "xs1_midp", "xs1_midn", "xs2_midp", "xs2_midn", "xs3_midp", "xs3_midn",
        "xs1_tail", "xs2_tail", "xs3_tail")

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*$")


class NetlistError(Exception):
    pass


def value(word, where):
    match = NUMBER.match(word.lower())
    if not match:
        raise NetlistError(f"{where}: {word!r} is not a capacitance")
    number = float(match.group(1)) * SCALE.get(match.group(2) or "", 1.0)
    if not math.isfinite(number) or number < 0:
        raise NetlistError(f"{where}: {word!r} is not a capacitance")
    return number


def capacitors(path):
    """Every capacitor of an extracted netlist: [(node, node, farads)]."""
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error.strerror}")
    cards = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+") and cards:
            cards[-1] = (cards[-1][0], cards[-1][1] + " " + line[1:])
        elif line.strip() and not line.lstrip().startswith("*"):
            cards.append((number, line))
    if not any(card.lower().startswith(".subckt") for _, card in cards):
        raise NetlistError(f"{path}: no .subckt, not an extracted netlist")
    found = []
    for number, card in cards:
        if card[0] not in "Cc":
            continue
        words = card.split()
        if len(words) < 4:
            raise NetlistError(f"{path}:{number}: capacitor {words[0]} has no value")
        found.append((words[1], words[2], value(words[3], f"{path}:{number}")))
    if not found:
        raise NetlistError(f"{path}: no capacitors")
    return found


def on_net(node, net):
    node, net = node.lower(), net.lower()
    return node == net or node.startswith(net + "__")


def net_farads(found, net):
    """Every capacitor on a piece of net, counted once, couplings in full."""
    touching = [farads for first, second, farads in found if on_net(first, net) or on_net(second, net)]
    if not touching:
        raise NetlistError(f"no capacitor on net {net}")
    return sum(touching)


def table(paths, nets=NETS):
    """{net: [fF in each netlist]}, with the netlist's whole wiring last."""
    columns = [capacitors(path) for path in paths]
    rows = {net: [net_farads(found, net) * 1e15 for found in columns] for net in nets}
    rows["wiring"] = [sum(farads for *_, farads in found) * 1e15 for found in columns]
    return rows


def main(arguments):
    if len(arguments) < 2 or len(arguments) % 2:
        print("usage: net_capacitance.py TITLE NETLIST [TITLE NETLIST ...]", file=sys.stderr)
        return 2
    titles, paths = arguments[0::2], arguments[1::2]
    try:
        rows = table(paths)
    except NetlistError as error:
        print(f"net_capacitance: {error}", file=sys.stderr)
        return 1
    header = ["Net"] + [f"{title} (fF)" for title in titles] + [f"{title} less {titles[0]}" for title in titles[1:]]
    print("| " + " | ".join(header) + " |")
    print("|" + "|".join("---" for _ in header) + "|")
    for net, figures in rows.items():
        cells = [net if net != "wiring" else "CELL.wiring_fF"] + [f"{figure:.2f}" for figure in figures]
        cells += [f"{figure - figures[0]:+.2f}" for figure in figures[1:]]
        print("| " + " | ".join(cells) + " |")
    for title, path in zip(titles, paths):
        print(f"{title}: {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
