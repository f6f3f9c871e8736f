fixgain kick: ring left 3 ns after a 2 mV differential kick from a 25 ohm + 1 nH source a side

.option num_threads=1 reltol=1e-4
.include fixture_macro.inc
.include hints_enabled.inc
ven en_src 0 {vdd}

* A TIA's emitter-follower output in place of the fixture's 50 ohm a side,
* at the fixture's common mode.
.param vcm = {vdd - 1.8}
vcm cm 0 {vcm}
ep sp cm drive 0 0.5
en sn cm drive 0 -0.5
rsp sp followerp 25
lsp followerp inp 1n
rsn sn followern 25
lsn followern inn 1n

* 2 mV at the source EMF for 50 ps between the half-amplitude points
vdiff drive 0 pulse(0 2m 0.5n 5p 5p 45p)

.control
set num_threads=1
* no transient operating point: a failed one stops the run
optran 1 1 1 0 0 0
save outp outn

* 1 ps steps, about 90 points a period of an 11 GHz ring
tran 1p 4n 0 1p

* peak-to-peak of the differential output in the last nanosecond
let output = v(outp) - v(outn)
meas tran kick_pp pp output from=3n to=4n
let kick_pp_mv = 1000 * kick_pp
echo "kick_pp_mv = $&kick_pp_mv"
.endc

.end
