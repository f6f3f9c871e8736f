import csv
import math
import os
import pathlib
import subprocess
import sys

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "records"
sys.path.insert(0, str(ROOT / "scripts"))

from records_measure import (RecordError, delay_figures, read_record, response_figures, shelf_figures, step_figures,  # noqa: E402
                             worst)

EDGE = 0.5e-9
STEP = 0.5e-12
STOP = 4e-9
SOURCE = 4e-3


def step_record(response, base=0.0, gain=8.0):
    """A source step at EDGE, one sample wide, and the output's response to it."""
    time = numpy.arange(0, STOP + STEP / 2, STEP)
    after = numpy.clip(time - EDGE, 0, None)
    source = numpy.where(time < EDGE - STEP / 2, 0.0, numpy.where(time > EDGE + STEP / 2, SOURCE, SOURCE / 2))
    output = base + gain * SOURCE * numpy.where(time < EDGE, 0.0, response(after))
    return time, source, output


def one_pole(tau):
    return lambda t: 1 - numpy.exp(-t / tau)


def second_order(zeta, natural):
    damped = natural * math.sqrt(1 - zeta ** 2)
    phase = math.acos(zeta)
    return lambda t: 1 - numpy.exp(-zeta * natural * t) * numpy.sin(damped * t + phase) / math.sqrt(1 - zeta ** 2)


def shelf_record(share=0.004, tau=8e-9, gain=7.86, stop=100e-9):
    """A long step whose output settles from share above its final value with time constant tau."""
    time = numpy.arange(0, stop + 2.5e-12, 5e-12)
    source = numpy.where(time < EDGE, 0.0, SOURCE)
    after = numpy.clip(time - EDGE, 0, None)
    output = numpy.where(time < EDGE, 0.0, gain * SOURCE * (1 + share * numpy.exp(-after / tau)))
    return time, source, output


def write_record(path, names, columns):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    return path


# step

def test_one_pole_rise_and_settle():
    tau = 20e-12
    figures = step_figures(*step_record(one_pole(tau)))
    assert figures["overshoot_pct"] == 0
    assert figures["final"] == pytest.approx(8 * SOURCE, rel=1e-4)
    assert figures["gain"] == pytest.approx(8.0, rel=1e-4)
    # 10% to 90% is tau ln 9, 1% is reached after tau ln 100
    assert figures["rise_s"] == pytest.approx(tau * math.log(9), rel=0.01)
    assert figures["settle_s"] == pytest.approx(tau * math.log(100), rel=0.01)


def test_second_order_overshoot():
    zeta = 0.5
    figures = step_figures(*step_record(second_order(zeta, 2 * math.pi * 5e9)))
    expected = 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))
    assert figures["overshoot_pct"] == pytest.approx(expected, abs=0.05)
    assert expected == pytest.approx(16.3, abs=0.01)


def test_settling_from_above():
    tau = 30e-12
    # jumps to 150% of the final value and decays, inside 1% after tau ln 50
    figures = step_figures(*step_record(lambda t: 1 + 0.5 * numpy.exp(-t / tau)))
    assert figures["overshoot_pct"] == pytest.approx(50, abs=0.1)
    assert figures["settle_s"] == pytest.approx(tau * math.log(50), rel=0.01)


def test_inverted_step_and_offset():
    upright = step_figures(*step_record(second_order(0.5, 2 * math.pi * 5e9)))
    inverted = step_figures(*step_record(second_order(0.5, 2 * math.pi * 5e9), base=0.02, gain=-8.0))
    assert inverted["final"] == pytest.approx(-upright["final"], rel=1e-6)
    assert inverted["gain"] == pytest.approx(-8.0, rel=1e-4)
    assert inverted["base"] == pytest.approx(0.02)
    for key in ("overshoot_pct", "rise_s", "settle_s"):
        assert inverted[key] == pytest.approx(upright[key], rel=1e-6)


def test_never_settles():
    with pytest.raises(RecordError, match="never settles"):
        step_figures(*step_record(lambda t: 1 + t / 1e-9))


def test_short_record():
    time, source, output = step_record(one_pole(20e-12))
    kept = time < 1.5e-9
    with pytest.raises(RecordError, match="record ends"):
        step_figures(time[kept], source[kept], output[kept])


def test_no_source_step():
    time, _, output = step_record(one_pole(20e-12))
    with pytest.raises(RecordError, match="no step at the source"):
        step_figures(time, numpy.zeros_like(time), output)


