fixgain powerdown_en: supply current with EN at its low limit or left open

.option num_threads=1 reltol=1e-4
.include fixture.inc
.include hints_powerdown.inc
ven en_src 0 0
vdiff drive 0 0

* EN line leakage, off until the open-EN runs
ileak vcc en 0
rleakh vcc en 1e15
rleakl en 0 1e15

.control
set num_threads=1
* a failed operating point silently becomes a transient one, so all figures come from the settled second half

* EN at the datasheet's low limit, 1.0 V through the fixture's 1 kohm
alter ven dc = 1.0
tran 1n 4u
meas tran ivil avg i(vmeter) from=2u to=4u
let idd_vil_ua = 1e6 * ivil
echo "idd_vil_ua = $&idd_vil_ua"

* EN open, 1 uA into it from VCC
alter ven dc = 0
alter ren = 1e15
alter ileak dc = 1u
tran 1n 4u
meas tran iopen_source avg i(vmeter) from=2u to=4u
meas tran en_source avg v(en) from=2u to=4u
set source_current = $&iopen_source
set source_level = $&en_source
let pulldown_kohm = en_source / 1u / 1000
echo "pulldown_kohm = $&pulldown_kohm"

* EN open, 2.85 Mohm to each rail
alter ileak dc = 0
alter rleakh = 2.85e6
alter rleakl = 2.85e6
tran 1n 4u
meas tran iopen_rails avg i(vmeter) from=2u to=4u
meas tran en_rails avg v(en) from=2u to=4u

let idd_open_ua = 1e6 * max($source_current, iopen_rails)
let en_open_mv = 1000 * max($source_level, en_rails)
echo "idd_open_ua = $&idd_open_ua"
echo "en_open_mv = $&en_open_mv"
.endc

.end
