"""Record and table of a sources run: the macro's step, loop resistance and kicks against each source."""

import csv
import datetime
import itertools
import math
import os
import pathlib
import re
import sys
import textwrap
import tomllib

from plot_records import extracted, write_record_file
from records_measure import worst
from sources_config import FIGURES, FOLLOWER_LEVEL, KINDS, bench_name, family_figures

SCRIPT = "scripts/sources_table.py"
TARGET = "make sources"
RECORD = pathlib.Path("records") / "sources.csv"
PAGE = "sources.rst"
OVERSHOOT_LIMIT_PCT = 2.0
WIDTH = 78
RATIOS = ("kick_ratio", "kick_cm_ratio", "kick_cm_input_ratio")


class TableError(Exception):
    pass


def load_config(path):
    try:
        with open(path, "rb") as handle:
            config = tomllib.load(handle)
    except OSError as error:
        raise TableError(f"cannot read {path}: {error.strerror}")
    except tomllib.TOMLDecodeError as error:
        raise TableError(f"{path}: {error}")
    for key in ("corner", "cell", "bench", "spec"):
        if not config.get(key):
            raise TableError(f"{path} has no {key}")
    return config


def number(text):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise TableError(f"not a number: {text!r}")
    if not math.isfinite(value):
        raise TableError(f"not finite: {text!r}")
    return value


def place(where):
    """Corner and conditions of a values.csv place such as 'tt source_resistance=12.5'."""
    words = where.split()
    if not words:
        raise TableError("an empty place")
    conditions = {}
    for word in words[1:]:
        name, equals, value = word.partition("=")
        if not equals or not name:
            raise TableError(f"unreadable place {where!r}")
        conditions[name] = number(value)
    return words[0], conditions


def conditions_key(conditions):
    return tuple(sorted((name.lower(), float(value)) for name, value in conditions.items()))


def read_values(path, config):
    """{(bench, figure, corner, conditions as sorted pairs): value} of a run's values.csv."""
    figures = {row["name"]: tuple(row.get("figure", "").split(".", 1)) for row in config["spec"]}
    values = {}
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
                raise TableError(f"{path} has no header row,where,value")
            for line, record in enumerate(reader, start=2):
                try:
                    corner, conditions = place(record["where"] or "")
                    value = number(record["value"])
                except TableError as error:
                    raise TableError(f"{path} line {line}: {error}")
                if record["row"] not in figures:
                    raise TableError(f"{path} line {line}: the configuration has no row {record['row']}")
                key = (*figures[record["row"]], corner, conditions_key(conditions))
                if key in values and values[key] != value:
                    raise TableError(f"{path} line {line}: a second value for {record['row']} at {record['where']}")
                values[key] = value
    except OSError as error:
        raise TableError(f"cannot read {path}: {error.strerror}")
    return values


def sources(config):
    """Each source kind and point that the configuration runs, in the order of its rows."""
    benches = {bench["name"] for bench in config["bench"]}
    found = []
    for kind, entry in KINDS.items():
        figures = set()
        points = {}
        for family in entry["benches"]:
            name = bench_name(kind, family)
            if name not in benches:
                raise TableError(f"the configuration has no bench {name}")
            for row in config["spec"]:
                bench, _, quantity = row.get("figure", "").partition(".")
                if bench != name:
                    continue
                figures.add((family, quantity))
                at = {key: value if isinstance(value, list) else [value] for key, value in row.get("at", {}).items()}
                for combination in itertools.product(*at.values()):
                    conditions = dict(zip(at, combination))
                    points.setdefault(conditions_key(conditions), conditions)
        for family in entry["benches"]:
            wanted = family_figures(kind, family)
            for quantity, *_ in wanted:
                if (family, quantity) not in figures:
                    raise TableError(f"the configuration has no row of {bench_name(kind, family)}.{quantity}")
        found += [(kind, conditions) for conditions in points.values()]
    return found


def label(kind, conditions):
    if kind == "follower":
        return "npn13G2 emitter follower"
    return f"{conditions['source_resistance']:g} ohm, {1e9 * conditions['source_inductance']:g} nH"


