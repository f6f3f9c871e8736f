fixgain datasheet
=================

fixgain is a fixed-gain differential post-amplifier for the receive lane of
an optical link, a hard macro in IHP SG13G2. It gives about 7.9 V/V (18 dB)
with more than 6 GHz of bandwidth and holds that gain without feedback, so it
adds no loop of its own inside the lane's equaliser and AGC loops.

Three DC-coupled stages are cascaded. Each is an npn13G2 differential pair
whose collectors are each loaded by two diode-connected npn13G2 of the same
size in series, so the stage gain is the diode count (2) and follows neither
the tail current nor the temperature. The tails are sg13_hv NMOS current
sources, mirrored 1:22 from the reference current, and EN switches them off.
A pull-down holds an open EN low, and in power-down a PMOS clamp joins the
two stage-1 outputs.
Each output sits two VBE below VCC, where the next stage's input wants it.

Ports
-----

======  =========  ====================  ==============================================
Port    Direction  Level                 Notes
======  =========  ====================  ==============================================
VCC     supply     3.0 to 3.6 V          the macro's only supply
VSS     ground     0 V                   substrate tie
INP     input      CM at VCC - 1.8 V     DC-coupled, 100 ohm differential source
INN     input      CM at VCC - 1.8 V
OUTP    output     CM near VCC - 2 VBE   each loaded by 200 fF
OUTN    output     CM near VCC - 2 VBE
IREF    input      200 uA sunk           reference current into the mirror
EN      input      VCC-level CMOS        high enables, low or open powers down
======  =========  ====================  ==============================================

Operating conditions
--------------------

================================  ==============================
Condition                         Range
================================  ==============================
Supply VCC                        3.0 V to 3.6 V
Temperature                       0 C to 85 C
Reference current into IREF       200 uA from a current source
Input common mode                 VCC - 1.8 V ± 150 mV (the 1.5 V
                                  VCE limit holds at the low end
                                  only while EN is steady)
Source                            100 ohm differential (The source,
                                  below)
Load on each output               200 fF
================================  ==============================

Electrical characteristics
--------------------------

The corners are tt (3.3 V, 27 C), ss_cold (ss MOS, 3.0 V, 0 C, slow passives
and HBTs) and ff_hot (ff MOS, 3.6 V, 85 C, fast passives and HBTs), and the
gain and bandwidth rows also run each corner at 0, 27 and 85 C. The mismatch
run draws 12 fixed seeds at tt.

.. electrical:begin

