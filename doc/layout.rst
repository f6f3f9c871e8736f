Layout
======

The whole macro is one KLayout Python script, ``layout/fixgain.py``, which
places the kit's PCells and draws the wiring as straight shapes. It imports
one module for each block (``layout/gain_stage.py``, ``layout/tail.py`` and
``layout/bias.py`` and ``layout/clamp.py``), the drawing helpers of ``layout/kit.py`` and the strap
solve of ``layout/straps.py``. ``make layout`` writes the drawn macro
``build/gds/fixgain_drawn.gds``, the strap record
``build/gds/fixgain_straps.json`` and one shape of each inner net
``build/gds/fixgain_nets.json``, and prints the strap, density and line
reports. It then runs ``layout/fill.py``, which writes the filled macro
``build/gds/fixgain.gds`` that both configurations sign off. None of these
files is committed. The picture shows the drawn layers alone.

.. image:: layout.png

The macro is 548.92 um by 76.41 um (41943 um2, printed by ``make layout``).
The three gain stages sit in a row from the inputs on the left to the outputs
on the right, and the bias block, which holds the power-down switch, the EN
pull-down and the enable buffer, sits at the bottom left. The mirror's
reference lies in the tail rows. The stage-1 power-down clamp, one PMOS, sits
in the gap after the first stage, midway between the two output bridges, each
of its strips a via stack and a 2.9 um Metal5 spur from its bridge. Its gate
line ENR, the restored EN, runs from the bias block on Metal5 along the
bottom edge, between the IREF feed and the tails' VSS pads, and up the gap on
Metal2. Its n-well is tied to the first stage's right supply vertical.

Ports
-----

Every port is labelled on its metal in the top cell.

======  =========  ==============================================
Port    Metal      Where
======  =========  ==============================================
INP     Metal5     left edge, upper input track
INN     Metal5     left edge, lower input track
OUTP    Metal5     right edge, upper side
OUTN    Metal5     right edge, lower side
VCC     TopMetal1  bottom bus, at the middle stage's left edge
VSS     TopMetal2  bus under the tails, at the middle stage's tail
IREF    Metal2     left edge, the bias block's switch bar
EN      Metal3     left edge, beside the bias block
======  =========  ==============================================

Abstract
--------

``make lef`` runs ``scripts/write_lef.py`` after ``make layout`` and writes
the LEF abstract ``lef/fixgain.lef`` from the filled GDS. Each pin is the drawn
metal under its label, narrowed to the pin shape that the layout draws there.
VCC and VSS are therefore reached at the middle stage, where the strap solve
feeds them, and the signal ports at their labels. Every pin sits on an edge
or is reached from the nearest one through a lane clear of other metal (VCC
0.3 um and VSS 4.3 um inside the bottom edge). IREF leaves the bias block on
its Metal2 switch bar, drawn out to the left edge for this. Each metal that
the tile uses is obstruction over the whole tile, less those lanes, so a
router neither crosses the inner nets through the fill's keep-outs nor meets
the fill's tiles one by one. The macro is CLASS BLOCK and may
be flipped about either axis but not turned, since the tracks follow the
layers' preferred directions.

The abstract is committed. ``tests/test_lef.py`` writes it again from the GDS
of the same build and fails if the two differ, so every change to the layout,
fill included, takes ``make lef`` and a commit of the new abstract. The
sign-off's lef check (``signoff run signoff/fixgain_layout.toml --only lef``)
holds the abstract to the layout: its size, each pin on its own net's metal,
and all metal under a pin or an obstruction.

Gain stage
----------

Each stage is two mirrored halves of 16 columns with a dummy column at each
end. A column holds one pair instance next to the middle channel, its bottom
diode beyond it and its top diode at the outer supply rail, so the current of
one pair instance runs straight up its own column. Each half is grouped by
side as a cross-coupled quad: the upper half holds side p in its left eight
columns and side n in its right eight, the lower half the reverse. Each pair
and each of the four diode devices is then two blocks of eight Nx=1 instances
on a diagonal, with their common centroid at the array's centre, and each
line along the array spans eight columns, about 54 um, where the first drawn
macro's lines ran the full 107 um. The bases face each other across the middle
channel, where a Metal1 bus joins every emitter into the tail.

