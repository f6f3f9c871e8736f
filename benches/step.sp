fixgain step: overshoot and rise of a 4 mV differential step at the source, 200 fF loads

.option num_threads=1 reltol=1e-4
.include fixture.inc
.include hints_enabled.inc
ven en_src 0 {vdd}
* 4 mV at the source EMF, about 31 mV out
* a 25 ps ramp is 20 ps from 10% to 90%
vdiff drive 0 pwl(0 0 0.5n 0 0.525n 4m)

.control
set num_threads=1
* no transient operating point: a failed one stops the run
optran 1 1 1 0 0 0
save sp sn outp outn
tran 1p 4n 0 1p

* record for scripts/records_measure.py
linearize v(sp) v(sn) v(outp) v(outn)
let source = v(sp) - v(sn)
let output = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata step.dat source output
.endc

.end