Figures of ``signoff run signoff/fixgain.toml`` (signoff 1.6c, verdict OPEN), written by scripts/datasheet_table.py (``make datasheet``). Extracted means the extracted layout of the drawn macro, model the Verilog-A model fitted at the same corner. Typical is tt at 27 C.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Source
   * - Differential gain at 1 GHz
     - every corner, 0 to 85 C
     - 7.705
     - 7.853
     - 7.914
     - V/V
     - extracted
   * - Gain under mismatch, mean ± 3 sigma
     - tt, 12 seeds
     - 7.681
     - 
     - 8.005
     - V/V
     - extracted
   * - Gain under mismatch, mean ± 3 sigma
     - ss, 3.0 V, 85 C and ff, 3.6 V, 0 C, 30 seeds
     - 7.567
     - 
     - 8.069
     - V/V
     - extracted
   * - Gain change, tails at 80% and 120%
     - tt
     - 
     - 0.0452
     - 
     - %
     - extracted
   * - -3 dB bandwidth, against the 1 GHz gain
     - every corner, 0 to 85 C
     - 6.439
     - 8.136
     - 9.755
     - GHz
     - extracted
   * - Gain at 1 GHz, input common mode VCC - 1.8 V ± 150 mV
     - every corner, 0 to 85 C
     - 7.7
     - 
     - 7.921
     - V/V
     - extracted
   * - Lowest differential input resistance, 10 MHz to 60 GHz
     - every corner, 0 to 85 C
     - 3.586
     - 4.014
     - 4.633
     - ohm
     - extracted
   * - Lowest differential input resistance under mismatch
     - every corner, 0 and 85 C, 12 seeds each
     - 3.088
     - 
     - 4.719
     - ohm
     - extracted
   * - Lowest common-mode input resistance, each input
     - every corner, 0 to 85 C
     - 2.587
     - 2.912
     - 3.338
     - ohm
     - extracted
   * - Ring 3 to 4 ns after a 2 mV kick
     - every corner, 25 ohm + 1 nH a side
     - 4.08e-06
     - 1.902e-05
     - 3.218e-05
     - mV
     - extracted
   * - Overshoot of a 4 mV source step
     - every corner, 50 ohm a side
     - 0.809
     - 0.983
     - 1.24
     - %
     - extracted
   * - Overshoot of a 4 mV source step
     - every corner, npn13G2 emitter follower a side
     - 1.926
     - 2.347
     - 2.651
     - %
     - extracted
   * - Input noise density at 1 GHz
     - source noiseless, every corner
     - 1.108
     - 1.108
     - 1.156
     - nV/rtHz
     - extracted
   * - Supply power, IREF included
     - tt
     - 
     - 44.23
     - 
     - mW
     - extracted
   * - Supply current with EN low, IREF excluded
     - ff_hot, 3.6 V, 85 C
     - 
     - 
     - 8.274
     - uA
     - extracted
   * - Settling after EN rises, to 1% of the 1 GHz gain
     - every corner
     - 19.12
     - 20.71
     - 22.49
     - ns
     - extracted
   * - Highest VCE, enabled, 250 mVppd out
     - every corner at 3.6 V, 85 C
     - 
     - 
     - 1.079
     - V
     - extracted
   * - EN level when left open
     - every corner, 1 uA into EN or 2.85 Mohm to each rail
     - 116.8
     - 120.3
     - 138.9
     - mV
     - extracted
   * - Supply current with EN open, IREF excluded
     - every corner, 1 uA into EN or 2.85 Mohm to each rail
     - 2.12
     - 3.953
     - 8.274
     - uA
     - extracted
   * - Supply current with EN at 1.0 V, IREF excluded
     - ff_hot, 3.6 V, 85 C
     - 
     - 
     - 8.584
     - uA
     - extracted
   * - Supply power change, EN at 0.7 VCC
     - every corner
     - 0.001158
     - 0.002622
     - 0.004657
     - %
     - extracted
   * - Highest VCE, EN low
     - every corner at 3.6 V, 85 C, 0 and -+200 mV in
     - 
     - 
     - 1.316
     - V
     - extracted
   * - Highest VCE, enabled, input common mode VCC - 1.8 V ± 150 mV
     - every corner at 3.6 V, 85 C
     - 
     - 
     - 1.23
     - V
     - extracted
   * - Highest VCE, EN low, input common mode VCC - 1.8 V ± 150 mV
     - every corner at 3.6 V, 85 C, 0 and -+200 mV in
     - 
     - 
     - 1.47
     - V
     - extracted
   * - Gain at 250 mVppd output, transient
     - every corner
     - 7.717
     - 7.783
     - 7.826
     - V/V
     - extracted
   * - HD3 at 250 mVppd output, 1 GHz
     - tt, transient
     - 
     - -29.79
     - 
     - dBc
     - extracted
   * - HD3 at 250 mVppd output, 1 GHz
     - every corner
     - -31.45
     - -29.07
     - -27.49
     - dBc
     - model
   * - Model gain error at 1 GHz
     - every corner, against the extracted macro
     - 
     - 0.467
     - 0.4738
     - %
     - model
   * - 1 MHz gain over the 1 GHz gain
     - every corner
     - 99.85
     - 99.97
     - 100.4
     - %
     - model
   * - Output offset, mean ± 3 sigma
     - tt, 12 seeds
     - -31.47
     - 0.1495
     - 31.77
     - mV
     - extracted
   * - IREF pin voltage at 200 uA
     - every corner, 0 to 85 C
     - 0.725
     - 0.812
     - 0.885
     - V
     - extracted
   * - Supply current with EN low, IREF included
     - ff_hot, 3.6 V, 85 C
     - 
     - 
     - 208.3
     - uA
     - extracted
   * - EN pull-down, EN open with 1 uA into it
     - every corner
     - 111.9
     - 111.9
     - 118.9
     - kohm
     - extracted
   * - EN input current, EN at VCC
     - every corner
     - 8.255
     - 10.26
     - 11.23
     - uA
     - extracted

