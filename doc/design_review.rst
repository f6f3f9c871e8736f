Design review
=============

The plan was reviewed before any circuit existed. Each finding below has its
failing case, its severity, the fix or the reason for none, and the run or test
that covers it. Rows 9 and 10 were found later, on the first transistor runs,
and got the same treatment.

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
     - Every pair device and diode is eight separate Nx=2 instances (the
       ``hbt8`` group in the gain stage), so RE is 1.8 ohm with 0.06 ohm sigma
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
     - Bandwidth taken against the 1 GHz gain; the ac bench prints the shelf
     - row bandwidth, figure ac.shelf_pct
   * - 7
     - A model whose pair and load share one fitted resistance gives 8 alpha
       cubed whatever is fitted
     - minor
     - Pair and diode resistances fitted apart; the 1 GHz gain is never fitted
     - row model_agreement and a planted fault that moves a model figure,
       both pending with the model
   * - 8
     - Kind models runs no DRC or LVS on the drawn macro
     - not a fault
     - The drawn macro gets its own configuration of kind analog
     - pending with the layout
   * - 9
     - ss process at 3.0 V and 85 C: bandwidth 5.6 GHz against 6 GHz (ac
       bench, schematic, ``signoff sim`` at ss_cold), from the
       Miller charge of the pair's base-collector capacitance (about 30 fF a
       device) and 4 mA tails
     - serious
     - Tails raised to 4.2 mA and cross-coupled 50 fF MIM neutralisation
       capacitors added on each pair; 7.2 GHz at that point (ac bench,
       schematic, ``signoff run signoff/fixgain.toml``)
     - row bandwidth
   * - 10
     - ff_hot mismatch samples: the operating point fails in the HBT
       self-heating loop (3 of 12 seeds)
     - minor
     - Operating-point hints in the bench fixture
     - the ac mismatch run at ff_hot
