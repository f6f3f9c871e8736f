* collector-emitter voltage of every HBT, largest on node vce_all

* stage 1: pair, top diodes, bottom diodes
bvce1 vce_stage1 0 v = max(max(v(xdut.m1n)-v(xdut.xs1.emp), v(xdut.m1p)-v(xdut.xs1.emn)),
+ max(max(v(xdut.xs1.topp)-v(xdut.xs1.midp), v(xdut.xs1.topn)-v(xdut.xs1.midn)), max(v(xdut.xs1.midbp)-v(xdut.m1n), v(xdut.xs1.midbn)-v(xdut.m1p))))

* stage 2: pair, top diodes, bottom diodes
bvce2 vce_stage2 0 v = max(max(v(xdut.m2n)-v(xdut.xs2.emp), v(xdut.m2p)-v(xdut.xs2.emn)),
+ max(max(v(xdut.xs2.topp)-v(xdut.xs2.midp), v(xdut.xs2.topn)-v(xdut.xs2.midn)), max(v(xdut.xs2.midbp)-v(xdut.m2n), v(xdut.xs2.midbn)-v(xdut.m2p))))

* stage 3: pair, top diodes, bottom diodes
bvce3 vce_stage3 0 v = max(max(v(outn)-v(xdut.xs3.emp), v(outp)-v(xdut.xs3.emn)),
+ max(max(v(xdut.xs3.topp)-v(xdut.xs3.midp), v(xdut.xs3.topn)-v(xdut.xs3.midn)), max(v(xdut.xs3.midbp)-v(outn), v(xdut.xs3.midbn)-v(outp))))

bvceall vce_all 0 v = max(max(v(vce_stage1), v(vce_stage2)), v(vce_stage3))
