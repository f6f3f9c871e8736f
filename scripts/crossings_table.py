"""Print the crossings table of doc/crossings.rst from a crossings run."""

import csv
import pathlib
import sys
import tomllib


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    text = " and ".join(parts)
    return text + (" (information)" if row.get("stretch") else "")


def netlist_text(netlist, drawn):
    """signoff calls the cell's own netlist 'configured'; with a layout that is the extraction."""
    return "extracted" if netlist == "configured" and drawn else netlist


def status(row, value):
    met = ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])
    return "met" if met else "missed"


def table(config_path, values_path):
    config = tomllib.loads(pathlib.Path(config_path).read_text())
    corners = {corner["name"]: corner for corner in config["corner"]}
    drawn = all(cell.get("layout") for cell in config.get("cell", []))
    rows = {row["name"]: row for row in config["spec"]}
    lines = []
    with open(values_path, newline="") as handle:
        for record in csv.DictReader(handle):
            row = rows[record["row"]]
            corner = corners[record["where"].split()[0]]
            value = float(record["value"])
            lines.append((record["where"], f"{corner['vdd']:g}", f"{corner['temp']:g}",
                          f"{row['figure']} ({row['unit']})", f"{value:.4g}", limit_text(row),
                          status(row, value), netlist_text(record["netlist"], drawn)))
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
