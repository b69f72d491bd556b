stab_iso_*.raw for meas.test, made by tests/cases/stab_iso.cir
* ----------------------------------------------------------------------------
* stab_iso.cir  resistive two-ports of known S12 at 2.45 GHz
* ----------------------------------------------------------------------------

* ports
V1     p1     0      dc 0 ac 1 portnum 1 z0 50
V2     p2     0      dc 0 ac 1 portnum 2 z0 50

* T of 50 ohm arms, S12 = 1/4
R1     p1     mid    50
R2     mid    0      50
R3     mid    p2     50

.control
set num_threads=1
set filetype=ascii
sp lin 1 2.45e9 2.45e9
write stab_iso_hg.raw S_1_2 S_2_1

* T pad of 50/3 and 200/3 ohm, S12 = 1/2
alter R1 = 16.666666666666668
alter R2 = 66.666666666666671
alter R3 = 16.666666666666668
sp lin 1 2.45e9 2.45e9
write stab_iso_hl.raw S_1_2 S_2_1

* 50 ohm in series, S12 = 2/3
alter R1 = 25
alter R2 = 1e15
alter R3 = 25
sp lin 1 2.45e9 2.45e9
write stab_iso_lp.raw S_1_2 S_2_1
.endc

.end
