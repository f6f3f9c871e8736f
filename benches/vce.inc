* collector-emitter voltage of every HBT, largest on node vce_all
* only nets that the extracted macro keeps: VCC, mid, output and tail nodes

* stage 1: pair, top diodes, bottom diodes
bvce1 vce_stage1 0 v = max(max(v(xdut.m1n)-v(xdut.xs1.tail), v(xdut.m1p)-v(xdut.xs1.tail)),
+ max(max(v(vcc_dut)-v(xdut.xs1.midp), v(vcc_dut)-v(xdut.xs1.midn)), max(v(xdut.xs1.midp)-v(xdut.m1n), v(xdut.xs1.midn)-v(xdut.m1p))))

* stage 2: pair, top diodes, bottom diodes
bvce2 vce_stage2 0 v = max(max(v(xdut.m2n)-v(xdut.xs2.tail), v(xdut.m2p)-v(xdut.xs2.tail)),
+ max(max(v(vcc_dut)-v(xdut.xs2.midp), v(vcc_dut)-v(xdut.xs2.midn)), max(v(xdut.xs2.midp)-v(xdut.m2n), v(xdut.xs2.midn)-v(xdut.m2p))))

* stage 3: pair, top diodes, bottom diodes
bvce3 vce_stage3 0 v = max(max(v(outn)-v(xdut.xs3.tail), v(outp)-v(xdut.xs3.tail)),
+ max(max(v(vcc_dut)-v(xdut.xs3.midp), v(vcc_dut)-v(xdut.xs3.midn)), max(v(xdut.xs3.midp)-v(outn), v(xdut.xs3.midn)-v(outp))))

bvceall vce_all 0 v = max(max(v(vce_stage1), v(vce_stage2)), v(vce_stage3))
