fixgain loop_follower: lowest real part of the loop impedance, npn13G2 emitter follower a side and the macro's input, 10 MHz to 60 GHz

.option num_threads=1 reltol=1e-4
.include ../fixture_follower.inc
* operating-point hints on the fixture's own nodes, no inner net of the macro
* Junction gmin of 1e-9 S, as the macro's own benches have it.
.option gmin=1e-9
.nodeset v(iref)=0.85 v(outp)={vdd-1.6} v(outn)={vdd-1.6}
ven en_src 0 {vdd}
vdiff drive 0 0

.control
set num_threads=1
* no transient operating point: a failed one stops the run
optran 1 1 1 0 0 0
save inp inn vtestp#branch vtestn#branch

* differential, 0.5 V at each test source in opposite senses
alter vtestp ac = 0.5
alter vtestn ac = -0.5
ac dec 20 10e6 60e9

* A test source's current flows from the source side into the pin, so the
* loop current it drives is its negative.
let current = (i(vtestp) - i(vtestn)) / 2
let loop_re = real(-1 / current)
let loop_re_min_ohm = vecmin(loop_re)
let lowest = loop_re le loop_re_min_ohm
let loop_re_min_ghz = mean(lowest * real(frequency)) / mean(lowest) / 1e9
echo "loop_re_min_ohm = $&loop_re_min_ohm"
echo "loop_re_min_ghz = $&loop_re_min_ghz"

* the macro's own input, at the pins
let zin_re = real((v(inp) - v(inn)) / current)
let zin_re_min_ohm = vecmin(zin_re)
echo "zin_re_min_ohm = $&zin_re_min_ohm"

* common mode, 0.5 V at both test sources, each side's loop on its own
alter vtestn ac = 0.5
ac dec 20 10e6 60e9
let loop_p = real(-0.5 / i(vtestp))
let loop_n = real(-0.5 / i(vtestn))
let lower = loop_n lt loop_p
let loop_cm_re = loop_p + lower * (loop_n - loop_p)
let loop_cm_re_min_ohm = vecmin(loop_cm_re)
let lowest = loop_cm_re le loop_cm_re_min_ohm
let loop_cm_re_min_ghz = mean(lowest * real(frequency)) / mean(lowest) / 1e9
echo "loop_cm_re_min_ohm = $&loop_cm_re_min_ohm"
echo "loop_cm_re_min_ghz = $&loop_cm_re_min_ghz"

* each input's own impedance with both driven together
let zin_p = real(v(inp) / i(vtestp))
let zin_n = real(v(inn) / i(vtestn))
let lower = zin_n lt zin_p
let zin_cm_re = zin_p + lower * (zin_n - zin_p)
let zin_cm_re_min_ohm = vecmin(zin_cm_re)
echo "zin_cm_re_min_ohm = $&zin_cm_re_min_ohm"
.endc

.end
