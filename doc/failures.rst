Design failures
===============

Each entry is a failure met while building the macro, with its cause and fix.
Every figure here is from the schematic with estimated wire loads, from
``signoff sim signoff/fixgain.toml BENCH --corner CORNER`` unless it says
otherwise.

Bandwidth at ss and 85 C
------------------------

The first cut had 4 mA tails and no neutralisation. At the ss process, 3.0 V
and 85 C (ss_cold with temp=85) the ac bench gave 5.6 GHz against the 6 GHz row. A hand run of the same deck with
every stage output probed showed four poles of about equal weight (the source
and three stage outputs), each losing about 0.8 dB at 5.6 GHz. Removing model capacitances one at a time in a copy of the HBT card
showed the pair's base-collector charge (cjc and cjep, about 30 fF a device,
Miller-multiplied by the stage gain of 2) as the largest term, and the
substrate capacitance as negligible. The tails were raised to 4.2 mA and a
50 fF cap_cmim was added from each output to the opposite input of every pair.
The same point now reads 7.2 GHz, with no peaking in the response.

Operating point at ff_hot under mismatch
----------------------------------------

Three of twelve mismatch seeds at ff_hot failed the operating point. The HBT
self-heating loop received NaN, then gmin and source stepping and the
transient fallback all failed. Node hints (``.nodeset``) for BIAS, the tail
nodes and the stage outputs, scaled from the supply, were added to the bench
fixture, and every seed converges.

Helper subcircuit dropped by the sign-off
-----------------------------------------

The group of eight HBT instances was first named ``npn13g2_x8``. The sign-off
drops subcircuits whose names look like kit devices from the cells it passes
to ngspice, which then reported an unknown subcircuit. The group is now named
``hbt8``.

Bleed too weak at the ss corner
-------------------------------

The first bleed (rhigh, 0.5 um by 31 um with 19 bends) carried only 0.6 uA in
stage 1 at 3.6 V and 85 C with the wcs resistors, below the 1 uA that holds the
pair's VCE under 1.5 V with margin. Stage 1's tail sits about 0.9 V below those
of stages 2 and 3, and the rhigh spread between corners is a factor of 1.67.
With 9 bends, about half the resistance, every bleed carries 1.2 to 3.2 uA at
3.6 V and 85 C over the three process corners. The bleed currents come from
hand runs of the powerdown deck with an ammeter added in a copy of the
netlist.

Bandwidth of the first drawn macro
----------------------------------

The first drawn macro carried about 105 fF on each inner stage net, 60 fF more
than the schematic's estimates, and it missed the bandwidth row on the
extracted netlist at the ss process, 3.0 V and 85 C
(``signoff sim CONFIG ac --corner ss_cold --samples 0`` on a scratch copy of
the models configuration that pointed at that layout).

Hand runs of the same extracted deck, each with one change, showed where the
margin lay. Setting the wiring capacitance of the inner nets to zero gave
6.87 GHz, and zero on the outputs or on the inputs only about 6.0 GHz, so the
inner nets were the lever.

================================================  ==========
Attempt (ss, 3.0 V, 85 C, extracted)              Bandwidth
================================================  ==========
as first drawn, 50 fF neutralisation              5.72 GHz
tails at 4.5 mA (hand run, IREF at 214 uA)        6.00 GHz
neutralisation MIM 6.5 um, 64 fF (hand run)       6.04 GHz
neutralisation MIM 7.2 um, 78 fF (hand run)       6.40 GHz
MIM 7.2 um and the stage wiring redrawn           6.50 GHz
================================================  ==========

Tails at 4.5 mA would draw about 45.4 mW at typical, which leaves 0.6 mW of
the 46 mW power row (the power bench's 42.48 mW scaled by hand from 12.8 to
13.7 mA of supply current, not simulated), so the neutralisation was raised
instead. The stage wiring was redrawn at the same
time (lines of the two sides on different metals, the capacitors between the
output verticals), which brought the inner nets to 93 to 94 fF, within the
50 fF budget. With 78 fF against about 30 fF of pair base-collector
capacitance the input capacitance of each pair stays positive by a hand
estimate (three times the base-collector charge against the cross-coupled
78 fF at a stage gain of 2), and the hand
runs showed no gain above the 1 GHz value at ss, 3.0 V, 85 C or at ff, 3.6 V,
0 C. The last line of the table is the bandwidth row of ``signoff run
signoff/fixgain.toml`` on the committed layout.

Dummy HBTs with every terminal on one net
-----------------------------------------

The first array-end dummies had collector, base and emitter tied to the
supply rail. LVS drops such dummies, but they stay in the extracted netlist,
and there the HBT model's operating point stalled on them. At tt, 4 of the 12
mismatch samples of the ac bench failed ("singular matrix" at the dummies'
internal nodes, then gmin stepping, source stepping and the transient
operating point), and a nominal ac run took 3 minutes against 1 s with the
dummies deleted by hand from the netlist. The dummies are now held off at one
VBE, collector on the supply rail and base and emitter on the middle node,
which the same deck solved in 10 s with no warning. The schematic carries the
twelve dummies of each stage, so LVS matches them.

Dummy collectors off the rail
-----------------------------

In the first layout of those dummies the Metal2 riser of the collectors ran
beside the right-hand dummy column, just past the end of the supply rail.
``signoff extract`` found the six right-hand dummies of each stage with their
collectors on a net of their own, and LVS failed. The rail now runs over the
riser at that end.

