* operating-point hints for benches that start in power-down
* without them ss MOS with bcs HBT at 3.0 V and 85 C found no operating point
.nodeset v(iref)=0.01 v(en)=0 v(xdut.xbias.enb)={vdd}
.nodeset v(xdut.xbias.enx)={vdd} v(xdut.enr)=0
.nodeset v(xdut.m1p)={vdd-1.0} v(xdut.m1n)={vdd-1.0}
.nodeset v(xdut.m2p)={vdd-1.0} v(xdut.m2n)={vdd-1.0}
.nodeset v(outp)={vdd-1.0} v(outn)={vdd-1.0}
.nodeset v(xdut.xs1.tail)={vdd-2.3} v(xdut.xs2.tail)={vdd-1.5} v(xdut.xs3.tail)={vdd-1.5}
.nodeset v(xdut.xs1.midp)={vdd-0.5} v(xdut.xs1.midn)={vdd-0.5} v(xdut.xs2.midp)={vdd-0.5}
.nodeset v(xdut.xs2.midn)={vdd-0.5} v(xdut.xs3.midp)={vdd-0.5} v(xdut.xs3.midn)={vdd-0.5}
