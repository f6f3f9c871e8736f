Design review
=============

The plan was reviewed before any circuit existed (rows 1 to 8), the first
transistor cut again before the layout (rows 9 to 16), and the drawn macro
with its wire resistance extracted (rows 17 to 21). Each finding has its
failing case, its severity, the fix or the reason for none, and the run or
test that covers it. Two faults met on the first transistor runs themselves,
and the review of the regrouped arrays that fixed row 21, follow the table
with the same treatment.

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
     - goal bandwidth_margin of the layout configuration, 7.31 GHz at worst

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