Each half has one input, one output and one middle track, split at the centre
between its two blocks. The input tracks are Metal5, 3 um wide, over the
pairs' base contacts; the output tracks are TopMetal1 straight over the bottom
diodes' emitter pads; the middle tracks are Metal3 over the top diodes. Each
tap rises straight from its device's pad to the track through as many cuts as
the pad holds, so no stub hangs on a line. The input and output tracks of a
block belong to one side, so they are kept 7 um apart, since their coupling
adds to the pair's own base-collector charge.

A net's two blocks meet at the array's centre, where a gap of 3.5 um holds the
joins. Side n's upper and lower segments run on to one straight vertical on
the track's own metal, and side p's cross it on a Z of a metal of its own
(TopMetal2 for the outputs, Metal4 for the inputs and Metal2 for the middle
nodes), with a via field at each end that reaches back along the segment.

Each neutralisation capacitor, 105 fF in stages 2 and 3 and 30 fF in stage 1
(a plate 4.25 um wide, which also makes the first stage 22 um shorter), sits
at the left end of its array,
where both its nets end: its bottom plate abuts its input track and its top
plate is strapped on TopMetal1 to the output track of the other half. The
output leaves at the right end, where the output track turns onto the input
track's height and metal, so the next stage's input track continues it
straight across the gap.

The first stage also carries the common-mode damping, in a strip 15.6 um
wide at its left edge, left of the neutralisation capacitors. Each input's
800 ohm rppd (2 um by 5.9 um) lies along the channel between the two input
feeds, on its own feed's side, its near end stacked up into that feed. A
TopMetal1 strap takes its far end across the channel to a 0.25 pF MIM (14.1
by 11.7 um) in the other half, between the input feed and the supply rail.
That MIM's bottom plate sits on the other half's middle track, which runs on
Metal3 from the dummy column under the MIM and climbs to Metal5 through a tab
above it; at the left end each half's middle track is the other side's. The
long part of each branch is thus the strap behind the resistor, and the
middle node gains only the track, the tab and the bottom plate (8.5 fF in
the extraction). The two straps run 2 um apart and cross the other input's
feed and resistor on TopMetal1.

The dummies are held off at one VBE. Their collectors go to the supply rail
and their bases and emitters to the middle track of their block's side. An
HBT with all three terminals on one net stalled the model's operating point
(see the design failures). The tail is 88 fingers of 12.5 um by 0.5 um under
the lower half, and the bleed resistor sits beside it. Four Metal4 straps,
1 um wide, carry the tail current from the channel bus down between columns to
the tail's drain strip.

Straps
------

Only the devices' own resistances cancel, so every hop in series with a pair
emitter or a diode stack is drawn as the same shape: a Metal1 lift off a
collector strip, a field of eight Via1 cuts and a Metal2 strap to the next
device's emitter pad. The load of one side has two such hops in series (top
diode to the supply rail, bottom diode to the top diode), and the emitter path
has one (pair emitter to the tail bus). The output is taken straight off each
bottom diode's emitter pad, so the hop from the pair's collector is in series
with a current source and no part of the gain, and it is drawn 0.7 um wide,
since every square of it loads an output.

In the quads each half's supply rail carries the two sides' differential
current from one block to the other, 54 um apart, and on the first drawn
quads that alone put 0.15 ohm into each side's load. The rail is therefore
Metal2, TopMetal1 and TopMetal2 joined by a via field under every column.

Each drawing step records its wire and its cuts in a resistor network, at the
kit's typical extraction values (Metal1 0.110 ohm a square, Metal2 to Metal5
0.088, TopMetal1 0.018, TopMetal2 0.011, Via1 to Via4 9 ohm a cut, TopVia1
2.2 and TopVia2 1.1). ``layout/straps.py`` solves that network with the
sixteen instances of each device as equal current sinks. The load wiring runs
from the point where the stage meets the supply through both diodes to the
output tap, the emitter wiring from each emitter to where the two sides'
currents merge. ``make straps`` prints the figures, and ``tests/test_layout.py``
holds each side's load wiring less twice its emitter wiring, and the two sides
of each stage, within 0.05 ohm.

=====  ====  ==========  ===========  ==========  ===========  ================
Stage  Side  Supply leg  Middle leg   Output leg  Emitter      Load - 2 emitter
=====  ====  ==========  ===========  ==========  ===========  ================
s1-s3  p     0.1228      0.0863       0.0000      0.0860       +0.0371
s1-s3  n     0.1228      0.0863       0.0000      0.0860       +0.0371
=====  ====  ==========  ===========  ==========  ===========  ================