# frequency response

def sweep(gain):
    frequency = numpy.logspace(6, 11, 251)
    return frequency, 20 * numpy.log10(gain(frequency))


def test_one_pole_bandwidth():
    pole = 8e9
    figures = response_figures(*sweep(lambda f: 8 / numpy.sqrt(1 + (f / pole) ** 2)))
    # 3 dB below the 1 GHz gain, not below the DC gain
    expected = math.sqrt(pole ** 2 + 2 * (1e9) ** 2)
    assert figures["bandwidth_hz"] == pytest.approx(expected, rel=0.005)
    assert figures["gain_1g"] == pytest.approx(8 / math.sqrt(1 + (1e9 / pole) ** 2), rel=1e-4)
    assert figures["gain_1g_db"] == pytest.approx(20 * math.log10(figures["gain_1g"]), abs=1e-9)


def test_peaking_before_the_fall():
    pole = 6e9
    zeta = 0.4
    def gain(f):
        ratio = f / pole
        return 8 / numpy.abs(1 - ratio ** 2 + 2j * zeta * ratio)
    frequency, gain_db = sweep(gain)
    figures = response_figures(frequency, gain_db)
    fine = numpy.logspace(9, 11, 200001)
    reference = 20 * math.log10(gain(1e9))
    expected = fine[numpy.nonzero(20 * numpy.log10(gain(fine)) <= reference - 10 * math.log10(2))[0][0]]
    assert figures["bandwidth_hz"] == pytest.approx(expected, rel=0.005)
    assert figures["bandwidth_hz"] > pole


def test_never_falls():
    with pytest.raises(RecordError, match="within 3 dB"):
        response_figures(*sweep(lambda f: numpy.full_like(f, 8.0)))


def one_pole_phase(frequency, pole):
    # a sign inversion at the output, as a differential pair gives
    return math.pi - numpy.arctan(frequency / pole)


@pytest.mark.parametrize("delay", [50e-12, 20e-12])
def test_pure_delay(delay):
    frequency = numpy.logspace(6, 11, 251)
    figures = delay_figures(frequency, 1.0 - 2 * math.pi * frequency * delay)
    assert figures["delay_mean_s"] == pytest.approx(delay, rel=1e-3)
    assert figures["delay_spread_s"] < 1e-3 * delay
    assert figures["delay_frequency_hz"][0] >= 100e6 and figures["delay_frequency_hz"][-1] <= 6e9


def test_one_pole_delay():
    pole = 8e9
    frequency = numpy.logspace(6, 11, 501)
    figures = delay_figures(frequency, one_pole_phase(frequency, pole))
    inside = figures["delay_frequency_hz"]
    exact = 1 / (2 * math.pi * pole) / (1 + (inside / pole) ** 2)
    assert figures["delay_s"] == pytest.approx(exact, rel=0.01)
    assert figures["delay_spread_s"] == pytest.approx(exact.max() - exact.min(), rel=0.02)
    # a phase that rises gives a negative delay, not the same figure
    assert delay_figures(frequency, -one_pole_phase(frequency, pole))["delay_mean_s"] < 0


def test_response_with_phase():
    pole = 8e9
    frequency, gain_db = sweep(lambda f: 8 / numpy.sqrt(1 + (f / pole) ** 2))
    figures = response_figures(frequency, gain_db, one_pole_phase(frequency, pole))
    assert figures["bandwidth_hz"] == pytest.approx(math.sqrt(pole ** 2 + 2 * (1e9) ** 2), rel=0.005)
    assert figures["delay_mean_s"] > 0


def test_delay_band_not_spanned():
    frequency = numpy.logspace(8.5, 11, 100)
    with pytest.raises(RecordError, match="does not span"):
        delay_figures(frequency, -frequency * 1e-10)


def test_sweep_short_of_1ghz():
    frequency = numpy.logspace(6, 8.9, 100)
    with pytest.raises(RecordError, match="does not span 1 GHz"):
        response_figures(frequency, numpy.zeros_like(frequency))


# worst corner

def test_worst_in_both_orders():
    assert worst({"tt": 1.0, "ss_cold": 2.0}, "max") == ("ss_cold", 2.0)
    assert worst({"ss_cold": 2.0, "tt": 1.0}, "max") == ("ss_cold", 2.0)
    assert worst({"tt": 7.9, "ss_cold": 6.5}, "min") == ("ss_cold", 6.5)
    assert worst({"ss_cold": 6.5, "tt": 7.9}, "min") == ("ss_cold", 6.5)


