"""Step and frequency-response figures of the record benches and of the step bench."""

import math
import os
import pathlib
import sys

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
from settle import RecordError, read_record  # noqa: E402

BAND = 0.01
FINAL_WINDOW_S = 0.5e-9
# the final value must be steady to a quarter of the band over its window
FINAL_SPREAD = 0.25 * BAND
LEAST_AFTER_EDGE_S = 2e-9
LEAST_BEFORE_EDGE = 10
HALF_POWER_DB = 10 * math.log10(2)
REFERENCE_HZ = 1e9
DELAY_BAND_HZ = (100e6, 6e9)

STEP_RECORD = "step.dat"
SHELF_RECORD = "shelf.dat"
RESPONSE_RECORD = "response.dat"
RESPONSE_COLUMNS = ("frequency", "gain_db", "phase")

# the thermal tail: gain 1 ns after the edge against the mean of the last 5 ns
SHELF_EARLY_S = 1e-9
SHELF_WINDOW_S = 5e-9
SHELF_LEAST_AFTER_EDGE_S = 50e-9


def crossing(time, signal, level, start=0):
    """Time of the first crossing of level at or after sample start, interpolated."""
    above = signal[start:] >= level
    if above[0]:
        return time[start]
    rising = numpy.nonzero(above)[0]
    if rising.size == 0:
        return None
    index = start + rising[0]
    before, after = signal[index - 1], signal[index]
    return time[index - 1] + (level - before) / (after - before) * (time[index] - time[index - 1])


def edge_and_base(time, source, output, least_after):
    """Source step, its 50% time, and the output's level before it moves."""
    source_step = source[-1] - source[0]
    if source_step == 0:
        raise RecordError("no step at the source")
    source_share = (source - source[0]) / source_step
    start = crossing(time, source_share, 0.01)
    edge = crossing(time, source_share, 0.5)
    if start is None or edge is None:
        raise RecordError("the source never reaches half its step")
    if time[-1] - edge < least_after:
        raise RecordError(f"record ends {(time[-1] - edge) * 1e9:.3g} ns after the edge, "
                          f"before {least_after * 1e9:g} ns")
    quiet = time < start
    if numpy.count_nonzero(quiet) < LEAST_BEFORE_EDGE:
        raise RecordError(f"fewer than {LEAST_BEFORE_EDGE} samples before the edge")
    return source_step, edge, output[quiet].mean()


def step_figures(time, source, output):
    """Final value, overshoot, 10-90 rise and 1% settling of a step, timed from the source's 50% point."""
    source_step, edge, base = edge_and_base(time, source, output, LEAST_AFTER_EDGE_S)

    window = time >= time[-1] - FINAL_WINDOW_S
    final = output[window].mean() - base
    if final == 0:
        raise RecordError("no step at the output")
    share = (output - base) / final
    spread = share[window].max() - share[window].min()
    if spread > FINAL_SPREAD:
        raise RecordError(f"never settles: the last {FINAL_WINDOW_S * 1e12:.0f} ps spread by {100 * spread:.2f}%")

    after = numpy.nonzero(time >= edge)[0][0]
    low = crossing(time, share, 0.1, after)
    if low is None:
        raise RecordError("the output never reaches 10% of its step")
    high = crossing(time, share, 0.9, numpy.nonzero(time >= low)[0][0])
    if high is None:
        raise RecordError("the output never reaches 90% of its step")

    peak = share[after:].max()
    overshoot = max(0.0, peak - 1)

    # the band is entered between the last sample outside it and the next
    error = numpy.abs(share - 1)
    outside = numpy.nonzero(error > BAND)[0]
    last = outside[-1]
    if window[last]:
        raise RecordError(f"never settles: out of the {100 * BAND:g}% band at {time[last] * 1e9:.3f} ns, "
                          f"inside the final window")
    entered = time[last] + (error[last] - BAND) / (error[last] - error[last + 1]) * (time[last + 1] - time[last])

    return {
        "edge_s": edge,
        "base": base,
        "final": final,
        "gain": final / source_step,
        "overshoot_pct": 100 * overshoot,
        "rise_s": high - low,
        "settle_s": max(0.0, entered - edge),
    }


def shelf_figures(time, source, output):
    """Low-frequency gain of a long step record, and how far the gain 1 ns after the edge lies above it."""
    source_step, edge, base = edge_and_base(time, source, output, SHELF_LEAST_AFTER_EDGE_S)
    final = output[time >= time[-1] - SHELF_WINDOW_S].mean() - base
    if final == 0:
        raise RecordError("no step at the output")
    early = float(numpy.interp(edge + SHELF_EARLY_S, time, output)) - base
    return {
        "edge_s": edge,
        "base": base,
        "final": final,
        "lf_gain": final / source_step,
        "drift_pct": 100 * (early / final - 1),
    }


