Crossings
=========

The locked corners pair each MOS corner with passives and HBT of the same
sense and with one end of each range (tt at 3.3 V and 27 C, ss_cold at 3.0 V
and 0 C, ff_hot at 3.6 V and 85 C). Before those corners count as closed, the
shortest bench of each block was run once, outside CI, at the crossings that
the specification's ranges of 3.0 to 3.6 V and 0 to 85 C allow. The ac bench
stands for the gain stages, the stability bench for the neutralisation and
the first stage's common-mode damping (whose rppd is slowest where the HBTs
are fast), and the powerdown and enable benches stand for the bias block,
with the powerdown_en bench for the EN input. The table on this
page is from the extracted layout of the filled
macro. The same target ran once on the schematic before the layout existed,
and that run is summarised at the end.

Running it
----------

The run is one make target::

    make crossings

It writes ``build/crossings/fixgain_crossings.toml`` with
``scripts/crossings_config.py`` and then runs::

    signoff sim build/crossings/fixgain_crossings.toml ac stability powerdown powerdown_en enable \
        --corner ff_low_cold,ff_low_hot,ss_high_cold,ss_high_hot,ss_bcs_low_cold,ss_bcs_low_hot,ss_bcs_high_cold,ss_bcs_high_hot,ff_wcs_low_cold,ff_wcs_low_hot,ff_wcs_high_cold,ff_wcs_high_hot,ss_mixed_high_hot,ss_slowhbt_low_cold,ss_slowhbt_low_hot \
        -j 8 --out build/crossings/run

The table of ``build/crossings/run/spec/table.md`` is printed at the end, and
``scripts/crossings_table.py`` writes the reStructuredText table below into
``build/crossings/table.rst``, one line for each figure, with the locked rows
on the same figure joined into one limit. The target draws the layout first.
Its last run took 18 min 55 s with five jobs while other runs shared the
machine.

The written configuration copies the macro's cell, the ``[spice]`` options
and the five benches from the main sign-off configuration, so it simulates
whatever that configuration simulates, which is now the macro extracted with
its wire resistance. The model's cells stay out, since no deck of the three
uses them. It carries the rows of the five benches, locked and the
project's, with their limits, without mismatch samples and without a corner,
supply or temperature of their own. The rows bound to one corner, the typical
gain of at least 6.5 V/V at tt and the power-down currents at ff_hot, are
printed at every crossing as information and gate nothing.

Crossing corners
----------------

===================  ===  ================  ==========  ===============
Corner               MOS  Passives and HBT  Supply (V)  Temperature (C)
===================  ===  ================  ==========  ===============
ff_low_cold          ff   bcs               3.0         0
ff_low_hot           ff   bcs               3.0         85
ss_high_cold         ss   wcs               3.6         0
ss_high_hot          ss   wcs               3.6         85
ss_bcs_low_cold      ss   bcs               3.0         0
ss_bcs_low_hot       ss   bcs               3.0         85
ss_bcs_high_cold     ss   bcs               3.6         0
ss_bcs_high_hot      ss   bcs               3.6         85
ff_wcs_low_cold      ff   wcs               3.0         0
ff_wcs_low_hot       ff   wcs               3.0         85
ff_wcs_high_cold     ff   wcs               3.6         0
ff_wcs_high_hot      ff   wcs               3.6         85
ss_mixed_high_hot    ss   wcs, HBT bcs      3.6         85
ss_slowhbt_low_cold  ss   bcs, HBT wcs      3.0         0
ss_slowhbt_low_hot   ss   bcs, HBT wcs      3.0         85
===================  ===  ================  ==========  ===============

The resistor, capacitor and HBT corners move together, except at
ss_mixed_high_hot and the two ss_slowhbt corners. At ss_mixed_high_hot fast
HBTs leak most while slow resistors give the least bleed, which is the
hardest case for the power-down VCE. At ss_slowhbt the pairs' collector-base
charge is largest while the MIM neutralisation is smallest, which is the
hardest case for the bandwidth (Design failures, bandwidth with slow HBTs
against fast MIMs). Each MOS corner set
against the other passives and HBT runs at both supply ends and both
temperature ends, because the benches are not hardest at the same end
(tail headroom and bandwidth suffer at 3.0 V, while power-down leakage and VCE
grow at 3.6 V and 85 C).

Results
-------