def test_worst_with_a_failed_corner():
    assert worst({"tt": 1.0, "ss_cold": None}, "max") is None
    assert worst({}, "max") is None


# record files

def test_missing_file(tmp_path):
    with pytest.raises(RecordError, match="cannot read"):
        read_record(tmp_path / "absent.dat", ("time", "source", "output"))


def test_garbled_files():
    with pytest.raises(RecordError, match="line 4"):
        read_record(CASES / "step_garbled.dat", ("time", "source", "output"))
    with pytest.raises(RecordError, match="no column 'output'"):
        read_record(CASES / "step_no_output.dat", ("time", "source", "output"))
    with pytest.raises(RecordError, match="not finite"):
        read_record(CASES / "response_not_a_number.dat", ("frequency", "gain_db"))


def measure(folder, mode):
    environment = {**os.environ, "SIGNOFF_DIR": str(folder)}
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "records_measure.py"), mode],
                          capture_output=True, text=True, env=environment)


def test_post_script_without_record(tmp_path):
    for bench in ("step", "short_step", "response"):
        result = measure(tmp_path, bench)
        assert result.returncode != 0
        assert " = " not in result.stdout


def test_post_script_prints_figures(tmp_path):
    time, source, output = step_record(one_pole(20e-12))
    write_record(tmp_path / "step.dat", ("time", "source", "output"), (time, source, output))
    write_record(tmp_path / "shelf.dat", ("time", "source", "output"), shelf_record())
    result = measure(tmp_path, "step")
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["rise_ps"]) == pytest.approx(20 * math.log(9), rel=0.01)
    assert float(figures["overshoot_pct"]) == 0
    assert float(figures["lf_gain"]) == pytest.approx(7.86, rel=1e-4)


@pytest.mark.parametrize("gain", [8.0, -8.0])
def test_short_step_known_answer(tmp_path, gain):
    zeta = 0.5
    natural = 2 * math.pi * 5e9
    write_record(tmp_path / "step.dat", ("time", "source", "output"),
                 step_record(second_order(zeta, natural), base=0.01, gain=gain))
    result = measure(tmp_path, "short_step")
    assert result.returncode == 0, result.stderr
    figures = {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}
    assert "lf_gain" not in figures
    assert figures["step_gain"] == pytest.approx(gain, rel=1e-3)
    assert figures["final_mv"] == pytest.approx(1e3 * gain * SOURCE, rel=1e-3)
    assert figures["overshoot_pct"] == pytest.approx(16.3, abs=0.05)
    # 10% to 90% of the second-order step, found on a fine grid
    fine = numpy.linspace(0, 200e-12, 2_000_001)
    response = second_order(zeta, natural)(fine)
    rise = fine[numpy.argmax(response >= 0.9)] - fine[numpy.argmax(response >= 0.1)]
    assert figures["rise_ps"] == pytest.approx(1e12 * rise, abs=0.5)


def test_short_step_garbled_record(tmp_path):
    (tmp_path / "step.dat").write_text((CASES / "step_garbled.dat").read_text())
    result = measure(tmp_path, "short_step")
    assert result.returncode != 0
    assert " = " not in result.stdout
    assert "line 4" in result.stderr


def test_record_step_still_needs_its_shelf(tmp_path):
    write_record(tmp_path / "step.dat", ("time", "source", "output"), step_record(one_pole(20e-12)))
    result = measure(tmp_path, "step")
    assert result.returncode != 0
    assert " = " not in result.stdout


# thermal tail

@pytest.mark.parametrize("share", [0.004, -0.003])
def test_shelf_known_answer_either_sign(share):
    figures = shelf_figures(*shelf_record(share=share))
    assert figures["lf_gain"] == pytest.approx(7.86, rel=1e-4)
    assert figures["drift_pct"] == pytest.approx(100 * share * math.exp(-1 / 8), rel=0.01)


def test_shelf_inverted_step():
    time, source, output = shelf_record()
    figures = shelf_figures(time, -source, -output)
    assert figures["lf_gain"] == pytest.approx(7.86, rel=1e-4)
    assert figures["drift_pct"] == pytest.approx(100 * 0.004 * math.exp(-1 / 8), rel=0.01)


