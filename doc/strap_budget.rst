Strap budget
============

Only the devices' own resistances cancel between a pair and its diode stack,
so every strap in series with a pair emitter or a diode stack moves the gain.
Before the macro was drawn, each gain stage carried estimated straps of 0.1 ohm
on each pair emitter, on the VCC end of each stack and between the two diodes
of each stack, so that each side's stack wiring was twice its emitter wiring.
The drawn straps and their test are described in the Layout document, section
Straps.

To size the layout's budget, the ac bench was run once at tt on that schematic
with 1 ohm added to the VCC strap of the plus side of stage 2 alone
(``signoff sim signoff/fixgain.toml ac --corner tt`` on a copy whose second
stage had that strap at 1.1 ohm).

.. list-table::
   :header-rows: 1

   * - Case
     - gain_1g (V/V)
     - Output offset (mV)
   * - nominal straps
     - 7.858
     - 0.0
   * - stage 2, plus side, +1 ohm
     - 7.989
     - 4.2

One ohm of imbalance on one side of one stage moves the macro's gain by 1.7%.
The layout test holds each side's imbalance within 0.05 ohm, which is 0.08%
a stage by the same slope. The drawn macro reads +0.0371 ohm on every side of
every stage (``make layout``), 0.06% a stage. Most of it is the supply rail,
which in the regrouped arrays carries each half's differential current from
one side's block to the other's.
