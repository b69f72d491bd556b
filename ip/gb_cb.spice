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

* Cb1 switched, 1.6 pF, so the branch is mostly its 186 ohm resistor at
* 2.45 GHz. The resistor takes part of the input power in high linearity,
* which lowers the gate swing and lifts that mode's IIP3 by about 4 dB. Its
* susceptance is that of about 70 fF, so the input resonance stays in band
* in both modes.
xcb1   g    damp sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xrdamp damp bank vss sky130_fd_pr__res_high_po_5p73 l=2

* switch, 8 x 4 um, about 25 ohm, small beside the resistor so the loss
* follows the poly rather than the switch's process and temperature
xmsw bank steer vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=32 nf=8
+ ad=4.64 as=5.8 pd=34.32 ps=42.9

* holds the switch node at vss when off, 20 kohm
xrhold bank vss vss sky130_fd_pr__res_high_po_0p35 l=20.6

.ends gb_cb