.. electrical:end

The extracted figures are from the filled macro. Its extraction gives the
fill no capacitance of its own, so it reads the bandwidth at ss, 3.0 V, 85 C
at 6.44 GHz against 6.39 GHz for the drawn macro. Extracted with the fill
as floating metal, the same bench reads 6.28 GHz, still above the 6 GHz row
(``make wiring``, Layout document, Fill). With slow HBTs against fast
resistors and MIMs (ss MOS, 3.0 V, 85 C) the filled macro reads 6.11 GHz
(``make crossings``, corner ss_slowhbt_low_hot), the lowest bandwidth of any
corner run.

The common-mode damping at the inputs cost margin on two rows. When it was
drawn, with 4.2 mA tails, the bandwidth at ss, 3.0 V, 85 C fell from 6.42 to
6.25 GHz (6 GHz row) and at typical from 8.18 to 7.91 GHz, and the noise at
1 GHz rose from 1.12 to 1.17 nV/rtHz (3 nV/rtHz row), against the sign-off
run before it. About 0.07 GHz of the
bandwidth at ss, 3.0 V, 85 C is the damping strip's wiring and 0.11 GHz the
branches themselves (Design review, row n). At the lower end of the input
common-mode range the bandwidth there is 6.41 GHz (the ac bench of the
common-mode range rows in the last whole sign-off, which prints it but holds
no row to it); the sign-off's bandwidth row runs at VCC - 1.8 V only.

Curves
------

The frequency response of the extracted macro at the three corners. The
bandwidth is read against the 1 GHz gain, since the gain below the thermal
poles of the devices differs from it slightly (see below).

.. image:: frequency_response.png

The response to a 4 mV differential step at the source, from the extracted
macro with its wire resistance (``make records``). The step overshoots by
1.0% at tt, 1.2% at ss_cold and 0.8% at ff_hot, with a 10 to 90% rise of 47
to 51 ps, and the frequency response of the same run rises nowhere above its
1 GHz value. The sign-off's step bench holds the overshoot to 2% at every
corner, since an adaptive equaliser downstream must track any peaking of the
time response, and a different amount at each corner.

.. image:: step_response.png

The group delay of the same run from 100 MHz to 6 GHz. It averages 37.9 ps at
tt, 41.3 ps at ss_cold and 37.1 ps at ff_hot, and it varies by 1.5, 2.4 and
0.6 ps across that band (doc/records/frequency_response.csv).

.. image:: group_delay.png

The gain at 1 GHz against temperature, from the model refitted every 5 C at
each corner, with the extracted macro's points of the sign-off run beside it.
The gain falls by 0.6% to 1.4% from 0 to 85 C on the extracted macro. The
refitted model reads 0.4% to 0.5% above the transistor points, since it
carries the straps that the extraction leaves out, and falls by 0.6% to 1.4%.

.. image:: gain_temperature.png

The gain at 1 GHz against the tail current from 50% to 150% of nominal, from
the model.

.. image:: gain_tail.png

The third harmonic at 1 GHz against the output amplitude, from the model. At
250 mVppd the last pair swings its current between about 17% and 183% of
nominal, and the starved side's diodes work against the fixed output
capacitance. The specification's stretch figure of -40 dBc at 250 mVppd is
missed at every corner, by the transistors too (the tran bench reads about
-29 dBc at tt). The model reaches -40 dBc near 145 mVppd at tt.

.. image:: hd3_amplitude.png

Each plot is written by ``make records`` (scripts/plot_records.py and
scripts/plot_model_records.py), and their summaries are in doc/records/.

Low-frequency shelf
-------------------