Thermal shelf reversed in small-signal runs
-------------------------------------------

The first fit read each device's thermal step from its emitter impedance in an
AC sweep. At tt the pair device (sixteen npn13G2 at 1.8 mA) read 17.72 ohm at
10 kHz and 17.15 ohm at 300 MHz, so heating seemed to raise the impedance, and
the thermal resistance came out negative. The same device in a DC sweep gave
16.58 ohm, and a 1% current step in a transient gave 16.99 ohm after 2 ns and
16.51 ohm after 100 ns. Heating lowers VBE at a fixed current, so the DC and
transient runs are right and ngspice's AC analysis of the kit's VBIC card
carries the thermal part with its sign reversed. The fit now reads the
electrical resistance at 300 MHz, where the thermal part has died out, the
shelf from the DC sweep and the thermal time from the step. The thermal
resistance it returns at tt, 707 K/W, is the card's 11350 K/W for one Nx=1
instance shared by sixteen. The ac bench's shelf figure came from the same AC
analysis and read 100.8% at tt, so the ac bench no longer prints it. A 4 mV step held for 100 ns on the extracted
macro (``make records``) gives the low-frequency gain as 100.02% of the
1 GHz gain at tt, and the model's AC runs give 99.90%; the two agree within
0.15% at every corner. The model bench prints the model's figure and the
transistors' AC figure as shelf_model_pct and shelf_transistors_ac_pct.

Model operating point stalled by the input wiring
-------------------------------------------------

The three-stage model module first put its input wiring capacitance ahead of
the stages in the analog block. With those two lines first, ngspice could not
find the operating point from gmin stepping, source stepping or the transient
fallback, even with the capacitance set to zero, while three single-stage
modules in cascade solved at once. Moved after the stages, the same lines
solve. The cause inside OpenVAF's build was not traced. The junctions also
limit their voltage from one Newton step to the next ($limit with pnjlim), and
the tail current source needs 20 mV of headroom before it delivers, so a
solver starting from zero bias can't drive a tail node far below ground.

Pair capacitance not seen from the emitter
------------------------------------------

The first fit read the pair's charge from its emitter impedance at 3 GHz. The
capacitance read that way fell from 46 fF to 25 fF as the current rose from
0.35 mA to 3.8 mA, which no depletion and diffusion charge can give, so the
fit clipped the transit time to zero. Driven from the base with the emitter
held, the same device reads 78 fF to 100 fF over the same currents, less the
30 fF of Cbc, a depletion charge of 46 fF and a transit time of 0.34 ps at tt
once the emitter-path resistance is taken out. The pair's charge is now fitted
from the base side. The diodes' charge is still read from their terminal
impedance at 2 GHz, which is the two-terminal quantity the load presents.

Third harmonic at 250 mVppd
---------------------------

The specification's stretch row asks for -40 dBc at 250 mVppd and 1 GHz from
the model. The fitted model reads -28.4 dBc at tt and the tran bench reads
-29.5 dBc from the extracted macro. At that swing the last pair carries
between 17% and 183% of its tail current whatever the tail is, and the
starved side's diodes drive the fixed 200 fF load, the wiring and the next
nodes. Three changes were tried in the model at tt (model/fit.py's tt fit of
the extracted macro, hand runs of the model deck): the tails 10% higher, which
is about what the power row leaves, gave -29.4 dBc; the drawn wiring removed
from every net, more than any layout could give, gave -30.6 dBc; the tails
50% higher, past the power row, gave -33.0 dBc. None comes near -40 dBc, so
the stretch row stays missed and is printed as a miss. The model reads
-38 dBc at 150 mVppd and -46 dBc at 100 mVppd at tt.

Two layout builds at once
-------------------------

With a second planted fault that rebuilds the layout, the sign-off built two
patched copies at the same time, and one stopped with the kit reporting no
PCell nmosHV. The kit's PCell library writes each preprocessed PCell module to
a file of fixed name in TMPDIR and deletes it after loading, so one build
removed the other's file. ``make layout`` now gives KLayout a scratch TMPDIR
of its own.

Bandwidth with wire resistance
------------------------------

With ``parasitics = "rc"`` on the drawn macro the sign-off gives every wire
its resistance except those into an npn13G2 terminal. The first drawn macro
then read 4.99 GHz at the ss process, 3.0 V and 85 C (``signoff sim
signoff/fixgain_layout.toml ac --corner ss_cold --at temp=85``), against
6.50 GHz with capacitance only. Most of the loss came from the tails: their
sources sat up to 35 mV above the reference's on a 0.8 um Metal3 VSS rail, so
they ran about 22% low, and the neutralisation capacitors hung 76 to 108 ohm
from their nets. VSS now runs on a TopMetal2 bus under the tails with the
reference's fingers in the tail rows, the capacitors sit at the ends of their
arrays, and the arrays were regrouped. The RC-extracted supply current is
within 0.5% of the schematic's at tt and the worst bandwidth is 7.31 GHz.

Supply rail of the regrouped arrays
-----------------------------------

The first cut of the regrouped arrays read 0.161 ohm of load wiring over twice
the emitter wiring on every side (``make layout``), against the 0.05 ohm that
the strap test allows. In a quad each half's supply rail carries the
differential current from one side's block to the other's, 54 um apart, and
the 1.69 um TopMetal1 rail with one small via stack a column gave 0.25 ohm of
supply leg. A TopMetal2 rail over it alone took that to 0.24 ohm, since the
column stacks of six to nine cuts kept the current in the Metal2 rail. With a
via field under each whole column and TopMetal1 widened, the supply leg is
0.123 ohm and the imbalance +0.037 ohm.

