fixgain powerdown: supply current and highest HBT VCE with EN low

.option num_threads=1 reltol=1e-4
.include fixture.inc
* moved by the common-mode range rows
.param vcm={vdd-1.8+vcm_offset}
.include vce.inc
.include hints_powerdown.inc
ven en_src 0 0
vdiff drive 0 0

.control
set num_threads=1
* a failed operating point silently becomes a transient one, so all figures come from the settled second half
save all @iref[current]

* EN driven low
tran 1n 4u
meas tran imacro avg i(vmeter) from=2u to=4u
meas tran vbias avg v(iref) from=2u to=4u
meas tran irefavg avg @iref[current] from=2u to=4u
meas tran vce_zero max v(vce_all) from=2u to=4u
set zero = $&vce_zero
let idd_ua = 1e6 * imacro
let bias_mv = 1000 * vbias
echo "idd_ua = $&idd_ua"
echo "bias_mv = $&bias_mv"

* the reference still flows, shunted by the power-down switch
let iref_ua = 1e6 * irefavg
let supply_ua = idd_ua + iref_ua
echo "iref_ua = $&iref_ua"
echo "supply_ua = $&supply_ua"

* 200 mV DC at the 100 ohm source, both signs
alter vdiff dc = 0.2
tran 1n 4u
meas tran vce_plus max v(vce_all) from=2u to=4u
set plus = $&vce_plus
alter vdiff dc = -0.2
tran 1n 4u
meas tran vce_minus max v(vce_all) from=2u to=4u
alter vdiff dc = 0
let vce_max = max($zero, max($plus, vce_minus))
echo "vce_zero = $zero"
echo "vce_plus = $plus"
echo "vce_minus = $&vce_minus"
echo "vce_max = $&vce_max"
.endc

.end