def folder_name(corner, conditions):
    """The run folder of a point, as signoff names it: conditions in the order of their names."""
    pairs = sorted((name.lower(), value) for name, value in conditions.items())
    where = " ".join([corner, *(f"{name}={value}" for name, value in pairs)])
    return re.sub(r"[^\w.+-]", "_", where)


def post_reason(folder):
    """What the post script said where it printed no figure, as ', records_measure: ...', or ''."""
    try:
        lines = pathlib.Path(folder, "post.log").read_text(errors="replace").splitlines()
    except OSError:
        return ""
    said = [line.strip() for line in lines if line.startswith("records_measure:")]
    return f", {said[-1]}" if said else ""


def corner_results(config, run, values):
    """For each source, each corner's figures and the reasons for any it lacks."""
    cells = [cell["name"] for cell in config["cell"] if cell.get("layout")]
    if not cells:
        raise TableError("the configuration lists no drawn cell")
    results = []
    for kind, conditions in sources(config):
        key = conditions_key(conditions)
        corners = {}
        for corner in config["corner"]:
            figures, failures = {}, []
            for family in KINDS[kind]["benches"]:
                bench = bench_name(kind, family)
                wanted = family_figures(kind, family)
                folder = os.path.join(run, "spec", bench, folder_name(corner["name"], conditions))
                missing = [quantity for quantity, *_ in wanted if (bench, quantity, corner["name"], key) not in values]
                if missing:
                    failures.append(f"signoff recorded no {', '.join(missing)} of {bench}{post_reason(folder)}")
                    continue
                if not extracted(folder, cells):
                    failures.append(f"{folder}/cells.spice is not the extracted layout of {', '.join(cells)}")
                    continue
                for quantity, *_ in wanted:
                    figures[quantity] = values[(bench, quantity, corner["name"], key)]
            corners[corner["name"]] = {"corner": corner, "figures": figures, "failures": failures}
        results.append({"kind": kind, "conditions": conditions, "corners": corners})
    return results


def figure_at(result, name, quantity):
    """A corner's figure, None where its bench gave none."""
    return result["corners"][name]["figures"].get(quantity)


def known_worst(result, quantity, sense):
    """The worst of the corners that gave the figure, and whether any corner gave none."""
    values = {name: figure_at(result, name, quantity) for name in result["corners"]}
    known = {name: value for name, value in values.items() if value is not None}
    return worst(known, sense), len(known) < len(values)


def verdict_of(failed, unknown):
    """No where any known figure fails, not known where a figure is missing, else yes."""
    return False if failed else None if unknown else True


def summary(result):
    """Worst figures over the corners and the two verdicts.

    A known figure that fails decides a verdict even where another corner gave
    none; otherwise a missing figure leaves it not known."""
    names = list(result["corners"])
    overshoot = known_worst(result, "overshoot_pct", "max")
    loop = known_worst(result, "loop_re_min_ohm", "min")
    loop_cm = known_worst(result, "loop_cm_re_min_ohm", "min")
    ratios = [figure_at(result, name, quantity) for name in names for quantity in RATIOS]
    known = [ratio for ratio in ratios if ratio is not None]
    decays = verdict_of(any(ratio >= 1 for ratio in known), len(known) < len(ratios))
    negative = any(found is not None and found[1] <= 0 for found, _ in (loop, loop_cm))
    stable = verdict_of(negative or decays is False,
                        decays is None or any(found is None or partial for found, partial in (loop, loop_cm)))
    step = verdict_of(overshoot[0] is not None and overshoot[0][1] > OVERSHOOT_LIMIT_PCT,
                      overshoot[0] is None or overshoot[1])
    return {"overshoot": overshoot, "loop": loop, "loop_cm": loop_cm, "decays": decays, "stable": stable, "step": step}


def record_columns():
    quantities = [quantity for family in ("step", "loop", "kick") for quantity, *_ in FIGURES[family]]
    return (["source", "source_resistance_ohm", "source_inductance_nh", "corner", "process", "vdd_v", "temp_c"]
            + quantities + [quantity for quantity, *_ in FOLLOWER_LEVEL] + ["status"])


