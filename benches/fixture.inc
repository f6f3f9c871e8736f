* fixgain bench fixture: supply, reference, enable drive, 100 ohm source, loads
* each deck adds its own ven (en_src) and vdiff (drive) sources

.param vcm = {vdd - 1.8}

* supply and reference
vcc vcc 0 {vdd}
iref vcc iref 200u

* enable through 1 kohm, 100 ps edges
ren en_src en 1k

* balanced 100 ohm source at vcc - 1.8 V
vcm cm 0 {vcm}
ep sp cm drive 0 0.5
en sn cm drive 0 -0.5
rsp sp inp 50 noisy=0
rsn sn inn 50 noisy=0

* macro, supply current through its own meter
vmeter vcc vcc_dut 0
xdut vcc_dut 0 inp inn outp outn iref en fixgain

* next stage
clp outp 0 200f
cln outn 0 200f

* operating-point hints; mismatch samples at ff_hot fail without them
.nodeset v(xdut.bias)=0.85
.nodeset v(xdut.m1p)={vdd-1.6} v(xdut.m1n)={vdd-1.6}
.nodeset v(xdut.m2p)={vdd-1.6} v(xdut.m2n)={vdd-1.6}
.nodeset v(outp)={vdd-1.6} v(outn)={vdd-1.6}
.nodeset v(xdut.xs1.tail)={vdd-2.6} v(xdut.xs2.tail)={vdd-2.4} v(xdut.xs3.tail)={vdd-2.4}
