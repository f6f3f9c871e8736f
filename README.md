# fixgain

fixgain is a fixed-gain differential post-amplifier for the receive lane of an
optical link, a hard macro in IHP SG13G2. It gives about 8 V/V with more than
6 GHz of bandwidth and holds that gain without feedback or a loop, so it can
sit inside the lane's equaliser and AGC loops between the transimpedance stage
and the ADC driver.

Three DC-coupled stages are cascaded. Each is an npn13G2 differential pair
whose collectors are each loaded by two diode-connected npn13G2 in series. A
diode made from the same device at the same current has the small-signal
resistance of the pair's emitter path, ohmic parts included, so the stage gain
is the diode count (2) and not bias or temperature. Each output sits two VBE
below VCC, which is where the next base wants it. The tails are sg13_hv NMOS
current sources mirrored from the bench's 200 uA reference, with a power-down
switch, an enable buffer and a pull-down that holds an open EN in power-down.
In power-down a PMOS clamp joins the two stage-1 outputs, so that a DC input
difference cannot lift a pair's VCE over its limit. Each input also reaches
the middle node of the other side's diode stack through 800 ohm and 0.25 pF.
That node follows the input for the difference, so only the common mode sees
the resistor, and it damps the negative common-mode resistance that each
input pair shows as an emitter follower into its tail node.

```
                +-----------+      +-----------+      +-----------+
 INP  --------->|           |  m1  |           |  m2  |           |--> OUTP
                |  stage 1  |=====>|  stage 2  |=====>|  stage 3  |
 INN  --------->|           |      |           |      |           |--> OUTN
                +-----+-----+      +-----+-----+      +-----+-----+
                      | tail             | tail             | tail
 IREF ------+---------+------------------+------------------+   BIAS
 EN   --> bias: EN pull-down, enable buffer, power-down switch (reference fingers in the tail rows)
            clamp across m1 in power-down
```

The macro is drawn in KLayout Python from the kit's PCells and takes
548.92 um by 76.41 um (41943 um2, from `make layout`). Each half of a stage's
array is a cross-coupled quad of Nx=1 instances, so every pair device and diode
stack is two diagonal blocks of eight with a common centroid and every line
along the array spans eight columns, and every strap in series with a pair
emitter or a diode stack is drawn to the same shape, so that the wiring
cancels in the gain as the devices do. VSS runs on a TopMetal2 bus under the
tails, and the mirror's reference fingers sit in the tail rows. doc/layout.rst
describes the drawing and its checks.

![layout](doc/layout.png)

## Ports

<!-- ports:begin -->
Layer and edge are those of the LEF abstract `lef/fixgain.lef`, in a tile of 548.92 um by 76.41 um. This table is written by `scripts/results_table.py` (`make readme`) from that file.

| Port | Direction | Level | Layer | Edge | Along the edge (um) | Notes |
|---|---|---|---|---|---|---|
| VCC | supply | 3.0 to 3.6 V | TopMetal1 | bottom, 0.3 um inside | x 187.96 to 190.96 | one supply for the whole macro |
| VSS | ground | 0 V | TopMetal2 | bottom, 4.3 um inside | x 288.15 to 291.15 | substrate tie |
| INP | input | CM at VCC - 1.8 V | Metal5 | left | y 50.415 to 53.415 | from a 100 ohm differential source |
| INN | input | CM at VCC - 1.8 V | Metal5 | left | y 40.495 to 43.495 | from a 100 ohm differential source |
| OUTP | output | CM near VCC - 2 VBE | Metal5 | right | y 50.415 to 53.415 | each loaded by 200 fF |
| OUTN | output | CM near VCC - 2 VBE | Metal5 | right | y 40.495 to 43.495 | each loaded by 200 fF |
| IREF | input | 200 uA sunk | Metal2 | left | y 14.9 to 15.9 | reference current, at 0.72 to 0.88 V (figure bias_v of the ac bench, extracted macro, three corners at 0 to 85 C) |
| EN | input | low below 1.0 V, high above 0.7 VCC | Metal3 | left | y 5.92 to 7.12 | high enables; low or open is power-down (an NMOS pull-down holds an open EN low) |
<!-- ports:end -->

## Results

