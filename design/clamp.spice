* fixgain power-down clamp across the stage-1 outputs

.subckt clamp VCC OUTP OUTN ENR

* stage-1 VCE 1.24 V with 200 mV in, 1.53 V without the clamp (ff_hot)
* gate at VCC while enabled: off
xmclamp OUTP ENR OUTN VCC sg13_hv_pmos w=1u l=0.45u

.ends clamp
