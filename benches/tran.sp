fixgain tran: 1 GHz gain at 250 mVppd output, highest VCE

.option num_threads=1 reltol=1e-4
.include fixture.inc
ven en_src 0 {vdd}
* 31.8 mVppd at the source for 250 mVppd out
vdiff drive 0 dc 0 sin(0 15.9m 1e9)

.control
set num_threads=1
save v(sp) v(sn) v(outp) v(outn) v(xdut.m1p) v(xdut.m1n) v(xdut.m2p) v(xdut.m2n)
save v(xdut.xs1.emp) v(xdut.xs1.emn) v(xdut.xs1.topp) v(xdut.xs1.topn) v(xdut.xs1.midp) v(xdut.xs1.midn) v(xdut.xs1.midbp) v(xdut.xs1.midbn)
save v(xdut.xs2.emp) v(xdut.xs2.emn) v(xdut.xs2.topp) v(xdut.xs2.topn) v(xdut.xs2.midp) v(xdut.xs2.midn) v(xdut.xs2.midbp) v(xdut.xs2.midbn)
save v(xdut.xs3.emp) v(xdut.xs3.emn) v(xdut.xs3.topp) v(xdut.xs3.topn) v(xdut.xs3.midp) v(xdut.xs3.midn) v(xdut.xs3.midbp) v(xdut.xs3.midbn)
tran 2p 8n 0 2p

* A 250 MHz fundamental spans the last four cycles, and its harmonic 4 is the tone.
let vout = v(outp) - v(outn)
let vsource = v(sp) - v(sn)
fourier 250e6 vout vsource
let gain_1g = fourier11[1][4] / fourier12[1][4]
echo "gain_1g = $&gain_1g"

* pair devices, collector to emitter
define larger(a, b) (a + b + abs(a - b)) / 2
let vce = v(xdut.m1n) - v(xdut.xs1.emp)
let vce = larger(vce, v(xdut.m1p) - v(xdut.xs1.emn))
let vce = larger(vce, v(xdut.m2n) - v(xdut.xs2.emp))
let vce = larger(vce, v(xdut.m2p) - v(xdut.xs2.emn))
let vce = larger(vce, v(outn) - v(xdut.xs3.emp))
let vce = larger(vce, v(outp) - v(xdut.xs3.emn))
* diodes, collector on base
let vce = larger(vce, v(xdut.xs1.topp) - v(xdut.xs1.midp))
let vce = larger(vce, v(xdut.xs1.topn) - v(xdut.xs1.midn))
let vce = larger(vce, v(xdut.xs1.midbp) - v(xdut.m1n))
let vce = larger(vce, v(xdut.xs1.midbn) - v(xdut.m1p))
let vce = larger(vce, v(xdut.xs2.topp) - v(xdut.xs2.midp))
let vce = larger(vce, v(xdut.xs2.topn) - v(xdut.xs2.midn))
let vce = larger(vce, v(xdut.xs2.midbp) - v(xdut.m2n))
let vce = larger(vce, v(xdut.xs2.midbn) - v(xdut.m2p))
let vce = larger(vce, v(xdut.xs3.topp) - v(xdut.xs3.midp))
let vce = larger(vce, v(xdut.xs3.topn) - v(xdut.xs3.midn))
let vce = larger(vce, v(xdut.xs3.midbp) - v(outn))
let vce = larger(vce, v(xdut.xs3.midbn) - v(outp))
let vce_max = vecmax(vce)
echo "vce_max = $&vce_max"
.endc

.end