Wiring of the first regrouped cut
---------------------------------

The first regrouped stage raised each inner net's wiring from 93 to 111 fF and
gained only 0.08 GHz at ss and 85 C (5.07 GHz, with the old supply wiring).
Its input and output tracks of one block ran 1.6 um apart, which added 7 fF
between each stage's input and its own output, a coupling that the Miller
effect triples; its taps hung on Metal3 stubs 1.7 um wide; its base pads had
grown to take more cuts; and its tracks, 3 um of Metal5 and TopMetal1, carried
wide via landings. The output tracks moved over the bottom diodes' emitter
pads, 7 um from the input tracks, and every tap now rises straight from its
pad, which brought the inner nets to 91 fF and 5.56 GHz. A narrow output hop
and the neutralisation raised to 101 fF then gave 5.79 GHz, and keeping each
capacitor plate 1.2 um from the other input's track took the complement
coupling from 8.7 to 4.7 fF and the bandwidth to 5.89 GHz, all with the old
supply wiring and ``signoff sim signoff/fixgain_layout.toml ac --corner
ss_cold --at temp=85``.

Short between base taps and tail straps
---------------------------------------

Widening the base taps' via fields to 1.2 um shorted INP and INN together
through the tail (``signoff run signoff/fixgain_layout.toml --only drc,lvs``):
the tail straps now run on Metal4 between columns, under the Metal5 input
tracks, and the wider fields' Metal4 landings reached them at the four gaps
that hold straps. The taps beside a strap keep the narrower field.

Neutralisation far from its nets' node
--------------------------------------

With each capacitor split into halves of 53 fF at the two ends of its array,
``make feeds`` read the far halves 10.3 to 12.1 ohm from their nets, over the
10 ohm bound. The extraction joins every HBT terminal of a net at one node,
which Magic places at the leftmost bottom-diode emitter of the driving stage,
so a half at the right end of the next stage sees the whole net between them,
4.5 ohm of it along the next stage's input line and 4.9 ohm in the tap's via
stack and the track to the left end. Each capacitor is now whole at the left
end of its array, within 7.4 ohm of its nets. The left end grew by the second
capacitor's length, but the right end lost two, and the bandwidth rose from
7.28 to 7.31 GHz at ss and 85 C.

Bleed beyond the narrowed stage
-------------------------------

With the capacitors gone from the right end, the stage's right edge moved in
and the bleed resistor beside the tail, 33 um long, ran past it into the side
substrate tie (DRC rules Sal.e and Rhi.d, and LVS read a 1.4 um rhigh). The
stage is now at least as wide as the tail row needs.

Operating point at tt and 85 C
------------------------------

On the final layout the ac bench at tt and 85 C found no operating point:
gmin stepping, source stepping and the transient operating point all failed
at the internal nodes of the second stage's pair, and the transient ran on for
over 16 minutes. The same deck solved in seconds once the benches' hints named
the six middle nodes at one VBE below VCC as well, and the hints for enabled
benches now do.

Power-down operating point at a crossing
----------------------------------------

``make crossings`` on the RC-extracted macro lost both figures of the
powerdown bench at ss MOS with bcs passives and HBT, 3.0 V and 85 C. The
HBTs' self-heating received NaN from the first guess, and gmin stepping,
source stepping and the transient operating point all failed, so the bench
printed nothing. The powerdown deck starts with no hint, since the hints for
enabled benches mislead the solver from power-down. Hand runs of the deck the
crossing wrote converged with hints for the power-down point (BIAS near 10 mV,
stage outputs 1.0 V and middle nodes 0.5 V below VCC, the first tail at
0.7 V), with ``rshunt=1e12`` and with ``uic``, and all three read the same
5.72 uA and 1.333 V. The hints change nothing in the circuit, so the deck now
includes ``benches/hints_powerdown.inc``. At the three locked corners the
powerdown bench reads the same figures with them as without. The enable deck,
which also starts in power-down, solved at every corner and crossing and has
no hint.

Operating point that depends on the extraction's numbering
----------------------------------------------------------

CI on a clean clone failed the drawn configuration: the ac bench at tt and
85 C found no operating point (gmin stepping, source stepping and the
transient operating point all failed), where the same commit had passed here.
Two extractions of byte-identical geometry name the wire pieces differently,
so each run solves a reordered matrix, and this operating point was on a knife
edge. Cause, found by hand runs of the deck written by the sign-off:

- The array-end dummies sit at VBE = 0, where the kit's npn13G2 never
  converges in a plain Newton solve (one dummy between two fixed sources does
  the same), so every enabled deck falls back to gmin stepping.
- Gmin stepping failed in 7 of 16 copies of the deck at temperatures between
  83.5 and 86.5 C, each a reordering in effect. With self-heating off in
  every HBT it failed in none of 8, so the failures come from the thermal
  node; ngspice zeroes only the first NaN it meets there.
- The hints held every stage node but not ENB. ENB starts at 0 V by chance,
  but EN also starts at 0 V, so the first iterations turn the power-down
  switch on and head for power-down. With exact values at every named node
  gmin stepping failed in none of 16; with the hints alone, in 7; with the
  hints and ENB held low, in none of 16.