def record_lines(results):
    columns = record_columns()
    lines = []
    for result in results:
        conditions = result["conditions"]
        for name, entry in result["corners"].items():
            corner = entry["corner"]
            line = {
                "source": label(result["kind"], conditions),
                "source_resistance_ohm": f"{conditions['source_resistance']:g}" if "source_resistance" in conditions else "",
                "source_inductance_nh": f"{1e9 * conditions['source_inductance']:g}" if "source_inductance" in conditions else "",
                "corner": name,
                "process": corner.get("process", ""),
                "vdd_v": f"{corner['vdd']:g}",
                "temp_c": f"{corner['temp']:g}",
                "status": "failed: " + "; ".join(entry["failures"]) if entry["failures"] else "measured",
            }
            for quantity, value in entry["figures"].items():
                line[quantity] = f"{value:.6g}"
            lines.append([line.get(column, "") for column in columns])
    return columns, lines


def verdict(value):
    return "not known" if value is None else "yes" if value else "no"


def worst_text(found, bound):
    """The worst value and its corner; where a corner gave none, the known worst is only a bound."""
    value, partial = found
    if value is None:
        return "not known"
    text = f"{value[1]:.3g} ({value[0]})"
    return f"{bound} {text}" if partial else text


def rst_table(header, lines):
    widths = [max(len(line[column]) for line in [header, *lines]) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    text = [rule, "  ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    text += ["  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip() for line in lines]
    return "\n".join(text + [rule])


def own_input(results, corners):
    """The macro's own lowest input resistance at each corner, over every source's run."""
    lines = []
    for corner in corners:
        found = []
        for quantity in ("zin_re_min_ohm", "zin_cm_re_min_ohm"):
            values = [figure_at(result, corner["name"], quantity) for result in results]
            values = [value for value in values if value is not None]
            found.append(f"{min(values):.3g} to {max(values):.3g}" if values else "not known")
        lines.append([corner["name"], *found])
    return lines


def listed(items):
    """Items as English lists them: a, b and c."""
    items = list(items)
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def paragraphs(*texts):
    return "\n\n".join(textwrap.fill(text, WIDTH, break_long_words=False, break_on_hyphens=False) for text in texts)


def follower_level(results):
    """Range of the follower's emitters against vcc - 1.8 V over the corners, or None."""
    offsets = [figure_at(result, name, quantity) for result in results if result["kind"] == "follower"
               for name in result["corners"] for quantity, *_ in FOLLOWER_LEVEL]
    offsets = [offset for offset in offsets if offset is not None]
    return (min(offsets), max(offsets)) if offsets else None


def page(config, config_path, results, version, date):
    corners = config["corner"]
    layout = next(cell["layout"] for cell in config["cell"] if cell.get("layout"))
    series = [result["conditions"] for result in results if result["kind"] == "series"]
    resistances = listed(f"{value:g}" for value in sorted({point["source_resistance"] for point in series}))
    inductances = listed(f"{1e9 * value:g}" for value in sorted({point["source_inductance"] for point in series}))
    lines = []
    for result in results:
        found = summary(result)
        lines.append([label(result["kind"], result["conditions"]), worst_text(found["overshoot"], "at least"),
                      worst_text(found["loop"], "at most"), worst_text(found["loop_cm"], "at most"),
                      verdict(found["decays"]), verdict(found["stable"]), verdict(found["step"])])
    header = ["Source a side", "Overshoot (%)", "Loop R diff (ohm)", "Loop R CM (ohm)", "Kicks decay", "Stable",
              f"Step within {OVERSHOOT_LIMIT_PCT:g}%"]
    level = follower_level(results)
    level_text = ""
    if level is not None:
        sense = "above" if level[0] >= 0 else "below" if level[1] <= 0 else "either side of"
        low, high = sorted(abs(value) for value in level) if sense != "either side of" else level
        level_text = f" Its emitters sat {low:.3g} to {high:.3g} mV {sense} VCC - 1.8 V at these corners."
    failed = [f"- {label(result['kind'], result['conditions'])} at {name}: {'; '.join(entry['failures'])}."
              for result in results for name, entry in result["corners"].items() if entry["failures"]]
    gaps = ""
    if failed:
        gaps = "\n" + paragraphs(
            "Some runs gave no figure, listed below. Where a corner gave none, the worst of the others is only a "
            "bound, and a verdict is given only where a known figure decides it.") + "\n\n" + "\n".join(failed) + "\n"
    return f"""\
.. Generated by {SCRIPT} from a run of {TARGET}; rerun that target to rewrite it.

Source impedance
================

{paragraphs(
    "The sign-off benches drive the macro from 50 ohm a side, and a TIA's output is not that. This page holds "
    f"the extracted macro against other sources a side at the corners {listed(corner['name'] for corner in corners)}. "
    f"The series sources have {resistances} ohm with {inductances} nH in series. The emitter follower is four "
    "npn13G2 Nx=1 devices in parallel with their collectors at VCC, 2 mA sunk from the emitter and the base fed "
    "through 400 ohm from the drive. Its base level comes from a replica of the same four devices, "
    "diode-connected at 2 mA with the emitter held at VCC - 1.8 V." + level_text,
    "At each source and corner the run takes the overshoot of a 4 mV differential step at the source EMF with a "
    "20 ps edge from 10% to 90%. It takes the lowest real part of the loop impedance from 10 MHz to 60 GHz, that "
    "is the source and the macro's input in series as a zero-volt test source at each pin sees them, driven in "
    "opposite senses for the differential loop and together for the common-mode loop, where the lower of the two "
    "sides counts. It kicks the source EMF with 2 mV for 50 ps, differentially and in common mode, and takes the "
    "peak-to-peak of the differential output and of the input common mode from 3 to 4 ns against the same from "
    "0.5 to 1.5 ns.",
    "A source is stable here when every loop resistance is positive and every kick dies away, at every corner. "
    f"The step verdict holds the worst overshoot to the {OVERSHOOT_LIMIT_PCT:g}% of the main step row. The worst "
    "figures name their corner.")}

Run
---

{paragraphs(
    f"The figures are from {version}, run of {date}, configuration ``{config_path}`` as written by "
    f"``scripts/sources_config.py``, on the extracted layout of fixgain from ``{layout}``. Every corner's figures "
    f"by source are in ``doc/{RECORD.as_posix()}``.")}

Results
-------

{rst_table(header, lines)}
{gaps}
{paragraphs(
    "The macro's own lowest input resistance at the pins, over the runs of every source, is below. The "
    "common-mode figure is each input's with both driven together.")}

{rst_table(["Corner", "Differential (ohm)", "Each input, common mode (ohm)"], own_input(results, corners))}
"""


def run_date(run):
    path = pathlib.Path(run) / "spec" / "values.csv"
    try:
        stamp = path.stat().st_mtime
    except OSError as error:
        raise TableError(f"cannot read {path}: {error.strerror}")
    return datetime.datetime.fromtimestamp(stamp, datetime.timezone.utc).strftime("%Y-%m-%d")


def main(arguments):
    if len(arguments) != 5:
        print("usage: sources_table.py CONFIG RUN SIGNOFF_VERSION DOC", file=sys.stderr)
        return 2
    config_path, run, version, doc = arguments[1:]
    if not version.strip():
        print("sources_table: no signoff version given", file=sys.stderr)
        return 2
    try:
        config = load_config(config_path)
        values = read_values(pathlib.Path(run) / "spec" / "values.csv", config)
        date = run_date(run)
        results = corner_results(config, run, values)
    except TableError as error:
        print(f"sources_table: {error}", file=sys.stderr)
        return 1

    columns, lines = record_lines(results)
    header = [
        f"Generated by {SCRIPT} from a run of {TARGET}: {version.strip()}, run of {date}, configuration {config_path}.",
        "Figures from the extracted layout of fixgain; each line is one source at one corner.",
        "Loop resistances are the lowest real part from 10 MHz to 60 GHz; a ratio is a kick's peak-to-peak "
        "from 3 to 4 ns over the one from 0.5 to 1.5 ns.",
    ]
    write_record_file(pathlib.Path(doc) / RECORD, header, columns, lines)
    (pathlib.Path(doc) / PAGE).write_text(page(config, config_path, results, version.strip(), date))

    failed = [(label(result["kind"], result["conditions"]), name, entry["failures"])
              for result in results for name, entry in result["corners"].items() if entry["failures"]]
    for source, corner, failures in failed:
        print(f"sources_table: {source} at {corner}: {'; '.join(failures)}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
