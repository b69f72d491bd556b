* ----------------------------------------------------------------------------
* gb_bias.spice  resistor-fed current-mirror bias
* ----------------------------------------------------------------------------
* Topology: diode-connected Mb fed from iref, Rb1 and Cn filter its noise, Rb2
* feeds the filtered gate voltage to g. No dc current flows in Rb1 or Rb2.
* Power-down opens Mb's source, so the pin draws nothing.

.subckt gb_bias iref g en vss

* Mb two 4 um fingers against 48 in M1 and M3, ratio 1:24, drawn inside
* the array's tap ring so its fingers see the array's edges and diffusion
xmb iref iref mbs vss sky130_fd_pr__nfet_01v8 l=0.15 w=8 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16

* Mb source switch, 12 x 4 um, about 16 ohm with en at vdd, so Mb's source
* sits near the few mV that the pair's switches leave under M1 and M3
xmref mbs en vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=48 nf=12
+ ad=6.96 as=8.12 pd=51.48 ps=60.06

* noise filter, 2 kohm and 2 pF, corner near 40 MHz
xrb1 iref bias vss sky130_fd_pr__res_high_po_0p35 l=1.17
xcn1 bias vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcn2 bias vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* Rb2 to g, 10 kohm, keeps its noise and the load on g small
xrb2 bias g vss sky130_fd_pr__res_high_po_0p35 l=10

.ends gb_bias
