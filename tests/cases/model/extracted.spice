* extracted-style wiring, values chosen for the readers' tests
.subckt fixgain VCC VSS INP INN OUTP OUTN IREF EN
Cw0 m1p VSS 10e-15
Cw1 m1p m1n 4e-15
Cw2 m1n VSS 10e-15
Cw3 xs1_midn VSS 3e-15
X1 m1p INP cap_cmim l=7.2u w=7.2u
.ends fixgain