Every figure below meets its limit at every crossing. The table was written
by ``scripts/crossings_table.py`` from ``make crossings`` on the filled macro
extracted with its wire resistance, with 30 fF of neutralisation a side in
the first stage and 105 fF in the others, 4.4 mA tails, the EN pull-down, the stage-1
power-down clamp and the first stage's common-mode damping.

===================  ==========  ===============  =================================  =====  ========================  ======  =========
Corner               Supply (V)  Temperature (C)  Figure                             Value  Limit                     Status  Netlist
===================  ==========  ===============  =================================  =====  ========================  ======  =========
ff_low_cold          3           0                ac.bw_ghz (GHz)                    8.996  at least 6                met     extracted
ff_low_cold          3           0                ac.gain_1g (V/V)                   7.915  6.24 to 8.32              met     extracted
ff_low_cold          3           0                enable.settle_ns (ns)              20.49  at most 100               met     extracted
ff_low_cold          3           0                powerdown.idd_ua (uA)              3.538  at most 20 (information)  met     extracted
ff_low_cold          3           0                powerdown.vce_max (V)              1.193  at most 1.5               met     extracted
ff_low_cold          3           0                powerdown_en.en_open_mv (mV)       95.73  at most 1000              met     extracted
ff_low_cold          3           0                powerdown_en.idd_open_ua (uA)      3.538  at most 20                met     extracted
ff_low_cold          3           0                powerdown_en.idd_vil_ua (uA)       3.804  at most 20 (information)  met     extracted
ff_low_cold          3           0                stability.zin_cm_re_min_ohm (ohm)  2.869  at least 0                met     extracted
ff_low_cold          3           0                stability.zin_re_min_ohm (ohm)     3.591  at least 0                met     extracted
ff_low_hot           3           85               ac.bw_ghz (GHz)                    7.617  at least 6                met     extracted
ff_low_hot           3           85               ac.gain_1g (V/V)                   7.871  6.24 to 8.32              met     extracted
ff_low_hot           3           85               enable.settle_ns (ns)              20.52  at most 100               met     extracted
ff_low_hot           3           85               powerdown.idd_ua (uA)              5.73   at most 20 (information)  met     extracted
ff_low_hot           3           85               powerdown.vce_max (V)              1.333  at most 1.5               met     extracted
ff_low_hot           3           85               powerdown_en.en_open_mv (mV)       136.8  at most 1000              met     extracted
ff_low_hot           3           85               powerdown_en.idd_open_ua (uA)      5.73   at most 20                met     extracted
ff_low_hot           3           85               powerdown_en.idd_vil_ua (uA)       6.036  at most 20 (information)  met     extracted
ff_low_hot           3           85               stability.zin_cm_re_min_ohm (ohm)  3.063  at least 0                met     extracted
ff_low_hot           3           85               stability.zin_re_min_ohm (ohm)     3.751  at least 0                met     extracted
ss_high_cold         3.6         0                ac.bw_ghz (GHz)                    8.195  at least 6                met     extracted
ss_high_cold         3.6         0                ac.gain_1g (V/V)                   7.811  6.24 to 8.32              met     extracted
ss_high_cold         3.6         0                enable.settle_ns (ns)              21.05  at most 100               met     extracted
ss_high_cold         3.6         0                powerdown.idd_ua (uA)              3.378  at most 20 (information)  met     extracted
ss_high_cold         3.6         0                powerdown.vce_max (V)              1.176  at most 1.5               met     extracted
ss_high_cold         3.6         0                powerdown_en.en_open_mv (mV)       123.5  at most 1000              met     extracted
ss_high_cold         3.6         0                powerdown_en.idd_open_ua (uA)      3.378  at most 20                met     extracted
ss_high_cold         3.6         0                powerdown_en.idd_vil_ua (uA)       3.53   at most 20 (information)  met     extracted
ss_high_cold         3.6         0                stability.zin_cm_re_min_ohm (ohm)  2.92   at least 0                met     extracted
ss_high_cold         3.6         0                stability.zin_re_min_ohm (ohm)     4.409  at least 0                met     extracted
ss_high_hot          3.6         85               ac.bw_ghz (GHz)                    6.917  at least 6                met     extracted
ss_high_hot          3.6         85               ac.gain_1g (V/V)                   7.701  6.24 to 8.32              met     extracted
ss_high_hot          3.6         85               enable.settle_ns (ns)              20.98  at most 100               met     extracted
ss_high_hot          3.6         85               powerdown.idd_ua (uA)              4.951  at most 20 (information)  met     extracted
ss_high_hot          3.6         85               powerdown.vce_max (V)              1.314  at most 1.5               met     extracted
ss_high_hot          3.6         85               powerdown_en.en_open_mv (mV)       165.8  at most 1000              met     extracted
ss_high_hot          3.6         85               powerdown_en.idd_open_ua (uA)      4.951  at most 20                met     extracted
ss_high_hot          3.6         85               powerdown_en.idd_vil_ua (uA)       5.146  at most 20 (information)  met     extracted
ss_high_hot          3.6         85               stability.zin_cm_re_min_ohm (ohm)  3.164  at least 0                met     extracted
ss_high_hot          3.6         85               stability.zin_re_min_ohm (ohm)     4.674  at least 0                met     extracted
ss_bcs_low_cold      3           0                ac.bw_ghz (GHz)                    8.855  at least 6                met     extracted
ss_bcs_low_cold      3           0                ac.gain_1g (V/V)                   7.915  6.24 to 8.32              met     extracted
ss_bcs_low_cold      3           0                enable.settle_ns (ns)              22.58  at most 100               met     extracted
ss_bcs_low_cold      3           0                powerdown.idd_ua (uA)              3.538  at most 20 (information)  met     extracted
ss_bcs_low_cold      3           0                powerdown.vce_max (V)              1.193  at most 1.5               met     extracted
ss_bcs_low_cold      3           0                powerdown_en.en_open_mv (mV)       116.8  at most 1000              met     extracted
ss_bcs_low_cold      3           0                powerdown_en.idd_open_ua (uA)      3.538  at most 20                met     extracted
ss_bcs_low_cold      3           0                powerdown_en.idd_vil_ua (uA)       3.688  at most 20 (information)  met     extracted
ss_bcs_low_cold      3           0                stability.zin_cm_re_min_ohm (ohm)  2.954  at least 0                met     extracted
ss_bcs_low_cold      3           0                stability.zin_re_min_ohm (ohm)     3.591  at least 0                met     extracted
ss_bcs_low_hot       3           85               ac.bw_ghz (GHz)                    7.496  at least 6                met     extracted
ss_bcs_low_hot       3           85               ac.gain_1g (V/V)                   7.871  6.24 to 8.32              met     extracted
ss_bcs_low_hot       3           85               enable.settle_ns (ns)              22.77  at most 100               met     extracted
ss_bcs_low_hot       3           85               powerdown.idd_ua (uA)              5.719  at most 20 (information)  met     extracted
ss_bcs_low_hot       3           85               powerdown.vce_max (V)              1.333  at most 1.5               met     extracted
ss_bcs_low_hot       3           85               powerdown_en.en_open_mv (mV)       164.5  at most 1000              met     extracted
ss_bcs_low_hot       3           85               powerdown_en.idd_open_ua (uA)      5.719  at most 20                met     extracted
ss_bcs_low_hot       3           85               powerdown_en.idd_vil_ua (uA)       5.911  at most 20 (information)  met     extracted
ss_bcs_low_hot       3           85               stability.zin_cm_re_min_ohm (ohm)  3.144  at least 0                met     extracted
ss_bcs_low_hot       3           85               stability.zin_re_min_ohm (ohm)     3.747  at least 0                met     extracted
ss_bcs_high_cold     3.6         0                ac.bw_ghz (GHz)                    9.597  at least 6                met     extracted
ss_bcs_high_cold     3.6         0                ac.gain_1g (V/V)                   7.914  6.24 to 8.32              met     extracted
ss_bcs_high_cold     3.6         0                enable.settle_ns (ns)              21.2   at most 100               met     extracted
ss_bcs_high_cold     3.6         0                powerdown.idd_ua (uA)              5.634  at most 20 (information)  met     extracted
ss_bcs_high_cold     3.6         0                powerdown.vce_max (V)              1.177  at most 1.5               met     extracted
ss_bcs_high_cold     3.6         0                powerdown_en.en_open_mv (mV)       123.5  at most 1000              met     extracted
ss_bcs_high_cold     3.6         0                powerdown_en.idd_open_ua (uA)      5.634  at most 20                met     extracted
ss_bcs_high_cold     3.6         0                powerdown_en.idd_vil_ua (uA)       5.787  at most 20 (information)  met     extracted
ss_bcs_high_cold     3.6         0                stability.zin_cm_re_min_ohm (ohm)  2.686  at least 0                met     extracted
ss_bcs_high_cold     3.6         0                stability.zin_re_min_ohm (ohm)     3.588  at least 0                met     extracted
ss_bcs_high_hot      3.6         85               ac.bw_ghz (GHz)                    8.058  at least 6                met     extracted
ss_bcs_high_hot      3.6         85               ac.gain_1g (V/V)                   7.871  6.24 to 8.32              met     extracted
ss_bcs_high_hot      3.6         85               enable.settle_ns (ns)              21.26  at most 100               met     extracted
ss_bcs_high_hot      3.6         85               powerdown.idd_ua (uA)              8.261  at most 20 (information)  met     extracted
ss_bcs_high_hot      3.6         85               powerdown.vce_max (V)              1.314  at most 1.5               met     extracted
ss_bcs_high_hot      3.6         85               powerdown_en.en_open_mv (mV)       165.8  at most 1000              met     extracted
ss_bcs_high_hot      3.6         85               powerdown_en.idd_open_ua (uA)      8.261  at most 20                met     extracted
ss_bcs_high_hot      3.6         85               powerdown_en.idd_vil_ua (uA)       8.455  at most 20 (information)  met     extracted
ss_bcs_high_hot      3.6         85               stability.zin_cm_re_min_ohm (ohm)  2.935  at least 0                met     extracted
ss_bcs_high_hot      3.6         85               stability.zin_re_min_ohm (ohm)     3.763  at least 0                met     extracted
ff_wcs_low_cold      3           0                ac.bw_ghz (GHz)                    7.682  at least 6                met     extracted
ff_wcs_low_cold      3           0                ac.gain_1g (V/V)                   7.814  6.24 to 8.32              met     extracted
ff_wcs_low_cold      3           0                enable.settle_ns (ns)              20.43  at most 100               met     extracted
ff_wcs_low_cold      3           0                powerdown.idd_ua (uA)              2.12   at most 20 (information)  met     extracted
ff_wcs_low_cold      3           0                powerdown.vce_max (V)              1.193  at most 1.5               met     extracted
ff_wcs_low_cold      3           0                powerdown_en.en_open_mv (mV)       95.73  at most 1000              met     extracted
ff_wcs_low_cold      3           0                powerdown_en.idd_open_ua (uA)      2.12   at most 20                met     extracted
ff_wcs_low_cold      3           0                powerdown_en.idd_vil_ua (uA)       2.387  at most 20 (information)  met     extracted
ff_wcs_low_cold      3           0                stability.zin_cm_re_min_ohm (ohm)  3.067  at least 0                met     extracted
ff_wcs_low_cold      3           0                stability.zin_re_min_ohm (ohm)     4.389  at least 0                met     extracted
ff_wcs_low_hot       3           85               ac.bw_ghz (GHz)                    6.538  at least 6                met     extracted
ff_wcs_low_hot       3           85               ac.gain_1g (V/V)                   7.704  6.24 to 8.32              met     extracted
ff_wcs_low_hot       3           85               enable.settle_ns (ns)              20.35  at most 100               met     extracted
ff_wcs_low_hot       3           85               powerdown.idd_ua (uA)              3.439  at most 20 (information)  met     extracted
ff_wcs_low_hot       3           85               powerdown.vce_max (V)              1.332  at most 1.5               met     extracted
ff_wcs_low_hot       3           85               powerdown_en.en_open_mv (mV)       136.8  at most 1000              met     extracted
ff_wcs_low_hot       3           85               powerdown_en.idd_open_ua (uA)      3.439  at most 20                met     extracted
ff_wcs_low_hot       3           85               powerdown_en.idd_vil_ua (uA)       3.744  at most 20 (information)  met     extracted
ff_wcs_low_hot       3           85               stability.zin_cm_re_min_ohm (ohm)  3.268  at least 0                met     extracted
ff_wcs_low_hot       3           85               stability.zin_re_min_ohm (ohm)     4.642  at least 0                met     extracted
ff_wcs_high_cold     3.6         0                ac.bw_ghz (GHz)                    8.326  at least 6                met     extracted
ff_wcs_high_cold     3.6         0                ac.gain_1g (V/V)                   7.811  6.24 to 8.32              met     extracted
ff_wcs_high_cold     3.6         0                enable.settle_ns (ns)              19     at most 100               met     extracted
ff_wcs_high_cold     3.6         0                powerdown.idd_ua (uA)              3.378  at most 20 (information)  met     extracted
ff_wcs_high_cold     3.6         0                powerdown.vce_max (V)              1.176  at most 1.5               met     extracted
ff_wcs_high_cold     3.6         0                powerdown_en.en_open_mv (mV)       101    at most 1000              met     extracted
ff_wcs_high_cold     3.6         0                powerdown_en.idd_open_ua (uA)      3.378  at most 20                met     extracted
ff_wcs_high_cold     3.6         0                powerdown_en.idd_vil_ua (uA)       3.647  at most 20 (information)  met     extracted
ff_wcs_high_cold     3.6         0                stability.zin_cm_re_min_ohm (ohm)  2.658  at least 0                met     extracted
ff_wcs_high_cold     3.6         0                stability.zin_re_min_ohm (ohm)     4.414  at least 0                met     extracted
ff_wcs_high_hot      3.6         85               ac.bw_ghz (GHz)                    7.028  at least 6                met     extracted
ff_wcs_high_hot      3.6         85               ac.gain_1g (V/V)                   7.7    6.24 to 8.32              met     extracted
ff_wcs_high_hot      3.6         85               enable.settle_ns (ns)              18.8   at most 100               met     extracted
ff_wcs_high_hot      3.6         85               powerdown.idd_ua (uA)              4.965  at most 20 (information)  met     extracted
ff_wcs_high_hot      3.6         85               powerdown.vce_max (V)              1.314  at most 1.5               met     extracted
ff_wcs_high_hot      3.6         85               powerdown_en.en_open_mv (mV)       138.9  at most 1000              met     extracted
ff_wcs_high_hot      3.6         85               powerdown_en.idd_open_ua (uA)      4.965  at most 20                met     extracted
ff_wcs_high_hot      3.6         85               powerdown_en.idd_vil_ua (uA)       5.274  at most 20 (information)  met     extracted
ff_wcs_high_hot      3.6         85               stability.zin_cm_re_min_ohm (ohm)  3.084  at least 0                met     extracted
ff_wcs_high_hot      3.6         85               stability.zin_re_min_ohm (ohm)     4.683  at least 0                met     extracted
ss_mixed_high_hot    3.6         85               ac.bw_ghz (GHz)                    8.559  at least 6                met     extracted
ss_mixed_high_hot    3.6         85               ac.gain_1g (V/V)                   7.878  6.24 to 8.32              met     extracted
ss_mixed_high_hot    3.6         85               enable.settle_ns (ns)              20.87  at most 100               met     extracted
ss_mixed_high_hot    3.6         85               powerdown.idd_ua (uA)              5.057  at most 20 (information)  met     extracted
ss_mixed_high_hot    3.6         85               powerdown.vce_max (V)              1.33   at most 1.5               met     extracted
ss_mixed_high_hot    3.6         85               powerdown_en.en_open_mv (mV)       165.8  at most 1000              met     extracted
ss_mixed_high_hot    3.6         85               powerdown_en.idd_open_ua (uA)      5.057  at most 20                met     extracted
ss_mixed_high_hot    3.6         85               powerdown_en.idd_vil_ua (uA)       5.251  at most 20 (information)  met     extracted
ss_mixed_high_hot    3.6         85               stability.zin_cm_re_min_ohm (ohm)  2.876  at least 0                met     extracted
ss_mixed_high_hot    3.6         85               stability.zin_re_min_ohm (ohm)     1.992  at least 0                met     extracted
ss_slowhbt_low_cold  3           0                ac.bw_ghz (GHz)                    7.153  at least 6                met     extracted
ss_slowhbt_low_cold  3           0                ac.gain_1g (V/V)                   7.807  6.24 to 8.32              met     extracted
ss_slowhbt_low_cold  3           0                enable.settle_ns (ns)              22.62  at most 100               met     extracted
ss_slowhbt_low_cold  3           0                powerdown.idd_ua (uA)              3.433  at most 20 (information)  met     extracted
ss_slowhbt_low_cold  3           0                powerdown.vce_max (V)              1.181  at most 1.5               met     extracted
ss_slowhbt_low_cold  3           0                powerdown_en.en_open_mv (mV)       116.8  at most 1000              met     extracted
ss_slowhbt_low_cold  3           0                powerdown_en.idd_open_ua (uA)      3.433  at most 20                met     extracted
ss_slowhbt_low_cold  3           0                powerdown_en.idd_vil_ua (uA)       3.583  at most 20 (information)  met     extracted
ss_slowhbt_low_cold  3           0                stability.zin_cm_re_min_ohm (ohm)  3.221  at least 0                met     extracted
ss_slowhbt_low_cold  3           0                stability.zin_re_min_ohm (ohm)     5.102  at least 0                met     extracted
ss_slowhbt_low_hot   3           85               ac.bw_ghz (GHz)                    6.114  at least 6                met     extracted
ss_slowhbt_low_hot   3           85               ac.gain_1g (V/V)                   7.694  6.24 to 8.32              met     extracted
ss_slowhbt_low_hot   3           85               enable.settle_ns (ns)              22.99  at most 100               met     extracted
ss_slowhbt_low_hot   3           85               powerdown.idd_ua (uA)              5.549  at most 20 (information)  met     extracted
ss_slowhbt_low_hot   3           85               powerdown.vce_max (V)              1.317  at most 1.5               met     extracted
ss_slowhbt_low_hot   3           85               powerdown_en.en_open_mv (mV)       164.5  at most 1000              met     extracted
ss_slowhbt_low_hot   3           85               powerdown_en.idd_open_ua (uA)      5.549  at most 20                met     extracted
ss_slowhbt_low_hot   3           85               powerdown_en.idd_vil_ua (uA)       5.74   at most 20 (information)  met     extracted
ss_slowhbt_low_hot   3           85               stability.zin_cm_re_min_ohm (ohm)  3.442  at least 0                met     extracted
ss_slowhbt_low_hot   3           85               stability.zin_re_min_ohm (ohm)     5.294  at least 0                met     extracted
===================  ==========  ===============  =================================  =====  ========================  ======  =========

