* fixgain bench fixture less its source: supply, reference, enable drive, macro, loads
* the source drives inp and inn

* supply and reference
vcc vcc 0 {vdd}
iref vcc iref 200u

* enable through 1 kohm, 100 ps edges
ren en_src en 1k

* macro, supply current through its own meter
vmeter vcc vcc_dut 0
xdut vcc_dut 0 inp inn outp outn iref en fixgain

* next stage
clp outp 0 200f
cln outn 0 200f
