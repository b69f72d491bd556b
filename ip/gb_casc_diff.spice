* ----------------------------------------------------------------------------
* gb_casc_diff.spice  cascode and gain-steering pairs of both halves
* ----------------------------------------------------------------------------
* Topology: common-gate cascodes M2p and M2n to their loads, with steering
* devices M4p and M4n from dp and dn to vdd. One cascode-gate feed and one
* steer feed serve both halves, so the current drawn from en is that of the
* single-ended core.

.subckt gb_casc_diff dp dn outp outn hg en steer vdd vss

* ------------------------------------------------------------ shared feeds --
* cascode gate, en through 2 kohm with a 2 pF bypass
xrcas en vcas vss sky130_fd_pr__res_high_po_0p35 l=1.2
xccas1 vcas vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xccas2 vcas vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* steer feed, 40 kohm and 0.5 pF, taken from en beside xrcas
xrst en steer vss sky130_fd_pr__res_high_po_0p35 l=42.5
xcst steer vss sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6

* steer pull-down, on in high gain
xmpd steer hg vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------ half p --------
xm2p outp vcas dp vss sky130_fd_pr__nfet_01v8 l=0.18 w=96 nf=24
+ ad=13.92 as=15.08 pd=102.96 ps=111.54
xm4p vdd steer dp vss sky130_fd_pr__nfet_01v8 l=0.18 w=72 nf=18
+ ad=10.44 as=11.6 pd=77.22 ps=85.8

* ------------------------------------------------------------ half n --------
xm2n outn vcas dn vss sky130_fd_pr__nfet_01v8 l=0.18 w=96 nf=24
+ ad=13.92 as=15.08 pd=102.96 ps=111.54
xm4n vdd steer dn vss sky130_fd_pr__nfet_01v8 l=0.18 w=72 nf=18
+ ad=10.44 as=11.6 pd=77.22 ps=85.8

.ends gb_casc_diff
