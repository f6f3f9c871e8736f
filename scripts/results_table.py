"""Write the results table of a whole sign-off run into README.md."""

import json
import pathlib
import sys

BEGIN = "<!-- results:begin -->"
END = "<!-- results:end -->"


def table_text(run_folder):
    report = json.loads((run_folder / "report.json").read_text())
    table = (run_folder / "spec" / "table.md").read_text().strip()
    verdict = report["verdict"]
    heading = (
        f"Figures of `signoff run signoff/{report['name']}.toml` (signoff {report['version']}, "
        f"verdict {verdict}). Every figure is from the schematic with estimated wire loads, "
        f"since the macro is not drawn yet. "
        f"This table is written by `scripts/results_table.py` (`make readme`) from that run."
    )
    rows = ["| Goal or fault | Result | Status |", "|---|---|---|"]
    for check in ("goals", "faults"):
        for item in report["checks"][check]["items"]:
            rows.append(f"| {item['name']} | {item['text']} | {item['status']} |")
    extra = "\n".join(rows)
    return f"{heading}\n\n{table}\n\n{extra}\n"


def main(arguments):
    if len(arguments) != 3:
        print("usage: results_table.py RUN_FOLDER README", file=sys.stderr)
        return 2
    run_folder, readme = pathlib.Path(arguments[1]), pathlib.Path(arguments[2])
    try:
        text = readme.read_text()
        block = table_text(run_folder)
    except (OSError, KeyError, ValueError) as error:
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