All figures are in ohm, from ``make layout`` on the drawn macro. The three
stages read the same. The sign-off extracts wire resistance but gives none to
the wires into an npn13G2 terminal, so these resistances are not in the
simulated netlist. That gap is listed as a 'tool:' row of the pending list.

Lines
-----

The same solve gives each line along the arrays its end-to-end resistance and
its effective resistance in series with its sixteen devices: the mean drop
from the line's feed to the device terminals for a current shared equally
between them. The feed of an input line is the stage's left edge, that of an
output line the tap at the right edge, and that of a middle line the middle of
its join. The extraction joins the devices' terminals into one node and so
cannot see these resistances. The effective part adds to the 28 ohm of diodes
that drives each stage node, and ``tests/test_layout.py`` holds it under
3 ohm, a quarter of the 12 ohm of VT/I of a device at 2.2 mA.

=====  ============  ===========
Line   End to end    Effective
=====  ============  ===========
INP    5.27          2.68
INN    4.86          2.57
OUTN   3.66          1.81
OUTP   2.55          1.59
MIDP   10.44         1.73
MIDN   9.34          1.45
=====  ============  ===========

All figures are in ohm, from ``make layout``, the same in every stage. The
side-p lines cross the centre on their Z, which is why they read higher than
side n's straight joins.

The solve also takes the DC current of every supply, tail and strap conductor
and via field, with every HBT instance, tail finger and reference finger and
the three supply pins injecting their currents at 120% of nominal, the
largest tail current the specification names. ``make straps`` lists the
worst, and ``tests/test_layout.py`` holds each against the kit's DC density
from its tech LEF (Metal1 1 mA/um, Metal2 to Metal5 2 mA/um, TopMetal1
15 mA/um, TopMetal2 16 mA/um, Via1 to Via4 0.4 mA a cut, TopVia1 1.4 mA,
TopVia2 10 mA). The worst are the tail PCell's own 0.16 um Metal1 stripes at
0.75 of their rating.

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
between their sources and the VSS pin, and each tail carries 88 times the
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
Tail strap, four a tail    Metal4      1.0 um            2.0 mA
Tail strap stack           Via2-Via3   20 cuts a level   8.0 mA
IREF feed                  Metal4      2.8 um            5.6 mA
=========================  ==========  ================  ==========

At 120% of nominal a tail carries 5.04 mA, spread over eight VSS stacks and
four straps, and the VSS pin takes 15.4 mA, which the bus shares between its
two sides. The tightest conductors are the PCell's own Metal1 stripes, 0.16 um
wide, which carry at most 0.12 mA for two fingers against 0.16 mA. Every
supply, tail and strap conductor is in the strap record with its layer and
width, under the nodes ``STAGE.tail.*``, ``STAGE.vss.*``, ``vss.*``,
``vcc.*`` and ``iref.*``, and each finger, the reference and the three pins
inject their DC currents at 120% of nominal.

The power bench gives the supply current as its power over 3.3 V, with the
bench's 200 uA reference included. Each row below is one run at tt.

============================  =========  ==============  =================
Netlist                       Power      Supply current  Against schematic
============================  =========  ==============  =================
Schematic                     44.442 mW  13.467 mA
RC-extracted, this wiring     44.234 mW  13.404 mA       -0.47%
============================  =========  ==============  =================

The schematic row is ``signoff sim signoff/fixgain.toml power --corner tt
--schematic --out build/supply/sch`` and the last row ``signoff sim
signoff/fixgain.toml power --corner tt --out build/supply/rc``. The first
drawn wiring, with VSS on a 0.8 um Metal3 rail and the reference in the bias
block, read 21.8% under its schematic (Design failures, bandwidth with wire
resistance).

A hand run of the power deck, on this supply wiring but before the arrays
were regrouped, put the remaining difference in the extracted wiring between
the pair emitters and the tails' drains, 22 mV, which lowers the tails' drain
voltage. That hand run was not repeated on the regrouped arrays.

Wiring capacitance
------------------

The figures below are the totals of every capacitor on each net, couplings
counted in full, from the RC-extracted netlist of the drawn macro that
``make wiring`` writes (``build/wiring/drawn.spice``), beside those of the
first drawn macro with its one-row arrays. The
neutralisation capacitors' own 105 fF are not wiring and are not counted.

