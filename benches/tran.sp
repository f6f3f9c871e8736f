fixgain tran: 1 GHz gain at 250 mVppd output, highest VCE

.option num_threads=1 reltol=1e-4
.include fixture.inc
* moved by the common-mode range rows
.param vcm={vdd-1.8+vcm_offset}
.include hints_enabled.inc
.include vce.inc
ven en_src 0 {vdd}
* 31.8 mVppd at the source for 250 mVppd out
vdiff drive 0 dc 0 sin(0 15.9m 1e9)

.control
set num_threads=1
* no transient operating point: a failed one stops the run
optran 1 1 1 0 0 0
set nfreqs=16
set fourgridsize=2000
save v(sp) v(sn) v(outp) v(outn) v(vce_all)
tran 2p 8n 0 2p

* A 250 MHz fundamental spans the last four cycles, and its harmonic 4 is the tone.
let vout = v(outp) - v(outn)
let vsource = v(sp) - v(sn)
fourier 250e6 vout vsource
let gain_1g = fourier11[1][4] / fourier12[1][4]
echo "gain_1g = $&gain_1g"
let hd3_dbc = 20 * log10(fourier11[1][12] / fourier11[1][4])
echo "hd3_dbc = $&hd3_dbc"

meas tran vce_max max v(vce_all)
.endc

.end
