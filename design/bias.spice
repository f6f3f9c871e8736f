* fixgain bias: reference, power-down switch, enable inverter
* IREF is the BIAS line of every tail

.subckt bias VCC VSS IREF EN

* reference: four units of the tail's 12.5 um finger, 1:21 mirror
xmref IREF IREF VSS VSS sg13_hv_nmos w=50u l=0.5u ng=4

* power-down switch: 37 ohm at ff_hot
* IREF 7.5 mV in power-down
xmoff IREF ENB VSS VSS sg13_hv_nmos w=40u l=0.45u ng=4

* enable inverter: p twice n, balanced edges
xminvp ENB EN VCC VCC sg13_hv_pmos w=4u l=0.45u ng=1
xminvn ENB EN VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1

.ends bias