Every device heats with its own current, with a thermal time constant of
about 8 ns (a pole near 20 MHz). Below that the pair and the diodes heat
differently with the signal, and the low-frequency gain moves away from the
1 GHz gain. A 4 mV step held for 100 ns on the extracted macro (``make
records``, doc/records/shelf.csv) gives a low-frequency gain of 100.04% of
the 1 GHz gain at tt, 99.92% at ss_cold and 100.40% at ff_hot. The model's AC
runs in the last sign-off give 99.97%, 99.85% and 100.36% (the 1 MHz row of
the table). In the step itself the output settles from 0.37% above its final value at tt (0.54%
at ss_cold) 1 ns after the edge, with the thermal time constant.

.. image:: shelf.png

ngspice's small-signal analysis of the kit's HBT card reverses the sign of
the thermal part, so an AC run of the transistors reads the shelf wrongly
(0.9% above the 1 GHz gain at tt); the design failure notes give the runs.

Output offset
-------------

The macro has no trim. Its output offset comes from the mismatch of the pairs
and the diode loads, amplified by the stages after them (8, 4 and 2 for the
three stages). The electrical characteristics give the mean and 3 sigma of the
differential output offset over the mismatch run. A following stage that is
DC-coupled must take this offset.

Using the macro
---------------

Sink 200 uA into IREF from a current source. The IREF pin is the gate line of
every tail, so it must carry nothing else, and the tails scale with it (the
gain moves by well under 1% for 20% of tail current). Drive EN from a
VCC-level CMOS output. Below 1.0 V is power-down and above 0.7 VCC enables
the macro, and the table gives the supply current and power at those two
levels. A pull-down, an sg13_hv NMOS of 0.3 um by 10 um with its gate at VCC,
holds an open EN low, so an EN left open is power-down even with 1 uA leaking
into it or 2.85 Mohm to each rail. While EN is high it draws about 10 uA from
the driver. The input inverter has long channels, so that an EN driver that
sits a little above ground draws no shoot-through current worth counting.

With EN low the tails are off and the supply current falls to
under 10 uA. The reference keeps flowing: the power-down switch shunts IREF to
VSS, so the 200 uA sunk into IREF is still drawn from the supply (208.27 uA in
all at ff, 3.6 V and 85 C, powerdown bench on the extracted macro in the last
sign-off run). Gate the reference with EN where the power-down budget counts
it. In power-down each stage still has a gain of about 2 at its bleed current,
so a DC difference at the input would lift a stage-1 pair's VCE. A PMOS across
the two stage-1 outputs, on while EN is low, holds them together, and the
table's highest VCE with EN low includes 200 mV of either sign at the source.
After EN rises the gain settles within 23 ns, about 3 ns of it in the
enable buffer.

Drive the inputs DC-coupled at VCC - 1.8 V from a differential source of about
100 ohm. The outputs sit two VBE below VCC, about VCC - 1.6 V, which is the
input level of a following stage of the same kind. Each output is meant to
drive about 200 fF. More load lowers the bandwidth, and the third harmonic at
a given swing grows with it.

The input common mode may sit anywhere within 150 mV of VCC - 1.8 V. At
both ends the gain at 1 GHz stays within 7.700 and 7.921 V/V over the
corners and temperatures. The highest VCE with EN low rises about one for one
as the input falls, and at the lower end with 200 mV at the source it reads
1.470 V against the 1.5 V limit (tt, 3.6 V, 85 C), so the range is no wider
than that. When EN rises after a long power-down at the low end, 3.6 V and
85 C, the stage-1 VCE passes 1.5 V for a few nanoseconds. Enable the macro
there with the input common mode nearer VCC - 1.8 V.

The source
~~~~~~~~~~

The table's figures are for a resistive source of 50 ohm a side, except the
emitter-follower step. Two local feedbacks sit at the input. The stages'
cross-coupled neutralisation adds negative resistance to the difference, so
the first stage, which faces the source, carries only 30 fF a side, about
its pair's collector-base capacitance, and stages 2 and 3 carry 105 fF. With
both inputs moving together, each input pair is an emitter follower into its
tail node, whose capacitance turns into negative resistance at the input.
Each input is therefore joined to the middle node of the other side's diode
stack through 800 ohm and 0.25 pF. For the difference that node follows the
input, so the branch carries no current, and the common mode sees 800 ohm to
a quiet node. The real part of the input impedance, differential and for
each input with both driven, then stays positive from 10 MHz to 60 GHz at
every corner, nominal and under mismatch (the table gives the lowest values),
so no passive source can make the macro oscillate in either mode.

