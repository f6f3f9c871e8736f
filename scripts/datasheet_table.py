"""Write the datasheet's electrical characteristics from a whole sign-off run, and its layout from the LEF abstract."""

import csv
import json
import math
import pathlib
import re
import sys

import lef_pins

BEGIN = ".. electrical:begin"
END = ".. electrical:end"
LAYOUT_BEGIN = ".. layout:begin"
LAYOUT_END = ".. layout:end"
CORNERS = ("tt", "ss_cold", "ff_hot")

# label, conditions, (row for minimum, row for typical, row for maximum), unit, source
ROWS = [
    ("Differential gain at 1 GHz", "every corner, 0 to 85 C",
     ("gain_1g_low", "gain_1g", "gain_1g_high"), "V/V", "extracted"),
    ("Gain under mismatch, mean ± 3 sigma", "tt, 12 seeds",
     ("gain_1g_mismatch_low", None, "gain_1g_mismatch_high"), "V/V", "extracted"),
    ("Gain under mismatch, mean ± 3 sigma", "ss, 3.0 V, 85 C and ff, 3.6 V, 0 C, 30 seeds",
     ("gain_1g_mismatch_low_ss_85", None, "gain_1g_mismatch_high_ff_0"), "V/V", "extracted"),
    ("Gain change, tails at 80% and 120%", "tt",
     (None, "gain_tail_sensitivity", None), "%", "extracted"),
    ("-3 dB bandwidth, against the 1 GHz gain", "every corner, 0 to 85 C",
     ("bandwidth", "bandwidth", "bandwidth"), "GHz", "extracted"),
    ("Gain at 1 GHz, input common mode VCC - 1.8 V ± 150 mV", "every corner, 0 to 85 C",
     ("gain_1g_cm_range_low", None, "gain_1g_cm_range_high"), "V/V", "extracted"),
    ("Lowest differential input resistance, 10 MHz to 60 GHz", "every corner, 0 to 85 C",
     ("input_resistance", "input_resistance", "input_resistance"), "ohm", "extracted"),
    ("Lowest differential input resistance under mismatch", "every corner, 0 and 85 C, 12 seeds each",
     ("input_resistance_mismatch", None, "input_resistance_mismatch"), "ohm", "extracted"),
    ("Lowest common-mode input resistance, each input", "every corner, 0 to 85 C",
     ("input_resistance_cm", "input_resistance_cm", "input_resistance_cm"), "ohm", "extracted"),
    ("Ring 3 to 4 ns after a 2 mV kick", "every corner, 25 ohm + 1 nH a side",
     ("kick_ring", "kick_ring", "kick_ring"), "mV", "extracted"),
    ("Overshoot of a 4 mV source step", "every corner, 50 ohm a side",
     ("step_overshoot", "step_overshoot", "step_overshoot"), "%", "extracted"),
    ("Overshoot of a 4 mV source step", "every corner, npn13G2 emitter follower a side",
     ("step_overshoot_follower", "step_overshoot_follower", "step_overshoot_follower"), "%", "extracted"),
    ("Input noise density at 1 GHz", "source noiseless, every corner",
     ("noise_1g", "noise_1g", "noise_1g"), "nV/rtHz", "extracted"),
    ("Supply power, IREF included", "tt",
     (None, "power", None), "mW", "extracted"),
    ("Supply current with EN low, IREF excluded", "ff_hot, 3.6 V, 85 C",
     (None, None, "powerdown_current"), "uA", "extracted"),
    ("Settling after EN rises, to 1% of the 1 GHz gain", "every corner",
     ("enable_settle", "enable_settle", "enable_settle"), "ns", "extracted"),
    ("Highest VCE, enabled, 250 mVppd out", "every corner at 3.6 V, 85 C",
     (None, None, "vce_max"), "V", "extracted"),
    ("EN level when left open", "every corner, 1 uA into EN or 2.85 Mohm to each rail",
     ("en_open_level", "en_open_level", "en_open_level"), "mV", "extracted"),
    ("Supply current with EN open, IREF excluded", "every corner, 1 uA into EN or 2.85 Mohm to each rail",
     ("powerdown_current_en_open", "powerdown_current_en_open", "powerdown_current_en_open"), "uA", "extracted"),
    ("Supply current with EN at 1.0 V, IREF excluded", "ff_hot, 3.6 V, 85 C",
     (None, None, "powerdown_current_en_low_limit"), "uA", "extracted"),
    ("Supply power change, EN at 0.7 VCC", "every corner",
     ("enable_high_limit", "enable_high_limit", "enable_high_limit"), "%", "extracted"),
    ("Highest VCE, EN low", "every corner at 3.6 V, 85 C, 0 and -+200 mV in",
     (None, None, "vce_max_powerdown"), "V", "extracted"),
    ("Highest VCE, enabled, input common mode VCC - 1.8 V ± 150 mV", "every corner at 3.6 V, 85 C",
     (None, None, "vce_max_cm_range"), "V", "extracted"),
    ("Highest VCE, EN low, input common mode VCC - 1.8 V ± 150 mV", "every corner at 3.6 V, 85 C, 0 and -+200 mV in",
     (None, None, "vce_max_powerdown_cm_range"), "V", "extracted"),
    ("Gain at 250 mVppd output, transient", "every corner",
     ("function", "function_tt", "function"), "V/V", "extracted"),
    ("HD3 at 250 mVppd output, 1 GHz", "tt, transient",
     (None, "hd3_transistors_tt", None), "dBc", "extracted"),
    ("HD3 at 250 mVppd output, 1 GHz", "every corner",
     ("hd3", "hd3", "hd3"), "dBc", "model"),
    ("Model gain error at 1 GHz", "every corner, against the extracted macro",
     (None, "model_agreement", "model_agreement"), "%", "model"),
]


