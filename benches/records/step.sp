fixgain step: small-signal differential step at the source, 200 fF loads

.option num_threads=1 reltol=1e-4
.include ../fixture.inc
.include ../hints_enabled.inc
ven en_src 0 {vdd}
* 4 mV at the source EMF, about 31 mV out
* a 25 ps ramp is 20 ps from 10% to 90%
vdiff drive 0 pwl(0 0 0.5n 0 0.525n 4m)

.control
set num_threads=1
save sp sn outp outn
tran 1p 4n 0 1p
linearize v(sp) v(sn) v(outp) v(outn)
let source = v(sp) - v(sn)
let output = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata step.dat source output

* thermal tail, 100 ns at 5 ps steps
tran 5p 100n 0 5p
linearize v(sp) v(sn) v(outp) v(outn)
let source = v(sp) - v(sn)
let output = v(outp) - v(outn)
wrdata shelf.dat source output
.endc

.end
