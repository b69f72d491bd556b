* ----------------------------------------------------------------------------
* gb_cb.spice  Cb bank and its switch
* ----------------------------------------------------------------------------
* Topology: fixed MIM Cb0 from g to vss, and a damped Cb1 (MIM and poly
* resistor in series) through an nfet switch gated by steer, so the larger,
* lossy Cb is in only in high-linearity mode.

.subckt gb_cb g steer vss

* Cb0 fixed, about 20 fF. The drawn wiring at g adds about 40 fF, and a
* larger Cb0 cut the high-gain real part at g and with it the match.
xcb0 g vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* Cb1 switched, 0.82 pF in series with 186 ohm of poly and the switch, so
* the branch takes part of the input power in high linearity and lowers
* the gate swing, which lifts that mode's IIP3 by about 3.5 dB. Its 220
* ohm against the MIM's 80 ohm of reactance keeps the branch's conductance
* within about 8 % when the poly and MIM corners move together, against
* 15 % for the earlier 1.6 pF. Its susceptance is that of about 100 fF.
xcb1   g    damp sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xrdamp damp bank vss sky130_fd_pr__res_high_po_5p73 l=2

* switch, 6 x 4 um, about 33 ohm, small beside the resistor so the loss
* follows the passives rather than the switch's process and temperature
xmsw bank steer vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=24 nf=6
+ ad=3.48 as=4.64 pd=25.74 ps=34.32

* holds the switch node at vss when off, 20 kohm
xrhold bank vss vss sky130_fd_pr__res_high_po_0p35 l=20.6

.ends gb_cb