def test_shelf_record_too_short():
    with pytest.raises(RecordError):
        shelf_figures(*shelf_record(stop=20e-9))


# plot script over a run folder

def make_run(run, corners):
    """A run folder as signoff sim leaves it; corners maps a corner to its netlist header and record."""
    rows = []
    for corner, (header, has_record) in corners.items():
        for bench, row, names, columns in (
            ("step", "step_overshoot", ("time", "source", "output"), step_record(second_order(0.5, 3e10))),
            ("response", "response_bandwidth", ("frequency", "gain_db", "phase"),
             (*sweep(lambda f: 8 / numpy.sqrt(1 + (f / 8e9) ** 2)),
              one_pole_phase(numpy.logspace(6, 11, 251), 8e9))),
        ):
            folder = run / "spec" / bench / corner
            folder.mkdir(parents=True)
            (folder / "cells.spice").write_text(f"* The cells of bench {bench}\n{header}\n")
            if has_record:
                write_record(folder / f"{bench}.dat", names, columns)
                if bench == "step":
                    write_record(folder / "shelf.dat", names, shelf_record(gain=8.0))
                rows.append((row, corner, "1.0", "", "configured"))
    with open(run / "spec" / "values.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(("row", "where", "value", "unit", "netlist"))
        writer.writerows(rows)


def plot(run, output):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "plot_records.py"), str(CASES / "records.toml"),
                           str(run), str(output)], capture_output=True, text=True)


def record_lines(path):
    with open(path) as handle:
        return list(csv.DictReader(line for line in handle if not line.startswith("#")))


def test_plot_records(tmp_path):
    make_run(tmp_path / "run", {"tt": ("* fixgain, extracted by Magic", True),
                                "ss_cold": ("* fixgain, extracted by Magic", True)})
    result = plot(tmp_path / "run", tmp_path / "doc")
    assert result.returncode == 0, result.stderr
    for name in ("step_response.png", "frequency_response.png"):
        assert (tmp_path / "doc" / name).stat().st_size < 80_000
    step = record_lines(tmp_path / "doc" / "records" / "step_response.csv")
    assert [line["corner"] for line in step] == ["tt", "ss_cold"]
    assert all(line["status"] == "measured" for line in step)
    assert float(step[0]["overshoot_pct"]) == pytest.approx(16.3, abs=0.1)
    response = record_lines(tmp_path / "doc" / "records" / "frequency_response.csv")
    assert float(response[1]["bandwidth_ghz"]) == pytest.approx(math.sqrt(66), rel=0.005)
    # one pole at 8 GHz: 19.9 ps at 100 MHz, 13.1 ps at 5.75 GHz, the sweep's last point under 6 GHz
    edge = 10 ** 9.76
    expected = 1e12 / (2 * math.pi * 8e9) * (1 / (1 + (0.1 / 8) ** 2) - 1 / (1 + (edge / 8e9) ** 2))
    assert float(response[1]["delay_spread_ps"]) == pytest.approx(expected, rel=0.02)
    assert (tmp_path / "doc" / "group_delay.png").stat().st_size < 80_000
    text = (tmp_path / "doc" / "records" / "step_response.csv").read_text()
    assert "Generated by scripts/plot_records.py" in text and "extracted layout" in text
    shelf = record_lines(tmp_path / "doc" / "records" / "shelf.csv")
    assert float(shelf[0]["shelf_pct"]) == pytest.approx(100 * 8.0 / 8.0 * math.sqrt(1 + (1 / 8) ** 2), rel=1e-3)


def test_plot_records_keeps_failed_corners(tmp_path):
    make_run(tmp_path / "run", {"tt": ("* fixgain, extracted by Magic", False),
                                "ss_cold": ("* fixgain, from its schematic", True)})
    result = plot(tmp_path / "run", tmp_path / "doc")
    assert result.returncode != 0
    for name in ("step_response.csv", "frequency_response.csv", "shelf.csv"):
        lines = record_lines(tmp_path / "doc" / "records" / name)
        assert [line["corner"] for line in lines] == ["tt", "ss_cold"]
        assert lines[0]["status"].startswith("failed: signoff recorded no figure")
        assert lines[1]["status"].startswith("failed:") and "not the extracted layout" in lines[1]["status"]


def test_plot_records_without_run(tmp_path):
    result = plot(tmp_path / "absent", tmp_path / "doc")
    assert result.returncode != 0
    assert not (tmp_path / "doc").exists()
