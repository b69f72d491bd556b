* ----------------------------------------------------------------------------
* gb_cb.spice  Cb bank and its switch
* ----------------------------------------------------------------------------
* Topology: fixed MIM Cb0 from g to vss, and Cb1 through an nfet switch gated
* by steer, so the larger Cb is in only in high-linearity mode.

.subckt gb_cb g steer vss

* Cb0 fixed, 100 fF
xcb0 g vss sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9

* Cb1 switched, 0.41 pF step, large enough to lower the high-linearity gate
* swing and lift that mode's IIP3 by about 4 dB
xcb1 g bank sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* switch, 2 x 4 um, about 100 ohm against 157 ohm of Cb1. Its on-resistance
* is kept on purpose, because the branch's loss restores the high-linearity
* match. A 4 x wider switch left S11 at -5.1 dB at tt.
xmsw bank steer vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=8 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16

* holds the switch node at vss when off, 20 kohm
xrhold bank vss vss sky130_fd_pr__res_high_po_0p35 l=20.6

.ends gb_cb
