fixgain response: differential gain from 1 MHz to 100 GHz, 200 fF loads

.option num_threads=1 reltol=1e-4
.include ../fixture.inc
.include ../hints_enabled.inc
ven en_src 0 {vdd}
vdiff drive 0 dc 0 ac 1

.control
set num_threads=1
save outp outn
ac dec 50 1e6 100e9
let gain_db = db(v(outp) - v(outn))
let phase = cph(v(outp) - v(outn))
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata response.dat gain_db phase
.endc

.end
