Design review
=============

The plan was reviewed before any circuit existed (rows 1 to 8), the first
transistor cut again before the layout (rows 9 to 16), and the drawn macro
with its wire resistance extracted (rows 17 to 21), and the drawn macro with
its model on the RC extraction (rows 22 to 26), and the regrouped arrays on
the RC extraction, with their neutralisation and enable bench (rows 27 to
30), and the finished tile driven as a TIA drives it (rows 31 to 35), and
the crossing of slow HBTs with fast MIMs (row 36). Each finding has its
failing case, its severity, the fix or the reason for none, and the run or
test that covers it. Two faults met on the first transistor runs themselves,
the review of the regrouped arrays that fixed row 21, the review of the
power-down changes and the review of the common-mode damping that fixed rows
31 and 32 follow the table with the same treatment. The figures of rows 31
to 34 are from the last ``make signoff`` on the RC extraction of the filled
macro unless they say otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 34 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Gain under mismatch at tt, 12 seeds: four Nx=1 instances a device give
       7 to 9% at 3 sigma over three stages
     - serious
     - Every pair device and diode is sixteen separate Nx=1 instances (the
       ``hbt16`` group in the gain stage), so RE is 1.8 ohm with about
       0.045 ohm sigma
     - rows gain_1g_mismatch_low and _high, goals gain_spread_low and _high
   * - 2
     - Typical silicon after a C-only extraction: one ohm of strap imbalance
       moves a stage by about 2% and the extraction cannot see it
     - serious
     - Estimated strap resistors sit in the schematic, diode straps as copies
       of the emitter strap (0.1 ohm each). The layout script and its strap
       test come with the layout, with a 'tool:' pending row for the extraction
     - the one-ohm strap run in the strap budget document; the strap test
       is pending with the layout
   * - 3
     - EN low at 3.6 V and 85 C: stage-1 pair VCE is 1.8 V less VBE at leakage,
       above 1.5 V
     - serious
     - An rhigh bleed on each tail node that the switch does not cut keeps
       the pair at a few uA
     - row vce_max_powerdown
   * - 4
     - 3 sigma output offset of 95 to 110 mV with four-instance devices,
       against the 80 mV design target
     - minor
     - The devices of row 1
     - figure ac.offset_mv of the mismatch run (a design figure)
   * - 5
     - ff_hot, EN low: 200 uA through a 500 ohm switch lifts BIAS to 100 mV
       and the tails leak about 24 uA
     - minor
     - Switch at most 150 ohm at ff_hot; the powerdown bench keeps IREF
       flowing
     - row powerdown_current
   * - 6
     - The thermal pole near 30 MHz puts a shelf under the band, and a 10 MHz
       reference would read -3 dB too low
     - minor
     - Bandwidth taken against the 1 GHz gain; the model bench prints the
       shelf, and the step record of ``make records`` measures it on the
       extracted macro, since ngspice's AC runs reverse the thermal part
       (design failures, thermal shelf reversed)
     - row bandwidth, figure model.shelf_model_pct
   * - 7
     - A model whose pair and load share one fitted resistance gives 8 alpha
       cubed whatever is fitted
     - minor
     - Pair and diode resistances fitted apart; the 1 GHz gain is never fitted
     - row model_agreement (0.18% at worst) and the planted fault
       pair_fourteen
   * - 8
     - Kind models runs no DRC or LVS on the drawn macro
     - not a fault
     - The drawn macro gets its own configuration of kind analog
     - signoff/fixgain_layout.toml
   * - 9
     - One KLayout-PCell npn13G2 with Nx=2 through ``signoff extract``: one
       emitter found unconnected and the match fails, while Nx=1 matches
     - serious
     - Every device is sixteen Nx=1 instances. At tt the ac bench reads
       7.858 V/V and 8.24 GHz at 85 C on the schematic
       (``signoff sim signoff/fixgain.toml ac --corner tt``)
     - LVS in the layout configuration
   * - 10
     - ss, 3.0 V, 85 C: 65 fF more on each inner net and 55 fF more on each
       output than the estimates take the bandwidth to 6.1 GHz
     - serious
     - Wiring budget of 50 fF more per inner net and 40 fF more per output;
       one stage drawn and extracted first and its nets measured; diode
       arrays folded onto their pair's columns
     - row bandwidth of both configurations, on the extracted macro
   * - 11
     - A wide output bus fed by sixteen emitters and tapped at one end adds
       about R/3 to the load, which the strap test as planned reads as zero
     - serious
     - The load wiring runs from the stage's supply point through both
       diodes to the output tap, the emitter wiring to where the sides'
       currents merge, both from a nodal solve over the drawn straps
     - the strap test (``tests/test_layout.py``)
   * - 12
     - A pair of 14 instances against diodes of 16 drops the macro to about
       7.44 V/V and fails no row, and a refitted model follows it
     - serious
     - The model bench prints the fitted diode resistance over the pair's
       emitter-path resistance, held to 0.98 to 1.02 by two rows and two
       goals; fitted over a current sweep
     - planted fault pair_fourteen, caught at a ratio of 0.877
   * - 13
     - A model without the moving pole of the starved side reads better than
       -40 dBc at 250 mVppd and 1 GHz while the transistors give about
       -31 dBc
     - minor
     - The tran bench prints the transistors' HD3 and the model is held to it
       within 3 dB at tt; the model carries every node capacitance and the
       diffusion charge
     - goal hd3_model_error_db
   * - 14
     - One stage's mid strap cut from eight Via1 cuts to one moves the stage
       by 14% on silicon, yet LVS matches and the C-only extraction shows
       nothing
     - minor
     - The layout fault is a slip the strap test catches, run as a command
       fault
     - fault ``strap_via`` of the layout configuration
   * - 15
     - vce.inc probed emp, topp and midbp, which merge into other nets once
       the wire-load resistors go, and a B-source on a missing node voids the
       run
     - minor
     - The probes use only the supply, mid, output and tail nets, which the
       extracted macro keeps
     - rows vce_max and vce_max_powerdown on the extracted macro
   * - 16
     - The enable bench ran 200 ns at 5 ps steps for a settling of about
       20 ns
     - minor
     - 150 ns, which is the 20 ns edge, the 100 ns limit and the 30 cycles
       that the settling measurement holds at the end, so any settling up to
       the limit is still measured
     - row enable_settle
   * - 17
     - The drawn macro extracted with wire resistance: worst bandwidth
       4.99 GHz at ss, 3.0 V and 85 C against 6.50 GHz with capacitance only,
       4 of 9 corner and temperature points under 6 GHz
     - serious
     - ``parasitics = "rc"`` on the macro in both configurations; the 'tool:'
       pending row says what the extraction leaves out, the wires into an
       npn13G2, and names the strap solve that stands in
     - row bandwidth of both configurations, on the RC extraction
   * - 18
     - Tail sources up to 35 mV above the reference's on a 0.8 um Metal3 VSS
       rail, over the kit's density in the bridges: supply current 10.06 mA
       against 12.87 mA at tt
     - serious
     - VSS on a TopMetal2 bus under the tails; the reference's four fingers
       in the tail rows, each on its own stage's source strip; every supply,
       tail and strap conductor in the strap record with its DC current
     - RC-extracted supply current within 0.50% of the schematic's at tt
       (layout document); the density test in ``tests/test_layout.py``
   * - 19
     - Neutralisation capacitors 76 to 108 ohm of extracted wiring from their
       nets, which cost 0.4 to 1.5 GHz
     - serious
     - Each capacitor at the left end of its array, its bottom plate abutting
       its input track and its top plate strapped to the output track
     - ``make feeds`` on the sign-off's RC extraction, every terminal within
       7.4 ohm of its net
   * - 20
     - Base, middle and output lines about 28 ohm end to end, which no
       extraction sees since every npn13G2 terminal joins its net's node
     - serious
     - The strap solve reports each line's end-to-end and effective
       resistance; tracks of 3 um Metal5 and TopMetal1 over eight columns
     - the line bound of 3 ohm in ``tests/test_layout.py``, 2.68 ohm at worst
   * - 21
     - 8% bandwidth margin with capacitance only, a third of the
       bandwidth lost to wiring; fewer instances fail the mismatch rows
     - serious
     - Sixteen instances kept; each half regrouped as a cross-coupled quad so
       every line spans eight columns; neutralisation raised to 105 fF; a
       project goal of 7.2 GHz on the RC extraction
     - goal bandwidth_margin of the layout configuration; met at 7.30 GHz
       until the first stage's neutralisation was cut (row 28), now 6.38 GHz
       and pending
   * - 22
     - Gain window under mismatch judged at tt alone; at ss, 3.0 V, 85 C
       mean - 3 sigma was 0.959 of the typical gain with 12 seeds
     - serious
     - Project rows of 30 samples at ss, 3.0 V, 85 C and ff, 3.6 V, 0 C, with
       goals on their mean -+ 3 sigma over the typical gain
     - rows gain_1g_mismatch_low_ss_85 and gain_1g_mismatch_high_ff_0, goals
       gain_spread_mismatch_low and _high (7.622 and 8.043 V/V, 0.967 and
       1.021 of 7.879, the last ``signoff run`` on the extracted macro)
   * - 23
     - EN left open: at ff, 3.6 V, 85 C an EN at 0.8 to 1.6 V draws 44 to
       288 uA, and a line leaking equally to both rails turns the macro on
     - serious
     - An sg13_hv_nmos pull-down (0.3 um by 10 um, gate at VCC) on EN, sized
       in the review of the power-down changes below, and a long-channel input
       inverter; an open EN now sits at 112 to 139 mV and the supply current
       stays at 2.12 to 8.27 uA. With the pull-down left out of the
       schematic, the long-channel inverter alone kept the supply current
       at 10.5 uA at ff_hot, but the open EN sat at VCC/2 between the two
       leaks, so the EN level is held by a row of its own
     - rows en_open_level (at most 1.0 V), powerdown_current_en_open (every
       corner) and powerdown_current_en_low_limit (EN at 1.0 V, ff_hot),
       powerdown_en bench on the extracted macro
   * - 24
     - The reference keeps flowing in power-down (208 uA from the supply at
       ff, 3.6 V, 85 C) and the datasheet said the supply falls under 10 uA
     - minor
     - The powerdown bench prints the reference current and the supply's
       total; the datasheet says the reference flows and that EN gates it
     - figures iref_ua and supply_ua of the powerdown bench
   * - 25
     - In power-down each stage keeps a gain of about 2, so a 200 mV input
       difference lifts the stage-1 pair VCE to 1.53 V at ff, 3.6 V, 85 C
     - serious
     - A PMOS clamp across the stage-1 outputs, on in power-down (a stronger
       bleed cannot do it, row g below); with -+200 mV at the source the
       highest VCE is 1.24 V at ff, 3.6 V, 85 C, and 1.528 V with the clamp
       left out of the schematic
     - row vce_max_powerdown, whose powerdown bench now runs 0 and -+200 mV
       at the source (1.316 V at worst, set by the run with no input
       difference)
   * - 26
     - The fit held the pair's collector at its base, the diode's own
       fixture, so resistance_ratio read 1.000000 at every corner; the mid
       node counted twelve dummies where six are drawn (39.5 against
       28.3 fF)
     - serious
     - The pair fitted at the stages' mean collector and base levels from the
       extracted macro's run, the diode stack as it sits with its straps, six
       dummies a mid node; the ratio now reads 1.0052 to 1.0056 and moves with
       the pair's VCB (1.0075 at 0 V, 1.0020 at 0.2 V)
     - rows resistance_ratio_low and _high, fault pair_fourteen (0.884 to
       0.887), ``tests/test_model_fit.py``
   * - 27
     - With 105 fF a side, about three times the pair's Cbc, each stage's
       neutralisation feeds current forward: a 4 mV source step overshot
       4.5% (tt), 5.1% (ss) and 3.6% (ff) with no peaking in the ac
       magnitude, and the bandwidth of 7.30 GHz was partly that zero
     - serious
     - A step bench and a row of at most 2% overshoot at every corner; the
       stage-1 neutralisation cut to 30 fF (row 28), which leaves 1.12%,
       1.38% and 0.91%; the bandwidth goal of 7.2 GHz is missed at 6.38 GHz
       after three attempts and stands in the pending list
     - row step_overshoot, step bench on the extracted macro
   * - 28
     - The real part of the differential input impedance was negative from
       about 1.2 GHz, down to -264 (tt), -277 (ss) and -272 ohm (ff) near
       3.2 GHz; from 25 ohm + 1 nH a side a 2 mV kick started an 11.3 GHz
       oscillation of 230 mVpp at the output (tt)
     - serious
     - Stage 1's neutralisation cut to 30 fF, about its Cbc and track
       coupling (34 fF turns the real part negative again); stages 2 and 3
       keep 105 fF. Lowest real part 2.81 to 3.42 ohm, kick ring under
       1 uV. Input damping (a series or shunt resistor) was run and not
       built
     - rows input_resistance (every corner) and kick_ring (tt), stability and
       kick benches on the extracted macro
   * - 29
     - The enable bench ran 150 ns at 5 ps steps, 15 minutes alone at ss on
       the RC extraction, with a 60-minute time-out
     - minor
     - EN rises at 3 ns and the run ends at 60 ns with 10 ps steps; the
       settling it reads moved by at most 0.004 ns (20.498, 22.318 and
       19.053 ns before, 20.496, 22.314 and 19.054 ns after, tt, ss and ff)
       and the three corners took 1 min 55 s together
     - row enable_settle; ``signoff sim signoff/fixgain.toml enable --corner
       tt,ss_cold,ff_hot``
   * - 30
     - The README's preamble and areas, the layout document's checks and its
       feed table were stale
     - minor
     - Regenerated from the last whole RC run; each figure names its run
     - README results, layout document
   * - 31
     - Both inputs driven together: each input pair is an emitter follower
       into its tail node, and the real part of each input's impedance was
       negative from 0.16 to 25 GHz, -104 to -118 ohm near 0.8 GHz at every
       corner; a 2 mV common-mode kick from 12.5 ohm + 2 nH a side grew
       from 4.7 to 22 mVpp of input common mode in 3 ns (tt)
     - serious
     - Each stage-1 input joined to the middle node of the other side's
       diode stack through 800 ohm of rppd and 0.25 pF of MIM. That node
       follows the input for the difference, so only the common mode sees
       the resistor. A series R-C at the tail made it worse (design
       failures, tail-node damping that made the common mode worse). Lowest
       real part now 2.59 ohm (ff, 0 C) to 3.34 ohm
     - locked row input_resistance_cm at every corner, 0 to 85 C; the
       stability bench; ``make sources`` (common-mode kick from every
       source)
   * - 32
     - Under mismatch (12 seeds at tt and ff, 0 and 85 C) the differential
       input resistance read negative in 15 of 48 samples, lowest -4.7 ohm
       near 9 GHz (ff, 85 C), where the common-mode resistance was -17 to
       -33 ohm
     - serious
     - The damping of row 31. Lowest over 12 seeds at each corner at 0 and
       85 C now 3.09 ohm (ff, 0 C); nominal 3.59 to 4.63 ohm
     - locked rows input_resistance_mismatch and input_resistance
   * - 33
     - From an npn13G2 emitter follower a side (4 devices at 2 mA, base fed
       from 400 ohm) a 4 mV step overshot 2.2% (tt) and 2.5% (ss, 0 C); from
       25 ohm + 1 nH a side 21.6%, with 282 ps of settling
     - serious
     - A project row on the follower step at every corner. It reads 2.65%
       at ss, 0 C and stands in the pending list: series resistance at the
       input and less neutralisation in stages 2 and 3 were tried, and the
       cut that met the row took the bandwidth under 6 GHz with the fill
       extracted as metal (design failures, step from an emitter-follower
       source). The sources the macro is stable with and those within 2%
       are measured and stated in the datasheet
     - row step_overshoot_follower (pending); ``make sources`` (Source
       impedance record)
   * - 34
     - EN low at ff, 3.6 V, 85 C with 100 mV in: the highest VCE rises about
       one for one as the input common mode falls, 1.39 V at 100 mV and
       1.44 V at 150 mV under VCC - 1.8 V
     - minor
     - The datasheet gives an input common-mode range of VCC - 1.8 V
       +-150 mV, and the VCE and gain rows run at both ends. At the lower
       end and 200 mV in, the highest VCE with EN low reads 1.470 V (tt,
       3.6 V, 85 C) against 1.5 V, so the power-down state was not changed;
       enabled it reads 1.230 V, and the gain 7.700 to 7.921 V/V
     - rows vce_max_cm_range, vce_max_powerdown_cm_range,
       gain_1g_cm_range_low and _high, goals gain_spread_cm_range_low and
       _high
   * - 35
     - EN rising after a long power-down, input common mode VCC - 1.95 V,
       3.6 V, 85 C: the stage-1 VCE passes 1.5 V for nanoseconds
     - minor
     - The datasheet holds that end to a steady EN
     - none; VCE rows hold EN steady
   * - 36
     - Slow HBTs against fast passives, ss, 3.0 V, 85 C: MIM
       neutralisation falls as Cbc rises, 5.94 GHz
     - minor
     - Tails at 88 fingers, 4.4 mA: 6.11 GHz. HBT-junction neutralisers
       loaded more than they tracked
     - ``make crossings``, corner ss_slowhbt_low_hot