================  ==============  ==============
Net               Regrouped       One-row arrays
================  ==============  ==============
INP, INN          42 fF           40 fF
M1P, M1N          94-95 fF        93-94 fF
M2P, M2N          95-96 fF        93-94 fF
OUTP, OUTN        55-56 fF        54-55 fF
MIDP, MIDN        63-66 fF        75-76 fF
TAIL              179 fF          172 fF
================  ==============  ==============

The totals hardly moved, but what they couple to did. Each inner net now
couples 4.9 to 5.3 fF to its complement, against 11 fF on the one-row
arrays, which a differential signal counts twice, and 3.1 to 3.7 fF to the
opposite input of its own stage. The rest goes to VSS (about 45 fF an inner net, the substrate under
the tracks and taps), the next stage's tail (11 fF, the input track over the
pairs' emitter pads) and the middle node of its own side (15 fF, which moves
in phase with half the swing). The neutralisation was raised from 78 to
105 fF a side at the same time, which the regrouped wiring allows without
peaking: the ac bench read no gain above its 1 GHz value up to 30 GHz at tt,
ss at 0 C and ff at 0 and 85 C (hand runs of the decks of that run). That
much neutralisation in the first stage made the input resistance negative,
and the first stage now carries 30 fF (Design failures, bandwidth under the
stability rows).

Neutralisation feed
-------------------

The extraction joins every npn13G2 terminal of a net at one node, the
leftmost bottom-diode emitter of the stage that drives it, so a capacitor
sees its nets from there. ``scripts/feed_resistance.py`` (``make feeds``)
reads each capacitor terminal's resistance to its net's node from an
RC-extracted netlist and fails above 10 ohm. With both capacitors at the left
end of each array, every terminal is within 7.4 ohm of its net, against 76 to
108 ohm on the first drawn macro, whose capacitors sat at the right end on
long feeds. The figures below are the worst terminal on each net, from the
netlist of the wiring capacitance table.

==========  ==========  ======================================
Net         Feed        Capacitors
==========  ==========  ======================================
INP         0.85 ohm    first stage's, bottom plate
INN         0.73 ohm    first stage's, bottom plate
M1P         5.95 ohm    first stage's top, second stage's bottom
M1N         7.36 ohm    first stage's top, second stage's bottom
M2P         5.95 ohm    second stage's top, third stage's bottom
M2N         6.17 ohm    second stage's top, third stage's bottom
OUTP        2.52 ohm    third stage's, top plate
OUTN        3.61 ohm    third stage's, top plate
==========  ==========  ======================================

Halves of 53 fF at both ends of the arrays, an earlier step of this drawing,
left the far halves 10.3 to 12.1 ohm from their nets' node.

The same script holds the first stage's damping capacitors to 5 ohm, a few
ohm against their 800 ohm rppd. Their plates on the damping nodes read 0 ohm,
but their bottom plates read 24.17 ohm from xs1_midn and 13.69 ohm from
xs1_midp in the RC extraction of the filled macro, in ``make feeds`` of the
clean-clone ``.ci/run`` of commits ebb9315 and 9a8092d alike. In the netlist
of the second run the extraction reduces xs1_midn to six resistors, the
largest 82 ohm, and xs1_midp to five, the largest 28 ohm, between the tabs
left of the arrays and the one node where the transistors meet. The miss stands in
signoff/pending (damping_feeds), which ``make feeds`` reads; an unlisted
miss, or a listed row with none, fails it. In series with the rppd the feeds
are 3.0% and 1.7% of the branch, and every signed-off row simulates this
extraction with them.

Fill
----

``layout/fill.py`` fills the drawn macro on the kit's filler datatypes
(x/22), with square tiles at the limits of the kit's filler rules, and each
layer only to its minimum global density and one point more. The kit's own
filler fills nothing in a macro (Design failures, kit filler that added
nothing).

=======  =========================================  ==================================================
Layer    Tiles                                      Clear of
=======  =========================================  ==================================================
Metal    5, 3, 2, 1.4 and 1 um, 0.42 um apart       its metal by 0.42 um, TRANS by 1 um
Activ    4.6 to 1 um, 1.2 um apart under GatPoly    Activ by 0.42 um, GatPoly and Cont by 1.1 um,
         tiles and 0.42 um apart alone              NWell and nBuLay by 1 um, TRANS by 1 um, and
                                                    GatPoly:filler's keep-out
