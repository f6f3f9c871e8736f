fixgain power: supply power enabled, reference included

.option num_threads=1 reltol=1e-4
.include fixture.inc
.include hints_enabled.inc
ven en_src 0 {vdd}
vdiff drive 0 dc 0

.control
set num_threads=1
* no transient operating point: a failed one stops the run
optran 1 1 1 0 0 0
save v(vcc) i(vcc) i(ven)
tran 10p 20n 0 50p
* vcc feeds both the macro and iref, and its current is negative when it delivers.
let power = -1000 * v(vcc) * i(vcc)
meas tran power_mw avg power from=10n to=20n
set full = $&power_mw

* the EN pull-down draws from the driver while EN is high
meas tran ien avg i(ven) from=10n to=20n
let en_high_ua = -1e6 * ien
echo "en_high_ua = $&en_high_ua"

* EN at the datasheet's high limit, 0.7 VCC
let vih = 0.7 * v(vcc)[0]
alter ven dc = $&vih
tran 10p 20n 0 50p
let power = -1000 * v(vcc) * i(vcc)
meas tran power_vih avg power from=10n to=20n
let vih_power_change_pct = 100 * (power_vih - $full) / $full
echo "vih_power_change_pct = $&vih_power_change_pct"
.endc

.end
