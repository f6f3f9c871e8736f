* one neutralisation capacitor 12 ohm from its net and a damping capacitor
* 2 ohm from its, written for the feed tests
.subckt fixgain VCC VSS INP INN OUTP OUTN IREF EN
Rw0 m1n m1n__emitter2xt0 12
Rw1 INN INN__label1xt0 0.5
X1 m1n__emitter2xt0 INN__label1xt0 cap_cmim w=7.3u l=4.6u
Rw2 xs1_midp xs1_midp__a_1xt0 2
X2 xs1_dn xs1_midp__a_1xt0 cap_cmim w=14.1u l=11.7u
.ends fixgain
