stab_lp.raw for meas.test, made by tests/cases/stab_lp.cir
* ----------------------------------------------------------------------------
* stab_lp.cir  resistive T of 50 ohm arms, S-parameters
* ----------------------------------------------------------------------------

* ports
V1     p1     0      dc 0 ac 1 portnum 1 z0 50
V2     p2     0      dc 0 ac 1 portnum 2 z0 50

* T network
R1     p1     mid    50
R2     mid    0      50
R3     mid    p2     50

* A small shunt capacitor makes K rise with frequency, so the least K over
* 0.1 to 10 GHz falls on the 0.1 GHz point.
C2     mid    0      10f

.control
set num_threads=1
sp dec 5 0.01e9 100e9
set filetype=ascii
write stab_lp.raw S_1_1 S_1_2 S_2_1 S_2_2
.endc

.end
