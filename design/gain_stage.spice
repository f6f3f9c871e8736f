* one matched device: sixteen Nx=1 instances, each its own mismatch draw
* a PCell Nx=2 fails LVS, so no Nx=2
.subckt hbt16 C B E SUB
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
xq15 C B E SUB npn13G2 Nx=1
xq16 C B E SUB npn13G2 Nx=1
.ends hbt16

.subckt gain_stage VCC VSS INP INN OUTP OUTN BIAS

* input pair, 2.1 mA a side, 131 uA an emitter
xqinp OUTN INP EMP VSS hbt16
xqinn OUTP INN EMN VSS hbt16

* diode loads, two a side, same device as the pair
xdtopp TOPP TOPP MIDP VSS hbt16
xdbotp MIDBP MIDBP OUTN VSS hbt16
xdtopn TOPN TOPN MIDN VSS hbt16
xdbotn MIDBN MIDBN OUTP VSS hbt16

* tail, 21 units of the bias reference (4.2 mA)
* Vdsat 0.18 V, so saturated at the 0.2 V of 3.0 V and 0 C
xmtail TAIL BIAS VSS VSS sg13_hv_nmos w=1050u l=0.5u ng=42

* cross-coupled neutralisation, 50 fF against 30 fF of pair Cbc
xcnp OUTP INP cap_cmim w=5.75u l=5.75u
xcnn OUTN INN cap_cmim w=5.75u l=5.75u

* power-down bleed, 1 to 4 uA at 3.6 V and 85 C
* keeps pair VCE under 1.5 V with EN low
xrbleed TAIL VSS VSS rhigh w=0.5u l=31u b=9

* wire load: emitter straps, one copy per diode in the stack
rwep EMP TAIL 0.1
rwen EMN TAIL 0.1
rwtopp VCC TOPP 0.1
rwtopn VCC TOPN 0.1
rwmidp MIDP MIDBP 0.1
rwmidn MIDN MIDBN 0.1

* wire load: node capacitance
cwinp INP VSS 10f
cwinn INN VSS 10f
cwoutp OUTP VSS 20f
cwoutn OUTN VSS 20f
cwmidp MIDP VSS 10f
cwmidn MIDN VSS 10f
cwtail TAIL VSS 20f
cwbias BIAS VSS 20f

.ends gain_stage
