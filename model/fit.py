"""Parameters of model/fixgain.va from DC and small-signal runs of one gain stage's devices,
each at its own place in the stage."""

import math
import pathlib
import re
import subprocess

import numpy

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

# emitter currents of the sweep, around the 2.2 mA of a side and across the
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

# strap legs of one side, from the layout's nodal solve
STRAP_PARTS = ("supply", "middle", "output", "emitter")

# stage levels of the operating point the fixtures take
LEVELS = ("input", "output", "middle", "tail")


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
    notes = folder / f"{name}.err"
    # The figures are read from stdout alone: ngspice's notes on stderr can land
    # in the middle of a printed line when both go to one file.
    with open(log, "w") as handle, open(notes, "w") as errors:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                stderr=errors).returncode
    output = log.read_text(errors="replace")
    failed = re.search(r"^(Error.*|.*aborted.*|.*could not be simulated.*|.*timestep too small.*)$",
                       output + "\n" + notes.read_text(errors="replace"), re.IGNORECASE | re.MULTILINE)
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


def capacitance(folder, header, netlist, name, circuit, source):
    """Capacitance behind one ac source at CAPACITANCE_HZ, from its current."""
    output = run(folder, name, f"""* {name}
.include {header}
.include {netlist}
.option num_threads=1
{circuit}
.control
set num_threads=1
ac lin 1 {CAPACITANCE_HZ} {CAPACITANCE_HZ}
let cap_f = abs(imag(i({source}))) / (2 * pi * {CAPACITANCE_HZ})
echo "cap_f = $&cap_f"
.endc
.end
""")
    return printed(output, "cap_f")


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


def ports(netlist_text, name):
    """Port names of a subcircuit, in order, in lower case."""
    words = subcircuit(netlist_text, name).split("\n", 1)[0].split()
    return [word.lower() for word in words[2:] if "=" not in word]


def drawn_call(fields, nets):
    """The instance on fixture nodes, each drawn net mapped by name; a net the fixture does not hold fails."""
    drawn = [word for word in fields[1:] if "=" not in word][:-1]
    nodes = []
    for net in drawn:
        if net.lower() not in nets:
            raise FitError(f"instance {fields[0]} reaches net {net}, which its fixture does not hold")
        nodes.append(nets[net.lower()])
    return device_call(fields, nodes)


def dummies_on(netlist_text, net):
    """npn13G2 instances of the stage itself with their base on net."""
    found = []
    for line in subcircuit(netlist_text, "gain_stage").splitlines():
        fields = line.split()
        words = [word for word in fields if "=" not in word]
        if (len(words) == 6 and words[0].lower().startswith("x") and words[5].lower() == "npn13g2"
                and words[2].lower() == net.lower()):
            found.append(fields)
    return found


def stage_devices(netlist_text):
    """Side p of the stage as drawn: pair device, top and bottom diode and the dummies
    on the middle node, with the nets that join them checked."""
    supplies = ports(netlist_text, "gain_stage")[:2]
    if len(supplies) != 2:
        raise FitError("gain_stage has no supply and ground ports")
    vcc, vss = supplies
    pair = instance(netlist_text, "gain_stage", "xqinp")
    top = instance(netlist_text, "gain_stage", "xdtopp")
    bottom = instance(netlist_text, "gain_stage", "xdbotp")
    for fields in (pair, top, bottom):
        if len([word for word in fields if "=" not in word]) != 6:
            raise FitError(f"instance {fields[0]} has not the four nodes of a transistor")
    net = lambda fields, terminal: fields["cbes".index(terminal) + 1].lower()
    middle, output = net(top, "e"), net(pair, "c")
    if not net(top, "c") == net(top, "b") == vcc:
        raise FitError("the top diode's collector and base are not on the supply")
    if not net(bottom, "c") == net(bottom, "b") == middle:
        raise FitError("the bottom diode's collector and base are not on the top diode's emitter")
    if net(bottom, "e") != output:
        raise FitError("the bottom diode's emitter is not on the pair's collector")
    dummies = dummies_on(netlist_text, middle)
    other = instance(netlist_text, "gain_stage", "xdbotn")[1]
    if len(dummies_on(netlist_text, other)) != len(dummies):
        raise FitError(f"the middle nodes hold {len(dummies)} and {len(dummies_on(netlist_text, other))} dummies")
    return {"pair": pair, "top": top, "bottom": bottom, "dummies": dummies, "vcc": vcc, "vss": vss,
            "input": net(pair, "b"), "tail": net(pair, "e"), "middle": middle, "output": output}