GatPoly  over each Activ tile that allows it, 0.2   Activ, GatPoly, Cont, pSD, nSD:block, SalBlock,
         um beyond it on every side, 0.8 um apart   NWell, nBuLay and TRANS by 1.1 um
=======  =========================================  ==================================================

Every tile also keeps from the macro's edge the distance it keeps from drawn
shapes, and stays 3 um from each neutralisation capacitor's MIM. TopMetal1 and TopMetal2
meet their densities as drawn (31.3% and 26.3% against 25%) and get no fill.

The script traces each inner net from one of its shapes, which
``layout/fixgain.py`` writes, through the drawn metal and cuts of a flat copy.
Each layer then takes the widest keep-out round those nets, in steps of
0.5 um up to 20 um, at which its density still reaches the minimum and one
point. The stage outputs (M1P, M1N, M2P, M2N, OUTP and OUTN) keep the whole
margin. The middle nodes, at one diode's impedance, and the tails, which
carry common mode alone, keep half of it. A layer keeps the margin from the
inner nets on its own level and on the two levels above and below it, Activ
and GatPoly counting as the level under Metal1. The union of the metal
layers' keep-outs is drawn on NoMetFiller (160/0), so a later run of the
kit's filler adds no metal nearer the inner nets than this fill. The kit's
nofill datatypes (x/23) are not used, since Magic reads them as obstructions
(Design failures, keep-out markers that broke the extraction).

=======  ==========  ==========  ===============  ======================
Layer    Drawn       Filled      Kit limits       Margin, stage outputs
=======  ==========  ==========  ===============  ======================
Activ    21.5%       36.1%       35% to 55%       9.5 um
GatPoly  4.3%        21.4%       at least 15%     9.5 um
Metal1   9.6%        36.7%       35% to 60%       6 um
Metal2   19.3%       36.0%       35% to 60%       16 um
Metal3   9.8%        38.6%       35% to 60%       0.5 um
Metal4   9.5%        37.0%       35% to 60%       1 um
Metal5   15.8%       36.1%       35% to 60%       9.5 um
=======  ==========  ==========  ===============  ======================

The drawn column is the kit's density deck on ``build/gds/fixgain_drawn.gds``
and the filled column is what ``make layout`` prints, which the deck reads
the same on the filled macro. Metal3 and Metal4 need about 26 points of
fill each and lie within two levels of the wide Metal5 input and TopMetal1
output tracks, so their margins are the narrowest. GatPoly exceeds its
minimum because it comes with Activ's tiles. The damping strip's MIMs take
their 3 um of room from every layer, so Metal3 and Metal4 now keep 0.5 and
1 um, against 1 and 1.5 um before the strip.
``signoff run signoff/fixgain_layout.toml --only drc,lvs`` with
``density = true`` on the macro's cell passes both: no violation in the kit's
DRC deck, its filler and density rules included, and 350 devices and 8 ports
matched.

Magic's IHP technology reads the filler datatypes as fill types that carry
no capacitance of their own, yet the extracted wiring reads lower with fill
than without, as though the fill only shielded the wires from the substrate. To see the fill's
coupling, ``make wiring`` also extracts a copy of the filled macro with its
metal fill moved onto the drawn datatypes, where each tile is a floating net.

==============  =======  =======  =============  =============
Net             Drawn    Filled   Fill as metal  Fill as metal
                (fF)     (fF)     (fF)           less drawn
==============  =======  =======  =============  =============
M1P             94.86    92.75    100.03         +5.17
M1N             94.22    92.50    98.89          +4.66
M2P             95.22    92.15    100.65         +5.43
M2N             95.50    92.52    101.22         +5.71
OUTP            54.61    53.65    56.30          +1.69
OUTN            55.71    54.37    58.04          +2.33
xs1_midp        74.45    74.00    76.84          +2.40
xs1_midn        71.69    71.33    75.80          +4.10
xs2_midp        65.66    65.47    66.16          +0.51
xs2_midn        62.96    62.97    64.76          +1.80
xs3_midp        65.66    65.47    66.16          +0.50
xs3_midn        62.96    62.97    64.76          +1.80
xs1_tail        179.74   177.11   197.77         +18.02
xs2_tail        179.52   176.96   196.38         +16.86
xs3_tail        179.19   176.56   195.95         +16.75
CELL.wiring_fF  2371.91  2094.90  8928.01        +6556.10
==============  =======  =======  =============  =============

