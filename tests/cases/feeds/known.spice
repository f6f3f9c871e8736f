* RC-extracted-style netlist with known feed resistances, written for the feed tests
.subckt fixgain VCC VSS INP INN OUTP OUTN IREF EN
Rw0 m1p m1p__emitter1xn1 3
Rw1 m1p__emitter1xn1 m1p__emitter1xt0 4
Rw2 INP INP__label0xt0 2
Rw3 INP INP__label0xt0 2
Rw4 m1n m1n__emitter2xt0 12
X1 m1p__emitter1xt0 INP__label0xt0 cap_cmim w=7.3u l=4.6u
X2 m1p INP__label0xt0 cap_cmim w=7.3u l=4.6u
.ends fixgain
