Crossings
=========

The locked corners pair each MOS corner with passives and HBT of the same
sense and with one end of each range (tt at 3.3 V and 27 C, ss_cold at 3.0 V
and 0 C, ff_hot at 3.6 V and 85 C). Before those corners count as closed, the
shortest bench of each block was run once, outside CI, at the crossings that
the specification's ranges of 3.0 to 3.6 V and 0 to 85 C allow. The ac bench
stands for the gain stages, and the powerdown and enable benches stand for the
bias block. They ran on the schematic with estimated wire loads, with every
pair device and diode built from sixteen Nx=1 npn13G2 instances, so every
figure on this page is a schematic figure.

Running it
----------

The run is one make target::

    make crossings

It writes ``build/crossings/fixgain_crossings.toml`` with
``scripts/crossings_config.py`` and then runs::

    signoff sim build/crossings/fixgain_crossings.toml ac powerdown enable \
        --corner ff_low_cold,ff_low_hot,ss_high_cold,ss_high_hot,ss_bcs_low_cold,ss_bcs_low_hot,ss_bcs_high_cold,ss_bcs_high_hot,ff_wcs_low_cold,ff_wcs_low_hot,ff_wcs_high_cold,ff_wcs_high_hot \
        -j 2 --out build/crossings/run

The table of ``build/crossings/run/spec/table.md`` is printed at the end. The
enable bench takes one to two minutes a run, and the whole target took about
10 to 15 minutes on two cores.

The written configuration copies the cell, the ``[spice]`` options and the
three benches from the main sign-off configuration, so it simulates whatever
that configuration simulates (the schematic now, the extracted macro once the
cell has its layout). It carries the locked rows of the three benches with
their limits, without mismatch samples and without a corner, supply or
temperature of their own. The two rows that the lock binds to one corner, the
typical gain of at least 6.5 V/V at tt and the power-down current at ff_hot,
are printed at every crossing as information and gate nothing.

Crossing corners
----------------

=================  ===  ================  ==========  ===============
Corner             MOS  Passives and HBT  Supply (V)  Temperature (C)
=================  ===  ================  ==========  ===============
ff_low_cold        ff   bcs               3.0         0
ff_low_hot         ff   bcs               3.0         85
ss_high_cold       ss   wcs               3.6         0
ss_high_hot        ss   wcs               3.6         85
ss_bcs_low_cold    ss   bcs               3.0         0
ss_bcs_low_hot     ss   bcs               3.0         85
ss_bcs_high_cold   ss   bcs               3.6         0
ss_bcs_high_hot    ss   bcs               3.6         85
ff_wcs_low_cold    ff   wcs               3.0         0
ff_wcs_low_hot     ff   wcs               3.0         85
ff_wcs_high_cold   ff   wcs               3.6         0
ff_wcs_high_hot    ff   wcs               3.6         85
=================  ===  ================  ==========  ===============

The resistor, capacitor and HBT corners move together. Each MOS corner set
against the other passives and HBT runs at both supply ends and both
temperature ends, because the three benches are not hardest at the same end
(tail headroom and bandwidth suffer at 3.0 V, while power-down leakage and VCE
grow at 3.6 V and 85 C).

Results
-------

Every figure below meets its locked limit at every crossing. The values come
from ``build/crossings/run/spec/values.csv`` of ``make crossings``, on the
schematic.

The gain at 1 GHz stays between 7.705 and 7.921 V/V. Against the typical
7.858 V/V of ``signoff sim signoff/fixgain.toml ac --corner tt`` on the same
schematic, that is -2.0% to +0.8%, inside the specification's 4% window. The
lowest bandwidth, 7.25 GHz, is at ff MOS with wcs passives and HBT, 3.0 V and
85 C. The power-down current follows the resistor corner rather than the MOS
corner, since the three tail bleeds carry most of it, and it peaks at 8.26 uA
with bcs resistors at 3.6 V and 85 C. The slowest enable settling is 19.6 ns,
at ss MOS with bcs passives and HBT, 3.0 V and 0 C.