def strap(label, first, second, ohm):
    """A drawn strap between two fixture nodes; a leg of no resistance is a short."""
    if isinstance(ohm, bool) or not isinstance(ohm, (int, float)) or not (math.isfinite(ohm) and ohm >= 0):
        raise FitError(f"strap {label} of {ohm!r} ohm")
    if ohm == 0:
        return f"v{label} {first} {second} 0"
    return f"r{label} {first} {second} {ohm:.6g}"


def checked_levels(levels, vdd):
    """The stage's operating point, in the order a working stage holds it."""
    try:
        values = {name: float(levels[name]) for name in LEVELS}
    except (KeyError, TypeError, ValueError) as error:
        raise FitError(f"the stage levels lack or garble {error}")
    if not all(math.isfinite(value) for value in values.values()):
        raise FitError(f"the stage levels hold a non-finite value: {values}")
    if not (vdd > values["middle"] > values["output"] > values["tail"] > 0 and values["input"] > values["tail"]):
        raise FitError(f"the stage levels are not those of a working stage: {values}")
    return values


def checked_straps(straps):
    """The strap legs, each a resistance a fixture can take."""
    try:
        values = {name: straps[name] for name in STRAP_PARTS}
    except (KeyError, TypeError) as error:
        raise FitError(f"the strap figures lack {error}")
    for name, value in values.items():
        strap(name, "a", "b", value)
    return values


