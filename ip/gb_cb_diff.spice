* ----------------------------------------------------------------------------
* gb_cb_diff.spice  Cb bank of a differential half and its switch
* ----------------------------------------------------------------------------
* Topology: gb_cb's bank, fixed MIM Cb0 from g to vss and a damped Cb1 (MIM
* and poly resistor in series) through an nfet switch gated by steer, with
* Cb1's branch scaled to a half behind 25 ohm.

.subckt gb_cb_diff g steer vss

* Cb0 fixed, about 20 fF
xcb0 g vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* Cb1 switched, 0.52 pF in series with 254 ohm of poly and the switch,
* about 73 % of gb_cb's conductance. Behind 25 ohm gb_cb's branch takes a
* larger share of the input power, and the step read 8.3 to 8.7 dB over the
* corners with it, close under the 9 dB target. This branch centres the
* step near 8 dB.
xcb1   g    damp sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xrdamp damp bank vss sky130_fd_pr__res_high_po_5p73 l=3.2

* switch, 6 x 4 um, about 33 ohm
xmsw bank steer vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=24 nf=6
+ ad=3.48 as=4.64 pd=25.74 ps=34.32

* holds the switch node at vss when off, 20 kohm
xrhold bank vss vss sky130_fd_pr__res_high_po_0p35 l=20.6

.ends gb_cb_diff
