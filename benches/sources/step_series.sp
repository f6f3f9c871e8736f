fixgain step_series: overshoot of a 4 mV differential step from series R and L a side, 200 fF loads

.option num_threads=1 reltol=1e-4
.include series.inc
* operating-point hints on the fixture's own nodes, no inner net of the macro
* Junction gmin of 1e-9 S, as the macro's own benches have it.
.option gmin=1e-9
.nodeset v(iref)=0.85 v(outp)={vdd-1.6} v(outn)={vdd-1.6}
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
