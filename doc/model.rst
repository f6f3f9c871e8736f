Behavioural model
=================

model/fixgain.va describes the macro in Verilog-A for OpenVAF (``make model``
writes build/model/fixgain.osdi). It carries the records that are too long
for transistors, and the sign-off holds it against the extracted macro at
every corner.

Equations
---------

Each device of a stage (a pair device or one diode, sixteen npn13G2 instances
in the layout) is one exponential junction in series with its own resistance,
with a thermal node of its own::

    I  = i0 exp((Vj - vg) / (n k Tj / q))       Tj = T + dT
    V  = Vj + I R
    Q  = Cj Vj + tau I
    dT = P Rth / (1 + s Rth Cth)

T is the simulator's temperature, so the thermal voltage and the junction law
follow it. The form with vg gives dV/dT = (Vj - vg) / T at a fixed current,
which is how the fit sets vg. The two pair junctions share an ideal tail
current, so their currents split as I/2 (1 +- tanh(dV / 2nVT)) behind the
emitter-path resistance r_p. Each pair collector feeds two diodes in series
from VCC, a logarithmic load with resistance r_d in each diode. Both
resistances carry the drawn straps of their path. Beta sets the
base current that each stage draws from the one before. The fixed node
capacitances are the pair's Cbc to the opposite output, the neutralisation
to the same-side output (cn, 105 fF, and cn_first, 30 fF, in the first
stage), the collector-substrate capacitance at
each output, the mid-node capacitance (the bottom diode's collector and the
dummies' base-collector junctions) and the drawn wiring of every net.
The first stage's common-mode damping (800 ohm and 0.25 pF from each input to
the other side's middle node) is left out: it carries no differential
current while the middle node follows the input, and the model is compared
with the transistors on the differential gain alone.

The module ``fixgain`` cascades three stages with the tail current as a
parameter. ``fixgain_stage`` is one stage, used to check the fit against one
transistor stage. Both take the same fitted parameters.

Fit
---

``benches/model.py`` is the sign-off bench ``model``. At the corner that
signoff runs, it first takes the operating point of the extracted macro in the
bench fixture: the pair's base, its collector (the stage output), the middle
node and the tail, each the mean of the three stages. ``model/fit.py`` then
simulates the devices as the gain stage's schematic instantiates them, each
where it sits in the stage:

* the pair device with its base and collector held at those levels and its
  emitter strap in series; the two diodes of one side in series from the
  supply, with the supply, middle and output straps between them. The straps
  are the layout's nodal solve of its strap record (the figures ``make
  straps`` prints, the mean of the stages and sides: 0.209 ohm of load
  wiring, 0.086 ohm of emitter wiring);
* the real part of the impedance at the pulled end at 300 MHz over currents
  from 0.35 mA to 3.8 mA, fitted as r = n VT / I + R, gives n and the series
  resistance of each path, straps included; the stack's is shared between
  its two diodes;
* the pair's input admittance at 2 GHz with its emitter held, less Cbc and
  with r_p taken out, fitted as C = Cj + tau g over the same currents, gives
  its charge; the diode's is read from the bottom diode alone, from its
  terminal impedance at 2 GHz;
