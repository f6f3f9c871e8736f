fixgain step_follower: overshoot and rise of a 4 mV differential step from an npn13G2 emitter follower a side, 200 fF loads

.option num_threads=1 reltol=1e-4
.include fixture_follower.inc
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
save vcc drivep driven followerp followern outp outn
tran 1p 4n 0 1p

* follower emitters against vcc - 1.8 V before the edge
let offset_p = v(followerp) - v(vcc) + 1.8
let offset_n = v(followern) - v(vcc) + 1.8
meas tran emitter_p avg offset_p from=0.3n to=0.5n
meas tran emitter_n avg offset_n from=0.3n to=0.5n
let emitter_offset_p_mv = 1000 * emitter_p
let emitter_offset_n_mv = 1000 * emitter_n
echo "emitter_offset_p_mv = $&emitter_offset_p_mv"
echo "emitter_offset_n_mv = $&emitter_offset_n_mv"

* record for scripts/records_measure.py
linearize v(drivep) v(driven) v(outp) v(outn)
let source = v(drivep) - v(driven)
let output = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata step.dat source output
.endc

.end
