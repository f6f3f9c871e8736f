"""Wiring resistance from each capacitor to its nets, in an RC-extracted netlist:
the neutralisation capacitors against their limit, the first stage's damping
capacitors against theirs, whose miss may stand in signoff/pending."""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "layout"))
import straps  # noqa: E402

# at most this far from each of its nets, the neutralisation still tracks its pair
LIMIT_OHM = 10.0
# the damping capacitors, by their node between capacitor and resistor, and
# their limit: a few ohm against the 800 ohm rppd
DAMPING_NETS = ("xs1_dp", "xs1_dn")
DAMPING_LIMIT_OHM = 5.0
# the pending row that lists a damping miss
DAMPING_ROW = "damping_feeds"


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


def is_damping(name, rows):
    """A capacitor with a terminal on a damping node."""
    return any(row[0] == name and row[2] in DAMPING_NETS for row in rows)


def report(rows):
    """Lines of the report, worst first, the neutralisation failures and the
    damping misses, each against its limit."""
    lines, failures, misses = [], [], []
    for name, terminal, net, ohm in sorted(rows, key=lambda row: -row[3]):
        damping = is_damping(name, rows)
        kind = "damping" if damping else "neutralisation"
        lines.append(f"{name} {net}: {ohm:.3f} ohm from {terminal} ({kind})")
        limit = DAMPING_LIMIT_OHM if damping else LIMIT_OHM
        if ohm > limit:
            (misses if damping else failures).append(f"{kind} feed: {name} is {ohm:.3f} ohm from {net}, over {limit:g} ohm")
    return lines, failures, misses


def pending_keys(path):
    """The keys of a pending list: the first word of each row."""
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise FeedError(f"cannot read the pending list {path}: {error.strerror}")
    return {line.split()[0] for line in text.splitlines() if line.strip() and not line.startswith("#")}


def verdict(failures, misses, keys):
    """Failing lines: every neutralisation failure, a damping miss not listed
    in the pending list, and a listed row under which nothing misses."""
    failing = list(failures)
    if misses and DAMPING_ROW not in keys:
        failing += misses
    if not misses and DAMPING_ROW in keys:
        failing.append(f"pending row {DAMPING_ROW} lists no miss: every damping feed is within {DAMPING_LIMIT_OHM:g} ohm, so remove it")
    return failing


def main(arguments):
    if len(arguments) != 4 or arguments[2] != "--pending":
        print("usage: feed_resistance.py EXTRACTED_NETLIST --pending PENDING_LIST", file=sys.stderr)
        return 2
    try:
        network, capacitors = read(pathlib.Path(arguments[1]).read_text())
        rows = feeds(network, capacitors)
        keys = pending_keys(arguments[3])
    except (OSError, FeedError) as error:
        print(f"feed_resistance: {error}", file=sys.stderr)
        return 1
    if not any(is_damping(name, rows) for name, *_ in rows):
        print(f"feed_resistance: no capacitor on a damping node ({', '.join(DAMPING_NETS)})", file=sys.stderr)
        return 1
    lines, failures, misses = report(rows)
    failing = verdict(failures, misses, keys)
    listed = [f"{miss} (listed in the pending list as {DAMPING_ROW})" for miss in misses if DAMPING_ROW in keys]
    print("\n".join(lines + listed + failing))
    return 1 if failing else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