The gain at 1 GHz stays between 7.694 and 7.915 V/V. Against the typical
7.853 V/V of ``signoff run signoff/fixgain.toml`` on the same macro, that is
-2.0% to +0.8%, inside the specification's 4% window. The lowest bandwidth,
6.11 GHz, is at ss_slowhbt_low_hot, below the 6.44 GHz that the locked
ss_cold corner reaches at 85 C, since there the HBTs are slow and the MIMs
fast. The lowest real part of the differential input impedance is 1.99 ohm,
near 9.0 GHz at ss_mixed_high_hot, where the HBTs are fast and the MIMs
slow, and each input's with both driven is 2.66 ohm at least, at ff MOS
with wcs passives and HBT at 3.6 V and 0 C. The power-down current follows
the resistor corner rather than the MOS corner, since the three tail bleeds
carry most of it, and it peaks at 8.26 uA with bcs resistors at 3.6 V and
85 C. The highest power-down VCE is 1.333 V, at ss MOS with bcs passives and
HBT at 3.0 V and 85 C, with no input difference. With 200 mV of either sign
at the source the clamp holds it at 1.256 V at most, and at 1.254 V at
ss_mixed_high_hot. An open EN sits at 166 mV at most, and EN at 1.0 V draws
8.46 uA at most. The slowest enable settling is 23.0 ns, at
ss_slowhbt_low_hot. The rows at the ends of the input common-mode range run
here at VCC - 1.8 V only, since the crossings configuration drops each row's
own conditions.

