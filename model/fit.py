"""Parameters of model/fixgain.va from DC and small-signal runs of one gain stage's devices."""

import math
import pathlib
import re
import subprocess

import numpy

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

# emitter currents of the sweep, around the 2.1 mA of a side and across the
# 17% to 183% that the last stage swings at full signal
CURRENTS = (0.35e-3, 0.6e-3, 0.9e-3, 1.3e-3, 1.8e-3, 2.4e-3, 3.0e-3, 3.8e-3)

# Resistance is read where the thermal pole has died out and the junction
# capacitance has not yet set in, and capacitance where it dominates.
RESISTANCE_HZ = 300e6
CAPACITANCE_HZ = 2e9

# 1% current step at 1 ns, recorded for ten thermal time constants
STEP_SHARE = 0.01
STEP_AT = 1e-9
STEP_RECORD = 100e-9

# bases and collectors two VBE under the supply, as in the cascade
HEADROOM = 1.75
DIODE_ANODE = 0.87


class FitError(Exception):
    pass


def thermal_voltage(kelvin):
    return BOLTZMANN * kelvin / CHARGE


# Measurements

def fit_resistance(currents, resistances):
    """n VT and the series resistance from r = n VT / I + R over a current sweep."""
    currents = numpy.asarray(currents, dtype=float)
    resistances = numpy.asarray(resistances, dtype=float)
    if currents.shape != resistances.shape or currents.size < 3:
        raise FitError("a resistance fit needs three or more points, one resistance for each current")
    if not (numpy.all(numpy.isfinite(resistances)) and numpy.all(currents > 0)):
        raise FitError("a resistance fit got a non-finite resistance or a current that is not positive")
    basis = numpy.column_stack([1.0 / currents, numpy.ones_like(currents)])
    (n_vt, series), residual, rank, _ = numpy.linalg.lstsq(basis, resistances, rcond=None)
    if rank < 2 or n_vt <= 0:
        raise FitError(f"the resistance fit did not converge (n VT = {n_vt:.4g} V)")
    spread = numpy.max(numpy.abs(basis @ [n_vt, series] - resistances))
    return float(n_vt), float(series), float(spread)


def fit_charge(conductances, capacitances):
    """Depletion capacitance and transit time from C = Cj + tau g."""
    conductances = numpy.asarray(conductances, dtype=float)
    capacitances = numpy.asarray(capacitances, dtype=float)
    if conductances.shape != capacitances.shape or conductances.size < 3:
        raise FitError("a charge fit needs three or more points, one capacitance for each conductance")
    if not numpy.all(numpy.isfinite(capacitances)):
        raise FitError("a charge fit got a non-finite capacitance")
    basis = numpy.column_stack([numpy.ones_like(conductances), conductances])
    (depletion, transit), *_ = numpy.linalg.lstsq(basis, capacitances, rcond=None)

    # a falling capacitance has no transit time to give; keep its mean
    if transit < 0:
        depletion, transit = capacitances.mean(), 0.0
    if depletion < 0:
        raise FitError(f"the charge fit gave a negative capacitance ({depletion:.4g} F)")
    return float(depletion), float(transit)


def thermal_time(times, volts, fast, slow):
    """Time constant of the thermal part of a step response, fast and slow asymptotes given."""
    times = numpy.asarray(times, dtype=float)
    volts = numpy.asarray(volts, dtype=float)
    if times.size < 5 or times.shape != volts.shape:
        raise FitError("a thermal fit needs five or more samples")
    if slow == fast or not (math.isfinite(slow) and math.isfinite(fast)):
        raise FitError("the thermal fit found no step between the fast and slow responses")
    share = (volts - fast) / (slow - fast)
    chosen = (share > 0.2) & (share < 0.8) & (times > 0)
    if numpy.count_nonzero(chosen) < 2:
        raise FitError("the thermal fit found no transition in the record")
    return float(numpy.median(-times[chosen] / numpy.log(1 - share[chosen])))


def interpolate(frequencies, values, frequency):
    """Complex value at one frequency, on a log scale between sweep points."""
    frequencies = numpy.asarray(frequencies, dtype=float)
    if not frequencies[0] <= frequency <= frequencies[-1]:
        raise FitError(f"{frequency:.3g} Hz lies outside the sweep")
    axis = numpy.log(frequencies)
    real = numpy.interp(math.log(frequency), axis, numpy.real(values))
    imaginary = numpy.interp(math.log(frequency), axis, numpy.imag(values))
    return complex(real, imaginary)


