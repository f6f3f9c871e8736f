* a resistor with no value, written for the feed tests
.subckt fixgain VCC VSS INP INN OUTP OUTN IREF EN
Rw0 m1p m1p__emitter1xn1 three
X1 m1p__emitter1xn1 INP cap_cmim w=7.3u l=4.6u
.ends fixgain
