"""Step and frequency-response records of the extracted macro, from a records run."""

import csv
import os
import pathlib
import sys
import tomllib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot
import numpy

from records_measure import (BAND, DELAY_BAND_HZ, RESPONSE_COLUMNS, RESPONSE_RECORD, SHELF_RECORD, STEP_RECORD,
                             RecordError, read_record, response_figures, shelf_figures, step_figures, worst)

SCRIPT = "scripts/plot_records.py"
TARGET = "make records"
STEP_BENCH = "step"
RESPONSE_BENCH = "response"
SIZE_IN = (7, 4.5)
DPI = 100
STEP_VIEW_PS = (-100, 800)
ZOOM_VIEW_PS = (0, 400)
ZOOM_VIEW_PCT = (97.5, 102)
COLOURS = ("tab:blue", "tab:red", "tab:green", "tab:purple", "tab:orange")


class RunError(Exception):
    pass


def load_config(path):
    try:
        with open(path, "rb") as handle:
            config = tomllib.load(handle)
    except OSError as error:
        raise RunError(f"cannot read {path}: {error.strerror}")
    except tomllib.TOMLDecodeError as error:
        raise RunError(f"{path}: {error}")
    for key in ("corner", "cell", "bench", "spec"):
        if not config.get(key):
            raise RunError(f"{path} has no {key}")
    benches = [bench["name"] for bench in config["bench"]]
    for name in (STEP_BENCH, RESPONSE_BENCH):
        if name not in benches:
            raise RunError(f"{path} has no bench {name}")
    return config


