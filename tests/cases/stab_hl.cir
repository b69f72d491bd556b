stab_hl.raw for meas.test, made by tests/cases/stab_hl.cir with ngspice -b -r
* ----------------------------------------------------------------------------
* stab_hl.cir  matched 6 dB T pad, S-parameters
* ----------------------------------------------------------------------------

* ports
V1     p1     0      dc 0 ac 1 portnum 1 z0 50
V2     p2     0      dc 0 ac 1 portnum 2 z0 50

* T pad, 50/3 and 200/3 ohm
R1     p1     mid    16.666666666666668
R2     mid    x      66.666666666666671
R3     mid    p2     16.666666666666668

* A small series inductor in the shunt arm makes K fall with frequency, so
* the least K over 0.1 to 10 GHz falls on the 10 GHz point.
L2     x      0      10p

.sp dec 5 0.01e9 100e9

.control
set num_threads=1
.endc

.end
