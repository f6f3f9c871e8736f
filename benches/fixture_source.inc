* fixgain bench source: balanced 100 ohm at vcc - 1.8 V, driven from node drive

.param vcm = {vdd - 1.8}

vcm cm 0 {vcm}
ep sp cm drive 0 0.5
en sn cm drive 0 -0.5
rsp sp inp 50 noisy=0
rsn sn inn 50 noisy=0