def measured_corners(config, values_path):
    """The corners at which signoff recorded each bench's row, as a set for each bench."""
    rows = {row["name"]: row["figure"].split(".")[0] for row in config["spec"]}
    measured = {bench: set() for bench in rows.values()}
    try:
        with open(values_path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
                raise RunError(f"{values_path} has no header row,where,value")
            for record in reader:
                if record["row"] in rows and record["value"] not in ("", None):
                    measured[rows[record["row"]]].add(record["where"])
    except OSError as error:
        raise RunError(f"cannot read {values_path}: {error.strerror}")
    return measured


def extracted(folder, cells):
    """Whether the run's netlist holds every cell as extracted layout."""
    try:
        with open(os.path.join(folder, "cells.spice")) as handle:
            head = [line.strip() for line in handle if line.startswith("*")]
    except OSError:
        return False
    return all(any(line.startswith(f"* {cell}, extracted by") for line in head) for cell in cells)


def corner_results(config, run, bench, measure, names):
    """Each corner's figures and record, or the reason it failed."""
    # the transistor records simulate the drawn macro; other cells serve the model's fit
    cells = [cell["name"] for cell in config["cell"] if cell.get("layout")]
    if not cells:
        raise RunError("the records configuration lists no drawn cell")
    measured = measured_corners(config, os.path.join(run, "spec", "values.csv"))
    results = {}
    for corner in config["corner"]:
        name = corner["name"]
        folder = os.path.join(run, "spec", bench, name)
        result = {"corner": corner, "figures": None, "record": None, "failure": None}
        if name not in measured.get(bench, set()):
            result["failure"] = f"signoff recorded no figure, see {folder}/run.log"
        elif not extracted(folder, cells):
            result["failure"] = f"{folder}/cells.spice is not the extracted layout of {', '.join(cells)}"
        else:
            try:
                record = read_record(os.path.join(folder, names[0]), names[1])
                result["figures"] = measure(*record)
                result["record"] = record
            except RecordError as error:
                result["failure"] = str(error)
        results[name] = result
    return results


def command_text(config_path, config, run):
    benches = " ".join(bench["name"] for bench in config["bench"])
    corners = ",".join(corner["name"] for corner in config["corner"])
    return f"{TARGET}, that is signoff sim {config_path} {benches} --corner {corners} --out {run}"


def corner_label(corner):
    return f"{corner['name']} ({corner['process']}, {corner['vdd']:g} V, {corner['temp']:g} C)"


def figure_value(figures, key, scale=1.0):
    return None if figures is None else scale * figures[key]


def worst_text(results, key, sense, scale, what, unit):
    values = {name: figure_value(result["figures"], key, scale) for name, result in results.items()}
    found = worst(values, sense)
    if found is None:
        failed = ", ".join(name for name, value in values.items() if value is None)
        return f"{what} not known, {failed} failed"
    return f"{what} {found[1]:.3g} {unit} at {found[0]}"


def write_record_file(path, header_lines, columns, lines):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        for line in header_lines:
            handle.write(f"# {line}\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(columns)
        writer.writerows(lines)


def provenance(command, what):
    return [
        f"Generated by {SCRIPT}. Figures from the extracted layout of fixgain, {what}.",
        f"Run: {command}.",
    ]


def caption(figure, first, run):
    lines = [first[0].upper() + first[1:], f"Generated by {SCRIPT} from the run {run} of {TARGET}."]
    figure.text(0.01, 0.01, "\n".join(lines), fontsize=7, va="bottom", ha="left")


def status(result):
    return "measured" if result["failure"] is None else f"failed: {result['failure']}"


def plotted(results, axes):
    """Each measured corner with its colour; a failed corner gets a legend entry only."""
    for result, colour in zip(results.values(), COLOURS):
        if result["figures"] is None:
            axes.plot([], [], color=colour, label=f"{corner_label(result['corner'])}: failed")
            continue
        yield result, result["figures"], colour


def step_outputs(results, command, run, output):
    what = "4 mV differential step at the source EMF, 20 ps from 10% to 90%, 100 ohm source, 200 fF loads"
    columns = ("corner", "process", "vdd_v", "temp_c", "final_mv", "step_gain", "overshoot_pct", "rise_ps",
               "settle_ps", "status")
    lines = []
    for name, result in results.items():
        corner, figures = result["corner"], result["figures"]
        measured = ["", "", "", "", ""] if figures is None else [
            f"{1e3 * figures['final']:.4f}", f"{figures['gain']:.4f}", f"{figures['overshoot_pct']:.3f}",
            f"{1e12 * figures['rise_s']:.2f}", f"{1e12 * figures['settle_s']:.1f}"]
        lines.append([name, corner["process"], f"{corner['vdd']:g}", f"{corner['temp']:g}", *measured,
                      status(result)])
    header = provenance(command, what) + [
        "Rise from 10% to 90% of the final value. Settling into 1% of the final value, timed from the "
        "source's 50% point. Final value over the last 500 ps of the record."]
    write_record_file(output / "records" / "step_response.csv", header, columns, lines)

    figure, axes = pyplot.subplots(figsize=SIZE_IN, dpi=DPI)
    zoom = axes.inset_axes([0.5, 0.3, 0.46, 0.45])
    for result, figures, colour in plotted(results, axes):
        time, _, output_v = result["record"]
        shown = (time - figures["edge_s"]) * 1e12
        label = (f"{corner_label(result['corner'])}: {figures['overshoot_pct']:.2f}% over, "
                 f"rise {1e12 * figures['rise_s']:.0f} ps, settles {1e12 * figures['settle_s']:.0f} ps")
        share = 100 * (output_v - figures["base"]) / figures["final"]
        axes.plot(shown, 1e3 * (output_v - figures["base"]), color=colour, linewidth=1.2, label=label)
        zoom.plot(shown, share, color=colour, linewidth=1.0)
    zoom.axhspan(100 - 100 * BAND, 100 + 100 * BAND, color="0.9")
    zoom.set_xlim(*ZOOM_VIEW_PS)
    zoom.set_ylim(*ZOOM_VIEW_PCT)
    zoom.set_ylabel("% of final", fontsize=7)
    zoom.tick_params(labelsize=7)
    zoom.grid(True, linewidth=0.3)
    zoom.set_title("settling, 1% band shaded", fontsize=7)
    axes.set_xlim(*STEP_VIEW_PS)
    axes.set_xlabel("time from the source's 50% point (ps)")
    axes.set_ylabel("differential output step (mV)")
    axes.set_title("fixgain small-signal step, extracted layout")
    axes.grid(True, linewidth=0.4)
    axes.legend(fontsize=7, loc="lower right")
    caption(figure, f"{what}. {worst_text(results, 'overshoot_pct', 'max', 1.0, 'Largest overshoot', '%')}.", run)
    figure.subplots_adjust(left=0.09, right=0.98, top=0.93, bottom=0.21)
    figure.savefig(output / "step_response.png", dpi=DPI)
    pyplot.close(figure)


def save_frequency_plot(figure, axes, ylabel, title, text, run, path):
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel(ylabel)
    axes.set_title(title)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="lower left")
    caption(figure, text, run)
    figure.subplots_adjust(left=0.09, right=0.98, top=0.93, bottom=0.21)
    figure.savefig(path, dpi=DPI)
    pyplot.close(figure)


def response_outputs(results, command, run, output):
    what = "differential gain from the 100 ohm source EMF, 200 fF loads"
    columns = ("corner", "process", "vdd_v", "temp_c", "gain_1g", "gain_1g_db", "bandwidth_ghz", "delay_ps",
               "delay_spread_ps", "status")
    lines = []
    for name, result in results.items():
        corner, figures = result["corner"], result["figures"]
        measured = ["", "", "", "", ""] if figures is None else [
            f"{figures['gain_1g']:.4f}", f"{figures['gain_1g_db']:.3f}", f"{1e-9 * figures['bandwidth_hz']:.4f}",
            f"{1e12 * figures['delay_mean_s']:.3f}", f"{1e12 * figures['delay_spread_s']:.3f}"]
        lines.append([name, corner["process"], f"{corner['vdd']:g}", f"{corner['temp']:g}", *measured,
                      status(result)])
    header = provenance(command, what) + [
        "Bandwidth is the first frequency above 1 GHz where the gain is 3 dB below its 1 GHz value, "
        "interpolated in log frequency.",
        f"Group delay is -d(phase)/d(omega) from {DELAY_BAND_HZ[0] / 1e6:g} MHz to {DELAY_BAND_HZ[1] / 1e9:g} GHz: "
        "its mean, and its spread from highest to lowest."]
    write_record_file(output / "records" / "frequency_response.csv", header, columns, lines)

    figure, axes = pyplot.subplots(figsize=SIZE_IN, dpi=DPI)
    for result, figures, colour in plotted(results, axes):
        frequency, gain_db, _ = result["record"]
        label = (f"{corner_label(result['corner'])}: {figures['gain_1g']:.3f} V/V at 1 GHz, "
                 f"-3 dB at {1e-9 * figures['bandwidth_hz']:.2f} GHz")
        axes.semilogx(frequency, gain_db, color=colour, linewidth=1.2, label=label)
        axes.plot(figures["bandwidth_hz"], figures["gain_1g_db"] - 10 * numpy.log10(2), "o", color=colour,
                  markersize=4)
    axes.set_xlim(1e6, 1e11)
    save_frequency_plot(figure, axes, "differential gain (dB)", "fixgain frequency response, extracted layout",
                        f"{what}. Dots mark the -3 dB points. "
                        f"{worst_text(results, 'bandwidth_hz', 'min', 1e-9, 'Lowest bandwidth', 'GHz')}.",
                        run, output / "frequency_response.png")

    figure, axes = pyplot.subplots(figsize=SIZE_IN, dpi=DPI)
    for result, figures, colour in plotted(results, axes):
        label = (f"{corner_label(result['corner'])}: mean {1e12 * figures['delay_mean_s']:.1f} ps, "
                 f"spread {1e12 * figures['delay_spread_s']:.2f} ps")
        axes.semilogx(figures["delay_frequency_hz"], 1e12 * figures["delay_s"], color=colour, linewidth=1.2,
                      label=label)
    axes.set_xlim(*DELAY_BAND_HZ)
    save_frequency_plot(figure, axes, "group delay (ps)", "fixgain group delay, extracted layout",
                        f"{what}. {worst_text(results, 'delay_spread_s', 'max', 1e12, 'Largest spread', 'ps')}.",
                        run, output / "group_delay.png")


def shelf_outputs(results, response, command, run, output):
    what = ("the same 4 mV step held for 100 ns at 5 ps steps; low-frequency gain over the last 5 ns, "
            "against the 1 GHz gain of the response record")
    columns = ("corner", "process", "vdd_v", "temp_c", "lf_gain", "gain_1g", "shelf_pct", "drift_1ns_pct", "status")
    lines = []
    for name, result in results.items():
        corner, figures = result["corner"], result["figures"]
        reference = response[name]["figures"]
        if figures is None or reference is None:
            failure = result["failure"] or f"no 1 GHz gain: {response[name]['failure']}"
            lines.append([name, corner["process"], f"{corner['vdd']:g}", f"{corner['temp']:g}", "", "", "", "",
                          f"failed: {failure}"])
            continue
        lines.append([name, corner["process"], f"{corner['vdd']:g}", f"{corner['temp']:g}",
                      f"{figures['lf_gain']:.5f}", f"{reference['gain_1g']:.5f}",
                      f"{100 * figures['lf_gain'] / reference['gain_1g']:.3f}", f"{figures['drift_pct']:.3f}",
                      "measured"])
    header = provenance(command, what) + [
        "shelf_pct is the low-frequency gain over the 1 GHz gain; drift_1ns_pct is how far the output "
        "1 ns after the edge lies above its final value."]
    write_record_file(output / "records" / "shelf.csv", header, columns, lines)

    figure, axes = pyplot.subplots(figsize=SIZE_IN, dpi=DPI)
    for result, figures, colour in plotted(results, axes):
        time, _, output_v = result["record"]
        after = time > figures["edge_s"] + 0.1e-9
        shown = (time[after] - figures["edge_s"]) * 1e9
        share = 100 * (output_v[after] - figures["base"]) / figures["final"]
        label = f"{corner_label(result['corner'])}: {figures['drift_pct']:+.2f}% at 1 ns"
        axes.semilogx(shown, share, color=colour, linewidth=1.2, label=label)
    axes.set_xlim(0.1, 100)
    axes.set_ylim(99.0, 101.5)
    axes.set_xlabel("time from the source's 50% point (ns)")
    axes.set_ylabel("output, % of its final value")
    axes.set_title("fixgain thermal tail of the step, extracted layout")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="upper right")
    caption(figure, "the 4 mV step of the step record held for 100 ns; each device's self-heating "
            "settles with a time constant of about 8 ns.", run)
    figure.subplots_adjust(left=0.11, right=0.98, top=0.93, bottom=0.21)
    figure.savefig(output / "shelf.png", dpi=DPI)
    pyplot.close(figure)