def delay_figures(frequency, phase):
    """Group delay, -d(phase)/d(omega), over the delay band: its points, mean and spread."""
    low, high = DELAY_BAND_HZ
    if frequency[0] > low or frequency[-1] < high:
        raise RecordError(f"the sweep from {frequency[0]:.3g} to {frequency[-1]:.3g} Hz does not span "
                          f"{low:.3g} to {high:.3g} Hz")
    delay = -numpy.gradient(phase, 2 * math.pi * frequency)
    band = (frequency >= low) & (frequency <= high)
    if numpy.count_nonzero(band) < 3:
        raise RecordError("fewer than three points in the delay band")
    inside = delay[band]
    return {
        "delay_frequency_hz": frequency[band],
        "delay_s": inside,
        "delay_mean_s": float(inside.mean()),
        "delay_spread_s": float(inside.max() - inside.min()),
    }


def response_figures(frequency, gain_db, phase=None):
    """Gain at 1 GHz and the first frequency above it where the gain is 3 dB below that, and the
    group delay over the delay band where the phase is given."""
    if frequency[0] > REFERENCE_HZ or frequency[-1] <= REFERENCE_HZ:
        raise RecordError(f"the sweep from {frequency[0]:.3g} to {frequency[-1]:.3g} Hz does not span 1 GHz")
    if frequency[0] <= 0:
        raise RecordError("the sweep holds a frequency that is not positive")
    decades = numpy.log10(frequency)
    reference_db = float(numpy.interp(math.log10(REFERENCE_HZ), decades, gain_db))
    corner_db = reference_db - HALF_POWER_DB

    above = numpy.nonzero(frequency > REFERENCE_HZ)[0]
    below = above[gain_db[above] <= corner_db]
    if below.size == 0:
        raise RecordError(f"the gain stays within 3 dB of its 1 GHz value up to {frequency[-1]:.3g} Hz")
    index = below[0]
    previous = index - 1
    if frequency[previous] < REFERENCE_HZ:
        share = (reference_db - corner_db) / (reference_db - gain_db[index])
        start = math.log10(REFERENCE_HZ)
    else:
        share = (gain_db[previous] - corner_db) / (gain_db[previous] - gain_db[index])
        start = decades[previous]
    bandwidth = 10 ** (start + share * (decades[index] - start))

    figures = {
        "gain_1g_db": reference_db,
        "gain_1g": 10 ** (reference_db / 20),
        "bandwidth_hz": bandwidth,
    }
    if phase is not None:
        figures.update(delay_figures(frequency, phase))
    return figures


def worst(values, sense):
    """The corner holding the largest (sense max) or smallest (sense min) value, None if any is missing."""
    if not values or any(value is None for value in values.values()):
        return None
    pick = max if sense == "max" else min
    corner = pick(values, key=values.get)
    return corner, values[corner]


def step_record(folder):
    return step_figures(*read_record(os.path.join(folder, STEP_RECORD), ("time", "source", "output")))


def shelf_record(folder):
    return shelf_figures(*read_record(os.path.join(folder, SHELF_RECORD), ("time", "source", "output")))


def response_record(folder):
    return response_figures(*read_record(os.path.join(folder, RESPONSE_RECORD), RESPONSE_COLUMNS))


def main(arguments):
    if len(arguments) != 2 or arguments[1] not in ("step", "short_step", "response"):
        print("usage: records_measure.py step|short_step|response (in a signoff run, SIGNOFF_DIR names the folder)",
              file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("records_measure: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        if arguments[1] in ("step", "short_step"):
            figures = step_record(folder)
            lines = []
            # the step bench writes no thermal tail
            if arguments[1] == "step":
                shelf = shelf_record(folder)
                lines = [
                    f"lf_gain = {shelf['lf_gain']:.5f}",
                    f"drift_pct = {shelf['drift_pct']:.4f}",
                ]
            lines += [
                f"final_mv = {1e3 * figures['final']:.4f}",
                f"step_gain = {figures['gain']:.4f}",
                f"overshoot_pct = {figures['overshoot_pct']:.3f}",
                f"rise_ps = {1e12 * figures['rise_s']:.2f}",
                f"settle_ps = {1e12 * figures['settle_s']:.1f}",
            ]
        else:
            figures = response_record(folder)
            lines = [
                f"gain_1g = {figures['gain_1g']:.4f}",
                f"bw_ghz = {1e-9 * figures['bandwidth_hz']:.4f}",
                f"delay_ps = {1e12 * figures['delay_mean_s']:.3f}",
                f"delay_spread_ps = {1e12 * figures['delay_spread_s']:.3f}",
            ]
    except RecordError as error:
        print(f"records_measure: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