class DataError(Exception):
    pass


def read_values(path):
    """Rows of signoff's values.csv as {row: [(where, value)]}."""
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
                raise DataError(f"{path} has no header row,where,value")
            rows = {}
            for line in reader:
                try:
                    value = float(line["value"])
                except (TypeError, ValueError):
                    raise DataError(f"{path}: unreadable value {line['value']!r} of {line['row']}")
                if not math.isfinite(value):
                    raise DataError(f"{path}: {line['row']} is {value}")
                rows.setdefault(line["row"], []).append((line["where"], value))
    except OSError as error:
        raise DataError(f"cannot read {path}: {error.strerror}")
    return rows


def typical(entries):
    """The value at tt, 27 C: where reads 'tt' or 'tt temp=27'."""
    chosen = [value for where, value in entries if where in ("tt", "tt temp=27")]
    if len(chosen) != 1:
        raise DataError(f"{len(chosen)} typical values among {len(entries)}")
    return chosen[0]


def pick(rows, name, kind):
    if name is None:
        return None
    if name not in rows:
        raise DataError(f"the run has no row {name}")
    values = [value for _, value in rows[name]]
    if kind == "min":
        return min(values)
    if kind == "max":
        return max(values)
    return typical(rows[name])


def mean_sigma(values):
    """Mean and sample standard deviation."""
    if len(values) < 2:
        raise DataError(f"a spread needs two or more values, not {len(values)}")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return mean, sigma


def log_figure(path, name):
    """One figure that a run printed as 'name = value'."""
    try:
        text = pathlib.Path(path).read_text(errors="replace")
    except OSError as error:
        raise DataError(f"cannot read {path}: {error.strerror}")
    found = re.findall(rf"^{name}\s*=\s*(\S+)", text, re.MULTILINE)
    if len(found) != 1:
        raise DataError(f"{path} prints {name} {len(found)} times")
    try:
        value = float(found[0])
    except ValueError:
        raise DataError(f"{path}: {name} = {found[0]}")
    if not math.isfinite(value):
        raise DataError(f"{path}: {name} = {value}")
    return value


