* fixgain: three diode-loaded gain stages and their bias
.include gain_stage.spice
.include bias.spice
.include clamp.spice

.subckt fixgain VCC VSS INP INN OUTP OUTN IREF EN

xs1 VCC VSS INP INN M1P M1N IREF gain_stage_first
xs2 VCC VSS M1P M1N M2P M2N IREF gain_stage
xs3 VCC VSS M2P M2N OUTP OUTN IREF gain_stage
xbias VCC VSS IREF EN ENR bias
xclamp VCC M1P M1N ENR clamp

.ends fixgain
