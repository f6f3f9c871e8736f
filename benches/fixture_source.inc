* fixgain bench source: balanced 100 ohm at vcc - 1.8 V, driven from node drive

* input common mode; the range rows move it by vcm_offset
.param vcm_offset=0
.param vcm={vdd-1.8+vcm_offset}

vcm cm 0 {vcm}
ep sp cm drive 0 0.5
en sn cm drive 0 -0.5
rsp sp inp 50 noisy=0
rsn sn inn 50 noisy=0
