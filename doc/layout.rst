Layout
======

The whole macro is one KLayout Python script, ``layout/fixgain.py``, which
places the kit's PCells and draws the wiring as straight shapes. It imports
one module for each block (``layout/gain_stage.py`` and ``layout/bias.py``),
the drawing helpers of ``layout/kit.py`` and the strap solve of
``layout/straps.py``. ``make layout`` writes ``build/gds/fixgain.gds`` and the
strap record ``build/gds/fixgain_straps.json``, and prints the strap report.
Neither file is committed.

.. image:: layout.png

The macro is 478.60 um by 76.41 um (36570 um2, printed by ``make layout``).
The three gain stages sit in a row from the inputs on the left to the outputs
on the right, and the bias block sits at the bottom left, flipped so that its
reference faces the first tail.

Ports
-----

Every port is labelled on its metal in the top cell.

======  =========  ==============================================
Port    Metal      Where
======  =========  ==============================================
INP     TopMetal2  left edge, upper input line
INN     TopMetal2  left edge, lower input line
OUTP    TopMetal2  right edge, upper output line
OUTN    TopMetal2  right edge, lower output line
VCC     TopMetal1  lower stage rail, left end
VSS     Metal3     bottom rail of the first stage
IREF    Metal3     riser between the bias block and the first stage
EN      Metal3     left edge, beside the bias block
======  =========  ==============================================

Gain stage
----------

Each stage is two mirrored halves of 16 columns with a dummy column at each
end. A column holds one pair instance next to the middle channel, its bottom
diode beyond it and its top diode at the outer supply rail, so the current of
one pair instance runs straight up its own column. The upper half follows the
pattern p n n p repeated four times, and the lower half is its mirror image
with the sides swapped, so each pair and each of the four diode devices is a
common-centroid array of sixteen Nx=1 instances. The bases face each other
across the middle channel, where a Metal1 bus joins every emitter into the
tail.

The dummies are held off at one VBE. Their collectors go to the supply rail
and their bases and emitters to the middle node of the half's first side. An
HBT with all three terminals on one net stalled the model's operating point
(see the design failures). The tail is 84 fingers of 12.5 um by 0.5 um under
the lower half, the bleed resistor sits beside it, and the two 7.2 um MIM
neutralisation capacitors sit at the right end between the output lines.

Straps
------

Only the devices' own resistances cancel, so every hop that carries stage
current is drawn as the same shape: a Metal1 lift off a collector strip, a
field of eight Via1 cuts and a Metal2 strap to the next device's emitter pad.
The load of one side has two such hops in series (top diode to the supply
rail, bottom diode to the top diode), and the emitter path has one (pair
emitter to the tail bus). The output is taken straight off each bottom diode's
emitter pad, so the collector hop of the pair is in series with a current
source and the output leg carries no stage current.

Each drawing step records its wire and its cuts in a resistor network, at the
kit's typical extraction values (Metal1 0.110 ohm a square, Metal2 to Metal5
0.088, Via1 to Via4 9 ohm a cut). ``layout/straps.py`` solves that network
with the sixteen instances of each device as equal current sinks. The load
wiring runs from the point where the stage meets the supply through both
diodes to the output tap, the emitter wiring from each emitter to where the
two sides' currents merge. ``make straps`` prints the figures, and
``tests/test_layout.py`` holds each side's load wiring less twice its emitter
wiring, and the two sides of each stage, within 0.05 ohm.

=====  ====  ==========  ===========  ==========  ===========  ================
Stage  Side  Supply leg  Middle leg   Output leg  Emitter      Load - 2 emitter
=====  ====  ==========  ===========  ==========  ===========  ================
s1-s3  p     0.0923      0.0863       0.0000      0.0860       +0.0066
s1-s3  n     0.0923      0.0863       0.0000      0.0860       +0.0066
=====  ====  ==========  ===========  ==========  ===========  ================

All figures are in ohm, from ``make layout`` on the drawn macro. The three
stages read the same. The sign-off extracts capacitance only, so these
resistances are not in the simulated netlist. That gap is listed as a 'tool:'
row of the pending list.

Wiring capacitance
------------------

One stage was drawn and extracted on its own first, in a wrapper cell through
``signoff extract``, and its nets were measured against the wiring budget
before the rest was drawn. The figures below are the totals of every
capacitor on each net, couplings counted in full, from the netlist that
``signoff extract signoff/fixgain_layout.toml fixgain`` writes for the whole
macro (``build/extracted/fixgain.spice``).

================  =========  ===================  ==========  ======
Net               Extracted  Schematic estimate   Difference  Budget
================  =========  ===================  ==========  ======
INP, INN          40 fF      10 fF                +30 fF
M1P, M1N          93-94 fF   45 fF                +48-49 fF   +50 fF
M2P, M2N          93-94 fF   45 fF                +48-49 fF   +50 fF
OUTP, OUTN        54-55 fF   20 fF                +34-35 fF   +40 fF
MIDP, MIDN        76 fF      10 fF                +66 fF
TAIL              172 fF     20 fF                +152 fF
IREF              407 fF     210 fF               +197 fF
================  =========  ===================  ==========  ======

The two sides of each inner net couple by 11 fF, the outputs by 7 fF and the
inputs by 4 fF. The tail node is a virtual ground for the differential signal
and carries the tail's drain stripes, and IREF carries the gate lines of 252
tail fingers, so neither moves the bandwidth. The middle nodes sit behind a
diode of about 12 ohm, a pole far above the band.

Checks
------

``signoff run signoff/fixgain_layout.toml`` judges the drawn macro on its own.
Its last run read SIGNOFF PASS, with zero DRC errors in the kit's deck, an LVS
match, and the bandwidth row met on the extracted netlist at every corner and
temperature, worst 6.50 GHz at the ss process, 3.0 V and 85 C. The planted
layout fault ``strap_via`` (a supply hop with half its cuts) was caught by the
strap check in the same run. Every locked row of ``signoff/fixgain.toml``
simulates the extracted macro, since its cell has the layout key, and its
results table is in the README.
