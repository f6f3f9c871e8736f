* one capacitor 12 ohm from its net, written for the feed tests
.subckt fixgain VCC VSS INP INN OUTP OUTN IREF EN
Rw0 m1n m1n__emitter2xt0 12
Rw1 INN INN__label1xt0 0.5
X1 m1n__emitter2xt0 INN__label1xt0 cap_cmim w=7.3u l=4.6u
.ends fixgain
