* ----------------------------------------------------------------------------
* gb_bias.spice  resistor-fed current-mirror bias
* ----------------------------------------------------------------------------
* Topology: diode-connected Mb fed from iref, Rb1 and Cn filter its noise, Rb2
* feeds the filtered gate voltage to g. No dc current flows in Rb1 or Rb2.

.subckt gb_bias iref g vss

* Mb one 4 um finger against 48 in M1 and M3, ratio 1:48
xmb iref iref vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* noise filter, 2 kohm and 2 pF, corner near 40 MHz
xrb1 iref bias vss sky130_fd_pr__res_high_po_0p35 l=1.17
xcn1 bias vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcn2 bias vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* Rb2 to g, 10 kohm, keeps its noise and the load on g small
xrb2 bias g vss sky130_fd_pr__res_high_po_0p35 l=10

.ends gb_bias
