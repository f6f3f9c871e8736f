"""The fitted model and the transistor macro side by side, at one corner."""

import copy
import math
import os
import pathlib
import re
import sys


ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "layout"))
# straps first: it holds numpy to one thread, which only an import ahead of numpy's can
import straps  # noqa: E402
import fit  # noqa: E402

BENCHES = ROOT / "benches"

# the layout's strap record, written beside the drawn macro
STRAPS = ROOT / "build" / "gds" / "fixgain_straps.json"

# below this a strap leg is float rounding of a short
ROUNDING_OHM = 1e-9

# extracted net names of each stage's input, output and mid nodes
STAGE_NETS = (
    (("INP", "INN"), ("m1p", "m1n"), ("xs1_midp", "xs1_midn")),
    (("m1p", "m1n"), ("m2p", "m2n"), ("xs2_midp", "xs2_midn")),
    (("m2p", "m2n"), ("OUTP", "OUTN"), ("xs3_midp", "xs3_midn")),
)

SOURCE = """* balanced 100 ohm source at vcc - 1.8 V, 200 fF loads
.param vcm = {vdd - 1.8}
vcc vcc 0 {vdd}
vcm cm 0 {vcm}
ep sp cm drive 0 0.5
en sn cm drive 0 -0.5
rsp sp inp 50 noisy=0
rsn sn inn 50 noisy=0
vmeter vcc vcc_dut 0
clp outp 0 200f
cln outn 0 200f
"""


class Corner:
    """The corner that signoff runs, from its environment."""

    def __init__(self, environment=None):
        environment = os.environ if environment is None else environment
        try:
            self.name = environment["SIGNOFF_CORNER"]
            self.vdd = float(environment["SIGNOFF_VDD"])
            self.temperature = float(environment["SIGNOFF_TEMP"])
            self.header = pathlib.Path(environment["SIGNOFF_HEADER"])
            self.netlist = pathlib.Path(environment["SIGNOFF_NETLIST"])
            self.folder = pathlib.Path(environment["SIGNOFF_DIR"])
        except KeyError as error:
            raise fit.FitError(f"no {error.args[0]} in the environment; run through signoff")
        except ValueError as error:
            raise fit.FitError(f"unreadable corner setting: {error}")
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise fit.FitError(f"missing {path}")

    def at_temperature(self, temperature):
        """The same corner at another temperature, in a folder of its own."""
        text = self.header.read_text()
        if len(re.findall(r"^\.temp\s", text, re.MULTILINE)) != 1:
            raise fit.FitError(f"{self.header} sets no single .temp")
        other = copy.copy(self)
        other.temperature = float(temperature)
        other.folder = self.folder / f"temp_{temperature:g}"
        other.folder.mkdir(parents=True, exist_ok=True)
        other.header = other.folder / "header.spice"
        other.header.write_text(re.sub(r"^\.temp\s.*$", f".temp {temperature:g}", text, flags=re.MULTILINE))
        return other


