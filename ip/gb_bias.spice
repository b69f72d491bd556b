* ----------------------------------------------------------------------------
* gb_bias.spice  replica-cascode current-mirror bias
* ----------------------------------------------------------------------------
* Topology: Mb under a replica Mc of the cascode, so Mb's drain follows d. The
* mirror loop is closed from the iref pin to Mb's gate by a source follower
* that draws its current from en. Rb1 and Cn filter the gate voltage and Rb2
* feeds it to g. No dc current flows in Rb1 or Rb2.

.subckt gb_bias iref g en enb vcas vss

* ------------------------------------------------------------ mirror --------
* Mc replica of M2, one 4 um finger, near M2's current density at 240 uA,
* gate on vcas, so Mb's drain sits within about 30 mV of d at every corner
xmc iref vcas drep vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* Mb two 4 um fingers against 48 in M1 and M3, ratio 1:24, drawn inside
* the array's tap ring so its fingers see the array's edges and diffusion
xmb drep ref sref vss sky130_fd_pr__nfet_01v8 l=0.15 w=8 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16

* reference switch below Mb, 8 x 4 um, about 5 mV at 240 uA like M3's own
* source switch. Above Mb it would sit at 0.85 V, where its threshold with
* body effect leaves no overdrive at 1.62 V.
xmref sref en vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=32 nf=8
+ ad=4.64 as=5.8 pd=34.32 ps=42.9

* ------------------------------------------------------------ loop ----------
* follower from the pin to Mb's gate, 8 x 4 um, wide so that its threshold
* adds as little as it can to the pin voltage. Its drain is on en, so in
* power-down it cannot lift the gate whatever the pin does.
xmsf en iref ref vss sky130_fd_pr__nfet_01v8 l=0.15 w=32 nf=8
+ ad=4.64 as=5.8 pd=34.32 ps=42.9

* follower load, a long diode of 2 to 5 uA
xmls ref ref vss vss sky130_fd_pr__nfet_01v8 l=2 w=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* dominant pole of the loop at the pin, 0.45 pF
xcc iref vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* ------------------------------------------------------------ filter --------
* noise filter, 2 kohm and 2 pF, corner near 40 MHz
xrb1 ref bias vss sky130_fd_pr__res_high_po_0p35 l=1.17
xcn1 bias vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcn2 bias vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* Rb2 to g, 10 kohm, keeps its noise and the load on g small
xrb2 bias g vss sky130_fd_pr__res_high_po_0p35 l=10

* power-down pull-down of the filtered bias, g follows through Rb2
xmoff bias enb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends gb_bias
