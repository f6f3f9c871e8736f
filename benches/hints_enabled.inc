* operating-point hints for benches that start enabled
* mismatch samples at ff_hot fail without them; from power-down they mislead the solver
* ENB held low: unheld, the first iterations head for power-down
* The array-end dummies (VBE = 0, self-heating on) leave NaN after the first
* iteration, so the solve rests on gmin stepping, which in some netlist
* orderings stalls near 2e-11 S. Junction gmin of 1e-9 S ends the stepping
* above that and costs 0.8 uA of supply current.
.option gmin=1e-9
.nodeset v(iref)=0.85
.nodeset v(xdut.m1p)={vdd-1.6} v(xdut.m1n)={vdd-1.6}
.nodeset v(xdut.m2p)={vdd-1.6} v(xdut.m2n)={vdd-1.6}
.nodeset v(outp)={vdd-1.6} v(outn)={vdd-1.6}
.nodeset v(xdut.xs1.tail)={vdd-2.6} v(xdut.xs2.tail)={vdd-2.4} v(xdut.xs3.tail)={vdd-2.4}
.nodeset v(xdut.xs1.midp)={vdd-0.85} v(xdut.xs1.midn)={vdd-0.85} v(xdut.xs2.midp)={vdd-0.85}
.nodeset v(xdut.xs2.midn)={vdd-0.85} v(xdut.xs3.midp)={vdd-0.85} v(xdut.xs3.midn)={vdd-0.85}
.nodeset v(xdut.xbias.enb)=0 v(xdut.xbias.enx)=0 v(xdut.enr)={vdd}
