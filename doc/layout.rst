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

The macro is 474.28 um by 76.41 um (36240 um2, printed by ``make layout``).
The three gain stages sit in a row from the inputs on the left to the outputs
on the right, and the bias block, which holds the power-down switch and the
enable inverter, sits at the bottom left. The mirror's reference lies in the
tail rows.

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
VCC     TopMetal1  bottom bus, at the middle stage's left edge
VSS     TopMetal2  bus under the tails, at the middle stage's tail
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
stages read the same. The sign-off extracts wire resistance but gives none to
the wires into an npn13G2 terminal, so these resistances are not in the
simulated netlist. That gap is listed as a 'tool:' row of the pending list.

Supply and mirror
-----------------

VSS runs on top metal. Each tail's Metal2 source strip rises through eight
stacks of Via2 to TopVia1 onto a TopMetal1 pad over the tail, and TopVia2 cuts
join the pad to a TopMetal2 bus, 11.2 um wide, which runs the length of the
macro under the three tails. The VSS pin sits on that bus at the middle
stage's tail, so the outer stages see equal drops. VCC runs on a TopMetal1
bus, 3 um wide, along the bottom edge, and a 2 um TopMetal1 riser climbs each
stage's left edge onto its supply vertical. The stages' supply rails are not
joined across the gaps, so each stage's supply wiring meets the bus at one
point.

The reference's four fingers lie in the tail rows, one at the left end of the
first and third rows and two in the second. Each is a finger of the tail's own
PCell, on the same source strip and gate bar, with its drain on a Metal2 piece
of its own. A tail and the reference fingers of its row thus share every drop
between their sources and the VSS pin, and each tail carries 84 times the
current of its own row's fingers. IREF runs from the bias block on a Metal4
feed, 2.8 um wide, under the stages to each row's drain piece, and a Metal3
tie joins the piece to the row's gate line. Since the feed lands on the piece,
no DC current runs along the tails' gates. The reference in
``design/bias.spice`` is unchanged, and LVS matches the four fingers to it.

=========================  ==========  ================  ==========
Conductor                  Layer       Size              Kit rating
=========================  ==========  ================  ==========
VCC bus                    TopMetal1   3.0 um            45 mA
VCC riser, each stage      TopMetal1   2.0 um            30 mA
VSS bus                    TopMetal2   11.2 um           179 mA
VSS pad, each tail         TopMetal1   7.05 um           106 mA
VSS stack, eight a tail    Via2-Via4   20 cuts a level   8.0 mA
                           TopVia1     6 cuts            8.4 mA
                           TopVia2     3 cuts            30 mA
Source and drain strips    Metal2      2.0 um            4.0 mA
Stripe vias, each stripe   Via1        4 cuts            1.6 mA
Tail strap, four a tail    Metal5      1.5 um            3.0 mA
Tail strap stack           Via2-Via4   20 cuts a level   8.0 mA
IREF feed                  Metal4      2.8 um            5.6 mA
=========================  ==========  ================  ==========

At 120% of nominal a tail carries 5.04 mA, spread over eight VSS stacks and
four straps, and the VSS pin takes 15.4 mA, which the bus shares between its
two sides. The tightest conductors are the PCell's own Metal1 stripes, 0.16 um
wide, which carry at most 0.12 mA for two fingers against 0.16 mA. Every
supply, tail and strap conductor is in the strap record with its layer and
width, under the nodes ``STAGE.tail.*``, ``STAGE.vss.*``, ``vss.*``,
``vcc.*`` and ``iref.*``, and each finger, the reference and the three pins
inject their DC currents at 120% of nominal. The record joins each VCC riser
to its stage at ``STAGE.vcc``, where the stage's supply wiring parts, though
the riser lands on the lower end of the stage's left supply vertical.

The power bench gives the supply current as its power over 3.3 V, with the
bench's 200 uA reference included. Each row below is one run at tt.