* a DC sweep of +-0.5% of the current at 1.8 mA gives the incremental
  resistance with heating, and a DC temperature sweep of +-2 K gives dV/dT;
  their difference from the 300 MHz figure sets Rth, against the power the
  model dissipates (I V in a diode, ic VCE + ib VBE in the pair at its own
  collector level), and a 1% current step in a transient sets Rth Cth (the
  small-signal runs can't be used for this; see the failure notes);
* the operating point gives beta, and the collector driven at 2 GHz gives
  Cbc and the collector-substrate capacitance at the output;
* the middle node's capacitance is the bottom diode's collector-substrate
  junction, read in the stack with its substrate driven, and the six dummies
  drawn on the node, simulated at its level without the kit's self-heating
  network, which stalls at zero current;
* the neutralisation capacitor is simulated as drawn.

The wiring comes from the capacitors of the extracted netlist, each net's
coupling to its complement counted twice. The tail current is the extracted
macro's supply current over three. The 1 GHz gain is never fitted. A fit that
can't solve, an ngspice error, or a figure that a run did not print stops the
bench with a non-zero exit.

The bench then runs the extracted macro and the model in the same fixture (a
100 ohm differential source at VCC - 1.8 V and 200 fF loads) and prints
gain_error_pct for the specification's row model_agreement, with the fitted
values, both bandwidths and a one-stage comparison beside it. ``model_hd3``
fits again and prints the model's third harmonic at 250 mVppd output and
1 GHz for the stretch row hd3.

Figures
-------

From the model and model_hd3 benches of the last whole ``make signoff``, on
the RC-extracted macro with its first stage's neutralisation at 30 fF. Transistor
figures are from the extracted layout, one-stage transistor figures from the
gain stage's schematic, and the fit from the gain stage's schematic devices
at the extracted macro's operating point.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - r_p, pair path with its strap (ohm)
     - 2.522
     - 3.038
     - 2.076
   * - r_d, one diode with half the load straps (ohm)
     - 2.537
     - 3.054
     - 2.088
   * - resistance_ratio r_d / r_p
     - 1.0056
     - 1.0052
     - 1.0055
   * - mid-node capacitance cmid (fF)
     - 26.1
     - 29.0
     - 23.3
   * - neutralisation cn, stages 2 and 3 (fF)
     - 106.5
     - 116.9
     - 96.0
   * - neutralisation cn_first, stage 1 (fF)
     - 30.0
     - 33.0
     - 27.1
   * - fitted tail current (mA)
     - 4.401
     - 3.964
     - 4.844
   * - gain, extracted macro (V/V)
     - 7.853
     - 7.815
     - 7.871
   * - gain, model (V/V)
     - 7.890
     - 7.852
     - 7.904
   * - gain_error_pct
     - 0.47
     - 0.47
     - 0.43
   * - bandwidth, extracted macro (GHz)
     - 8.14
     - 7.57
     - 8.19
   * - bandwidth, model (GHz)
     - 8.52
     - 7.96
     - 8.53
   * - HD3 at 250 mVppd, model (dBc)
     - -29.1
     - -27.5
     - -31.5

The extracted netlist has no strap resistance (see the layout document,
Straps), so the model, which carries the straps, reads the extraction's gain
high. Before the first stage's neutralisation was cut, 0.37% of the 0.40%
at tt was the straps: a hand run of the tt model deck with the strap parts
taken out of r_p and r_d read 7.882 V/V, 0.03% from the extraction. That hand
run was not repeated on this macro, where the error is 0.47%.

At tt the one-stage comparison reads 1.990 V/V from the schematic and
1.992 V/V from the model, with 16.5 and 16.8 GHz of bandwidth. The tran bench
reads -29.8 dBc of third harmonic from the extracted macro at tt (the last
whole sign-off), 0.7 dB better than the model. The stretch row hd3 (-40 dBc)
is missed at every corner, and by the transistors at tt too. At 250 mVppd the
last pair swings its current between about 17% and 183% of nominal whatever
the tail current, and the starved side's diodes work against the fixed output
capacitance. The specification's stretch figure would need a lower output
swing (the model read -39.2 dBc at 150 mVppd and -46.7 dBc at 100 mVppd at
tt in the last ``make records`` run, doc/records/hd3_amplitude.csv).

Resistance ratio
----------------

The stage gain is 2 (r + r_d) / (r + r_p) with r = n VT / I, so a ratio
k = r_d / r_p moves each stage by (k - 1) r_p / (r + r_p). With the typical
fit (r_p 2.5 ohm, r 12.0 ohm at 2.2 mA) three stages move by 0.52 (k - 1),
and a ratio within 2% of 1 keeps that near 1% of the gain. The goals
resistance_ratio_low and resistance_ratio_high hold the fitted ratio to 0.98
and 1.02 at every corner.

The ratio compares the load path with the emitter path as each sits in the
stage: r_d is one diode's share of the stack from the supply to the output,
its supply, middle and output straps included, and r_p the pair device at the
stages' mean collector and base levels, its emitter strap included. Equal
devices would read 1 only with equal wiring and the pair's collector at its
base. The load wiring is drawn 0.037 ohm over twice the emitter wiring, which
alone puts the ratio 0.75% over 1, and r_p rises with the pair's collector
voltage, which takes it back down. In the extracted macro stage 1's
collector sits 0.14 to 0.33 V over its base across the corners and those of
stages 2 and 3 within 4 mV of theirs (hand runs of the Figures run's
transistor decks), so the mean is 0.05 to 0.11 V and the ratio reads 1.0052
to 1.0056 in the Figures run. Hand runs of the tt fit on the gain stage's
schematic devices, with the other levels of that run and the pair's collector
moved:

.. list-table::
   :header-rows: 1

   * - Pair VCB (V)
     - Pair VCE (V)
     - r_p (ohm)
     - r_d (ohm)
     - r_d / r_p
   * - 0
     - 0.798
     - 2.518
     - 2.536
     - 1.0075
   * - 0.068 (the bench's level)
     - 0.866
     - 2.522
     - 2.537
     - 1.0056
   * - 0.2
     - 0.998
     - 2.531
     - 2.536
     - 1.0020
   * - 0.4
     - 1.198
     - 2.545
     - 2.536
     - 0.9966

The check also sees a device-size slip. A pair device of fourteen instances
against diodes of sixteen (the planted fault pair_fourteen) lowers the gain at
every corner alike, so the spread goals, which divide by the same run's
typical gain, pass, and the refitted model still agrees with the transistors
(0.47% at tt, where the extracted macro reads 7.32 V/V). The ratio falls to
0.884 to 0.887, about 14/16 with the straps, and the row resistance_ratio_low
catches it at every corner (the fault's run in ``signoff run
signoff/fixgain.toml --only faults``, model fit on the patched schematic at
the patched extraction's operating point).

Third harmonic against the transistors
--------------------------------------

The model's 1 GHz gain hardly depends on its capacitances, so the agreement
row alone would pass a model without them. Its third harmonic does depend on
them, so the goal hd3_model_error_db holds the model's figure at tt within
3 dB of the transistors' (harmonic 12 of the tran bench's 250 MHz Fourier).

Limits of the model
-------------------

The pairs of the three stages share one fit at their mean operating point:
stage 1's collector sits about 0.2 V over its base and those of stages 2 and
3 at theirs, and the model has no output conductance to tell them apart.

The resistances, charges and tail current have no temperature coefficients
of their own; only the thermal voltage and the junction law follow the
simulator's temperature. A model fitted at 0 C and swept to 85 C read 0.2% of
gain change where the transistors lose 1.5% at ss_cold, since the fitted
resistances, charges and tail current all move with temperature. The temperature record of ``make
records`` therefore refits the model every 5 C, as the sign-off fits it at
each corner, and then reads 0.4% to 0.5% above the transistor points at 0
and 85 C in the last ``make records`` run, which is the straps' part of the
model agreement, and its fall from 0 to 85 C is within 0.09% of theirs. Early
effect, high injection beyond the fitted sweep, and the tail's own output
resistance are left out. The model has no noise.
