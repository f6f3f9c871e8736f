fixgain stability: lowest real part of the input impedance, differential and common-mode, 10 MHz to 60 GHz

.option num_threads=1 reltol=1e-4
.include fixture.inc
.include hints_enabled.inc
ven en_src 0 {vdd}
vdiff drive 0 dc 0 ac 1

.control
set num_threads=1
* no transient operating point: a failed one stops the run
optran 1 1 1 0 0 0

* 200 points a decade find a dip a few percent wide
ac dec 200 10e6 60e9

* impedance at the pins, current into INP through the source resistor
let current = (v(sp) - v(inp)) / @rsp[resistance]
let zin = (v(inp) - v(inn)) / current
let zin_re = real(zin)

* lowest real part and its frequency
* Points that tie for the lowest give their mean frequency.
let zin_re_min_ohm = vecmin(zin_re)
let lowest = zin_re le zin_re_min_ohm
let zin_re_min_ghz = mean(lowest * real(frequency)) / mean(lowest) / 1e9
echo "zin_re_min_ohm = $&zin_re_min_ohm"
echo "zin_re_min_ghz = $&zin_re_min_ghz"

* both inputs driven together, each input's impedance on its own
alter vdiff ac = 0
alter vcm ac = 1
ac dec 200 10e6 60e9
let zin_p = v(inp) / ((v(sp) - v(inp)) / @rsp[resistance])
let zin_n = v(inn) / ((v(sn) - v(inn)) / @rsn[resistance])
let zin_cm_re = real(zin_p)
let zin_n_re = real(zin_n)
let lower = zin_n_re lt zin_cm_re
let zin_cm_re = zin_cm_re + lower * (zin_n_re - zin_cm_re)
let zin_cm_re_min_ohm = vecmin(zin_cm_re)
let lowest = zin_cm_re le zin_cm_re_min_ohm
let zin_cm_re_min_ghz = mean(lowest * real(frequency)) / mean(lowest) / 1e9
echo "zin_cm_re_min_ohm = $&zin_cm_re_min_ohm"
echo "zin_cm_re_min_ghz = $&zin_cm_re_min_ghz"
.endc

.end