# Simulation

def run(folder, name, text):
    """Run one ngspice deck in folder; a simulator error fails the fit."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT).returncode
    output = log.read_text(errors="replace")
    failed = re.search(r"^(Error.*|.*aborted.*|.*could not be simulated.*|.*timestep too small.*)$",
                       output, re.IGNORECASE | re.MULTILINE)
    if status != 0 or failed:
        raise FitError(f"ngspice failed on {deck}: {failed.group(0) if failed else f'exit {status}'}")
    return output


def table(path, columns):
    """Rows of a wrdata file with a header line, as an array of the given width."""
    try:
        data = numpy.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise FitError(f"cannot read {path}: {error}")
    if data.size == 0 or data.shape[1] != columns:
        raise FitError(f"{path} holds {data.shape[1] if data.size else 0} columns, not {columns}")
    if not numpy.all(numpy.isfinite(data)):
        raise FitError(f"{path} holds a non-finite value")
    return data


def printed(output, name):
    match = re.search(rf"^{name}\s*=\s*(\S+)", output, re.MULTILINE)
    if not match:
        raise FitError(f"the run printed no {name}")
    try:
        value = float(match.group(1))
    except ValueError:
        raise FitError(f"the run printed {name} = {match.group(1)}")
    if not math.isfinite(value):
        raise FitError(f"the run printed {name} = {value}")
    return value


def subcircuit(netlist_text, name):
    body = re.search(rf"^\.subckt\s+{name}\b.*?^\.ends", netlist_text,
                     re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not body:
        raise FitError(f"the netlist has no subcircuit {name}")
    return body.group(0).replace("\n+", " ")


def instances(netlist_text, name):
    """npn13G2 instances in one device subcircuit."""
    count = len(re.findall(r"^x\S*\s.*\bnpn13G2\b", subcircuit(netlist_text, name),
                           re.IGNORECASE | re.MULTILINE))
    if count == 0:
        raise FitError(f"subcircuit {name} holds no npn13G2")
    return count


def instance(netlist_text, name, label):
    """One instance line of a subcircuit in the netlist, continuation lines joined."""
    lines = subcircuit(netlist_text, name).splitlines()
    for line in lines:
        fields = line.split()
        if fields and fields[0].lower() == label.lower():
            return fields
    raise FitError(f"subcircuit {name} has no instance {label}")


def instances_named(netlist_text, name, prefix):
    """Every instance line of a subcircuit whose label starts with prefix."""
    found = [line.split() for line in subcircuit(netlist_text, name).splitlines()
             if line.split() and line.split()[0].lower().startswith(prefix.lower())]
    if not found:
        raise FitError(f"subcircuit {name} has no instance {prefix}*")
    return found


def device_call(fields, nodes):
    """The instance's model and parameters on new nodes."""
    words = [word for word in fields[1:] if "=" not in word]
    model = words[-1]
    parameters = [word for word in fields[1:] if "=" in word]
    return " ".join(nodes + [model] + parameters)