def run_figures(run, bench, folders, name, log):
    folders = sorted(folders)
    if not folders:
        raise DataError(f"{run} holds no runs of bench {bench}")
    return [log_figure(pathlib.Path(run) / "spec" / bench / folder / log, name) for folder in folders]


def extra_rows(run):
    """Figures the benches print beside their rows: shelf, offset, IREF voltage, supply with IREF, EN input."""
    spec = pathlib.Path(run) / "spec"
    shelf = {corner: log_figure(spec / "model" / corner / "command.log", "shelf_model_pct") for corner in CORNERS}
    samples = [path.name for path in (spec / "ac").glob("tt_sample_*")]
    offsets = run_figures(run, "ac", samples, "offset_mv", "run.log")
    mean, sigma = mean_sigma(offsets)
    places = [path.name for path in (spec / "ac").iterdir() if "sample" not in path.name] if (spec / "ac").is_dir() else []
    bias = run_figures(run, "ac", places, "bias_v", "run.log")
    typical_bias = log_figure(spec / "ac" / "tt" / "run.log", "bias_v") if (spec / "ac" / "tt").is_dir() else None
    supply = log_figure(spec / "powerdown" / "ff_hot" / "run.log", "supply_ua")
    pulldown = {corner: log_figure(spec / "powerdown_en" / corner / "run.log", "pulldown_kohm") for corner in CORNERS}
    en_current = {corner: log_figure(spec / "power" / corner / "run.log", "en_high_ua") for corner in CORNERS}
    return [
        ("1 MHz gain over the 1 GHz gain", "every corner", min(shelf.values()), shelf["tt"], max(shelf.values()),
         "%", "model"),
        (f"Output offset, mean ± 3 sigma", f"tt, {len(offsets)} seeds", mean - 3 * sigma, mean, mean + 3 * sigma,
         "mV", "extracted"),
        ("IREF pin voltage at 200 uA", "every corner, 0 to 85 C", min(bias), typical_bias, max(bias), "V", "extracted"),
        ("Supply current with EN low, IREF included", "ff_hot, 3.6 V, 85 C", None, None, supply, "uA", "extracted"),
        ("EN pull-down, EN open with 1 uA into it", "every corner", min(pulldown.values()), pulldown["tt"],
         max(pulldown.values()), "kohm", "extracted"),
        ("EN input current, EN at VCC", "every corner", min(en_current.values()), en_current["tt"],
         max(en_current.values()), "uA", "extracted"),
    ]


def number(value):
    if value is None:
        return ""
    return f"{value:.4g}"


