* fixgain: three diode-loaded gain stages and their bias
.include gain_stage.spice
.include bias.spice

.subckt fixgain VCC VSS INP INN OUTP OUTN IREF EN

xs1 VCC VSS INP INN M1P M1N BIAS gain_stage
xs2 VCC VSS M1P M1N M2P M2N BIAS gain_stage
xs3 VCC VSS M2P M2N OUTP OUTN BIAS gain_stage
xbias VCC VSS IREF EN BIAS bias

* wire load: stage to stage
cwm1p M1P VSS 15f
cwm1n M1N VSS 15f
cwm2p M2P VSS 15f
cwm2n M2N VSS 15f

.ends fixgain
