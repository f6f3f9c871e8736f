* fixgain bias: reference, power-down switch, enable buffer
* IREF is the BIAS line of every tail

.subckt bias VCC VSS IREF EN ENR

* reference: four units of the tail's 12.5 um finger, 1:22 mirror
xmref IREF IREF VSS VSS sg13_hv_nmos w=50u l=0.5u ng=4

* power-down switch: 37 ohm at ff_hot
* IREF 7.5 mV in power-down
xmoff IREF ENB VSS VSS sg13_hv_nmos w=40u l=0.45u ng=4

* EN pull-down, about 120 kohm
* An open EN is power-down. It draws 8 to 11 uA from the driver only while EN is high.
xmpull EN VCC VSS VSS sg13_hv_nmos w=0.3u l=10u

* input inverter, long channels
* EN at 1.0 V adds only 0.3 uA to the power-down current
xminp ENX EN VCC VCC sg13_hv_pmos w=0.3u l=2u
xminn ENX EN VSS VSS sg13_hv_nmos w=0.3u l=10u

* restored EN, also the stage-1 clamp gate
xmrep ENR ENX VCC VCC sg13_hv_pmos w=0.6u l=0.45u
xmren ENR ENX VSS VSS sg13_hv_nmos w=0.3u l=0.45u

* switch driver: p twice n, balanced edges
xminvp ENB ENR VCC VCC sg13_hv_pmos w=4u l=0.45u ng=1
xminvn ENB ENR VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1

.ends bias
