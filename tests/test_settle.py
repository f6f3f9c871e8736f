import math
import pathlib
import subprocess
import sys

import numpy

SCRIPT = pathlib.Path(__file__).resolve().parent.parent / "benches" / "settle.py"
EDGE = 3e-9
STEP = 5e-12


def write_record(path, envelope, stop=200e-9):
    time = numpy.arange(0, stop + STEP / 2, STEP)
    source = 12.5e-3 * numpy.sin(2 * math.pi * 1e9 * time)
    output = envelope(time) * 12.5e-3 * numpy.sin(2 * math.pi * 1e9 * time - 0.4)
    with open(path, "w") as handle:
        handle.write("time source output\n")
        for row in zip(time, source, output):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    return path


def run(path):
    return subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)


def settle_ns(result):
    assert result.returncode == 0, result.stderr
    lines = [line for line in result.stdout.splitlines() if line.startswith("settle_ns = ")]
    assert len(lines) == 1
    return float(lines[0].split("=")[1])


def test_exponential_envelope(tmp_path):
    tau = 10e-9
    envelope = lambda t: numpy.where(t < EDGE, 0.0, 8 * (1 - numpy.exp(-(t - EDGE) / tau)))
    # within 1% after tau ln 100 from the edge
    assert abs(settle_ns(run(write_record(tmp_path / "rise.dat", envelope))) - 46.05) < 0.5


def test_overshoot_from_above(tmp_path):
    tau = 5e-9
    envelope = lambda t: numpy.where(t < EDGE, 0.0, 8 * (1 + 0.5 * numpy.exp(-(t - EDGE) / tau)))
    # 50% above, within 1% after tau ln 50
    assert abs(settle_ns(run(write_record(tmp_path / "fall.dat", envelope))) - 19.56) < 0.5


def test_settled_from_start(tmp_path):
    envelope = lambda t: numpy.full_like(t, 8.0)
    assert settle_ns(run(write_record(tmp_path / "flat.dat", envelope))) == 0


def test_never_settles(tmp_path):
    envelope = lambda t: 8 * (1 + t / 200e-9)
    result = run(write_record(tmp_path / "ramp.dat", envelope))
    assert result.returncode != 0 and "settle_ns" not in result.stdout


def test_missing_file(tmp_path):
    result = run(tmp_path / "absent.dat")
    assert result.returncode != 0 and "settle_ns" not in result.stdout


def test_garbled_file(tmp_path):
    path = write_record(tmp_path / "garbled.dat", lambda t: numpy.full_like(t, 8.0))
    lines = path.read_text().splitlines()
    lines[5000] = lines[5000][:20] + " nonsense"
    path.write_text("\n".join(lines) + "\n")
    result = run(path)
    assert result.returncode != 0 and "settle_ns" not in result.stdout


def test_short_record(tmp_path):
    path = write_record(tmp_path / "short.dat", lambda t: numpy.full_like(t, 8.0), stop=25e-9)
    result = run(path)
    assert result.returncode != 0 and "settle_ns" not in result.stdout