The enable deck at ss_bcs_high_cold found no operating point by gmin stepping
and went on from ngspice's transient operating point. It starts in power-down
and EN stays low for its first 3 ns, and its settling of 21.21 ns lies among
the others, but that one figure comes from a less certain start.

Schematic run and the operating point of the enable bench
---------------------------------------------------------

Before the layout, the same target ran on the schematic with estimated wire
loads and 50 fF neutralisation. Every figure met its limit there too, with the
gain between 7.705 and 7.921 V/V, the bandwidth at least 7.25 GHz, the
power-down current at most 8.26 uA and the settling at most 19.6 ns.

A first schematic run lost one figure. With the fixture's operating-point
hints (BIAS at 0.85 V, stage outputs at VCC - 1.6 V, tails at VCC - 2.6 V and
VCC - 2.4 V), the enable bench gave no ``settle_ns`` at ff_low_hot and
ss_bcs_low_hot. ngspice received NaN from the HBT self-heating, then failed
gmin stepping, source stepping and the transient operating point. The hints
describe the enabled macro, while the enable and powerdown decks start with EN
low, where BIAS sits near 8 mV. Operating-point runs of the failing deck in a
scratch copy converged with the hints dropped, moved or changed, all at the
same power-down point, so convergence from those hints was a matter of luck.
The hints now sit in ``benches/hints_enabled.inc``, which only the decks that
start enabled include (ac, ac_tail, noise, power and tran), and the enable and
powerdown decks start with no hint.
