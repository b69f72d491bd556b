* ----------------------------------------------------------------------------
* gb_casc.spice  cascode and gain-steering pair
* ----------------------------------------------------------------------------
* Topology: common-gate cascode M2 to the load, with the steering device M4
* from d to vdd. Both gates sit at the en level in high-linearity mode, so
* the split is the width ratio. The mode pin only drives the steer
* pull-down. With en low both gates fall to vss and the pair's drain is cut
* off from vdd.

.subckt gb_casc d out hg en steer vdd vss

* cascode gate, en through 2 kohm with a 2 pF bypass. No dc current flows,
* so vcas is the en level.
xrcas en vcas vss sky130_fd_pr__res_high_po_0p35 l=1.2
xccas1 vcas vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xccas2 vcas vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* M2 cascode, 24 x 4 um, wide for low vgs so d keeps headroom at ss_hot.
* L is 0.18 um because the tank's impedance reaches d through M2's output
* resistance. At 0.15 um it raised d's impedance in high gain by an amount
* that followed the corner, which spread the gain step by 0.8 dB.
xm2 out vcas d vss sky130_fd_pr__nfet_01v8 l=0.18 w=96 nf=24
+ ad=13.92 as=15.08 pd=102.96 ps=111.54

* M4 steering device, 18 x 4 um at M2's length, W4/W2 of 0.75 for about
* 4.9 dB of split, the rest of the step comes from the damped Cb1 branch
xm4 vdd steer d vss sky130_fd_pr__nfet_01v8 l=0.18 w=72 nf=18
+ ad=10.44 as=11.6 pd=77.22 ps=85.8

* steer feed, 40 kohm and 0.5 pF, and 45 uA from the en driver while the
* pull-down is on. At 80 kohm the high-linearity edge took 280 ns to settle
* at ss_hot. It is taken from en beside xrcas, not from vcas, so the
* pull-down current never flows in xrcas.
xrst en steer vss sky130_fd_pr__res_high_po_0p35 l=42.5
xcst steer vss sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6

* steer pull-down, on in high gain whatever level drives hg
xmpd steer hg vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends gb_casc