``make sources`` drives the extracted macro from 12.5, 25 and 50 ohm a side
with 0, 0.5, 1 and 2 nH in series, and from an npn13G2 emitter follower a
side (four devices at 2 mA, base fed from 400 ohm), at the three corners
(doc/sources.rst, from its run of 2026-12-24 on the macro as signed off
here). With every one of these sources the loop resistance, source and input
together, stays positive in both modes and a 2 mV kick of either mode dies
away, so the macro is stable with all of them. The 4 mV step stays within 2%
overshoot from 12.5 to 50 ohm with no inductance (1.89% at worst, 12.5 ohm at
ss_cold). From the emitter follower it overshoots by 2.65% at ss_cold, over
the 2% of the step row, which stands unmet in the pending list (Design
failures, step from an emitter-follower source). Every source with 0.5 nH or
more in series overshoots by 3.7 to 9.4% at 0.5 nH and by 13 to 52% at 1 to
2 nH. A driver for this macro therefore sits beside it, with well under
0.5 nH a side, and leaves room for about 2.7% of overshoot at the slow
corner.

Model
-----

model/fixgain.va is a Verilog-A model of the macro for lane-level
simulation (``make model`` compiles it for ngspice). Its parameters are
printed as fit_* figures by the sign-off bench model at each corner, and it
agrees with the extracted macro on the 1 GHz gain within 0.48% and reads
0.34 to 0.39 GHz more bandwidth in the last sign-off run. The model carries
the straps, which the extraction leaves out, and leaves out the first
stage's common-mode damping, which takes about 0.2 GHz from the transistors.
doc/model.rst describes it.

Layout
------

.. layout:begin

The tile is 548.92 um by 76.41 um (41943 um2), with its origin at the lower left corner. It may be flipped about either axis, but not turned. These figures and the pin table are those of the LEF abstract ``lef/fixgain.lef``, written here by scripts/datasheet_table.py (``make datasheet``).

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Use
     - Layer
     - Edge
     - Along the edge (um)
   * - VCC
     - INOUT
     - POWER
     - TopMetal1
     - bottom, 0.3 um inside
     - x 187.96 to 190.96
   * - VSS
     - INOUT
     - GROUND
     - TopMetal2
     - bottom, 4.3 um inside
     - x 288.15 to 291.15
   * - INP
     - INPUT
     - ANALOG
     - Metal5
     - left
     - y 50.415 to 53.415
   * - INN
     - INPUT
     - ANALOG
     - Metal5
     - left
     - y 40.495 to 43.495
   * - OUTP
     - OUTPUT
     - ANALOG
     - Metal5
     - right
     - y 50.415 to 53.415
   * - OUTN
     - OUTPUT
     - ANALOG
     - Metal5
     - right
     - y 40.495 to 43.495
   * - IREF
     - INPUT
     - ANALOG
     - Metal2
     - left
     - y 14.9 to 15.9
   * - EN
     - INPUT
     - SIGNAL
     - Metal3
     - left
     - y 5.92 to 7.12

VCC lies 0.3 um inside the bottom edge on TopMetal1, at x 187.96 to 190.96 um, and no other TopMetal1 of the tile lies between it and that edge, so a TopMetal1 strap from the bottom reaches it. VSS lies 4.3 um inside the bottom edge on TopMetal2, at x 288.15 to 291.15 um, and no other TopMetal2 of the tile lies between it and that edge, so a TopMetal2 strap from the bottom reaches it.

.. layout:end

Inputs are on the left edge and outputs on the right edge. VCC runs on a bus
along the bottom edge and VSS on a bus under the tails. Each is fed at its
pin at the middle stage, so that the outer stages see equal drops, and the
rest of each bus is obstruction in the abstract. The abstract obstructs the
whole tile on every metal it uses, Metal1 to TopMetal2, less a lane from each
pin to its edge, so no wire may be routed over the macro. The layout document
describes the drawing.

.. image:: layout.png
