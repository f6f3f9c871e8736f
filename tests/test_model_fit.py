import math
import pathlib
import shutil
import subprocess
import sys

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import fit  # noqa: E402
import macro  # noqa: E402

CASES = ROOT / "tests" / "cases" / "model"


# resistance over a current sweep

def test_resistance_known_answer():
    currents = numpy.array(fit.CURRENTS)
    n_vt, series, spread = fit.fit_resistance(currents, 0.0265 / currents + 2.4)
    assert n_vt == pytest.approx(0.0265, rel=1e-6)
    assert series == pytest.approx(2.4, rel=1e-6)
    assert spread < 1e-9


def test_resistance_tells_the_parts_apart():
    currents = numpy.array(fit.CURRENTS)
    _, small, _ = fit.fit_resistance(currents, 0.026 / currents + 1.2)
    _, large, _ = fit.fit_resistance(currents, 0.026 / currents + 2.4)
    assert large / small == pytest.approx(2.0, rel=1e-6)


def test_resistance_rejects_a_falling_junction_term():
    currents = numpy.array(fit.CURRENTS)
    with pytest.raises(fit.FitError):
        fit.fit_resistance(currents, -0.026 / currents + 20)


@pytest.mark.parametrize("currents, values", [
    ([1e-3, 2e-3], [30.0, 15.0]),
    ([1e-3, 2e-3, 3e-3], [30.0, float("nan"), 10.0]),
    ([1e-3, 0.0, 3e-3], [30.0, 15.0, 10.0]),
])
def test_resistance_rejects_bad_input(currents, values):
    with pytest.raises(fit.FitError):
        fit.fit_resistance(currents, values)


# charge

def test_charge_known_answer():
    conductances = numpy.linspace(0.01, 0.15, 8)
    depletion, transit = fit.fit_charge(conductances, 46e-15 + 0.34e-12 * conductances)
    assert depletion * 1e15 == pytest.approx(46, rel=1e-6)
    assert transit * 1e12 == pytest.approx(0.34, rel=1e-6)


def test_charge_falling_keeps_the_mean():
    conductances = numpy.linspace(0.01, 0.15, 8)
    capacitances = 50e-15 - 0.1e-12 * conductances
    depletion, transit = fit.fit_charge(conductances, capacitances)
    assert transit == 0.0
    assert depletion * 1e15 == pytest.approx(capacitances.mean() * 1e15, rel=1e-9)


def test_charge_rejects_too_few_points():
    with pytest.raises(fit.FitError):
        fit.fit_charge([0.01, 0.02], [40e-15, 41e-15])


# thermal time constant

@pytest.mark.parametrize("fast, slow", [(17.15, 16.58), (16.58, 17.15)])
def test_thermal_time_known_answer_either_way(fast, slow):
    times = numpy.linspace(0, 100e-9, 2001)
    volts = slow + (fast - slow) * numpy.exp(-times / 8e-9)
    assert fit.thermal_time(times, volts, fast, slow) * 1e9 == pytest.approx(8, rel=1e-3)


def test_thermal_time_catches_a_factor_of_two():
    times = numpy.linspace(0, 100e-9, 2001)
    volts = 1.0 - numpy.exp(-times / 4e-9)
    assert fit.thermal_time(times, volts, 0.0, 1.0) * 1e9 == pytest.approx(4, rel=1e-3)


def test_thermal_time_without_a_step_fails():
    times = numpy.linspace(0, 100e-9, 101)
    with pytest.raises(fit.FitError):
        fit.thermal_time(times, numpy.full_like(times, 1.0), 1.0, 1.0)
    with pytest.raises(fit.FitError):
        fit.thermal_time(times, numpy.full_like(times, 0.0), 0.0, 1.0)


# sweep reading

def test_interpolate_on_a_log_axis():
    frequencies = numpy.array([1e8, 1e9, 1e10])
    values = numpy.array([1 + 1j, 2 + 2j, 3 + 3j])
    assert fit.interpolate(frequencies, values, math.sqrt(1e8 * 1e9)) == pytest.approx(1.5 + 1.5j)
    with pytest.raises(fit.FitError):
        fit.interpolate(frequencies, values, 2e10)


def test_table_reads_a_wrdata_file():
    data = fit.table(CASES / "sweep.dat", 3)
    assert data.shape == (3, 3)
    assert data[1, 1] == pytest.approx(-17.15)


@pytest.mark.parametrize("name", ["missing.dat", "sweep_garbled.dat", "sweep_empty.dat"])
def test_table_rejects_missing_or_garbled_input(name):
    with pytest.raises(fit.FitError):
        fit.table(CASES / name, 3)


def test_table_rejects_the_wrong_width():
    with pytest.raises(fit.FitError):
        fit.table(CASES / "sweep.dat", 2)


@pytest.mark.parametrize("text", ["", "resistance = \n", "resistance = abc\n", "resistance = nan\n"])
def test_printed_rejects_missing_or_garbled_figures(text):
    with pytest.raises(fit.FitError):
        fit.printed(text, "resistance")


