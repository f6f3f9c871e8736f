"""Wiring resistance from each neutralisation capacitor to its nets, in an RC-extracted netlist."""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "layout"))
import straps  # noqa: E402

# at most this far from each of its nets, the neutralisation still tracks its pair
LIMIT_OHM = 10.0


class FeedError(Exception):
    pass


def net_of(node):
    """The net a piece of an RC extraction belongs to: NET__* is a piece of NET."""
    return node.split("__")[0]


def read(text):
    """The resistors and the capacitor terminals of the netlist's one subcircuit."""
    network = straps.Network()
    capacitors = []
    lines = [line for line in text.replace("\n+", " ").splitlines() if line.strip() and not line.startswith("*")]
    for line in lines:
        fields = line.split()
        head = fields[0].lower()
        if head.startswith("r"):
            if len(fields) < 4:
                raise FeedError(f"unreadable resistor: {line}")
            try:
                ohm = float(fields[3])
            except ValueError:
                raise FeedError(f"unreadable resistor: {line}")
            if fields[1] == fields[2]:
                continue
            try:
                network.add(fields[1], fields[2], ohm)
            except straps.StrapError as error:
                raise FeedError(f"{error}: {line}")
        elif head.startswith("x") and any(word.lower() == "cap_cmim" for word in fields):
            if len(fields) < 4:
                raise FeedError(f"unreadable capacitor: {line}")
            capacitors.append((fields[0], fields[1], fields[2]))
    if not capacitors:
        raise FeedError("the netlist holds no cap_cmim")
    if not network.resistors:
        raise FeedError("the netlist holds no wire resistance; it is not an RC extraction")
    return network, capacitors


def feeds(network, capacitors):
    """(capacitor, terminal node, net, ohm) for every terminal: the resistance
    from the terminal to the net's own node, where the extraction joins the
    net's transistor terminals."""
    nodes = {name for first, second, _ in network.resistors for name in (first, second)}
    rows = []
    for name, *terminals in capacitors:
        for terminal in terminals:
            net = net_of(terminal)
            if terminal == net:
                rows.append((name, terminal, net, 0.0))
                continue
            if terminal not in nodes or net not in nodes:
                raise FeedError(f"{name}: {terminal} has no wire to {net}")
            try:
                rows.append((name, terminal, net, network.drop([terminal], [net])))
            except straps.StrapError as error:
                raise FeedError(f"{name}: {error}")
    return rows


def report(rows):
    """Lines of the report, worst first, and the failures against the limit."""
    lines, failures = [], []
    for name, terminal, net, ohm in sorted(rows, key=lambda row: -row[3]):
        lines.append(f"{name} {net}: {ohm:.3f} ohm from {terminal}")
        if ohm > LIMIT_OHM:
            failures.append(f"neutralisation feed: {name} is {ohm:.3f} ohm from {net}, over {LIMIT_OHM:g} ohm")
    return lines, failures


def main(arguments):
    if len(arguments) != 2:
        print("usage: feed_resistance.py EXTRACTED_NETLIST", file=sys.stderr)
        return 2
    try:
        network, capacitors = read(pathlib.Path(arguments[1]).read_text())
        rows = feeds(network, capacitors)
    except (OSError, FeedError) as error:
        print(f"feed_resistance: {error}", file=sys.stderr)
        return 1
    lines, failures = report(rows)
    print("\n".join(lines + failures))
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
