fixgain powerdown: supply current and highest HBT VCE with EN low

.option num_threads=1 reltol=1e-4
.include fixture.inc
ven en_src 0 0
vdiff drive 0 0

.control
set num_threads=1
* a failed operating point silently becomes a transient one, so all figures come from the settled second half
tran 1n 4u
meas tran imacro avg i(vmeter) from=2u to=4u
meas tran vbias avg v(xdut.bias) from=2u to=4u
let idd_ua = 1e6 * imacro
let bias_mv = 1000 * vbias
echo "idd_ua = $&idd_ua"
echo "bias_mv = $&bias_mv"

* stage 1: pair collectors m1n, m1p
let vce1qp = v(xdut.m1n) - v(xdut.xs1.emp)
let vce1qn = v(xdut.m1p) - v(xdut.xs1.emn)
let vce1tp = v(xdut.xs1.topp) - v(xdut.xs1.midp)
let vce1bp = v(xdut.xs1.midbp) - v(xdut.m1n)
let vce1tn = v(xdut.xs1.topn) - v(xdut.xs1.midn)
let vce1bn = v(xdut.xs1.midbn) - v(xdut.m1p)
* stage 2: pair collectors m2n, m2p
let vce2qp = v(xdut.m2n) - v(xdut.xs2.emp)
let vce2qn = v(xdut.m2p) - v(xdut.xs2.emn)
let vce2tp = v(xdut.xs2.topp) - v(xdut.xs2.midp)
let vce2bp = v(xdut.xs2.midbp) - v(xdut.m2n)
let vce2tn = v(xdut.xs2.topn) - v(xdut.xs2.midn)
let vce2bn = v(xdut.xs2.midbn) - v(xdut.m2p)
* stage 3: pair collectors outn, outp
let vce3qp = v(outn) - v(xdut.xs3.emp)
let vce3qn = v(outp) - v(xdut.xs3.emn)
let vce3tp = v(xdut.xs3.topp) - v(xdut.xs3.midp)
let vce3bp = v(xdut.xs3.midbp) - v(outn)
let vce3tn = v(xdut.xs3.topn) - v(xdut.xs3.midn)
let vce3bn = v(xdut.xs3.midbn) - v(outp)

meas tran m1qp max vce1qp from=2u to=4u
meas tran m1qn max vce1qn from=2u to=4u
meas tran m1tp max vce1tp from=2u to=4u
meas tran m1bp max vce1bp from=2u to=4u
meas tran m1tn max vce1tn from=2u to=4u
meas tran m1bn max vce1bn from=2u to=4u
meas tran m2qp max vce2qp from=2u to=4u
meas tran m2qn max vce2qn from=2u to=4u
meas tran m2tp max vce2tp from=2u to=4u
meas tran m2bp max vce2bp from=2u to=4u
meas tran m2tn max vce2tn from=2u to=4u
meas tran m2bn max vce2bn from=2u to=4u
meas tran m3qp max vce3qp from=2u to=4u
meas tran m3qn max vce3qn from=2u to=4u
meas tran m3tp max vce3tp from=2u to=4u
meas tran m3bp max vce3bp from=2u to=4u
meas tran m3tn max vce3tn from=2u to=4u
meas tran m3bn max vce3bn from=2u to=4u
compose vcelist values $&m1qp $&m1qn $&m1tp $&m1bp $&m1tn $&m1bn $&m2qp $&m2qn $&m2tp $&m2bp $&m2tn $&m2bn $&m3qp $&m3qn $&m3tp $&m3bp $&m3tn $&m3bn
let vce_max = vecmax(vcelist)
echo "vce_max = $&vce_max"
.endc

.end
