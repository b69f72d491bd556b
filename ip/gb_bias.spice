* ----------------------------------------------------------------------------
* gb_bias.spice  resistor-fed current-mirror bias
* ----------------------------------------------------------------------------
* Topology: diode-connected Mb fed from iref, Rb1 and Cn filter its noise, Rb2
* feeds the filtered gate voltage to g. No dc current flows in Rb1 or Rb2.

.subckt gb_bias iref g en enb vss

* Mb two 4 um fingers against 48 in M1 and M3, ratio 1:24, drawn inside
* the array's tap ring so its fingers see the array's edges and diffusion
xmb ref ref vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=8 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16

* noise filter, 2 kohm and 2 pF, corner near 40 MHz
xrb1 ref bias vss sky130_fd_pr__res_high_po_0p35 l=1.17
xcn1 bias vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcn2 bias vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* Rb2 to g, 10 kohm, keeps its noise and the load on g small
xrb2 bias g vss sky130_fd_pr__res_high_po_0p35 l=10

* reference switch, open in power-down so the pin draws no current. It sits
* above Mb because a switch below it would leave a path through Rb1.
xmref iref en ref vss sky130_fd_pr__nfet_01v8 l=0.15 w=8 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16

* power-down pull-down of the filtered bias, g follows through Rb2
xmoff bias enb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends gb_bias