============================  =========  ==============  =================
Netlist                       Power      Supply current  Against schematic
============================  =========  ==============  =================
Schematic                     42.478 mW  12.872 mA
RC-extracted, earlier wiring  33.205 mW  10.062 mA       -21.8%
RC-extracted, this wiring     42.228 mW  12.796 mA       -0.59%
============================  =========  ==============  =================

The schematic row is ``signoff sim signoff/fixgain.toml power --corner tt
--schematic --out build/supply/sch`` and the last row ``signoff sim
signoff/fixgain.toml power --corner tt --out build/supply/rc``. The earlier
wiring, with VSS on a 0.8 um Metal3 rail and the reference in the bias block,
ran the same command into ``build/supply/base_rc``.

=====  ==============  =================  =======================
Stage  Schematic tail  RC-extracted tail  Reference fingers, each
=====  ==============  =================  =======================
s1     4.107 mA        4.099 mA           50.22 uA
s2     4.285 mA        4.266 mA           50.03 uA
s3     4.283 mA        4.234 mA           49.71 uA
=====  ==============  =================  =======================

The stage figures come from a hand run of the deck that each power run
wrote, with every finger's drain current averaged from 5 to 6 ns. The first
tail runs lower in both netlists since its drain sits at 0.70 V against
0.91 V. Against 84 times its own row's finger current, each extracted tail
runs 0.5 to 0.6% below the schematic's ratio. The extracted wiring from the
pair emitters down to the second tail's drains drops 22 mV, and since the
schematic's first and second tails differ by 4.3% for 0.20 V of drain
voltage, those 22 mV account for the 0.5%. The rows' fingers differ by 1% from
the first to the third, through the IREF feed's drop along the macro and the
bus drop of the outer stages. Since the second row holds two of the four
fingers, the three tails carry 84 times the sum of one finger from each row,
149.97 uA against 150 uA for equal rows.

Wiring capacitance
------------------

One stage was drawn and extracted on its own first, in a wrapper cell through
``signoff extract``, and its nets were measured against the wiring budget
before the rest was drawn. The figures below are the totals of every
capacitor on each net, couplings counted in full, from the netlist that
``signoff extract signoff/fixgain_layout.toml fixgain`` writes for the whole
macro (``build/extracted/fixgain.spice``).

================  ==========  ===================  ===========  ======
Net               Extracted   Schematic estimate   Difference   Budget
================  ==========  ===================  ===========  ======
INP, INN          40 fF       10 fF                +30 fF
M1P, M1N          93-94 fF    45 fF                +48-49 fF    +50 fF
M2P, M2N          93-94 fF    45 fF                +48-49 fF    +50 fF
OUTP, OUTN        54-55 fF    20 fF                +34-35 fF    +40 fF
MIDP, MIDN        76 fF       10 fF                +66 fF
TAIL              177-178 fF  20 fF                +157-158 fF
IREF              469 fF      210 fF               +259 fF
================  ==========  ===================  ===========  ======

The two sides of each inner net couple by 11 fF, the outputs by 7 fF and the
inputs by 4 fF. The tail node is a virtual ground for the differential signal
and carries the tail's drain stripes, and IREF carries the gate lines of 252
tail fingers and the feed under the stages, so neither moves the bandwidth.
The middle nodes sit behind a diode of about 12 ohm, a pole far above the
band.

Checks
------

``signoff run signoff/fixgain_layout.toml --only drc,lvs`` passes on this
layout, with zero errors in the kit's DRC deck, its recommended rules
included, and an LVS match. ``signoff sim signoff/fixgain.toml ac --corner
ss_cold --at temp=85 --out build/supply/ac`` gives 5.90 GHz on the
RC-extracted macro at the ss process, 3.0 V and 85 C, against 4.99 GHz for
the layout as landed before this supply wiring. The bandwidth row still misses 6 GHz there. At tt
the enable bench settles in 18.64 ns and the power-down bench reads 3.95 uA,
both on the RC-extracted macro. The planted layout fault ``strap_via`` (a
supply hop with half its cuts) is judged by the strap check. Every locked row
of ``signoff/fixgain.toml`` simulates the extracted macro, since its cell has
the layout key, and its results table is in the README.
