fixgain ac: gain at 1 GHz, bandwidth, output offset

.option num_threads=1 reltol=1e-4
.include fixture.inc
* moved by the common-mode range rows
.param vcm={vdd-1.8+vcm_offset}
.include hints_enabled.inc
ven en_src 0 {vdd}
vdiff drive 0 dc 0 ac 1

.control
set num_threads=1
* no transient operating point: a failed one stops the run
optran 1 1 1 0 0 0
op
let offset_mv = 1000 * (v(outp) - v(outn))
echo "offset_mv = $&offset_mv"
let bias_v = v(iref)
echo "bias_v = $&bias_v"

ac dec 50 1e6 100e9
let gain = mag(v(outp) - v(outn))
meas ac gain_1g find gain at=1e9
let g3db = gain_1g / sqrt(2)
meas ac bw_hz when gain = g3db fall=1 from=1e9
let bw_ghz = bw_hz / 1e9
echo "bw_ghz = $&bw_ghz"
.endc

.end