<!-- results:begin -->
Figures of `signoff run signoff/fixgain.toml` (signoff 1.6c, verdict OPEN). Every transistor figure is from the extracted layout of the filled macro (with its wire resistance, which the extraction gives every wire except those into an npn13G2 terminal). The extraction gives the fill no capacitance of its own (signoff/pending, extraction_fill). The model rows are from the Verilog-A model, fitted at each corner from the gain stage's schematic devices and the extracted wiring, and compared with the extracted macro. This table is written by `scripts/results_table.py` (`make readme`) from that run.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| differential gain at 1 GHz from the 100 ohm source EMF, 200 fF loads | at least 6.5 | 7.8533 | V/V | tt | 7.8533 | 7.8533 | met |
| lowest gain at any corner and temperature; 0.96 x 6.5, the ratio is judged by goal gain_spread_low | at least 6.24 | 7.7045 | V/V | ss_cold temp=85 | 7.7045 | 7.9143 | met |
| highest gain at any corner and temperature; 1.04 x 8, the ideal diode-count gain, the ratio is judged by goal gain_spread_high | at most 8.32 | 7.9143 | V/V | ff_hot temp=0 | 7.7045 | 7.9143 | met |
| mean - 3 sigma of the gain under mismatch, typical corner | at least 6.24 | 7.6811 | V/V | tt, 3sigma of 12 samples | 7.6811 | 8.0045 | met |
| mean + 3 sigma of the gain under mismatch, typical corner | at most 8.32 | 8.0045 | V/V | tt, 3sigma of 12 samples | 7.6811 | 8.0045 | met |
| largest change of the 1 GHz gain for tail currents at 80% and 120% of nominal | at most 1 | 0.045204 | % | tt | 0.045204 | 0.045204 | met |
| first frequency above 1 GHz where the gain is 3 dB below its 1 GHz value | at least 6 | 6.439 | GHz | ss_cold temp=85 | 6.439 | 9.7554 | met |
| input-referred noise density at 1 GHz from .noise, source resistance noiseless | at most 3 | 1.156 | nV/rtHz | ff_hot | 1.1083 | 1.156 | met |
| supply power enabled, reference current included, from a transient | at most 46 | 44.234 | mW | tt | 44.234 | 44.234 | met |
| supply current with EN low, reference current excluded | at most 20 | 8.2744 | uA | ff_hot | 8.2744 | 8.2744 | met |
| time from EN rising to the 1 GHz gain staying within 1% of its final value | at most 100 | 22.489 | ns | ss_cold | 19.122 | 22.489 | met |
| highest collector-emitter voltage of any HBT, enabled, full signal | at most 1.5 | 1.0791 | V | ff_hot temp=85 vdd=3.6 | 1.0612 | 1.0791 | met |
| highest collector-emitter voltage of any HBT with EN low | at most 1.5 | 1.3161 | V | tt temp=85 vdd=3.6 | 1.3137 | 1.3161 | met |
| whole macro in a transient, 1 GHz tone at 250 mVppd output, gain of the fundamental | at least 6.5 | 7.7829 | V/V | tt | 7.7829 | 7.7829 | met |
| the same transient at every corner | at least 6.24 | 7.7174 | V/V | ss_cold | 7.7174 | 7.8256 | met |
| Verilog-A model against the transistors, gain at 1 GHz, same corner | at most 2 | 0.47381 | % | ss_cold | 0.42522 | 0.47381 | met on the schematic |
| third harmonic at 250 mVppd output and 1 GHz, from the model | at most -40 | -27.493 | dBc | ss_cold | -31.455 | -27.493 | missed on the schematic (stretch) |
| lowest real part of the differential input impedance from 10 MHz to 60 GHz | at least 0 | 3.5864 | ohm | ff_hot temp=0 | 3.5864 | 4.6333 | met |
| the same under mismatch: every one of 12 fixed seeds at each corner | at least 0 | 3.0878 | ohm | ff_hot temp=0 sample 6 | 3.0878 | 4.7191 | met |
| lowest real part of each input's impedance with both inputs driven together, 10 MHz to 60 GHz | at least 0 | 2.5865 | ohm | ff_hot temp=0 | 2.5865 | 3.3378 | met |
| differential output peak-to-peak 3 to 4 ns after a 2 mV, 50 ps kick from 25 ohm + 1 nH a side | at most 1 | 3.2175e-05 | mV | ss_cold | 4.08e-06 | 3.2175e-05 | met |
| fitted diode series resistance over the pair's emitter-path resistance, lowest corner | at least 0.98 | 1.0052 | ohm/ohm | ss_cold | 1.0052 | 1.0056 | met on the schematic |
| fitted diode series resistance over the pair's emitter-path resistance, highest corner | at most 1.02 | 1.0056 | ohm/ohm | tt | 1.0052 | 1.0056 | met on the schematic |
| third harmonic of the extracted macro at 250 mVppd output and 1 GHz, from the tran bench | at most -40 | -29.792 | dBc | tt | -29.792 | -29.792 | missed (stretch) |
| the model's third harmonic at typical, for goal hd3_model_error_db | at most -40 | -29.074 | dBc | tt | -29.074 | -29.074 | missed on the schematic (stretch) |
| mean - 3 sigma of the gain under mismatch, ss, 3.0 V, 85 C | at least 6.24 | 7.5665 | V/V | ss_cold temp=85, 3sigma of 30 samples | 7.5665 | 7.8543 | met |
| mean + 3 sigma of the gain under mismatch, ff, 3.6 V, 0 C | at most 8.32 | 8.0689 | V/V | ff_hot temp=0, 3sigma of 30 samples | 7.7722 | 8.0689 | met |
| supply current with EN open, 1 uA into it from VCC or 2.85 Mohm to each rail, reference excluded | at most 20 | 8.2744 | uA | ff_hot | 2.1202 | 8.2744 | met |
| EN left open, 1 uA into it from VCC or 2.85 Mohm to each rail, against the datasheet's 1.0 V low limit | at most 1000 | 138.95 | mV | ff_hot | 116.82 | 138.95 | met |
| supply current with EN at 1.0 V through 1 kohm, reference excluded | at most 20 | 8.5836 | uA | ff_hot | 8.5836 | 8.5836 | met |
| supply power with EN at 0.7 VCC against EN at VCC | at least -1, at most 1 | 0.0046571 | % | ff_hot | 0.0011577 | 0.0046571 | met |
| highest collector-emitter voltage of any HBT, enabled, full signal, input common mode 150 mV either side of VCC - 1.8 V | at most 1.5 | 1.2297 | V | ff_hot temp=85 vcm_offset=-0.15 vdd=3.6 | 0.91051 | 1.2297 | met |
| highest collector-emitter voltage of any HBT with EN low and 200 mV either way at the source, input common mode 150 mV either side of VCC - 1.8 V | at most 1.5 | 1.4697 | V | tt temp=85 vcm_offset=-0.15 vdd=3.6 | 1.1604 | 1.4697 | met |
| lowest gain at any corner and temperature, input common mode 150 mV either side of VCC - 1.8 V | at least 6.24 | 7.6997 | V/V | ss_cold temp=85 vcm_offset=-0.15 | 7.6997 | 7.9205 | met |
| highest gain at any corner and temperature, input common mode 150 mV either side of VCC - 1.8 V | at most 8.32 | 7.9205 | V/V | ff_hot temp=0 vcm_offset=0.15 | 7.6997 | 7.9205 | met |
| overshoot of a 4 mV differential step at the source EMF | at most 2 | 1.24 | % | ss_cold | 0.809 | 1.24 | met |
| overshoot of a 4 mV differential step at the EMF of an npn13G2 emitter follower a side, 2 mA, 400 ohm base feed | at most 2 | 2.651 | % | ss_cold | 1.926 | 2.651 | missed |