def test_printed_reads_a_figure():
    assert fit.printed("slope = -9.69e-4\nresistance = 16.58\n", "resistance") == pytest.approx(16.58)


# netlist reading

def test_device_and_dummies_from_the_stage():
    text = (CASES / "stage.spice").read_text()
    pair = fit.device_call(fit.instance(text, "gain_stage", "xqinp"), ["c", "b", "e", "sub"])
    assert pair == "c b e sub hbt14"
    assert fit.instances(text, "hbt14") == 14
    neutral = fit.device_call(fit.instance(text, "gain_stage", "xcnp1"), ["a", "0"])
    assert neutral == "a 0 cap_cmim w=5.1u l=5.1u"
    halves = [fit.device_call(fields, ["a", "0"]) for fields in fit.instances_named(text, "gain_stage", "xcnp")]
    assert halves == ["a 0 cap_cmim w=5.1u l=5.1u", "a 0 cap_cmim w=4u l=4u"]
    with pytest.raises(fit.FitError):
        fit.instances_named(text, "gain_stage", "xcnq")
    with pytest.raises(fit.FitError):
        fit.instance(text, "gain_stage", "xqmissing")
    with pytest.raises(fit.FitError):
        fit.instance(text, "no_stage", "xqinp")


def test_wiring_counts_the_complement_twice():
    text = (CASES / "extracted.spice").read_text()
    totals = macro.wiring(text)
    assert totals["m1p"] * 1e15 == pytest.approx(10 + 2 * 4)
    assert totals["xs1_midn"] * 1e15 == pytest.approx(3)
    totals["m1n"] = 14e-15
    parameters = macro.stage_wiring({**totals, **{net.lower(): 1e-15 for nets in macro.STAGE_NETS
                                                  for group in nets for net in group if net.lower() not in totals}})
    assert parameters["cw_out1"] * 1e15 == pytest.approx((18 + 14) / 2)
    assert parameters["cw_mid1"] * 1e15 == pytest.approx((1 + 3) / 2)


def test_wiring_sums_the_pieces_of_a_net():
    # the same nets as extracted.spice, cut into pieces as an RC extraction writes them
    totals = macro.wiring((CASES / "extracted_rc.spice").read_text())
    assert totals["m1p"] * 1e15 == pytest.approx(10 + 2 * 4)
    assert totals["m1n"] * 1e15 == pytest.approx(10 + 2 * 4)
    assert totals["xs1_midn"] * 1e15 == pytest.approx(3)
    assert not any("__" in net for net in totals)


def test_wiring_rejects_an_unextracted_netlist():
    with pytest.raises(fit.FitError):
        macro.wiring((CASES / "stage.spice").read_text().replace("gain_stage", "fixgain"))
    with pytest.raises(fit.FitError):
        macro.stage_wiring({"inp": 1e-15})


def test_corner_needs_its_environment(tmp_path):
    with pytest.raises(fit.FitError):
        macro.Corner({"SIGNOFF_CORNER": "tt"})
    environment = {"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "3.3", "SIGNOFF_TEMP": "27",
                   "SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
                   "SIGNOFF_DIR": str(tmp_path)}
    with pytest.raises(fit.FitError):
        macro.Corner(environment)


# the model's own equations

OSDI = ROOT / "build" / "model" / "fixgain.osdi"


def stage_gain(tmp_path, r_p, r_d):
    """Gain of one model stage at 100 MHz, thermal network held cold."""
    deck = tmp_path / "stage.sp"
    deck.write_text(f"""model stage
.model stage fixgain_stage itail=4.2m n_p=1 n_d=1 vg_p=1.15 vg_d=1.15 i0_p=100 i0_d=100
+ r_p={r_p} r_d={r_d} beta=1e6 rth_p=1e-3 rth_d=1e-3 cth_p=0 cth_d=0
+ cje_p=0 tau_p=0 cj_d=0 tau_d=0 cbc=0 ccs=0 cn=0 cmid=0
vcc vcc 0 3.3
vp inp 0 dc 1.55 ac 0.5
vn inn 0 dc 1.55 ac -0.5
n1 vcc 0 inp inn outp outn stage
.control
pre_osdi {OSDI}
ac lin 1 1e8 1e8
let gain = mag(v(outp) - v(outn))
echo "gain = $&gain"
.endc
.end
""")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    return fit.printed(result.stdout, "gain")


def test_model_stage_follows_its_resistances(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    if not OSDI.is_file():
        pytest.fail(f"missing {OSDI}; run make model")
    junction = fit.thermal_voltage(300.15) / 2.1e-3
    for r_p, r_d in ((2.4, 2.4), (2.4, 4.8), (4.8, 2.4)):
        expected = 2 * (junction + r_d) / (junction + r_p)
        assert stage_gain(tmp_path, r_p, r_d) == pytest.approx(expected, rel=2e-3)
