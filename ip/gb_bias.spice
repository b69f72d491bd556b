* ----------------------------------------------------------------------------
* gb_bias.spice  replica-cascode current-mirror bias
* ----------------------------------------------------------------------------
* Topology: Mb under Mc, a replica of the cascode with its gate on the en
* level like vcas, so Mb's drain follows the pair's drain d. A resistor
* divider from the pin closes the mirror loop on Mb's gate. Rb1 and Cn filter
* the gate voltage and Rb2 feeds it to g. No dc current flows in Rb1 or Rb2.
* Power-down turns Mc and Mb's source switch off, so the pin draws nothing.

.subckt gb_bias iref g en vss

* ------------------------------------------------------------ mirror --------
* Mc, one 4.7 um finger at M2's length, at M2's current density for 240 uA,
* so Mb's drain sits within about 30 mV of d
xmc iref en drep vss sky130_fd_pr__nfet_01v8 l=0.18 w=4.7 nf=1
+ ad=1.363 as=1.363 pd=9.98 ps=9.98

* Mb two 4 um fingers against 48 in M1 and M3, ratio 1:24, drawn inside
* the array's tap ring so its fingers see the array's edges and diffusion
xmb drep ref mbs vss sky130_fd_pr__nfet_01v8 l=0.15 w=8 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16

* Mb source switch, 12 x 4 um, about 16 ohm with en at vdd, so Mb's source
* sits near the few mV that the pair's switches leave under M1 and M3
xmref mbs en vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=48 nf=12
+ ad=6.96 as=8.12 pd=51.48 ps=60.06

* ------------------------------------------------------------ loop ----------
* Divider from the pin to Mb's gate, about 15 and 36 kohm. It holds the
* pin 0.3 to 0.4 V above the gate, which keeps Mc in saturation at ff_cold
* and the pin 0.3 V below vdd at 1.62 V. Its 24 uA leaves the pin beside
* Mb, and its spread moves the ratio by under 3 %. In power-down g and the
* 4.7 pF of Ci charge to the pin's level through xrls, so a larger divider
* leaves a charging current in the off bench's window.
xrls iref ref vss sky130_fd_pr__res_high_po_0p35 l=16
xrdiv ref mbs vss sky130_fd_pr__res_high_po_0p35 l=38

* 0.25 pF on the pin, which sets the loop's crossover near 60 MHz
xcpin iref vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* ------------------------------------------------------------ filter --------
* noise filter, 2 kohm and 2 pF, corner near 40 MHz
xrb1 ref bias vss sky130_fd_pr__res_high_po_0p35 l=1.17
xcn1 bias vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcn2 bias vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* Rb2 to g, 10 kohm, keeps its noise and the load on g small
xrb2 bias g vss sky130_fd_pr__res_high_po_0p35 l=10

.ends gb_bias
