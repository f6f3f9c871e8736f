* fixgain bias: reference, power-down switch, enable inverter

.subckt bias VCC VSS IREF EN BIAS

* reference: one tail unit, 1:21 mirror
xmref BIAS BIAS VSS VSS sg13_hv_nmos w=50u l=0.5u ng=2

* power-down switch: 37 ohm at ff_hot
* BIAS 7.5 mV in power-down
xmoff BIAS ENB VSS VSS sg13_hv_nmos w=40u l=0.45u ng=4

* enable inverter: p twice n, balanced edges
xminvp ENB EN VCC VCC sg13_hv_pmos w=4u l=0.45u ng=1
xminvn ENB EN VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1

* wire load
rwiref IREF BIAS 2
cwiref IREF VSS 50f
cwbias BIAS VSS 100f
cwen EN VSS 10f
cwenb ENB VSS 10f

.ends bias
