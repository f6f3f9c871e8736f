* fixgain power-down clamp across the stage-1 outputs

.subckt clamp VCC OUTP OUTN ENR

* 4 mV between the outputs in power-down, stage-1 VCE 1.25 V with 200 mV in
* gate at VCC while enabled: off, 0.2 pA
xmclamp OUTP ENR OUTN VCC sg13_hv_pmos w=1u l=0.45u

.ends clamp
