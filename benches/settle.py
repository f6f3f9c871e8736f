"""Enable settling of the 1 GHz gain, from the enable bench's record."""

import os
import sys

import numpy

TONE_HZ = 1e9
EDGE_S = 3e-9
BAND = 0.01
FINAL_CYCLES = 10
# the final value must be steady to a quarter of the band, and held for this long
FINAL_SPREAD = 0.25 * BAND
HOLD_CYCLES = 20
LEAST_SAMPLES_PER_CYCLE = 16
RECORD_NAME = "enable.dat"


class RecordError(Exception):
    pass


def read_record(path, names=("time", "source", "output")):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error.strerror}")
    if not lines:
        raise RecordError(f"{path} is empty")
    header = lines[0].split()
    for name in names:
        if name not in header:
            raise RecordError(f"{path} has no column {name!r} in its header")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(header):
            raise RecordError(f"{path} line {number}: {len(fields)} fields, header has {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise RecordError(f"{path} line {number}: not a number")
    if len(rows) < 2:
        raise RecordError(f"{path} holds fewer than two samples")
    table = numpy.array(rows)
    if not numpy.all(numpy.isfinite(table)):
        raise RecordError(f"{path} holds a value that is not finite")
    if numpy.any(numpy.diff(table[:, 0]) <= 0):
        raise RecordError(f"{path}: {header[0]} does not rise at every sample")
    return [table[:, header.index(name)] for name in names]


def cycle_gains(time, source, output):
    """Gain of each whole period, |DFT(output)| / |DFT(source)|, cycles aligned to the edge."""
    period = 1 / TONE_HZ
    step = numpy.median(numpy.diff(time))
    if step > period / LEAST_SAMPLES_PER_CYCLE:
        raise RecordError(f"sample step {step:.3g} s is coarser than a period over {LEAST_SAMPLES_PER_CYCLE}")
    if time[0] > EDGE_S:
        raise RecordError(f"record starts at {time[0]:.4g} s, after the enable edge")
    first = -int(numpy.floor((EDGE_S - time[0]) / period + 1e-9))
    last = int(numpy.floor((time[-1] - EDGE_S) / period + 1e-9))
    if last < FINAL_CYCLES + HOLD_CYCLES:
        raise RecordError(f"record holds {last} whole cycles after the edge, fewer than {FINAL_CYCLES + HOLD_CYCLES}")
    points = max(64, int(round(period / step)))
    phase = numpy.exp(-2j * numpy.pi * numpy.arange(points) / points)
    centres, gains = [], []
    for cycle in range(first, last):
        start = EDGE_S + cycle * period
        grid = start + numpy.arange(points) * period / points
        input_bin = numpy.dot(numpy.interp(grid, time, source), phase)
        output_bin = numpy.dot(numpy.interp(grid, time, output), phase)
        if abs(input_bin) == 0:
            raise RecordError(f"no 1 GHz tone at the source in the cycle from {start:.4g} s")
        centres.append(start + period / 2)
        gains.append(abs(output_bin) / abs(input_bin))
    return numpy.array(centres), numpy.array(gains)


def settle_time(time, source, output):
    centres, gains = cycle_gains(time, source, output)
    tail = gains[-FINAL_CYCLES:]
    final = tail.mean()
    if not final > 0:
        raise RecordError("no output at 1 GHz in the final cycles")
    spread = (tail.max() - tail.min()) / final
    if spread > FINAL_SPREAD:
        raise RecordError(f"never settles: the last {FINAL_CYCLES} cycles spread by {100 * spread:.2f}%")
    error = numpy.abs(gains / final - 1)
    outside = numpy.nonzero(error > BAND)[0]
    if outside.size == 0:
        return 0.0, final
    last_out = outside[-1]
    if last_out >= len(gains) - FINAL_CYCLES - HOLD_CYCLES:
        raise RecordError(f"never settles: out of the 1% band at {centres[last_out] * 1e9:.1f} ns, too near the end")
    # the band is entered between the centres of these two cycles
    before, after = error[last_out], error[last_out + 1]
    share = (before - BAND) / (before - after)
    entered = centres[last_out] + share * (centres[last_out + 1] - centres[last_out])
    return max(0.0, entered - EDGE_S), final


def main(arguments):
    if len(arguments) > 1:
        path = arguments[1]
    else:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("settle: SIGNOFF_DIR is not set and no record was named", file=sys.stderr)
            return 1
        path = os.path.join(folder, RECORD_NAME)
    try:
        settle, final = settle_time(*read_record(path))
    except RecordError as error:
        print(f"settle: {error}", file=sys.stderr)
        return 1
    print(f"settle_ns = {settle * 1e9:.3f}")
    print(f"final_gain = {final:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