def table_text(run, config_name):
    run = pathlib.Path(run)
    rows = read_values(run / "spec" / "values.csv")
    try:
        report = json.loads((run / "report.json").read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise DataError(f"cannot read {run / 'report.json'}: {error}")
    lines = []
    for label, conditions, (low, middle, high), unit, source in ROWS:
        lines.append((label, conditions, pick(rows, low, "min"), pick(rows, middle, "typ"),
                      pick(rows, high, "max"), unit, source))
    lines += extra_rows(run)

    heading = (f"Figures of ``signoff run signoff/{config_name}.toml`` (signoff {report.get('version', '?')}, "
               f"verdict {report.get('verdict', '?')}), written by scripts/datasheet_table.py "
               f"(``make datasheet``). Extracted means the extracted layout of the drawn macro, model the "
               f"Verilog-A model fitted at the same corner. Typical is tt at 27 C.")
    table = [".. list-table::", "   :header-rows: 1", "",
             "   * - Parameter", "     - Conditions", "     - Min", "     - Typ", "     - Max", "     - Unit",
             "     - Source"]
    for label, conditions, low, middle, high, unit, source in lines:
        table += [f"   * - {label}", f"     - {conditions}", f"     - {number(low)}", f"     - {number(middle)}",
                  f"     - {number(high)}", f"     - {unit}", f"     - {source}"]
    return heading + "\n\n" + "\n".join(table) + "\n"


def listing(items):
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def supply_text(macro, pin):
    """Where a supply pin meets the tile's edge, and so where its neighbours abut it."""
    sides, inset = lef_pins.reach(macro, pin)
    names = [side for side, _, _ in sides]
    layer = listing(pin.layers)
    place = lef_pins.span_text(macro, pin)
    if inset >= lef_pins.NEAR:
        side = names[0]
        text = f"{pin.name} lies {lef_pins.number(inset)} um inside the {side} edge on {layer}, at {place} um"
        if lef_pins.clear(macro, pin, side):
            return text + f", and no other {layer} of the tile lies between it and that edge, so a {layer} strap from the {side} reaches it."
        return text + f", behind other {layer} of the tile, so it is reached through the layer above."
    text = f"{pin.name} reaches the {listing(names)} {'edge' if len(names) == 1 else 'edges'} on {layer}, at {place} um"
    if {"left", "right"} <= set(names):
        return text + f", so tiles set side by side join their {pin.name} where they abut."
    if {"bottom", "top"} <= set(names):
        return text + f", so tiles stacked one above the other join their {pin.name} where they abut."
    return text + f", where a neighbour's {pin.name} rail abuts it."


def layout_text(lef):
    """The tile's size, its pins and where its supplies abut, from the LEF abstract."""
    macro = lef_pins.read(lef)
    turns = "R90" in macro.symmetry
    flips = [axis for axis in ("X", "Y") if axis in macro.symmetry]
    if flips:
        placing = f"It may be flipped about {'either axis' if len(flips) == 2 else 'its ' + flips[0] + ' axis'}"
        placing += ", and turned by 90 degrees." if turns else ", but not turned."
    else:
        placing = "It may be placed only as drawn, neither flipped nor turned."
    heading = (f"The tile is {lef_pins.number(macro.width)} um by {lef_pins.number(macro.height)} um "
               f"({macro.width * macro.height:.0f} um2), with its origin at the lower left corner. {placing} "
               f"These figures and the pin table are those of the LEF abstract ``{lef}``, written here by "
               f"scripts/datasheet_table.py (``make datasheet``).")
    table = [".. list-table::", "   :header-rows: 1", "",
             "   * - Pin", "     - Direction", "     - Use", "     - Layer", "     - Edge", "     - Along the edge (um)"]
    for pin in macro.pins:
        table += [f"   * - {pin.name}", f"     - {pin.direction}", f"     - {pin.use}", f"     - {listing(pin.layers)}",
                  f"     - {lef_pins.edge_text(macro, pin)}", f"     - {lef_pins.span_text(macro, pin)}"]
    supplies = [supply_text(macro, pin) for pin in macro.pins if pin.use in ("POWER", "GROUND")]
    if not supplies:
        raise DataError(f"{lef} has no POWER or GROUND pin")
    return heading + "\n\n" + "\n".join(table) + "\n\n" + " ".join(supplies) + "\n"


def replace_block(path, begin, end, block):
    text = pathlib.Path(path).read_text()
    if begin not in text or end not in text:
        raise DataError(f"{path} has no {begin} and {end} markers")
    head, rest = text.split(begin, 1)
    _, tail = rest.split(end, 1)
    pathlib.Path(path).write_text(f"{head}{begin}\n\n{block}\n{end}{tail}")


def main(arguments):
    if len(arguments) == 3 and arguments[0] == "--layout":
        lef, datasheet = arguments[1:]
        try:
            replace_block(datasheet, LAYOUT_BEGIN, LAYOUT_END, layout_text(lef))
        except (OSError, DataError, lef_pins.LefError) as error:
            print(f"datasheet_table: {error}", file=sys.stderr)
            return 1
        return 0
    if len(arguments) != 3:
        print("usage: datasheet_table.py RUN_FOLDER CONFIG_NAME DATASHEET\n"
              "       datasheet_table.py --layout LEF DATASHEET", file=sys.stderr)
        return 2
    run, config_name, datasheet = arguments
    try:
        replace_block(datasheet, BEGIN, END, table_text(run, config_name))
    except (OSError, DataError) as error:
        print(f"datasheet_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
