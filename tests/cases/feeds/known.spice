* RC-extracted-style netlist with known feed resistances, written for the feed tests;
* X3 is a damping capacitor, 1 + 2 ohm from its middle net
.subckt fixgain VCC VSS INP INN OUTP OUTN IREF EN
Rw0 m1p m1p__emitter1xn1 3
Rw1 m1p__emitter1xn1 m1p__emitter1xt0 4
Rw2 INP INP__label0xt0 2
Rw3 INP INP__label0xt0 2
Rw4 m1n m1n__emitter2xt0 12
Rw5 xs1_midn xs1_midn__a_1xn0 1
Rw6 xs1_midn__a_1xn0 xs1_midn__a_1xt0 2
X1 m1p__emitter1xt0 INP__label0xt0 cap_cmim w=7.3u l=4.6u
X2 m1p INP__label0xt0 cap_cmim w=7.3u l=4.6u
X3 xs1_dp xs1_midn__a_1xt0 cap_cmim w=14.1u l=11.7u
.ends fixgain
