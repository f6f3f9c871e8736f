Design failures
===============

Each entry is a failure met while building the macro, with its cause and fix.
Every figure here is from the schematic with estimated wire loads, from
``signoff sim signoff/fixgain.toml BENCH --corner CORNER`` unless it says
otherwise.

Bandwidth at ss and 85 C
------------------------

The first cut had 4 mA tails and no neutralisation. At the ss process, 3.0 V
and 85 C (ss_cold with temp=85) the ac bench gave 5.6 GHz against the 6 GHz row. A hand run of the same deck with
every stage output probed showed four poles of about equal weight (the source
and three stage outputs), each losing about 0.8 dB at 5.6 GHz. Removing model capacitances one at a time in a copy of the HBT card
showed the pair's base-collector charge (cjc and cjep, about 30 fF a device,
Miller-multiplied by the stage gain of 2) as the largest term, and the
substrate capacitance as negligible. The tails were raised to 4.2 mA and a
50 fF cap_cmim was added from each output to the opposite input of every pair.
The same point now reads 7.2 GHz, with no peaking in the response.

Operating point at ff_hot under mismatch
----------------------------------------

Three of twelve mismatch seeds at ff_hot failed the operating point. The HBT
self-heating loop received NaN, then gmin and source stepping and the
transient fallback all failed. Node hints (``.nodeset``) for BIAS, the tail
nodes and the stage outputs, scaled from the supply, were added to the bench
fixture, and every seed converges.

Helper subcircuit dropped by the sign-off
-----------------------------------------

The group of eight HBT instances was first named ``npn13g2_x8``. The sign-off
drops subcircuits whose names look like kit devices from the cells it passes
to ngspice, which then reported an unknown subcircuit. The group is now named
``hbt8``.

Bleed too weak at the ss corner
-------------------------------

The first bleed (rhigh, 0.5 um by 31 um with 19 bends) carried only 0.6 uA in
stage 1 at 3.6 V and 85 C with the wcs resistors, below the 1 uA that holds the
pair's VCE under 1.5 V with margin. Stage 1's tail sits about 0.9 V below those
of stages 2 and 3, and the rhigh spread between corners is a factor of 1.67.
With 9 bends, about half the resistance, every bleed carries 1.2 to 3.2 uA at
3.6 V and 85 C over the three process corners. The bleed currents come from
hand runs of the powerdown deck with an ammeter added in a copy of the
netlist.

Bandwidth of the first drawn macro
----------------------------------

The first drawn macro carried about 105 fF on each inner stage net, 60 fF more
than the schematic's estimates, and it missed the bandwidth row on the
extracted netlist at the ss process, 3.0 V and 85 C
(``signoff sim CONFIG ac --corner ss_cold --samples 0`` on a scratch copy of
the models configuration that pointed at that layout).

Hand runs of the same extracted deck, each with one change, showed where the
margin lay. Setting the wiring capacitance of the inner nets to zero gave
6.87 GHz, and zero on the outputs or on the inputs only about 6.0 GHz, so the
inner nets were the lever.

================================================  ==========
Attempt (ss, 3.0 V, 85 C, extracted)              Bandwidth
================================================  ==========
as first drawn, 50 fF neutralisation              5.72 GHz
tails at 4.5 mA (hand run, IREF at 214 uA)        6.00 GHz
neutralisation MIM 6.5 um, 64 fF (hand run)       6.04 GHz
neutralisation MIM 7.2 um, 78 fF (hand run)       6.40 GHz
MIM 7.2 um and the stage wiring redrawn           6.50 GHz
================================================  ==========

Tails at 4.5 mA would draw about 45.4 mW at typical, which leaves 0.6 mW of
the 46 mW power row (the power bench's 42.48 mW scaled by hand from 12.8 to
13.7 mA of supply current, not simulated), so the neutralisation was raised
instead. The stage wiring was redrawn at the same
time (lines of the two sides on different metals, the capacitors between the
output verticals), which brought the inner nets to 93 to 94 fF, within the
50 fF budget. With 78 fF against about 30 fF of pair base-collector
capacitance the input capacitance of each pair stays positive by a hand
estimate (three times the base-collector charge against the cross-coupled
78 fF at a stage gain of 2), and the hand
runs showed no gain above the 1 GHz value at ss, 3.0 V, 85 C or at ff, 3.6 V,
0 C. The last line of the table is the bandwidth row of ``signoff run
signoff/fixgain.toml`` on the committed layout.

Dummy HBTs with every terminal on one net
-----------------------------------------

The first array-end dummies had collector, base and emitter tied to the
supply rail. LVS drops such dummies, but they stay in the extracted netlist,
and there the HBT model's operating point stalled on them. At tt, 4 of the 12
mismatch samples of the ac bench failed ("singular matrix" at the dummies'
internal nodes, then gmin stepping, source stepping and the transient
operating point), and a nominal ac run took 3 minutes against 1 s with the
dummies deleted by hand from the netlist. The dummies are now held off at one
VBE, collector on the supply rail and base and emitter on the middle node,
which the same deck solved in 10 s with no warning. The schematic carries the
twelve dummies of each stage, so LVS matches them.

Dummy collectors off the rail
-----------------------------

In the first layout of those dummies the Metal2 riser of the collectors ran
beside the right-hand dummy column, just past the end of the supply rail.
``signoff extract`` found the six right-hand dummies of each stage with their
collectors on a net of their own, and LVS failed. The rail now runs over the
riser at that end.