================  ==========  ===============  =====================  =====  ========================  ======
Corner            Supply (V)  Temperature (C)  Figure                 Value  Limit                     Status
================  ==========  ===============  =====================  =====  ========================  ======
ff_low_cold       3.0         0                ac.gain_1g (V/V)       7.920  6.24 to 8.32              met
ff_low_cold       3.0         0                ac.bw_ghz (GHz)        10.67  at least 6.0              met
ff_low_cold       3.0         0                powerdown.idd_ua (uA)  3.54   at most 20 (information)  met
ff_low_cold       3.0         0                powerdown.vce_max (V)  1.193  at most 1.5               met
ff_low_cold       3.0         0                enable.settle_ns (ns)  18.2   at most 100               met
ff_low_hot        3.0         85               ac.gain_1g (V/V)       7.873  6.24 to 8.32              met
ff_low_hot        3.0         85               ac.bw_ghz (GHz)        8.77   at least 6.0              met
ff_low_hot        3.0         85               powerdown.idd_ua (uA)  5.73   at most 20 (information)  met
ff_low_hot        3.0         85               powerdown.vce_max (V)  1.333  at most 1.5               met
ff_low_hot        3.0         85               enable.settle_ns (ns)  18.0   at most 100               met
ss_high_cold      3.6         0                ac.gain_1g (V/V)       7.819  6.24 to 8.32              met
ss_high_cold      3.6         0                ac.bw_ghz (GHz)        9.40   at least 6.0              met
ss_high_cold      3.6         0                powerdown.idd_ua (uA)  3.38   at most 20 (information)  met
ss_high_cold      3.6         0                powerdown.vce_max (V)  1.176  at most 1.5               met
ss_high_cold      3.6         0                enable.settle_ns (ns)  18.7   at most 100               met
ss_high_hot       3.6         85               ac.gain_1g (V/V)       7.705  6.24 to 8.32              met
ss_high_hot       3.6         85               ac.bw_ghz (GHz)        7.73   at least 6.0              met
ss_high_hot       3.6         85               powerdown.idd_ua (uA)  4.95   at most 20 (information)  met
ss_high_hot       3.6         85               powerdown.vce_max (V)  1.314  at most 1.5               met
ss_high_hot       3.6         85               enable.settle_ns (ns)  18.6   at most 100               met
ss_bcs_low_cold   3.0         0                ac.gain_1g (V/V)       7.919  6.24 to 8.32              met
ss_bcs_low_cold   3.0         0                ac.bw_ghz (GHz)        10.48  at least 6.0              met
ss_bcs_low_cold   3.0         0                powerdown.idd_ua (uA)  3.54   at most 20 (information)  met
ss_bcs_low_cold   3.0         0                powerdown.vce_max (V)  1.193  at most 1.5               met
ss_bcs_low_cold   3.0         0                enable.settle_ns (ns)  19.6   at most 100               met
ss_bcs_low_hot    3.0         85               ac.gain_1g (V/V)       7.872  6.24 to 8.32              met
ss_bcs_low_hot    3.0         85               ac.bw_ghz (GHz)        8.62   at least 6.0              met
ss_bcs_low_hot    3.0         85               powerdown.idd_ua (uA)  5.72   at most 20 (information)  met
ss_bcs_low_hot    3.0         85               powerdown.vce_max (V)  1.333  at most 1.5               met
ss_bcs_low_hot    3.0         85               enable.settle_ns (ns)  19.4   at most 100               met
ss_bcs_high_cold  3.6         0                ac.gain_1g (V/V)       7.921  6.24 to 8.32              met
ss_bcs_high_cold  3.6         0                ac.bw_ghz (GHz)        11.51  at least 6.0              met
ss_bcs_high_cold  3.6         0                powerdown.idd_ua (uA)  5.63   at most 20 (information)  met
ss_bcs_high_cold  3.6         0                powerdown.vce_max (V)  1.177  at most 1.5               met
ss_bcs_high_cold  3.6         0                enable.settle_ns (ns)  18.7   at most 100               met
ss_bcs_high_hot   3.6         85               ac.gain_1g (V/V)       7.875  6.24 to 8.32              met
ss_bcs_high_hot   3.6         85               ac.bw_ghz (GHz)        9.36   at least 6.0              met
ss_bcs_high_hot   3.6         85               powerdown.idd_ua (uA)  8.26   at most 20 (information)  met
ss_bcs_high_hot   3.6         85               powerdown.vce_max (V)  1.314  at most 1.5               met
ss_bcs_high_hot   3.6         85               enable.settle_ns (ns)  18.5   at most 100               met
ff_wcs_low_cold   3.0         0                ac.gain_1g (V/V)       7.819  6.24 to 8.32              met
ff_wcs_low_cold   3.0         0                ac.bw_ghz (GHz)        8.74   at least 6.0              met
ff_wcs_low_cold   3.0         0                powerdown.idd_ua (uA)  2.12   at most 20 (information)  met
ff_wcs_low_cold   3.0         0                powerdown.vce_max (V)  1.193  at most 1.5               met
ff_wcs_low_cold   3.0         0                enable.settle_ns (ns)  18.3   at most 100               met
ff_wcs_low_hot    3.0         85               ac.gain_1g (V/V)       7.705  6.24 to 8.32              met
ff_wcs_low_hot    3.0         85               ac.bw_ghz (GHz)        7.25   at least 6.0              met
ff_wcs_low_hot    3.0         85               powerdown.idd_ua (uA)  3.44   at most 20 (information)  met
ff_wcs_low_hot    3.0         85               powerdown.vce_max (V)  1.332  at most 1.5               met
ff_wcs_low_hot    3.0         85               enable.settle_ns (ns)  18.2   at most 100               met
ff_wcs_high_cold  3.6         0                ac.gain_1g (V/V)       7.818  6.24 to 8.32              met
ff_wcs_high_cold  3.6         0                ac.bw_ghz (GHz)        9.58   at least 6.0              met
ff_wcs_high_cold  3.6         0                powerdown.idd_ua (uA)  3.38   at most 20 (information)  met
ff_wcs_high_cold  3.6         0                powerdown.vce_max (V)  1.176  at most 1.5               met
ff_wcs_high_cold  3.6         0                enable.settle_ns (ns)  17.2   at most 100               met
ff_wcs_high_hot   3.6         85               ac.gain_1g (V/V)       7.705  6.24 to 8.32              met
ff_wcs_high_hot   3.6         85               ac.bw_ghz (GHz)        7.87   at least 6.0              met
ff_wcs_high_hot   3.6         85               powerdown.idd_ua (uA)  4.96   at most 20 (information)  met
ff_wcs_high_hot   3.6         85               powerdown.vce_max (V)  1.314  at most 1.5               met
ff_wcs_high_hot   3.6         85               enable.settle_ns (ns)  17.1   at most 100               met
================  ==========  ===============  =====================  =====  ========================  ======

