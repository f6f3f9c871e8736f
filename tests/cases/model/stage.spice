* one stage with a short pair device, for the netlist readers
.subckt hbt14 C B E SUB
xq1 C B E SUB npn13G2 Nx=1
xq2 C B E SUB npn13G2 Nx=1
xq3 C B E SUB npn13G2 Nx=1
xq4 C B E SUB npn13G2 Nx=1
xq5 C B E SUB npn13G2 Nx=1
xq6 C B E SUB npn13G2 Nx=1
xq7 C B E SUB npn13G2 Nx=1
xq8 C B E SUB npn13G2 Nx=1
xq9 C B E SUB npn13G2 Nx=1
xq10 C B E SUB npn13G2 Nx=1
xq11 C B E SUB npn13G2 Nx=1
xq12 C B E SUB npn13G2 Nx=1
xq13 C B E SUB npn13G2 Nx=1
xq14 C B E SUB npn13G2 Nx=1
.ends hbt14

.subckt gain_stage VCC VSS INP INN OUTP OUTN BIAS
xqinp OUTN INP TAIL VSS hbt14
xqinn OUTP INN TAIL VSS hbt14
xdump1 VCC MIDP MIDP VSS npn13G2 Nx=1
xcnp1 OUTP INP cap_cmim
+ w=5.1u l=5.1u
xcnp2 OUTP INP cap_cmim w=4u l=4u
xcnn1 OUTN INN cap_cmim w=5.1u l=5.1u
.ends gain_stage
