* fixgain bench fixture with an npn13G2 emitter follower a side as the source
* each deck adds its own ven (en_src) and vdiff (drive) sources

.include fixture_macro.inc

.param vcm = {vdd - 1.8}

* base level from a replica
* The same four devices, diode-connected at the follower's 2 mA with their
* emitters held at the common mode, sit one VBE above it at every corner and
* temperature, so the followers' emitters land on the common mode. The
* followers run at twice the replica's VCE and heat more, which leaves their
* emitters 3.6 to 6.6 mV high over the three corners.
vcm common 0 {vcm}
ireplica vcc level 2m
xreplica1 level level common 0 npn13G2 Nx=1
xreplica2 level level common 0 npn13G2 Nx=1
xreplica3 level level common 0 npn13G2 Nx=1
xreplica4 level level common 0 npn13G2 Nx=1

* source EMF about the base level
ep drivep level drive 0 0.5
en driven level drive 0 -0.5
rbasep drivep basep 400
rbasen driven basen 400

* followers, four Nx=1 a side, 2 mA each side
xfollowerp1 vcc basep followerp 0 npn13G2 Nx=1
xfollowerp2 vcc basep followerp 0 npn13G2 Nx=1
xfollowerp3 vcc basep followerp 0 npn13G2 Nx=1
xfollowerp4 vcc basep followerp 0 npn13G2 Nx=1
xfollowern1 vcc basen followern 0 npn13G2 Nx=1
xfollowern2 vcc basen followern 0 npn13G2 Nx=1
xfollowern3 vcc basen followern 0 npn13G2 Nx=1
xfollowern4 vcc basen followern 0 npn13G2 Nx=1
ifollowerp followerp 0 2m
ifollowern followern 0 2m

* zero-volt test sources at the pins, for the loop benches
vtestp followerp inp 0
vtestn followern inn 0