Found on the first transistor runs
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 34 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - a
     - ss process at 3.0 V and 85 C: bandwidth 5.6 GHz against 6 GHz (ac
       bench, schematic, ``signoff sim`` at ss_cold), from the
       Miller charge of the pair's base-collector capacitance (about 30 fF a
       device) and 4 mA tails
     - serious
     - Tails raised to 4.2 mA and cross-coupled 50 fF MIM neutralisation
       capacitors added on each pair; 7.2 GHz at that point (ac bench,
       schematic, ``signoff run signoff/fixgain.toml``)
     - row bandwidth
   * - b
     - ff_hot mismatch samples: the operating point fails in the HBT
       self-heating loop (3 of 12 seeds)
     - minor
     - Operating-point hints in the bench fixture
     - the ac mismatch run at ff_hot

Review of the regrouped arrays
------------------------------

Before the arrays were redrawn, the proposed regrouping of each half as a
cross-coupled quad was reviewed by a reader who had only the specification,
the plan and the proposal, and who worked each case by hand with the kit's
extraction values.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 34 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - c
     - Each half's supply rail carries the differential current from one
       side's block to the other's, 54 um apart: each side's load gains
       0.10 ohm against the 0.05 ohm bound, 0.37% of gain over three stages
       and moving with tail current
     - serious
     - Supply rail of Metal2, TopMetal1 and TopMetal2 with a via field under
       every column (design failures, supply rail of the regrouped arrays)
     - strap test, +0.037 ohm on every side
   * - d
     - A net's two segments join in series, so at 0.4 um the effective line
       resistance is 8 to 9 ohm against a 3 ohm bound
     - serious
     - Input tracks of 3 um Metal5, output tracks of TopMetal1, taps straight
       up from their pads, via fields of the joins reaching back along the
       segments
     - line bound in ``tests/test_layout.py``, 2.68 ohm at worst
   * - e
     - At the centre the two nets of a kind must cross, which shorts them if
       both are drawn straight on one metal
     - minor
     - Side n joins on one straight vertical on the track's metal, side p
       crosses it on a Z of another metal
     - LVS in the layout configuration
   * - f
     - Two capacitor halves in the layout against one capacitor in the
       schematic fail LVS on area and perimeter
     - minor
     - The schematic holds what is drawn; the capacitors are now whole, one
       a side at the left end of each array
     - LVS in the layout configuration

