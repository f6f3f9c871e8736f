* RC-extracted-style wiring: nets in pieces, values chosen for the readers' tests
.subckt fixgain VCC VSS INP INN OUTP OUTN IREF EN
Rw0 m1p m1p__label1xn3 2.5
Rw1 m1n m1n__label2xn7 2.5
Cw0 m1p VSS__label6xt2 6e-15
Cw1 m1p__label1xn3 VSS 4e-15
Cw2 m1p__label1xn3 m1n__label2xn7 3e-15
Cw3 m1p m1n 1e-15
Cw4 m1n VSS 10e-15
Cw5 m1p m1p__label1xn3 5e-15
Cw6 xs1_midn__emitter4xn1 VSS__label6xt9 3e-15
X1 m1p__label1xn3 INP cap_cmim l=7.2u w=7.2u
.ends fixgain