| Goal or fault | Result | Status |
|---|---|---|
| gain_spread_low | 0.97808 (at least 0.96) | pass |
| gain_spread_high | 1.0193 (at most 1.04) | pass |
| resistance_ratio_low | 1.0052 (at least 0.98) | pass |
| resistance_ratio_high | 1.0056 (at most 1.02) | pass |
| hd3_model_error_db | 0.718 (at most 3) | pass |
| gain_spread_mismatch_low | 0.96349 (at least 0.96) | pass |
| gain_spread_mismatch_high | 1.0275 (at most 1.04) | pass |
| gain_spread_cm_range_low | 0.98044 (at least 0.96) | pass |
| gain_spread_cm_range_high | 1.0086 (at most 1.04) | pass |
| pair_fourteen | caught by spec:resistance_ratio_low: 0.884334 ohm/ohm (at least 0.98) at ss_cold; 3 values from 0.88433 to 0.8873, 3 outside | pass |
| switch_on_en | caught by spec:powerdown_current: 14531.6 uA (at most 20) at ff_hot | pass |
<!-- results:end -->

The drawn macro has a configuration of its own, `signoff/fixgain_layout.toml`.
It names the LEF abstract too, which its lef check holds to the layout.
Its last `signoff run`, extracted with wire resistance, read SIGNOFF OPEN: zero
DRC errors, an LVS match, an area of 41943 um2, the bandwidth row met on the
RC-extracted netlist with 6.44 GHz at worst (ss, 3.0 V, 85 C), and the planted
strap fault caught by the strap check. The project's own bandwidth goal of
7.2 GHz is missed since the first stage's neutralisation was cut to 30 fF for
stability and its inputs damped, and it stands in `signoff/pending` with its
best figure and three attempts (doc/failures.rst, bandwidth under the
stability rows).

## Model

