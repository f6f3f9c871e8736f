"""Print the crossings table of doc/crossings.rst from a crossings run."""

import csv
import pathlib
import sys
import tomllib


def bounds(rows):
    """One figure's limits: the binding rows together, else the information rows."""
    binding = [row for row in rows if not row.get("stretch")] or rows
    low = max((row["min"] for row in binding if "min" in row), default=None)
    high = min((row["max"] for row in binding if "max" in row), default=None)
    return low, high, binding is rows and any(row.get("stretch") for row in rows)


def limit_text(low, high, information):
    if low is not None and high is not None:
        text = f"{low:g} to {high:g}"
    elif low is not None:
        text = f"at least {low:g}"
    else:
        text = f"at most {high:g}"
    return text + (" (information)" if information else "")


def netlist_text(netlist, drawn):
    """signoff calls the cell's own netlist 'configured'; with a layout that is the extraction."""
    return "extracted" if netlist == "configured" and drawn else netlist


def table(config_path, values_path):
    config = tomllib.loads(pathlib.Path(config_path).read_text())
    corners = {corner["name"]: corner for corner in config["corner"]}
    drawn = all(cell.get("layout") for cell in config.get("cell", []))
    rows = {row["name"]: row for row in config["spec"]}
    figures = {}
    with open(values_path, newline="") as handle:
        for record in csv.DictReader(handle):
            row = rows[record["row"]]
            key = (record["where"], row["figure"])
            entry = figures.setdefault(key, {"rows": [], "record": record, "unit": row["unit"]})
            entry["rows"].append(row)
            if float(record["value"]) != float(entry["record"]["value"]):
                raise ValueError(f"{row['figure']} at {record['where']} has two values")
    lines = []
    for (where, figure), entry in figures.items():
        corner = corners[where.split()[0]]
        value = float(entry["record"]["value"])
        low, high, information = bounds(entry["rows"])
        met = (low is None or value >= low) and (high is None or value <= high)
        lines.append((where, f"{corner['vdd']:g}", f"{corner['temp']:g}", f"{figure} ({entry['unit']})",
                      f"{value:.4g}", limit_text(low, high, information), "met" if met else "missed",
                      netlist_text(entry["record"]["netlist"], drawn)))
    order = [corner for corner in corners]
    lines.sort(key=lambda line: (order.index(line[0].split()[0]), line[3]))
    header = ("Corner", "Supply (V)", "Temperature (C)", "Figure", "Value", "Limit", "Status", "Netlist")
    widths = [max(len(line[column]) for line in lines + [header]) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    text = [rule, "  ".join(name.ljust(width) for name, width in zip(header, widths)).rstrip(), rule]
    text += ["  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip() for line in lines]
    return "\n".join(text + [rule])


def main(arguments):
    if len(arguments) != 3:
        print("usage: crossings_table.py CONFIG VALUES_CSV", file=sys.stderr)
        return 2
    try:
        print(table(arguments[1], arguments[2]))
    except (OSError, KeyError, ValueError, tomllib.TOMLDecodeError) as error:
        print(f"crossings_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
