"""Write the results table of a whole sign-off run, and the ports table of the LEF abstract, into README.md."""

import json
import pathlib
import sys
import tomllib

import lef_pins

BEGIN = "<!-- results:begin -->"
END = "<!-- results:end -->"
PORTS_BEGIN = "<!-- ports:begin -->"
PORTS_END = "<!-- ports:end -->"

# port: level, notes
PORT_NOTES = {
    "VCC": ("3.0 to 3.6 V", "one supply for the whole macro"),
    "VSS": ("0 V", "substrate tie"),
    "INP": ("CM at VCC - 1.8 V", "from a 100 ohm differential source"),
    "INN": ("CM at VCC - 1.8 V", "from a 100 ohm differential source"),
    "OUTP": ("CM near VCC - 2 VBE", "each loaded by 200 fF"),
    "OUTN": ("CM near VCC - 2 VBE", "each loaded by 200 fF"),
    "IREF": ("200 uA sunk", "reference current, at 0.72 to 0.88 V (figure bias_v of the ac bench, extracted "
             "macro, three corners at 0 to 85 C)"),
    "EN": ("low below 1.0 V, high above 0.7 VCC",
           "high enables; low or open is power-down (an NMOS pull-down holds an open EN low)"),
}


def source_text(config):
    """What the run simulated: the extracted macro where the macro has a layout."""
    cells = tomllib.loads(config.read_text()).get("cell", [])
    macro = [cell for cell in cells if cell.get("name") == "fixgain"]
    if macro and macro[0].get("layout"):
        wiring = ("with its wire resistance, which the extraction gives every wire except those into "
                  "an npn13G2 terminal" if macro[0].get("parasitics") == "rc" else "capacitance only")
        filled = macro[0]["layout"] == "build/gds/fixgain.gds"
        fill = (" The extraction gives the fill no capacitance of its own (signoff/pending, extraction_fill)."
                if filled else "")
        return (f"Every transistor figure is from the extracted layout of the {'filled' if filled else 'drawn'} "
                f"macro ({wiring}).{fill} The model rows are from the "
                "Verilog-A model, fitted at each corner from the gain stage's schematic devices "
                "and the extracted wiring, and compared with the extracted macro.")
    return "Every figure is from the schematic with estimated wire loads, since the macro is not drawn yet."


def table_text(run_folder, config):
    report = json.loads((run_folder / "report.json").read_text())
    table = (run_folder / "spec" / "table.md").read_text().strip()
    verdict = report["verdict"]
    heading = (
        f"Figures of `signoff run signoff/{report['name']}.toml` (signoff {report['version']}, "
        f"verdict {verdict}). {source_text(config)} "
        f"This table is written by `scripts/results_table.py` (`make readme`) from that run."
    )
    rows = ["| Goal or fault | Result | Status |", "|---|---|---|"]
    for check in ("goals", "faults"):
        for item in report["checks"][check]["items"]:
            rows.append(f"| {item['name']} | {item['text']} | {item['status']} |")
    extra = "\n".join(rows)
    return f"{heading}\n\n{table}\n\n{extra}\n"


def direction_text(pin):
    return {"POWER": "supply", "GROUND": "ground"}.get(pin.use, pin.direction.lower())


def ports_text(lef):
    """The ports table, with each pin's layer and edge as the LEF abstract gives them."""
    macro = lef_pins.read(lef)
    missing = [pin.name for pin in macro.pins if pin.name not in PORT_NOTES]
    if missing:
        raise ValueError(f"{lef} has pins with no level or notes here: {', '.join(missing)}")
    heading = (f"Layer and edge are those of the LEF abstract `{lef}`, in a tile of "
               f"{lef_pins.number(macro.width)} um by {lef_pins.number(macro.height)} um. "
               f"This table is written by `scripts/results_table.py` (`make readme`) from that file.")
    rows = ["| Port | Direction | Level | Layer | Edge | Along the edge (um) | Notes |",
            "|---|---|---|---|---|---|---|"]
    for pin in macro.pins:
        level, notes = PORT_NOTES[pin.name]
        rows.append(f"| {pin.name} | {direction_text(pin)} | {level} | {', '.join(pin.layers)} | "
                    f"{lef_pins.edge_text(macro, pin)} | {lef_pins.span_text(macro, pin)} | {notes} |")
    return heading + "\n\n" + "\n".join(rows) + "\n"


def replace_block(path, begin, end, block):
    text = path.read_text()
    if begin not in text or end not in text:
        raise ValueError(f"{path} has no {begin} and {end} markers")
    head, rest = text.split(begin, 1)
    _, tail = rest.split(end, 1)
    path.write_text(f"{head}{begin}\n{block}{end}{tail}")


def main(arguments):
    if len(arguments) == 4 and arguments[1] == "--ports":
        lef, readme = (pathlib.Path(argument) for argument in arguments[2:])
        try:
            replace_block(readme, PORTS_BEGIN, PORTS_END, ports_text(lef))
        except (OSError, ValueError, lef_pins.LefError) as error:
            print(f"results_table: {error}", file=sys.stderr)
            return 1
        return 0
    if len(arguments) != 4:
        print("usage: results_table.py RUN_FOLDER CONFIG README\n"
              "       results_table.py --ports LEF README", file=sys.stderr)
        return 2
    run_folder, config, readme = (pathlib.Path(argument) for argument in arguments[1:])
    try:
        replace_block(readme, BEGIN, END, table_text(run_folder, config))
    except (OSError, KeyError, ValueError, tomllib.TOMLDecodeError) as error:
        print(f"results_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