model/fixgain.va is a Verilog-A model of the macro for OpenVAF: three stages,
each a pair of exponential junctions on a shared tail with an emitter-path
resistance, loaded on each side by two diodes with their own resistance, with
the node and wiring capacitances, beta and a thermal network for every device.
The sign-off bench `model` fits it at each corner from DC, small-signal and
step runs of the gain stage's devices and the extracted wiring, with the pair
at the stages' own collector level and each diode stack as drawn with its
straps, then holds its 1 GHz gain against the extracted macro (row
model_agreement). The fitted diode resistance over the pair's emitter-path
resistance is held within 2% of 1,
since the technique rests on it, and the planted fault pair_fourteen (a pair
device of fourteen instances against diodes of sixteen) is caught there. The
model's third harmonic is held within 3 dB of the transistors' at tt. The
stretch row hd3 is missed, and by the transistors at tt too, so it stays
listed in `signoff/pending`. doc/model.rst gives the equations, the fit and the figures,
and doc/datasheet.rst the macro's characteristics.

![frequency response](doc/frequency_response.png)

`make records` writes the long records outside CI: the step and frequency
response and the group delay of the extracted macro at each corner, and the model's gain against
temperature and tail current and its third harmonic against amplitude, as
PNGs in doc/ and summaries in doc/records/. It takes the transistor points of
the gain-temperature plot from the last `make signoff`, and `make datasheet`
writes the datasheet's table from that same run.

## Using it

The project needs the sign-off command `signoff` on this machine, ngspice 45,
KLayout with its Python module, OpenVAF, the IHP SG13G2 kit under `$PDK_ROOT`,
GNU make and Python 3 with pytest, numpy and matplotlib. `signoff` is the project's sign-off: it runs every bench at the
specification's corners, with a fixed-seed mismatch run, and holds each figure
to the locked limits. Only a last line of SIGNOFF PASS is signed off. SIGNOFF
OPEN means that everything that failed is on the pending list,
`signoff/pending`, which is printed at the end of every test run.

On a fresh machine:

| Command | What it does |
|---|---|
| `make layout` | draws the macro into build/gds/fixgain_drawn.gds with KLayout, prints the strap report, and fills it into build/gds/fixgain.gds, the layout that is signed off |
| `make lef` | writes the committed LEF abstract lef/fixgain.lef from that GDS |
| `make typical` | the typical corner of every bench on the extracted macro, then the results table |
| `make model` | compiles model/fixgain.va into build/model/fixgain.osdi |
| `make test` | the layout, the model, the unit tests, `signoff run` on every configuration in signoff/, and the pending list (`.ci/run` installs what it needs and calls this) |

A clean `.ci/run` takes about 22 minutes on eight cores: 22 min 21 s on a
clean clone of commit 9c0803d with an empty HOME. On another machine an
enabled deck above 0 C can still lose its operating point, about once in 500
netlist orderings in hand runs (Design failures, operating point lost on
another machine).

While designing, `make corners` runs every bench at all three corners,
`make crossings` runs the shortest benches at the crossings of the supply,
temperature and device corners, `make straps` checks the strap record of the
last layout, `make wiring` tables the inner nets' wiring capacitance without
and with the fill and runs the ac bench on the fill extracted as metal (the
stand-in for the open item extraction_fill), `make sources` runs the
extracted macro from other sources a side (series 12.5 to 50 ohm with 0 to
2 nH, and an npn13G2 emitter follower) at the three corners and writes
doc/sources.rst and doc/records/sources.csv, and `make picture` renders
doc/layout.png from the GDS. After a
whole `make signoff`, `make records`, `make readme` and `make datasheet`
rewrite the records, this page's results table and the datasheet's table.
`make readme` and `make datasheet` also write this page's ports table and the
datasheet's layout section from the committed LEF abstract.

## Files

| Folder | Contents |
|---|---|
| design/ | the blocks, one SPICE subcircuit a file: gain_stage, bias, clamp, fixgain |
| layout/ | the KLayout script of the macro, one module a block, the drawing helpers, the strap solve and the fill |
| model/ | the Verilog-A model, its fit and the comparison with the transistors |
| benches/ | one ngspice deck per figure family, the shared fixture and the emitter-follower source, the settling measurement, the model benches, the record benches and the source-sweep benches |
| lef/ | the LEF abstract of the macro, written from the GDS by `make lef` |
| signoff/ | the locked limits, the two configurations (transistor rows, and the drawn macro) and the pending list |
| tests/ | unit tests of the project's own measurements and the model's fit, the strap and fill tests, and planted faults |
| doc/ | datasheet, model, layout, design review, design failures, crossings, source impedance, strap budget, the plots and their record summaries |
| scripts/ | the LEF abstract's writer and reader, the results-table and datasheet-table writers, the crossings, records, sources and wiring configuration writers, the source table, the record plots, the wiring capacitance table, the layout picture |