def wiring(netlist_text):
    """Drawn capacitance of each net, its coupling to its complement counted twice.
    An RC extraction cuts a net into pieces NET__*, which are summed here; a
    capacitor between two pieces of one net loads nothing."""
    body = re.search(r"^\.subckt\s+fixgain\b.*?^\.ends", netlist_text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not body:
        raise fit.FitError("the netlist has no subcircuit fixgain")
    totals = {}
    for line in body.group(0).splitlines():
        fields = line.split()
        if len(fields) != 4 or not fields[0].lower().startswith("c"):
            continue
        try:
            value = float(fields[3])
        except ValueError:
            raise fit.FitError(f"unreadable capacitor: {line}")
        first, second = (piece.lower().split("__")[0] for piece in fields[1:3])
        if first == second:
            continue
        pair = complement(first) == second
        for net in (first, second):
            totals[net] = totals.get(net, 0.0) + value * (2 if pair else 1)
    if not totals:
        raise fit.FitError("the netlist of fixgain holds no wiring capacitance; it is not the extracted layout")
    return totals


def complement(net):
    if net.endswith("p"):
        return net[:-1] + "n"
    if net.endswith("n"):
        return net[:-1] + "p"
    return None


def stage_wiring(totals):
    """Model parameters for the wiring, each the mean of its two sides."""
    def side_mean(nets):
        values = [totals.get(net.lower()) for net in nets]
        if None in values:
            raise fit.FitError(f"the extracted netlist has no net {nets[values.index(None)]}")
        return sum(values) / 2

    parameters = {"cw_in": side_mean(STAGE_NETS[0][0])}
    for index, (_, outputs, mids) in enumerate(STAGE_NETS, start=1):
        parameters[f"cw_out{index}"] = side_mean(outputs)
        parameters[f"cw_mid{index}"] = side_mean(mids)
    return parameters


def model_card(name, parameters):
    values = " ".join(f"{key}={value:.8g}" for key, value in parameters.items())
    return f".model {name} fixgain {values}"


def hints(netlist_text):
    """The benches' operating-point hints, on the extracted net names where the netlist has them."""
    text = (BENCHES / "hints_enabled.inc").read_text()
    if re.search(r"\bxs1_tail\b", netlist_text):
        text = re.sub(r"xdut\.(xs\d|xbias)\.(\w+)", r"xdut.\1_\2", text)
    return text


def transistor_deck(corner, analysis):
    """The extracted macro in the benches' fixture."""
    return f"""* transistors
.include {corner.header}
.include {corner.netlist}
.option num_threads=1 reltol=1e-4
.include {BENCHES / 'fixture.inc'}
{hints(corner.netlist.read_text())}
ven en_src 0 {{vdd}}
{analysis}
.end
"""


def model_deck(corner, parameters, analysis):
    return f"""* model
.include {corner.header}
.option num_threads=1 reltol=1e-4
{SOURCE}
{model_card('fixgain_model', parameters)}
nmacro vcc_dut 0 inp inn outp outn fixgain_model
{analysis}
.end
"""


AC = """vdiff drive 0 dc 0 ac 1
.control
set num_threads=1
op
let tail_current = i(vmeter) / 3
echo "tail_current = $&tail_current"
ac dec 50 1e6 1e11
let gain = mag(v(outp) - v(outn))
meas ac gain_1g find gain at=1e9
meas ac gain_1m find gain at=1e6
let g3db = gain_1g / sqrt(2)
meas ac bw_hz when gain = g3db fall=1 from=1e9
.endc"""


STAGE_PARAMETERS = ("itail", "n_p", "vg_p", "i0_p", "r_p", "beta", "cje_p", "tau_p", "rth_p", "cth_p", "cbc", "ccs",
                    "n_d", "vg_d", "i0_d", "r_d", "cj_d", "tau_d", "rth_d", "cth_d", "cn", "cmid")


def stage_decks(corner, parameters):
    """One gain stage from its schematic, biased by the bias block, and the model's stage."""
    transistors = f"""* stage transistors
.include {corner.header}
.include {corner.netlist}
.option num_threads=1 reltol=1e-4
{SOURCE}
iref vcc iref 200u
xbias vcc 0 iref vcc enr bias
xstage vcc_dut 0 inp inn outp outn iref gain_stage
{AC}
.end
"""
    card = {name: parameters[name] for name in STAGE_PARAMETERS}
    model = f"""* stage model
.include {corner.header}
.option num_threads=1 reltol=1e-4
{SOURCE}
{model_card('stage_model', card).replace(' fixgain ', ' fixgain_stage ', 1)}
nstage vcc_dut 0 inp inn outp outn stage_model
{AC.replace('i(vmeter) / 3', 'i(vmeter)')}
.end
"""
    return transistors, model


def strap_figures(path=STRAPS):
    """Each strap leg of one side, in ohm, the mean over the drawn stages and
    sides, from the layout's nodal solve of its strap record."""
    try:
        network = straps.read(path)
        reports = [straps.stage_report(network, stage) for stage in network.stages]
    except straps.StrapError as error:
        raise fit.FitError(f"strap record: {error}")
    figures = {}
    for part in fit.STRAP_PARTS:
        values = [report[side][part] for report in reports for side in ("p", "n")]
        mean = sum(values) / len(values)
        if not (math.isfinite(mean) and mean > -ROUNDING_OHM):
            raise fit.FitError(f"strap record: the {part} leg reads {mean} ohm")
        figures[part] = max(mean, 0.0)
    return figures


def stage_responses(corner, parameters):
    """The schematic stage and the model's stage at the stage's own tail current."""
    transistors, _ = stage_decks(corner, parameters)
    work = corner.folder / "fit"
    measured = response(fit.run(work, "stage_transistors", transistors.replace("i(vmeter) / 3", "i(vmeter)")))
    _, model = stage_decks(corner, {**parameters, "itail": measured["tail_current"]})
    return measured, response(fit.run(work, "stage_model", model))


def response(output):
    return {name: fit.printed(output, name) for name in ("tail_current", "gain_1g", "gain_1m", "bw_hz")}


def level_nodes(netlist_text):
    """The fixture's nodes of side p of each stage of the macro: the pair's base,
    its collector (the stage output), the middle node and the tail."""
    def inner(stage, net):
        # an extraction flattens the stage's nets, and an RC extraction cuts them into NET__* pieces
        flat = re.search(rf"\bxs{stage}_{net}(?:__|\b)", netlist_text, re.IGNORECASE)
        return f"xdut.xs{stage}_{net}" if flat else f"xdut.xs{stage}.{net}"

    outer = lambda net: net.lower() if net.lower() in ("inp", "inn", "outp", "outn") else f"xdut.{net.lower()}"
    nodes = []
    for stage, (inputs, outputs, _) in enumerate(STAGE_NETS, start=1):
        nodes.append({"input": outer(inputs[0]), "output": outer(outputs[1]),
                      "middle": inner(stage, "midp"), "tail": inner(stage, "tail")})
    return nodes


def level_lines(netlist_text):
    """Control lines that print each level as the mean over the three stages."""
    nodes = level_nodes(netlist_text)
    lines = []
    for level in fit.LEVELS:
        total = " + ".join(f"v({stage[level]})" for stage in nodes)
        lines += [f"let level_{level} = ({total}) / {len(nodes)}", f'echo "level_{level} = $&level_{level}"']
    return "\n".join(lines)


def stage_levels(output):
    """The levels a transistor run printed."""
    return {level: fit.printed(output, f"level_{level}") for level in fit.LEVELS}


def fitted(corner):
    """Device parameters, wiring and the macro's tail current at this corner. The
    pair and the diodes are fitted at the mean operating point of the macro's
    three stages, with the drawn straps."""
    work = corner.folder / "fit"
    work.mkdir(parents=True, exist_ok=True)
    text = corner.netlist.read_text()
    tail = 'echo "tail_current = $&tail_current"'
    analysis = AC.replace(tail, f"{tail}\n{level_lines(text)}", 1)
    output = fit.run(work, "transistors", transistor_deck(corner, analysis))
    transistors = response(output)
    parameters, figures = fit.fit(corner.header, corner.netlist, work, corner.vdd, corner.temperature,
                                  stage_levels(output), strap_figures())
    parameters.update(stage_wiring(wiring(text)))
    parameters["itail"] = transistors["tail_current"]
    return parameters, figures, transistors


def model_response(corner, parameters):
    return response(fit.run(corner.folder / "fit", "model", model_deck(corner, parameters, AC)))


def tone(gain, output_vppd):
    """Tran at 1 GHz with the source set for output_vppd at the model's 1 GHz gain."""
    peak = output_vppd / 2 / gain
    return f"""vdiff drive 0 dc 0 sin(0 {peak:.6g} 1e9)
.control
set num_threads=1
set nfreqs=16
set fourgridsize=2000
tran 2p 8n 0 2p
let vout = v(outp) - v(outn)
* A 250 MHz fundamental spans the last four cycles, and its harmonic 4 is the tone.
fourier 250e6 vout
let output_vppd = 2 * fourier11[1][4]
let hd3_dbc = 20 * log10(fourier11[1][12] / fourier11[1][4])
echo "output_vppd = $&output_vppd"
echo "hd3_dbc = $&hd3_dbc"
.endc"""


def distortion(corner, parameters, gain, output_vppd, name="tone"):
    """Third harmonic of the model, in dBc, and the output it was read at."""
    output = fit.run(corner.folder / "fit", name, model_deck(corner, parameters, tone(gain, output_vppd)))
    return fit.printed(output, "hd3_dbc"), fit.printed(output, "output_vppd")


def main_guard(function):
    """Run a command bench; a failed fit or simulation exits non-zero."""
    try:
        function(Corner())
    except fit.FitError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