def main(arguments):
    if len(arguments) != 4:
        print("usage: plot_records.py CONFIG RUN_FOLDER OUTPUT_FOLDER", file=sys.stderr)
        return 2
    config_path, run, output = arguments[1], arguments[2], pathlib.Path(arguments[3])
    try:
        config = load_config(config_path)
        step = corner_results(config, run, STEP_BENCH, step_figures, (STEP_RECORD, ("time", "source", "output")))
        response = corner_results(config, run, RESPONSE_BENCH, response_figures,
                                  (RESPONSE_RECORD, RESPONSE_COLUMNS))
        shelf = corner_results(config, run, STEP_BENCH, shelf_figures, (SHELF_RECORD, ("time", "source", "output")))
    except RunError as error:
        print(f"plot_records: {error}", file=sys.stderr)
        return 1

    command = command_text(config_path, config, run)
    step_outputs(step, command, run, output)
    response_outputs(response, command, run, output)
    shelf_outputs(shelf, response, command, run, output)

    failed = [f"{bench} {name}: {result['failure']}"
              for bench, results in ((STEP_BENCH, step), (RESPONSE_BENCH, response), ("shelf", shelf))
              for name, result in results.items() if result["failure"] is not None]
    for line in failed:
        print(f"plot_records: {line}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
