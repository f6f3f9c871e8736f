fixgain kick_follower: ring after a 2 mV differential and a 2 mV common-mode kick from an npn13G2 emitter follower a side

.option num_threads=1 reltol=1e-4
.include ../fixture_follower.inc
* operating-point hints on the fixture's own nodes, no inner net of the macro
* Junction gmin of 1e-9 S, as the macro's own benches have it.
.option gmin=1e-9
.nodeset v(iref)=0.85 v(outp)={vdd-1.6} v(outn)={vdd-1.6}
ven en_src 0 {vdd}
* 2 mV at the source EMF for 50 ps between the half-amplitude points
vdiff drive 0 pulse(0 2m 0.5n 5p 5p 45p)

.control
set num_threads=1
* no transient operating point: a failed one stops the run
optran 1 1 1 0 0 0
save inp inn outp outn

* differential kick
* 1 ps steps, about 90 points a period of an 11 GHz ring
tran 1p 4n 0 1p
let output = v(outp) - v(outn)
meas tran kick_late pp output from=3n to=4n
meas tran kick_early pp output from=0.5n to=1.5n
let kick_pp_mv = 1000 * kick_late
let kick_ratio = kick_late / kick_early
echo "kick_pp_mv = $&kick_pp_mv"
echo "kick_ratio = $&kick_ratio"

* common-mode kick: both halves of the source follow the drive
alter ep gain = 1
alter en gain = 1
tran 1p 4n 0 1p
let output = v(outp) - v(outn)
let input = (v(inp) + v(inn)) / 2
meas tran cm_output_late pp output from=3n to=4n
meas tran cm_output_early pp output from=0.5n to=1.5n
meas tran cm_input_late pp input from=3n to=4n
meas tran cm_input_early pp input from=0.5n to=1.5n
let kick_cm_pp_mv = 1000 * cm_output_late
let kick_cm_ratio = cm_output_late / cm_output_early
let kick_cm_input_pp_mv = 1000 * cm_input_late
let kick_cm_input_ratio = cm_input_late / cm_input_early
echo "kick_cm_pp_mv = $&kick_cm_pp_mv"
echo "kick_cm_ratio = $&kick_cm_ratio"
echo "kick_cm_input_pp_mv = $&kick_cm_input_pp_mv"
echo "kick_cm_input_ratio = $&kick_cm_input_ratio"
.endc

.end