Each figure is the sum of every capacitor on the net's pieces (``NET__*``),
couplings counted in full, from ``scripts/net_capacitance.py`` on the
netlists that ``make wiring`` writes: ``signoff extract`` on a copy of the
layout configuration that names ``build/gds/fixgain_drawn.gds``, on
``signoff/fixgain_layout.toml`` itself, and on a copy that names the fill as
metal. The wiring total of the last column holds the tiles' own capacitance
to the substrate and the supplies. A tile floats, so its coupling adds to a
net only in series with the tile's capacitance to the rest, and the last
column bounds the fill's cost from above. The signed-off extraction, the
filled column, reads the stage outputs 1.0 to 3.1 fF under the drawn macro.
Stage 1's middle nodes read 8.5 fF more than stages 2 and 3's, which is the
damping strip.

The ac bench at the ss process, 3.0 V and 85 C reads 6.385 GHz on the drawn
macro, from ``signoff sim CONFIG ac --corner ss_cold --at temp=85`` with the
drawn copy of the layout configuration in the last ``make wiring``, and
6.438 GHz on the filled one, the bandwidth row of the last ``signoff run
signoff/fixgain_layout.toml``. The fill's gain is the
extraction's lower capacitance, not the silicon's. On the copy with the fill
as metal, whose netlist now holds 6636 floating tiles, the same bench did not
finish within the sign-off's 30 minutes on an earlier fill of 5684 tiles,
since the tiles have no DC path.
``make wiring`` therefore runs it on that copy with ``rshunt=1e12`` among the
configuration's options (1 Tohm from every node to ground, a DC path for the
tiles that no GHz figure sees). It reads 6.276 GHz and a 1 GHz gain of 7.700,
where the drawn copy reads 6.385 GHz and 7.703, each from ``signoff sim
CONFIG ac --corner ss_cold --at temp=85`` in the last ``make wiring``. That is
the fill's cost in the silicon, about 1.7% of the bandwidth, against 1.1%
before the damping strip narrowed the Metal3 and Metal4 keep-outs. The sign-off's own figures are from the extraction that
gives the fill no capacitance, so signoff/pending holds the fill's coupling as
an open item of the tool (extraction_fill).

The span of levels a keep-out counts was chosen from four fills, each
extracted as metal as above. The figures are the stage outputs' and the
tails' added coupling.

=====================================  ==============  ==============
Levels each layer keeps clear of       Stage outputs   Tails
=====================================  ==============  ==============
own and one each way                   +1.4 to +5.9    +4.4 to +11.2
own and two each way                   +1.3 to +4.2    +7.2 to +9.7
every level                            +1.4 to +4.4    +12.8 to +13.1
every level, margin 1, 1, 0.5, 0.25    +1.5 to +4.5    +9.7 to +10.0
=====================================  ==============  ==============

With one level each way, Metal3 fill under the Metal5 input tracks and
Metal4 fill over the tails' Metal2 drain strips held most of the coupling. Counting more levels narrows the margins of Metal3 and Metal4,
whose fill then sits beside the nets on their own levels.

Checks
------

The last whole ``make signoff`` on the drawn macro, before the fill, read
SIGNOFF PASS for both
configurations, each extracting the macro with its wire resistance. For
``signoff/fixgain_layout.toml`` that is zero errors in the kit's DRC deck, its
recommended rules included, an LVS match, 2145 wiring resistors and 2291 fF of
wiring capacitance in the extraction, and a worst bandwidth of 6.38 GHz at the
ss process, 3.0 V and 85 C, which meets the specification's 6 GHz but misses
the project's goal of 7.2 GHz (the verdict is SIGNOFF OPEN, with the goal in
the pending list). The planted layout fault ``strap_via`` (a supply
hop with half its cuts) is caught by the strap check. Every locked row of
``signoff/fixgain.toml`` simulates the same RC-extracted macro, since its cell
has the layout key, and its results table is in the README. The worst
bandwidth there is 6.38 GHz at the same corner. With 105 fF of neutralisation
in the first stage both read 7.30 GHz, and 7.31 to 7.32 GHz before the EN
buffer and the stage-1 clamp were added.

Before the supply wiring was redrawn, ``signoff sim signoff/fixgain.toml ac
--corner ss_cold --at temp=85 --out build/supply/ac`` gave 4.99 GHz on the
RC-extracted macro as first drawn, and 5.90 GHz with VSS on top metal and the
reference in the tail rows but with the one-row arrays and the capacitors at
the right end.