def device_deck(header, netlist, title, circuit, voltage, temperature, extra, thermal=True):
    """Devices with their emitter end pulled by current sources: a current sweep of
    small-signal runs and, with thermal, the incremental DC resistance and dV/dT
    at the middle current and a 1% current step for the thermal time constant."""
    middle = CURRENTS[len(CURRENTS) // 2]
    step = STEP_SHARE * middle
    currents = " ".join(f"{value:.6g}" for value in CURRENTS)
    heating = f"""
* The 1% step moves the voltage by under 1 mV, which reltol=1e-4 of 1.5 V
* can throw by a fifth, so the heating runs converge a hundred times closer.
option reltol=1e-6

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
wrdata {title}_step.dat volts""" if thermal else ""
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
{heating}
.endc
.end
"""


def sweeps(folder, title):
    """Frequency and terminal impedance of each current of the sweep."""
    found = []
    for index in range(len(CURRENTS)):
        data = table(folder / f"{title}_{index}.dat", 3)
        found.append((data[:, 0], -(data[:, 1] + 1j * data[:, 2])))
    return found


def resistance(impedances):
    """n VT, series resistance and spread of the 300 MHz resistance over the sweep."""
    return fit_resistance(CURRENTS, [interpolate(frequency, impedance, RESISTANCE_HZ).real
                                     for frequency, impedance in impedances])


def terminal_charge(impedances, n_vt, series):
    """Junction charge behind the series resistance, from the terminal impedance at 2 GHz."""
    conductances = [current / n_vt for current in CURRENTS]
    capacitances = []
    for frequency, impedance in impedances:
        behind = interpolate(frequency, impedance, CAPACITANCE_HZ) - series
        capacitances.append((1 / behind).imag / (2 * math.pi * CAPACITANCE_HZ))
    return fit_charge(conductances, capacitances)


def per_device(figures, devices):
    """Figures of equal devices in series, shared out to one of them."""
    if isinstance(devices, bool) or not isinstance(devices, int) or devices < 1:
        raise FitError(f"{devices!r} devices in series")
    shared = dict(figures)
    for name in ("n_vt", "r", "spread", "fast", "slow", "volts", "slope"):
        shared[name] = figures[name] / devices
    return shared


def junction(folder, header, netlist, title, circuit, voltage, temperature, extra="", devices=1):
    """Resistance and thermal figures of one device, or of equal devices in series
    shared out to one, with their straps in the series resistance."""
    output = run(folder, title, device_deck(header, netlist, title, circuit, voltage, temperature, extra))
    middle = len(CURRENTS) // 2
    n_vt, series, spread = resistance(sweeps(folder, title))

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

    figures = {
        "output": output, "n_vt": n_vt, "r": series, "spread": spread, "fast": fast, "slow": slow,
        "thermal_time": thermal, "volts": printed(output, "volts"), "slope": printed(output, "slope"),
    }
    return per_device(figures, devices)


def diode_heat(figures):
    """dP/dI of the model's diode power I V(a, k) at the middle current."""
    return figures["volts"] + CURRENTS[len(CURRENTS) // 2] * figures["fast"]


def pair_heat(figures, over_base, beta):
    """dP/dI of the model's pair power ic V(c, e) + ib V(b, e) at the middle
    current, its collector held over_base above its base."""
    junction_volts = figures["volts"] - CURRENTS[len(CURRENTS) // 2] * figures["r"]
    return over_base + (junction_volts + figures["n_vt"]) * (1 + 1 / beta)


def junction_parameters(figures, heat, kelvin):
    """n, vg, i0, r, rth and cth of one device from its figures at the middle current."""
    middle = CURRENTS[len(CURRENTS) // 2]
    junction_volts = figures["volts"] - middle * figures["r"]
    gap_volts = junction_volts - kelvin * figures["slope"]
    scale = middle * math.exp(-(junction_volts - gap_volts) / figures["n_vt"])
    rth = (figures["slow"] - figures["fast"]) / (figures["slope"] * heat)
    if not rth > 0:
        raise FitError(f"the device heats the wrong way ({figures['slow'] - figures['fast']:.4g} ohm)")
    return {"n": figures["n_vt"] / thermal_voltage(kelvin), "vg": gap_volts, "i0": scale, "r": figures["r"],
            "rth": rth, "cth": figures["thermal_time"] / rth}


def pair_circuit(stage, levels, straps):
    """The pair device with its base held at the stage input, its collector at the
    stage output and its emitter strap to the pulled node e."""
    pair = drawn_call(stage["pair"], {stage["output"]: "c", stage["input"]: "b", stage["tail"]: "ed",
                                      stage["vss"]: "sub"})
    return f"""xq {pair}
{strap("strap", "ed", "e", straps["emitter"])}
vb b 0 {levels["input"]:.4f}
vc c 0 {levels["output"]:.4f}
vsub sub 0 0
ce e 0 1e-18
.nodeset v(e)={levels["input"] - 0.8:.4f}"""


def stack_circuit(stage, vdd, levels, straps):
    """Both diodes of a side from the supply to the pulled node e, with the
    supply, middle and output straps between them as drawn."""
    top = drawn_call(stage["top"], {stage["vcc"]: "tc", stage["middle"]: "mt", stage["vss"]: "0"})
    bottom = drawn_call(stage["bottom"], {stage["middle"]: "mb", stage["output"]: "ob", stage["vss"]: "sb"})
    return f"""xt {top}
xb {bottom}
vt t 0 {vdd:.4f}
vsb sb 0 0
{strap("supply", "t", "tc", straps["supply"])}
{strap("middle", "mt", "mb", straps["middle"])}
{strap("output", "ob", "e", straps["output"])}
.nodeset v(mt)={levels["middle"]:.4f} v(e)={levels["output"]:.4f}"""


def dummy_circuit(stage, vdd, levels):
    """The dummies drawn on the middle node, the node held by vm at its level.
    They carry no current, and the kit's self-heating network stalls there, so
    they run without it."""
    nets = {stage["vcc"]: "vcc", stage["middle"]: "m", stage["vss"]: "0"}
    dummies = "\n".join(f"xd{number} {drawn_call(fields, nets)} selft=0"
                         for number, fields in enumerate(stage["dummies"], start=1))
    return f"""{dummies}
vcc vcc 0 {vdd:.4f}
vm m 0 dc {levels["middle"]:.4f} ac 1"""


def fit(header, netlist, folder, vdd, temperature, levels, straps):
    """Every parameter of the model's devices at one corner, with the figures behind them.
    levels is the stage's operating point (input, output, middle and tail, in volts),
    straps the drawn legs of one side (supply, middle, output, emitter, in ohm)."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text = pathlib.Path(netlist).read_text()
    kelvin = temperature + 273.15
    middle = CURRENTS[len(CURRENTS) // 2]
    levels = checked_levels(levels, vdd)
    straps = checked_straps(straps)
    stage = stage_devices(text)
    vss = stage["vss"]

    # pair device, base at the stage input, collector at the stage output
    over_base = levels["output"] - levels["input"]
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
    pair_fit = junction(folder, header, netlist, "pair", pair_circuit(stage, levels, straps), "v(b) - v(e)",
                        temperature, pair_extra)
    beta = printed(pair_fit["output"], "beta")
    cbc = printed(pair_fit["output"], "cbc")
    ccs = printed(pair_fit["output"], "ccs")

    # pair charge from its input admittance, less Cbc, behind the emitter path
    conductances, capacitances = [], []
    omega = 2 * math.pi * CAPACITANCE_HZ
    for index, current in enumerate(CURRENTS):
        data = table(folder / f"pair_input_{index}.dat", 3)
        admittance = complex(data[0, 1], data[0, 2]) - 1j * omega * cbc
        conductance = current / pair_fit["n_vt"]
        inner = admittance * (1 + pair_fit["r"] * conductance) / (1 - pair_fit["r"] * admittance)
        conductances.append(conductance)
        capacitances.append(inner.imag / omega)
    cje_p, tau_p = fit_charge(conductances, capacitances)

    # diode stack from the supply to the output, its three straps in series
    stack_extra = f"""
* bottom diode's substrate driven: its collector-substrate junction on the middle node
alter ie ac = 0
alter vsb ac = 1
ac lin 1 {CAPACITANCE_HZ} {CAPACITANCE_HZ}
let csub = abs(imag(i(vsb))) / (2 * pi * {CAPACITANCE_HZ})
echo "csub = $&csub"
alter vsb ac = 0
alter ie ac = 1
"""
    diode_fit = junction(folder, header, netlist, "stack", stack_circuit(stage, vdd, levels, straps), "v(t) - v(e)",
                         temperature, stack_extra, devices=2)
    csub = printed(diode_fit["output"], "csub")

    # diode charge from the bottom diode alone, anode held at the middle level
    diode = drawn_call(stage["bottom"], {stage["middle"]: "a", stage["output"]: "e", vss: "0"})
    run(folder, "diode", device_deck(header, netlist, "diode", f"""xd {diode}
va a 0 {levels["middle"]:.4f}
.nodeset v(e)={levels["output"]:.4f}""", "v(a) - v(e)", temperature, "", thermal=False))
    impedances = sweeps(folder, "diode")
    cj_d, tau_d = terminal_charge(impedances, *resistance(impedances)[:2])

    # neutralisation capacitors of one side as drawn, in parallel, inner and first stages
    cns = {}
    for key, stage_name in (("cn", "gain_stage"), ("cn_first", "gain_stage_first")):
        neutral = "\n".join(f"x{number} {device_call(fields, ['a', '0'])}"
                             for number, fields in enumerate(instances_named(text, stage_name, "xcnp"), start=1))
        cns[key] = capacitance(folder, header, netlist, f"neutral_{key}", f"""{neutral}
va a 0 dc {levels["input"]:.4f} ac 1""", "va")

    # dummies drawn on the middle node, at its level
    cdum = 0.0
    if stage["dummies"]:
        cdum = capacitance(folder, header, netlist, "dummies", dummy_circuit(stage, vdd, levels), "vm")
    cmid = csub + cdum

    parameters = {}
    pair_parameters = junction_parameters(pair_fit, pair_heat(pair_fit, over_base, beta), kelvin)
    diode_parameters = junction_parameters(diode_fit, diode_heat(diode_fit), kelvin)
    for kind, values in (("p", pair_parameters), ("d", diode_parameters)):
        parameters.update({f"{name}_{kind}": value for name, value in values.items()})
    parameters.update({
        "beta": beta, "cje_p": cje_p, "tau_p": tau_p, "cj_d": cj_d, "tau_d": tau_d,
        "cbc": cbc, "ccs": ccs, **cns, "cmid": cmid,
    })
    figures = {
        "pair_vce_v": levels["output"] - levels["tail"], "pair_vcb_v": over_base,
        "strap_load_ohm": straps["supply"] + straps["middle"] + straps["output"],
        "strap_emitter_ohm": straps["emitter"], "mid_dummies": len(stage["dummies"]),
        "pair_spread_ohm": pair_fit["spread"], "diode_spread_ohm": diode_fit["spread"],
        "pair_shelf_ohm": pair_fit["slow"] - pair_fit["fast"],
        "diode_shelf_ohm": diode_fit["slow"] - diode_fit["fast"],
        "pair_thermal_ns": 1e9 * pair_fit["thermal_time"], "diode_thermal_ns": 1e9 * diode_fit["thermal_time"],
    }
    return parameters, figures