Fix: the hints for enabled benches hold ``xbias.enb`` at 0 V, and those for
power-down at VDD, with the first tail at VDD - 2.3 V (0.7 V at 3.0 V as
before, 1.3 V at 3.6 V where the deck settles at 1.31 V). On the deck the
sign-off now writes for tt and 85 C, gmin stepping succeeds in all 16
reordered copies. The enabled benches also turn off the transient operating
point (``optran 1 1 1 0 0 0``): one that finished "successfully" here read
14.02 mA where the operating point is 12.96 mA, and a gain of 6.79 for 7.83.
The powerdown and enable decks, which start in power-down, keep it. In
power-down every HBT is off, and hand runs of the powerdown deck at ff and
85 C still lose 1 to 4 of 32 reordered copies to gmin stepping, even with
exact values at every named node. Such a run goes on from a transient
operating point, and the transient above was still 1.3% off after 100 us, so
the powerdown bench's reading of the second half of 4 us would then be
suspect. The logs of the last sign-off here hold no transient operating point
in any deck; the risk stays open.

Model fit at the pair's own VCE
-------------------------------

Moving the fit into the stage (the pair's collector at the stage output, the
diode stack with its straps, six dummies a mid node) met three failures:

- The mid-node deck, the dummies with the bottom diode and every terminal on
  the mid node, found no operating point at ff_hot ("Transient op failed,
  timestep too small"): with no current anywhere the HBTs' self-heating node
  received NaN. It converged at 2.8648 V and failed at 2.8636 V. Fix: the
  bottom diode's collector-substrate capacitance is read in the conducting
  stack with its substrate driven, and the dummies alone are run with
  ``selft=0``, since they carry no current and nothing in them heats.
- ``model_hd3`` stopped with an unknown subcircuit ``bias`` when the levels
  came from the schematic stage with its bias block, which that bench does
  not list. Fix: the levels come from the extracted macro's transistor run,
  which every model bench already makes.
- The thermal parameters scattered. The 0.5% DC step that sets the
  thermal shelf moves the voltage by 0.35 mV, close to the solver's
  tolerance, and at ff_hot rth_d read 663 or 685 ohm with a nodeset 1 mV
  apart. Only the thermal shelf depends on it. It was left then and is
  mended below (thermal fit thrown by the solver's tolerance).

EN pull-down and stage-1 clamp
------------------------------

Two failures were met while adding the EN pull-down, the enable buffer and
the stage-1 power-down clamp:

- The first powerdown deck measured its three VCE readings (0 and -+200 mV
  at the source) in three transient runs and compared them at the end. ngspice
  opens a new plot for each analysis, so the first two readings were gone by
  then, and the run printed no ``vce_max`` ("no such variable"). Fix: each
  reading is kept in a control variable when it is measured.
- The first drawn clamp failed DRC on pSD.e and Cnt.g1: the PMOS, turned so
  that its strips face the two output bridges, has its pSD 0.4 um past the
  active, and that reached the well tie's contacts. Fix: 0.45 um between the
  tie and the PMOS. The clamp still fits the 4 um gap between the stages.

Bandwidth under the stability rows
----------------------------------

With 105 fF of neutralisation in every stage the input resistance was
negative above about 1.2 GHz and the step overshot by up to 5.1%. Cutting
stage 1's capacitors to 30 fF holds both rows, but the worst bandwidth then
falls from 7.30 to 6.38 GHz at ss, 3.0 V, 85 C, under the project's 7.2 GHz
goal. The attempts below are hand runs on the RC-extracted netlist of the
drawn macro with the capacitors or tails resized in the netlist (ngspice,
one thread), except the first line, which is ``signoff sim
signoff/fixgain.toml ac --corner ss_cold --at temp=85`` on the redrawn
macro. Input resistance is the lowest real part from 10 MHz to 60 GHz over
the three corners, overshoot the worst of the three (the stronger tails ran
at tt and ss only).

=====================================  =========  ==========  =========
Attempt                                Bandwidth  Input res.  Overshoot
=====================================  =========  ==========  =========
stage 1 at 30 fF, drawn                6.38 GHz   2.81 ohm    1.38%
stage 1 at 32 fF                       6.38 GHz   0.24 ohm    1.41%
stage 1 at 34 fF                       6.40 GHz   -2.35 ohm   1.46%
stages 2 and 3 at 115 fF               6.46 GHz   2.25 ohm    1.79%
stages 2 and 3 at 120 fF               6.51 GHz   2.20 ohm    2.06%
tails 4.8% stronger (88 fingers)       6.52 GHz   2.48 ohm    1.27%
1.5 kohm across the input, stage 1 42  6.54 GHz   1.21 ohm    1.77%
=====================================  =========  ==========  =========

None reaches 7.2 GHz, and the gains do not add up to it either. More
neutralisation in stages 2 and 3 is the feedforward zero again, and the
overshoot row stops it near 115 fF. The stronger tails cost about 2 mW of the
power row's 3.7 mW of room, and the input shunt is a new element at the input
that would need its own review and costs 0.12 nV/rtHz of noise. None of them
was built for the goal, which is in the pending list with its best figure,
and the bandwidth row of the specification (6 GHz) is met. The stronger
tails were built later for the crossing of slow HBTs with fast MIMs (below).

Model records at tt and 75 C
----------------------------

After the first stage's neutralisation was cut, ``make records`` stopped in
the model's temperature record at tt and 75 C: the transistor deck of the fit
found no operating point ("Transient op failed, timestep too small"). The fit
takes the benches' enabled hints and renames the stage nets to the extracted
netlist's names (``xdut.xs1.tail`` to ``xdut.xs1_tail``), but not the bias
block's, so the hints that hold ENB and the enable buffer low never reached
the extracted macro, which is the trigger described above under the
operating point that depends on the extraction's numbering. Fix: the renaming
covers ``xbias`` too. The failing deck, run by hand with the renamed hints,
converged (tail current 4.30 mA) where it had failed before. ``make records``
then ran through on the filled macro, and the datasheet's curves are from
that run.

The same change first stopped the model and model_hd3 benches with "the
netlist has no subcircuit gain_stage_first": the sign-off writes into a
command bench's netlist only the cells that the bench lists. Fix: the first
stage is a cell of its own in the configuration, and the model benches and
the model record list it.

Gmin stepping that stalls on the dummies
----------------------------------------

CI on a clean clone failed the tran bench at ss, 3.6 V, 85 C: no operating
point, after dynamic gmin stepping, true gmin stepping and source stepping
had each failed, so the vce_max row had no value. The same commit had passed
here. We reran the deck that CI's sign-off wrote, with its own extraction,
and it failed the same way. In 56 copies of that deck at temperatures 0.05
to 0.1 C apart, from 84.0 to 86.0 C, it failed once, at 85.0 C.

- With ``set ngdebug`` the log shows NaN at the input node after the first
  iteration. Dynamic gmin stepping then fails at its first step (1e-3 S on
  every node) in every deck we traced, the mismatch samples of the ac bench
  included, so these decks rest on true gmin stepping, which lowers the
  junction gmin of every device.
- In the failing copy, true gmin stepping came down to 9e-12 S and then
  stalled between 1e-11 and 2e-11 S until its step size ran out.
- The NaN comes from the 36 array-end dummies. With them deleted from a copy
  of a mismatch deck, the plain Newton solve converged with no NaN and no
  gmin stepping. One kit npn13G2, alone between two sources at VBE = 0.8 V,
  prints the same NaN and needs gmin stepping with self-heating on, and
  converges directly with ``selft=0``. The extracted netlist cannot carry
  ``selft=0``, and the dummies stay as drawn because the plan puts them at
  the array ends.
- In the mismatch deck, dynamic gmin stepping still failed with ``rshunt``
  from 1e8 to 1e12 ohm, ``itl2`` at 200 and 500, ``gminfactor`` 3,
  ``noopiter`` and a junction gmin from 1e-11 to 1e-9 S. In the failing tran
  deck, ``itl1`` at 500 and fixed gmin or source steps also failed, while
  ``gminfactor`` 3 or 30, KLU, a junction gmin of 1e-10 S and ``rshunt`` of
  1e9 ohm each converged. Those options only change the path, so each such
  success says little about another netlist ordering. The transient
  operating point, tried as the last resort with a 2 us run and a 200 ns
  supply ramp, "finished successfully" with the macro drawing -0.16 mA, so
  it stays off.

Fix: the enabled hints set ``.option gmin=1e-9``, so true gmin stepping
stops at 1e-9 S, well above the stall. The failing deck converged, with
0.9 uA more supply current (13.408 against 13.407 mA) and the first tail
within 1 uV. Forty copies at temperatures between 84.0 and 86.0 C converged
with 1e-9 S and with 1e-10 S. They also converged with the default gmin, so
they show that the option breaks nothing, not a lower failure rate. The
power-down decks keep the default gmin, because 1e-9 S across every
reverse-biased junction would be a visible part of their 8 uA.

Output ports drawn in a child cell
----------------------------------

A first listing of the top cell's own Metal5 shapes under each port label
found none under OUTP and OUTN. Their labels are in the top cell, but the
metal under them is the third stage's output track, drawn in that stage's
cell. Fix: the abstract writer looks for the metal under a label through the
whole hierarchy, in the top cell's coordinates.

VCC pin over the whole bus
--------------------------

The first abstract took each pin from the whole drawn shape under its label.
VCC then spanned the full 528 um of its TopMetal1 bus and touched the left and
right edges, so a router could feed it at either end, while the strap solve
feeds it at the middle stage so that the outer stages see equal drops. The
bus is about 3.7 ohm from end to end at the kit's 0.021 ohm a square. Fix: a
pin is the metal under its label narrowed to the layout's pin shape there, a
3 um piece of the bus at the middle stage for VCC. VSS, the inputs, the
outputs and IREF are narrowed the same way, EN's pin shape covers its metal,
and the rest of each wire is obstruction.

Kit filler that added nothing
-----------------------------

The kit's filler script, run in batch on the unfilled macro, printed its
Metal1 to Metal5 steps and wrote a GDS without a single shape on the filler
datatype. Its three macros fill the holes of the seal ring (``EdgeSeal.holes``,
layer 39/0) and nothing else, and a macro has no seal ring, so every region
they fill is empty. Run with PDK set to anything but ihp-sg13g2 (this machine
sets sky130A), the script stops at its first macro, whose path it builds
from PDK, and writes no file.

A scratch copy of the macro with a seal-ring frame round its boundary did
fill, but the kit's fixed patterns left every minimum short. They are metal
squares of 1 um and of 3.5 to 4 um, 1.5 to 2 um apart, Activ squares of
3.4 um, 1.6 um apart, and GatPoly strips of 5 um by 1.4 um.

=========  ===========  ==================  =======
Layer      Drawn alone  Kit filler, framed  Minimum
=========  ===========  ==================  =======
Activ      22.1%        32.9%               35%
GatPoly    4.4%         11.0%               15%
Metal1     9.8%         23.0%               35%
Metal2     19.8%        33.2%               35%
Metal3     9.8%         22.1%               35%
Metal4     9.7%         22.0%               35%
Metal5     14.9%        25.6%               35%
=========  ===========  ==================  =======

The figures are the kit's density deck on the drawn macro and the share of
the boundary's area on the framed copy. The batch run takes the patterns'
defaults, since only its window asks for other distances. Fix:
``layout/fill.py`` draws the fill itself at the limits of the kit's filler
rules (Layout, Fill).

Activ fill over the bleed resistor
----------------------------------

The first fill passed DRC, but LVS found no rhigh in the layout. The rhigh
PCell draws its body on PolyRes (128/0) and GatPoly only at its heads, and
the Activ:filler rules keep the filler 1.1 um from GatPoly, not from PolyRes,
so Activ fill lay over the resistor body, and Magic no longer read it as a
resistor. The kit's own Activ and GatPoly filler fills both layers in one
region, which also keeps out of GatPoly:filler's keep-out (1.1 um from pSD,
nSD:block and SalBlock, which cover the resistor). Fix: Activ:filler takes
the same region.

Keep-out markers that broke the extraction
------------------------------------------

The keep-outs were first drawn on the kit's nofill datatypes (x/23), as its
NoFillerStack PCell draws them. LVS then found no npn13G2 and no rhigh, and
261 MOS devices where the schematic merges to 9. Once Activ:nofill was left
out, LVS passed, but the wiring capacitance
of the extraction fell from 2291 fF to 808 fF, an inner stage output from
95 fF to 28 fF. Magic reads each nofill datatype as an obstruction type of
its layer's plane: on the active plane it overwrites the devices under it,
and on the poly and metal planes it shields the nets from the substrate while
holding no capacitance itself. Fix: the keep-out is drawn on NoMetFiller
(160/0), which Magic reads on its comment plane and the kit's Metal and
TopMetal filler honour. No marker is drawn for Activ and GatPoly.

IREF pin behind other metal
---------------------------

The first abstract put IREF on Metal3 at the top of its riser, 6.3 um in from
the left edge, with EN's Metal3 riser between it and the edge and the bias
block's Metal4 and Metal5 risers above. Once the fill was drawn and the
obstruction became the whole tile, a router could not reach it on any layer.
Fix: the IREF switch bar on Metal2 runs out to the left edge, and the pin is
its first 3 um there. DRC, LVS and the lef check pass on the new layout.

Tail-node damping that made the common mode worse
-------------------------------------------------

With both inputs driven together each stage-1 input pair is an emitter
follower into its tail node, and the real part of each input's impedance was
-104 to -118 ohm near 0.8 GHz on the RC extraction of the filled macro. The
first fix tried was a series R and C from the tail node to VSS, which the
difference does not see. In hand runs of the stability deck on that
extraction at tt (ngspice, one thread) the lowest real part went from -109 ohm
to -714 ohm with 50 ohm and 5 pF, and to -889 ohm with 10 ohm and 5 pF. A
follower's base current above its beta corner is the emitter current times
jw/wT, so a capacitance C at the emitter shows at the base as a conductance
of -w^2 C/wT, and an R-C shunt only adds capacitance there. A resistor
between the emitters and the tail's drain was not tried, since it takes
headroom that the tail does not have at ss, 3.0 V, 0 C. The damping was put
at the input instead: each input is joined through an rppd and a MIM to the
middle node of the other side's diode stack, which follows the input for the
difference, so that only the common mode sees the resistor (Design review,
rows 31 and m).

Damping resistor without margin at its slow corner
--------------------------------------------------

The damping was first sized at 1 kohm with ideal parts on the extraction,
where the lowest common-mode resistance read 1.4 ohm near 19 GHz at ff, 0 C.
The review of the change showed that the margin shrinks by about 0.01 ohm
for each ohm of damping resistance there, so the rppd's slow corner and a
drawing error use it up. The drawn rppd is 800 ohm (2 um by 5.9 um). With the
kit's rppd and cap_cmim in a hand run on the extraction, the lowest
common-mode resistance reads 2.6 ohm at ff, 0 C (2.5 ohm with 900 ohm), and
the minimum moves to the top of the sweep.

Damping strip spacing
---------------------

The first drawing of the damping strip failed the kit's DRC twice on each
side. The MIM's bottom plate stood 0.54 um from the input feed, both wider
than 5 um over more than 10 um (M5.f asks 0.6 um), and the top plate stood
exactly 1.64 um from the supply vertical's TopMetal1, which read as less
after rounding (TM1.b). The MIM was moved 0.1 um outward and 0.05 um right,
and resized from 14 by 11.8 um to 14.1 by 11.7 um to keep its 0.25 pF.

Range parameter the sign-off did not see
----------------------------------------

The common-mode range rows set ``vcm_offset`` through ``at``, and the sign-off
refuses a row whose deck never uses the parameter. The first decks wrote
``.param vcm = {vdd - 1.8 + vcm_offset}``, which it still refused: it reads
the text after ``=`` up to the first space as the expression. Written as
``.param vcm={vdd-1.8+vcm_offset}``, the parameter is seen. A default of 0 in
the fixture holds for every other deck, and the sign-off writes its own
value after the deck, so the row's value wins.

Step from an emitter-follower source
------------------------------------

From an npn13G2 emitter follower a side (four devices at 2 mA, base fed from
400 ohm) the 4 mV step overshot 2.2% at tt and 2.5% at ss, 0 C against the
2% of the step rows, and 2.6% once the common-mode damping was in. The
follower's output is a few ohm and inductive, its base feed divided by beta,
and from an ideal source the macro's own step already overshoots 1.95% at ss,
0 C; the fixture's 50 ohm hides most of that behind its input pole. The
figures below are hand runs of the step deck with the follower source on the
RC extraction of the filled macro (ngspice, one thread), worst of tt, ss at
0 C and ff at 85 C, with the ac bench's bandwidth at ss, 3.0 V, 85 C. The
upper lines ran on the macro before the damping was drawn, with the damping
as ideal parts, the lower ones on the macro with the damping drawn; the
capacitors were resized in the netlist.

=========================================  ================  =========  =========
Attempt                                    Damping           Overshoot  Bandwidth
=========================================  ================  =========  =========
stages 2 and 3 at 105 fF                   ideal, 1 k, 2 pF  2.54%      6.32 GHz
10 ohm in series with each input           ideal, 1 k, 2 pF  2.46%
20 ohm in series with each input           ideal, 1 k, 2 pF  2.29%
stage 2 alone at 83 fF                     ideal, 1 k, 0.5p  1.80%      6.17 GHz
stage 3 alone at 83 fF                     ideal, 1 k, 0.5p  1.86%      6.19 GHz
stages 2 and 3 at 95 fF                    ideal, 1 k, 0.5p  1.89%      6.20 GHz
stages 2 and 3 at 105 fF                   drawn             2.56%      6.24 GHz
stages 2 and 3 at 95 fF                    drawn             1.88%      6.12 GHz
stages 2 and 3 at 93 fF                    drawn             1.78%      6.10 GHz
=========================================  ================  =========  =========

A series resistor damps the source's inductance but not the macro's own
peaking, and it adds noise. Less neutralisation in stages 2 and 3 lowers
both, at about 0.13 GHz for each 0.7 points of overshoot wherever it is
taken. Stages 2 and 3 at 95 fF were drawn and signed off once: the follower
step read 1.91% at ss, 0 C and the bandwidth row 6.13 GHz at ss, 3.0 V,
85 C, but ``make wiring`` then read 5.98 GHz there with the fill extracted
as floating metal, under the specification's 6 GHz. The bandwidth row does
not allow the cut, so stages 2 and 3 keep 105 fF, and the follower step row
stands in the pending list with these attempts and its best figure.

Fit figure cut by a simulator note
----------------------------------

``make records`` failed at tt and 30 C: the model's fit found no
``level_output`` in the transistor run. The log read ``le`` and then
``Note: Starting dynamic gmin stepping`` before ``vel_output = 1.70895``,
since the fit sent ngspice's stdout and stderr to one file and the note on
stderr, unbuffered, landed in the middle of the buffered line. The fit now
keeps stderr in a file of its own beside the log, reads its figures from
stdout alone, and still fails on an error in either.

Thermal fit thrown by the solver's tolerance
--------------------------------------------

``make records`` then stopped at tt and 70 C: the thermal fit of the diode
stack found no transition in its step record. The incremental DC resistance
that sets the slow asymptote read 39.74 ohm, against 37.42 ohm at 65 C and a
step record that settled at 37.70 ohm, so the record never crossed the band
the fit looks in. The resistance is the voltage difference over a 1% current
step, under 1 mV, and ngspice's reltol of 1e-4 lets each DC point move by
0.15 mV at 1.5 V. This is the scatter of the thermal parameters noted under
the model fit at the pair's own VCE. The
heating runs of the fit now converge with reltol=1e-6; the same deck by hand
then reads 37.87 ohm at 70 C.

Operating point lost on another machine
---------------------------------------

A clean-clone run of ``.ci/run`` on the CI machine failed in the whole
sign-off: at ff, 3.6 V, 85 C the function row's transient deck found no
operating point ("The operating point could not be simulated
successfully"), though every deck of that commit passed here. That run's
log was not kept, so the node it stalled on is not known. Every enabled deck
above 0 C reaches its operating point only through gmin stepping, after the
HBTs' thermal nodes leave NaN in the first Newton solve (see the operating
point that depends on the extraction's numbering), and where that stepping
stalls depends on the matrix order. The extraction orders the netlist
differently each time, even twice from one GDS, and a machine with another
CPU takes other code paths in the maths library.

Hand runs of that deck, operating point only, on the RC extraction of the
filled macro (ngspice, one thread), with its element lines shuffled under
fixed seeds, stood in for both: glibc's FMA and AVX2 paths turned off
(``GLIBC_TUNABLES=glibc.cpu.hwcaps=-AVX2,-FMA,-AVX512F``) for another CPU,
KLU in place of Sparse for another pivot order.

=============================================  ================  ===============
Deck                                           Orderings failed  Stalled in
=============================================  ================  ===============
as signed off                                  0 of 160
as signed off, FMA and AVX2 off                1 of 496          gmin and source
as signed off, KLU                             1 of 64           the rppd's node
no first Newton solve, FMA and AVX2 off        2 of 400
pivots of a hundredth, FMA and AVX2 off        0 of 400
HBT thermal nodes held at 0, FMA and AVX2 off  0 of 400
rppd and MIM swapped, FMA and AVX2 off         0 of 96
=============================================  ================  ===============

In the KLU failure the solver named the damping rppd's inner node as
singular, and both failing orderings, rerun in the same order with an ideal
797 ohm in place of each rppd, found their operating point in the first gmin
stepping. Without the first Newton solve
the stepping fails more often, and none of the other three remedies holds:

- Pivots of a hundredth (``pivrel=1e-2``) failed the sign-off's own deck at
  ff, 3.6 V, 85 C on a fresh extraction, which passes with the default; it
  moves the failures rather than removing them.
- The thermal nodes cannot be named from a bench: the extraction numbers the
  HBT instances anew each time, and the sign-off turns a name ``x.y`` below
  the macro into ``x_y``.
- With the MIM on the input and the rppd on the middle node, drawn and
  signed off once, the differential input resistance read -17.1 ohm at
  1.25 GHz (ff, 0 C) and -31.6 ohm in a mismatch sample, where the drawing
  with the rppd on the input reads 3.59 ohm at least, 2.71 ohm under
  mismatch. The node between capacitor and resistor carries the long
  strap's capacitance. Behind the resistor that adds a positive conductance
  at the input, behind the capacitor a negative one: for a middle node that
  follows the input, 20 fF there gives +0.069 and -0.064 mS at 1.25 GHz
  (800 ohm, 0.25 pF). The swap was undone.

A second attempt inside the deck after a failed operating point does not
help either: the sign-off fails any run whose log holds an ngspice error.
The damping stays as signed off, and the risk stays open: on another
machine a hot enabled deck can lose its operating point, about once in 500
orderings by the runs above.

Damping capacitors under the neutralisation feed check
------------------------------------------------------

The first clean-clone ``.ci/run`` to reach ``make feeds`` with the damping
drawn failed it: the feed check took every cap_cmim for a neutralisation
capacitor, and the damping capacitors' bottom plates read 24.17 and 13.69 ohm
from their middle nets against its 10 ohm. The check now tells the damping
capacitors by their node between capacitor and resistor and holds them to
5 ohm, a few ohm against the 800 ohm rppd. They miss that too, as extracted,
and the miss stands in signoff/pending with its figures (Layout,
neutralisation feed).

Bandwidth with slow HBTs against fast MIMs
------------------------------------------

The locked corners move the MIMs and the HBTs together. With ss MOS, slow
HBTs (hbt wcs), fast resistors and fast MIMs (res and cap bcs), 3.0 V and
85 C, the ac bench on the RC extraction of the filled macro read 5.937 GHz
against the 6 GHz row (``make crossings``, corner ss_slowhbt_low_hot), where
the locked ss_cold corner reads 6.247 GHz at 85 C. The neutralisation
capacitors are MIMs and follow the capacitor corner, while the pair's
collector-base charge that they cancel follows the HBT corner (cjc and cjep
13% up at hbt wcs, the MIM 10% down at cap bcs), so every stage is
under-neutralised there. In a hand run, stages 2 and 3 at the slow MIM's value
alone gave back 0.24 GHz of the 0.31 GHz, and stage 1 0.05 GHz.

The attempts below are hand runs of the ac and follower-step decks on that
extraction (ngspice, one thread), with parts added or resized in the
netlist, the bandwidth at the crossing and at ss, 3.0 V, 85 C with every
passive slow, the follower step at ss_cold. Junctions of an npn13G2 follow
the HBT corner, so they were tried as the neutralisation itself, with the MIM
cut by an estimate made before the junctions were measured (2.55 fF for each
base-emitter junction and 2.05 fF for each dummy at the slow corner), so
that the slow corner's neutralisation stayed about where it was.

========================================================  =========  =========  =========
Attempt                                                   Crossing   ss, 85 C   Follower
========================================================  =========  =========  =========
as drawn                                                  5.937      6.247      2.574%
8 base-emitter junctions a side, base on the input        5.836      6.088
16 base-emitter junctions a side, base on the output      5.764      5.964
6 cross-coupled dummies a side, collector on the output   5.889      6.165
12 cross-coupled dummies a side                           5.841      6.086
stages 2 and 3 at 110 fF                                  5.987      6.307      2.919%
tails at 88 fingers (4.4 mA)                              6.110      6.435      2.649%
========================================================  =========  =========  =========

A junction brings its own load with it. At 85 C and hbt wcs an Nx=1 device
gives 2.77 fF between base and emitter and hangs 1.82 fF from its base to
its collector on VCC, and a dummy with base and emitter joined gives 2.07 fF
and hangs 1.24 fF from its collector to the substrate. That load sits on a
stage output and costs more than the tracking gives back at every corner.
More MIM in stages 2 and 3 would reach the crossing, by its slope, only near
111 fF, and at 110 fF the follower step already reads 2.92% against the
listed 2.57%. Both were left out. The tails now carry 88 fingers of the 12.5 um unit, a 1:22 mirror and
4.4 mA, so the current density of every finger, and with it the tail
headroom at 3.0 V and 0 C, stays as it was. That adds 2.0 mW at tt. The
crossing and the locked corners still differ by the same 0.3 GHz, but every
stage has the margin to carry it. Drawn, the macro reads 6.114 GHz at the
crossing (``make crossings``), 6.438 GHz at ss, 3.0 V, 85 C, 2.651% for the
follower step and 44.23 mW at tt (``make signoff``).
