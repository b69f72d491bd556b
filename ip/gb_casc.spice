* ----------------------------------------------------------------------------
* gb_casc.spice  cascode and gain-steering pair
* ----------------------------------------------------------------------------
* Topology: common-gate cascode M2 to the load, with the steering device M4
* from d to vdd. Both gates sit at vcas in high-linearity mode, so the split is
* the width ratio. The mode pin only drives the steer pull-down.

.subckt gb_casc d out hg steer vdd vss

* cascode gate, vdd through 2 kohm with a 2 pF bypass
xrcas vdd vcas vss sky130_fd_pr__res_high_po_0p35 l=1.2
xccas1 vcas vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xccas2 vcas vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* M2 cascode, 16 x 4 um, carries the whole core current in high gain
xm2 out vcas d vss sky130_fd_pr__nfet_01v8 l=0.15 w=64 nf=16
+ ad=9.28 as=10.44 pd=68.64 ps=77.22

* M4 steering device, 19 x 4 um; W4/W2 of 1.19 gives 6.8 dB of split
xm4 vdd steer d vss sky130_fd_pr__nfet_01v8 l=0.15 w=76 nf=19
+ ad=11.6 as=11.6 pd=85.8 ps=85.8

* steer feed from vcas, 80 kohm and 1 pF, about 80 ns to settle
xrst vcas steer vss sky130_fd_pr__res_high_po_0p35 l=85
xcst steer vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* steer pull-down, on in high gain whatever level drives hg
xmpd steer hg vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends gb_casc
