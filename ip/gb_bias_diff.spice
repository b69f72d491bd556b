* ----------------------------------------------------------------------------
* gb_bias_diff.spice  shared replica-cascode mirror for both halves
* ----------------------------------------------------------------------------
* Topology: the mirror of gb_bias with Mb under the replica cascode Mc and the
* resistor divider closing the loop on Mb's gate, feeding both input gates
* through their own Rb2. Power-down turns Mc and Mb's source switch off.

.subckt gb_bias_diff iref gp gn en vss

* ------------------------------------------------------------ mirror --------
xmc iref en drep vss sky130_fd_pr__nfet_01v8 l=0.18 w=4.7 nf=1
+ ad=1.363 as=1.363 pd=9.98 ps=9.98

* Mb three 4 um fingers against 96 in both pairs, ratio 1:32
xmb drep ref mbs vss sky130_fd_pr__nfet_01v8 l=0.15 w=12 nf=3
+ ad=1.74 as=2.32 pd=12.87 ps=17.16

xmref mbs en vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=48 nf=12
+ ad=6.96 as=8.12 pd=51.48 ps=60.06

* ------------------------------------------------------------ loop ----------
* Divider of about 6.9 and 15.1 kohm, under half of gb_bias's, for two
* reasons. Its 52 uA leaves the pin beside Mb, which sets a half near
* 3.0 mA at tt, and both Ci charge through xrls, which keeps the wake-up
* and the power-down tail near those of the single-ended core.
xrls iref ref vss sky130_fd_pr__res_high_po_0p35 l=6
xrdiv ref mbs vss sky130_fd_pr__res_high_po_0p35 l=14.2
xcpin iref vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* ------------------------------------------------------------ filter --------
xrb1 ref bias vss sky130_fd_pr__res_high_po_0p35 l=1.17
xcn1 bias vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcn2 bias vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* Rb2 of each half, 7.4 kohm. Halving it took the wake-up at ss_hot from
* 480 to 380 ns but cost 0.16 dB of noise figure and 0.3 dB of gain there.
xrb2p bias gp vss sky130_fd_pr__res_high_po_0p35 l=6.5
xrb2n bias gn vss sky130_fd_pr__res_high_po_0p35 l=6.5

.ends gb_bias_diff