Operating point of the enable bench
-----------------------------------

No figure misses at the crossings. An earlier run of the same target did lose
one figure. With the fixture's first operating-point hint on the inner net
``xdut.bias`` instead of IREF, two ohms away, the enable bench gave no
``settle_ns`` at ff_low_hot and ss_bcs_low_hot (bcs HBT, 3.0 V, 85 C). ngspice
received NaN from the HBT self-heating, then failed gmin stepping, source
stepping and the transient operating point ("timestep too small"). Every other
figure of that run equals the one in the table above, so the macro itself did
not stop working. The figure was not measured.

The cause is in the bench. The fixture's hints (BIAS at 0.85 V, stage outputs
at VCC - 1.6 V and tails at VCC - 2.6 V and VCC - 2.4 V) describe the enabled
macro, while the enable and powerdown decks start with EN low, where BIAS sits
near 8 mV and, at 3.0 V, the tails near 0.7 V and 1.6 V. Operating-point runs
of the failing deck in a scratch copy converged when the BIAS hint or the tail
hints were dropped, when the BIAS hint alone was kept, when it was set to 0 V
or moved to IREF, when every hint was dropped, and when the powerdown bench's
VCE probes were added. All of them reached the same power-down point (5.73 uA
at ff_low_hot, as the powerdown bench reads). Convergence from these hints is
therefore a matter of luck, and a change to the fixture or to the netlist,
such as the extracted macro, can bring the failure back.

We propose to keep the hints only in the decks that start enabled (ac,
ac_tail, noise, power and tran) by moving them from the fixture into an
include of their own, so that the enable and powerdown decks start with no
hint. The change is not applied to the benches. A scratch copy with it ran
enable and powerdown at all twelve crossings and at tt, ss_cold and ff_hot
through ``signoff sim``. Every operating point converged, the crossings gave
the figures of the table above, and over all fifteen corners the settling was
17.0 to 19.8 ns and the power-down current 2.12 to 8.27 uA (schematic).
