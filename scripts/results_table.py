"""Write the results table of a whole sign-off run into README.md."""

import json
import pathlib
import sys
import tomllib

BEGIN = "<!-- results:begin -->"
END = "<!-- results:end -->"


def source_text(config):
    """What the run simulated: the extracted macro where the macro has a layout."""
    cells = tomllib.loads(config.read_text()).get("cell", [])
    macro = [cell for cell in cells if cell.get("name") == "fixgain"]
    if macro and macro[0].get("layout"):
        wiring = ("with its wire resistance, which the extraction gives every wire except those into "
                  "an npn13G2 terminal" if macro[0].get("parasitics") == "rc" else "capacitance only")
        return (f"Every transistor figure is from the extracted layout of the drawn macro ({wiring}). "
                "The model rows are from the "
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


def main(arguments):
    if len(arguments) != 4:
        print("usage: results_table.py RUN_FOLDER CONFIG README", file=sys.stderr)
        return 2
    run_folder, config, readme = (pathlib.Path(argument) for argument in arguments[1:])
    try:
        text = readme.read_text()
        block = table_text(run_folder, config)
    except (OSError, KeyError, ValueError, tomllib.TOMLDecodeError) as error:
        print(f"results_table: {error}", file=sys.stderr)
        return 1
    if BEGIN not in text or END not in text:
        print(f"results_table: {readme} has no results markers", file=sys.stderr)
        return 1
    head, rest = text.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    readme.write_text(f"{head}{BEGIN}\n{block}{END}{tail}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
