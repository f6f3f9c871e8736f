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
