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
