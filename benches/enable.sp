fixgain enable: 1 GHz gain settling after EN rises from power-down

.option num_threads=1 reltol=1e-4 method=gear
.include fixture.inc
* EN low until 3 ns, then a 100 ps edge through the fixture's 1 kohm
ven en_src 0 pwl(0 0 3n 0 3.1n {vdd})
* 25 mVppd at the source EMF, linear at every stage
vdiff drive 0 sin(0 12.5m 1g)

.control
set num_threads=1
save sp sn outp outn
tran 10p 60n 0 10p
linearize v(sp) v(sn) v(outp) v(outn)
let source = v(sp) - v(sn)
let output = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata enable.dat source output
.endc

.end
