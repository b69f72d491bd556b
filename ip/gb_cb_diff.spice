* ----------------------------------------------------------------------------
* gb_cb_diff.spice  Cb bank of a differential half and its switch
* ----------------------------------------------------------------------------
* Topology: gb_cb's bank, fixed MIM Cb0 from g to vss and a damped Cb1 (MIM
* and poly resistor in series) through an nfet switch gated by steer, with
* Cb1's branch scaled to a half behind 25 ohm.

.subckt gb_cb_diff g steer vss

* Cb0 fixed, about 20 fF
xcb0 g vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* Cb1 switched, 0.65 pF in series with 152 ohm of poly and the switch.
* With the half matched to 25 ohm (Ls 2.1 nH) and en behind 5 kohm, the
* 16 x 16 MIM and 254 ohm branch of the first cut gave a step of 6.83 dB at
* ss_hot, under the 7 to 9 dB target; a larger MIM alone moved it little,
* as the resistor set the branch's conductance. This branch reads 7.79,
* 8.24 and 8.23 dB at ss_hot, tt and ff_cold (diff_ac, extracted cell,
* signoff run on commit 483626a).
xcb1   g    damp sky130_fd_pr__cap_mim_m3_1 w=18 l=18
xrdamp damp bank vss sky130_fd_pr__res_high_po_5p73 l=1.4

* switch, 6 x 4 um, about 33 ohm
xmsw bank steer vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=24 nf=6
+ ad=3.48 as=4.64 pd=25.74 ps=34.32

* holds the switch node at vss when off, 20 kohm
xrhold bank vss vss sky130_fd_pr__res_high_po_0p35 l=20.6

.ends gb_cb_diff