Review of the power-down changes
--------------------------------

Before the pull-down on EN and the stage-1 power-down change (rows 23 and 25)
were drawn, the plan's bias and power-down sections were worked through by a
review that read only the specification and the plan. Its figures come from
schematic decks of one stage or the bias cell at the kit's corners (ngspice,
one thread), with 200 mV at the 100 ohm source where it applies. The fixes of
rows g to j and l are built as sized here, and each row's cover names the run
that now shows it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 34 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - g
     - A stronger stage-1 bleed cannot hold the VCE limit: at ff, 3.6 V,
       85 C with 200 mV in, 1.566 V at the planned 1.39 uA, 1.527 V at
       13 uA, 1.487 V at 50 uA; about 35 to 40 uA in stage 1 alone, twice the
       20 uA power-down limit
     - serious
     - Keep the 1 uA-class bleed and clamp the stage-1 outputs instead
     - row vce_max_powerdown, powerdown bench with 0 and -+200 mV at every
       corner at 3.6 V, 85 C, and the crossings run (``make crossings``) at
       hbt bcs, MOS ss, res wcs
   * - h
     - An sg13_hv_nmos clamp across the stage-1 outputs barely turns on, its
       source 2.6 V above its body: 244 mV left between the outputs and VCE
       1.465 V at hbt bcs, MOS ss, res wcs
     - serious
     - sg13_hv_pmos W=1u L=0.45u across the stage-1 outputs, gate on the
       restored EN: 4 mV left and VCE 1.250 to 1.266 V; enabled, stage-1
       bandwidth -0.1% and 0.2 pA of leakage
     - the same runs; enabled, the ac bench reads 7.302 GHz at ss, 3.0 V,
       85 C against 7.318 GHz before the clamp (extracted); the stability
       bench is not built yet (pending row stability)
   * - i
     - A weak pull-down fails: about 1.2 Mohm lets 1 uA into an open EN lift
       it to 0.78 V at ff, 3.6 V, 85 C (inverter 16 to 86 uA) and to 1.58 V
       at ss, 3.0 V, 0 C (macro on, 15 mA); equal leakage to both rails holds
       EN at VCC/2, above every inverter threshold (1.36 to 1.65 V)
     - serious
     - sg13_hv_nmos W=0.3u L=10u from EN to VSS, gate at VCC: 84 to 161 kohm,
       EN at 0.12 to 0.14 V against 1 uA from VCC or 2.85 Mohm to each rail;
       6 to 15 uA from the EN driver only while EN is high
     - rows en_open_level and powerdown_current_en_open, powerdown_en bench
       with EN open, 1 uA from VCC and 2.85 Mohm to each rail, at every
       corner
   * - j
     - The minimum EN inverter draws 17.7 uA at EN = 0.8 V and 142 uA at
       most at ff, 3.6 V, 85 C, so a driver low at 0.5 to 0.8 V breaks the
       power-down row
     - minor
     - A long-channel input inverter (PMOS 0.3u/2u, NMOS 0.3u/10u) before two
       minimum ones: 0.12 uA at 0.8 V, 57 uA at the switching point, enable
       2.5 ns slower; the datasheet states VIL 1.0 V and VIH 0.7 VCC
     - row powerdown_current_en_low_limit, powerdown_en bench with EN at
       1.0 V through 1 kohm; row enable_high_limit, power bench with EN at
       0.7 VCC
   * - k
     - A 1 us EN ramp releases the tails about 40 ns after its midpoint
     - minor
     - None; the datasheet specifies enable settling for edges of 10 ns or
       faster
     - the enable bench with its 100 ps edge
   * - l
     - The power-down VCE reads the stage nets, and on the extracted macro
       only nets labelled in the top cell can be probed
     - minor
     - None needed: the sign-off names the extracted nets after the
       schematic's through LVS, so the bench probes ``xdut.m1p`` and
       ``xdut.xs1.tail`` on the extracted macro as they are; only ports and
       ENR carry labels in the top cell
     - the powerdown bench on the extracted macro, which prints every
       stage's VCE