def device_deck(header, netlist, title, circuit, voltage, temperature, extra):
    """One device with its emitter pulled by current sources: a current sweep of
    small-signal runs, the incremental DC resistance and dV/dT at the middle
    current, and a 1% current step for the thermal time constant."""
    middle = CURRENTS[len(CURRENTS) // 2]
    step = STEP_SHARE * middle
    currents = " ".join(f"{value:.6g}" for value in CURRENTS)
    return f"""* {title}
.include {header}
.include {netlist}
.option num_threads=1 reltol=1e-4
{circuit}
ie e 0 dc {middle:.6g} ac 1
istep e 0 pwl(0 0 {STEP_AT:.4g} 0 {STEP_AT + 10e-12:.4g} {step:.6g})
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* small-signal sweep
let k = 0
foreach current {currents}
  alter ie dc = $current
  ac dec 20 1e8 1e10
  wrdata {title}_{{$&k}}.dat v(e)
  let k = k + 1
end
alter ie dc = {middle:.6g}

* incremental DC resistance, thermal part included
dc ie {middle * (1 - STEP_SHARE / 2):.6g} {middle * (1 + STEP_SHARE / 2):.6g} {middle * STEP_SHARE / 2:.6g}
let volts = {voltage}
let resistance = (volts[2] - volts[0]) / {step:.6g}
echo "resistance = $&resistance"

* dV/dT at fixed current
dc temp {temperature - 2} {temperature + 2} 2
let volts = {voltage}
let slope = (volts[2] - volts[0]) / 4
echo "slope = $&slope"

op
let volts = {voltage}
echo "volts = $&volts"
{extra}
* current step
tran 20p {STEP_AT + STEP_RECORD:.4g} 0 20p
let volts = {voltage}
wrdata {title}_step.dat volts
.endc
.end
"""


def junction(folder, header, netlist, title, circuit, voltage, temperature, extra=""):
    """Resistance, charge and thermal figures of one device kind."""
    output = run(folder, title, device_deck(header, netlist, title, circuit, voltage, temperature, extra))
    kelvin = temperature + 273.15
    middle = len(CURRENTS) // 2

    resistances, sweeps = [], []
    for index in range(len(CURRENTS)):
        data = table(folder / f"{title}_{index}.dat", 3)
        frequency = data[:, 0]
        impedance = -(data[:, 1] + 1j * data[:, 2])
        sweeps.append((frequency, impedance))
        resistances.append(interpolate(frequency, impedance, RESISTANCE_HZ).real)
    n_vt, series, spread = fit_resistance(CURRENTS, resistances)

    # junction conductance and capacitance behind the series resistance
    conductances = [current / n_vt for current in CURRENTS]
    capacitances = []
    for frequency, impedance in sweeps:
        behind = interpolate(frequency, impedance, CAPACITANCE_HZ) - series
        capacitances.append((1 / behind).imag / (2 * math.pi * CAPACITANCE_HZ))
    depletion, transit = fit_charge(conductances, capacitances)

    # The small-signal runs show the thermal shelf with the wrong sign (see
    # the failure notes), so the shelf comes from DC and its time from a step.
    fast = n_vt / CURRENTS[middle] + series
    slow = printed(output, "resistance")
    data = table(folder / f"{title}_step.dat", 2)
    before = data[data[:, 0] < STEP_AT, 1]
    if before.size == 0:
        raise FitError(f"{title}_step.dat holds no sample before the step")
    after = data[data[:, 0] > STEP_AT + 0.2e-9]
    step = STEP_SHARE * CURRENTS[middle]
    start = before.mean()
    thermal = thermal_time(after[:, 0] - STEP_AT, after[:, 1], start + step * fast, start + step * slow)

    return {
        "output": output, "n": n_vt / thermal_voltage(kelvin), "r": series, "spread": spread,
        "cj": depletion, "tau": transit, "fast": fast, "slow": slow, "thermal_time": thermal,
        "volts": printed(output, "volts"), "slope": printed(output, "slope"),
    }


def fit(header, netlist, folder, vdd, temperature):
    """Every parameter of the model's devices at one corner, with the figures behind them."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text = pathlib.Path(netlist).read_text()
    kelvin = temperature + 273.15
    base = vdd - HEADROOM
    middle = CURRENTS[len(CURRENTS) // 2]

    # pair device, base and collector at their cascade level
    pair = device_call(instance(text, "gain_stage", "xqinp"), ["c", "b", "e", "sub"])
    pair_circuit = f"""xq {pair}
vb b 0 {base:.4f}
vc c 0 {base:.4f}
vsub sub 0 0
ce e 0 1e-18
.nodeset v(e)={base - 0.8:.4f}"""
    pair_extra = f"""let ic = -i(vc)
let ib = -i(vb)
let beta = ic / ib
echo "beta = $&beta"

* base driven, emitter held by a large capacitor
alter ie ac = 0
alter ce = 1
alter vb ac = 1
let k = 0
foreach current {' '.join(f'{value:.6g}' for value in CURRENTS)}
  alter ie dc = $current
  ac lin 1 {CAPACITANCE_HZ} {CAPACITANCE_HZ}
  let admittance = -i(vb)
  wrdata pair_input_{{$&k}}.dat admittance
  let k = k + 1
end
alter ie dc = {middle:.6g}
alter vb ac = 0

* collector driven
alter vc ac = 1
ac lin 1 {CAPACITANCE_HZ} {CAPACITANCE_HZ}
let cbc = abs(imag(i(vb))) / (2 * pi * {CAPACITANCE_HZ})
let ccs = abs(imag(i(vsub))) / (2 * pi * {CAPACITANCE_HZ})
echo "cbc = $&cbc"
echo "ccs = $&ccs"
alter vc ac = 0
alter ce = 1e-18
alter ie ac = 1
"""
    pair_fit = junction(folder, header, netlist, "pair", pair_circuit, "v(b) - v(e)", temperature, pair_extra)
    beta = printed(pair_fit["output"], "beta")
    cbc = printed(pair_fit["output"], "cbc")
    ccs = printed(pair_fit["output"], "ccs")

    # pair charge from its input admittance, less Cbc, behind the emitter path
    n_vt = pair_fit["n"] * thermal_voltage(kelvin)
    conductances, capacitances = [], []
    omega = 2 * math.pi * CAPACITANCE_HZ
    for index, current in enumerate(CURRENTS):
        data = table(folder / f"pair_input_{index}.dat", 3)
        admittance = complex(data[0, 1], data[0, 2]) - 1j * omega * cbc
        conductance = current / n_vt
        inner = admittance * (1 + pair_fit["r"] * conductance) / (1 - pair_fit["r"] * admittance)
        conductances.append(conductance)
        capacitances.append(inner.imag / omega)
    pair_fit["cj"], pair_fit["tau"] = fit_charge(conductances, capacitances)

    # diode device, anode held, emitter pulled
    diode = device_call(instance(text, "gain_stage", "xdbotp"), ["a", "a", "e", "sub"])
    diode_circuit = f"""xd {diode}
va a 0 {vdd - DIODE_ANODE:.4f}
vsub sub 0 0
.nodeset v(e)={vdd - DIODE_ANODE - 0.8:.4f}"""
    diode_fit = junction(folder, header, netlist, "diode", diode_circuit, "v(a) - v(e)", temperature)

    # neutralisation capacitors of one side as drawn, in parallel
    neutral = "\n".join(f"x{number} {device_call(fields, ['a', '0'])}"
                         for number, fields in enumerate(instances_named(text, "gain_stage", "xcnp"), start=1))
    output = run(folder, "neutral", f"""* neutral
.include {header}
.include {netlist}
.option num_threads=1
{neutral}
va a 0 dc {base:.4f} ac 1
.control
set num_threads=1
ac lin 1 {CAPACITANCE_HZ} {CAPACITANCE_HZ}
let cn = abs(imag(i(va))) / (2 * pi * {CAPACITANCE_HZ})
echo "cn = $&cn"
.endc
.end
""")
    cn = printed(output, "cn")

    # dummies hold one base-collector junction each on the mid node
    dummies = len(re.findall(r"^xdum\S*\s", subcircuit(text, "gain_stage"), re.IGNORECASE | re.MULTILINE))
    cmid = ccs + dummies * cbc / instances(text, pair.split()[4])

    parameters = {}
    for kind, figures in (("p", pair_fit), ("d", diode_fit)):
        junction_volts = figures["volts"] - middle * figures["r"]
        gap_volts = junction_volts - kelvin * figures["slope"]
        n_vt = figures["n"] * thermal_voltage(kelvin)
        scale = middle * math.exp(-(junction_volts - gap_volts) / n_vt)

        # collector at base level, so both kinds heat by about V I
        power_slope = figures["volts"] + middle * figures["fast"]
        rth = (figures["slow"] - figures["fast"]) / (figures["slope"] * power_slope)
        if rth <= 0:
            raise FitError(f"the {kind} device heats the wrong way ({figures['slow'] - figures['fast']:.4g} ohm)")
        parameters.update({
            f"n_{kind}": figures["n"], f"vg_{kind}": gap_volts, f"i0_{kind}": scale,
            f"r_{kind}": figures["r"], f"rth_{kind}": rth, f"cth_{kind}": figures["thermal_time"] / rth,
        })
    parameters.update({
        "beta": beta, "cje_p": pair_fit["cj"], "tau_p": pair_fit["tau"],
        "cj_d": diode_fit["cj"], "tau_d": diode_fit["tau"],
        "cbc": cbc, "ccs": ccs, "cn": cn, "cmid": cmid,
    })
    figures = {
        "pair_spread_ohm": pair_fit["spread"], "diode_spread_ohm": diode_fit["spread"],
        "pair_shelf_ohm": pair_fit["slow"] - pair_fit["fast"],
        "diode_shelf_ohm": diode_fit["slow"] - diode_fit["fast"],
        "pair_thermal_ns": 1e9 * pair_fit["thermal_time"], "diode_thermal_ns": 1e9 * diode_fit["thermal_time"],
    }
    return parameters, figures
