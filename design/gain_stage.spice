* fixgain gain stage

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

* inner stages, driven by a stage's diode loads
.subckt gain_stage VCC VSS INP INN OUTP OUTN BIAS

* input pair, 2.2 mA a side, 138 uA an emitter
xqinp OUTN INP TAIL VSS hbt16
xqinn OUTP INN TAIL VSS hbt16

* diode loads, two a side, same device as the pair
xdtopp VCC VCC MIDP VSS hbt16
xdbotp MIDP MIDP OUTN VSS hbt16
xdtopn VCC VCC MIDN VSS hbt16
xdbotn MIDN MIDN OUTP VSS hbt16

* array-end dummies, held off at one VBE
* base and emitter on the middle node
xdump1 VCC MIDP MIDP VSS npn13G2 Nx=1
xdump2 VCC MIDP MIDP VSS npn13G2 Nx=1
xdump3 VCC MIDP MIDP VSS npn13G2 Nx=1
xdump4 VCC MIDP MIDP VSS npn13G2 Nx=1
xdump5 VCC MIDP MIDP VSS npn13G2 Nx=1
xdump6 VCC MIDP MIDP VSS npn13G2 Nx=1
xdumn1 VCC MIDN MIDN VSS npn13G2 Nx=1
xdumn2 VCC MIDN MIDN VSS npn13G2 Nx=1
xdumn3 VCC MIDN MIDN VSS npn13G2 Nx=1
xdumn4 VCC MIDN MIDN VSS npn13G2 Nx=1
xdumn5 VCC MIDN MIDN VSS npn13G2 Nx=1
xdumn6 VCC MIDN MIDN VSS npn13G2 Nx=1

* tail, 88 fingers of the reference's 12.5 um unit (4.4 mA)
* 4.4 mA keeps 6 GHz with slow HBTs against fast MIMs
* Vdsat 0.18 V, so saturated at the 0.2 V of 3.0 V and 0 C
xmtail TAIL BIAS VSS VSS sg13_hv_nmos w=1100u l=0.5u ng=88

* cross-coupled neutralisation, 105 fF
* about three times the pair's 30 fF Cbc: cancels its Miller charge at a gain of 2
xcnp OUTP INP cap_cmim w=15.2u l=4.6u
xcnn OUTN INN cap_cmim w=15.2u l=4.6u

* power-down bleed, 1 to 4 uA at 3.6 V and 85 C
* keeps pair VCE under 1.5 V with EN low
xrbleed TAIL VSS VSS rhigh w=0.5u l=31u b=9

.ends gain_stage

* first stage, driven from the source: the gain stage with its
* neutralisation cut to 30 fF and common-mode damping at its inputs
.subckt gain_stage_first VCC VSS INP INN OUTP OUTN BIAS

* input pair, 2.2 mA a side, 138 uA an emitter
xqinp OUTN INP TAIL VSS hbt16
xqinn OUTP INN TAIL VSS hbt16

* diode loads, two a side, same device as the pair
xdtopp VCC VCC MIDP VSS hbt16
xdbotp MIDP MIDP OUTN VSS hbt16
xdtopn VCC VCC MIDN VSS hbt16
xdbotn MIDN MIDN OUTP VSS hbt16

* array-end dummies, held off at one VBE
* base and emitter on the middle node
xdump1 VCC MIDP MIDP VSS npn13G2 Nx=1
xdump2 VCC MIDP MIDP VSS npn13G2 Nx=1
xdump3 VCC MIDP MIDP VSS npn13G2 Nx=1
xdump4 VCC MIDP MIDP VSS npn13G2 Nx=1
xdump5 VCC MIDP MIDP VSS npn13G2 Nx=1
xdump6 VCC MIDP MIDP VSS npn13G2 Nx=1
xdumn1 VCC MIDN MIDN VSS npn13G2 Nx=1
xdumn2 VCC MIDN MIDN VSS npn13G2 Nx=1
xdumn3 VCC MIDN MIDN VSS npn13G2 Nx=1
xdumn4 VCC MIDN MIDN VSS npn13G2 Nx=1
xdumn5 VCC MIDN MIDN VSS npn13G2 Nx=1
xdumn6 VCC MIDN MIDN VSS npn13G2 Nx=1

* tail, 88 fingers of the reference's 12.5 um unit (4.4 mA)
* 4.4 mA keeps 6 GHz with slow HBTs against fast MIMs
* Vdsat 0.18 V, so saturated at the 0.2 V of 3.0 V and 0 C
xmtail TAIL BIAS VSS VSS sg13_hv_nmos w=1100u l=0.5u ng=88

* cross-coupled neutralisation, 30 fF
* about the pair's Cbc and track coupling, which keeps the real part of
* the input impedance positive; at 105 fF it fell to -277 ohm
xcnp OUTP INP cap_cmim w=4.25u l=4.6u
xcnn OUTN INN cap_cmim w=4.25u l=4.6u

* common-mode damping, 800 ohm above 0.8 GHz
* Each input goes to the mid node of the other side's stack, which follows
* the input for the difference, so only the common mode loads the input.
* 0.25 pF blocks the 0.95 V between input and mid node.
xrdp INP DP VSS rppd w=2u l=5.9u
xcdp DP MIDN cap_cmim w=14.1u l=11.7u
xrdn INN DN VSS rppd w=2u l=5.9u
xcdn DN MIDP cap_cmim w=14.1u l=11.7u

* power-down bleed, 1 to 4 uA at 3.6 V and 85 C
* keeps pair VCE under 1.5 V with EN low
xrbleed TAIL VSS VSS rhigh w=0.5u l=31u b=9

.ends gain_stage_first