Checked and failing nothing: stages 2 and 3 in power-down (VCE 0.46 V with
the clamp, at most 0.55 V without), the stronger bleed enabled (gain -0.03%),
tail leakage at BIAS = 30 mV (20 nA for all three), and the tails within 1%
26.5 to 26.8 ns after EN. With these sizes the power-down current at ff,
3.6 V, 85 C comes to about 5.7 uA against 20 uA. As built, the powerdown bench
reads 8.27 uA there on the extracted macro, as before the change, since the
pull-down draws nothing with EN low and the clamp only joins two nodes.

Review of the common-mode damping
---------------------------------

Before the damping of rows 31 and 32 was drawn, the proposal (each input to
the other side's middle node through 1 kohm and 0.5 pF) was worked through by
a review that read only the specification, the plan and the proposal. Its
figures come from its own schematic decks of the macro built from the plan
(the kit's devices, the plan's lumped wiring capacitance and no wire
resistance; ngspice, one thread, fixed seeds through ``.option seed``), where
the undamped common-mode resistance reads -241 to -308 ohm against -104 to
-118 ohm on the extraction. It did not run the extracted macro, the kit's
rsil, the supply crossings, the follower step or the 30-sample rows.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 34 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - m
     - With 1 kohm the lowest common-mode resistance is negative near 19 to
       24 GHz in 6 of 7 corner points of its deck (-2.98 ohm at ff, 0 C), and
       a common-mode kick from 1 ohm + 0.6 nH a side there grows into a
       22.6 GHz oscillation of 203 mVpp. Above 5 GHz the branch adds at most
       1/R, and on the proposal's own figure (+1.4 ohm at ff, 0 C) the margin
       runs out at about 1.14 to 1.25 kohm, inside the rppd's slow corner
       and a drawing error
     - serious
     - The review proposed 5 ohm of rsil in each base line. Instead the
       rppd is 800 ohm: on the extraction, whose base wiring adds its own
       resistance, the lowest common-mode resistance falls steadily to the
       top of the sweep and reads 2.52 ohm at ff, 0 C (2.5 ohm with 900 ohm
       in a hand run), and no base resistor adds noise or bandwidth loss.
       At both ends of the common-mode range it reads 2.46 ohm at worst
       (ff, 0 C, +150 mV), and the review's kick from 1 ohm + 0.6 nH a side
       at ff, 0 C falls from 2.0 mVpp of input common mode to 43 nVpp 3 ns
       later (hand runs of the stability and kick decks on the extraction)
     - row input_resistance_cm; the stability bench at every corner and
       temperature
   * - n
     - The branch must cross from one input to the other side's array; 30 fF
       and 10 ohm of route on the middle-node side cost as much bandwidth as
       the branch (6.573 to 6.516 GHz at ss, 3.0 V, 85 C in its deck)
     - minor
     - The long part of each branch is a TopMetal1 strap behind the
       resistor, and the MIM sits on the middle track at the left end of the
       array. On the extraction the middle nodes carry 8.5 fF more (71 to
       74 fF) and the inputs 3.8 fF more; the branch and its wiring together
       cost 0.18 GHz at ss, 3.0 V, 85 C (6.42 to 6.24 GHz, hand runs), 0.07
       GHz of it the wiring
     - row bandwidth; the layout document, common-mode damping
   * - o
     - Seeds set through rndseed in .spiceinit gave two different offsets on
       two runs of one mismatch deck
     - minor
     - None needed: the sign-off sets ``.option seed`` in every sample's
       deck, and two sign-off runs of the 30-sample row at ss, 85 C on two
       extractions read the same 7.543872 V/V
     - rows with samples

Checked and failing nothing: the gain at 1 GHz (within 0.05%), the step from
50 ohm a side, the differential input resistance nominal and over 12 seeds at
every corner (4.9 to 6.4 ohm in its deck), the value of the capacitor from
0.25 to 2 pF (the lowest common-mode resistance moves by 0.02 ohm), the noise
at 1 GHz (1.12 nV/rtHz at tt in its deck, 3 nV limit), the power-down
operating point, the enable settling (15 to 18 ns), the 12.5 ohm + 2 nH
common-mode kick and the 25 ohm + 1 nH differential kick, which both die
away. A 5% mismatch of one branch's resistor gives 0.014 V/V from common mode
to differential output at 1 GHz, against 0.0037 V/V from the devices' own
mismatch; no row covers it.
