* ----------------------------------------------------------------------------
* gb_ctrl.spice  mode pins, pull-downs and M3 switch drive
* ----------------------------------------------------------------------------
* Topology: three pin pull-downs and a resistor-load nmos inverter that is
* fed from en, not vdd. boost follows en unless lp is high, so it is low in
* power-down and low power and draws nothing from vdd in any mode.

.subckt gb_ctrl en lp hg boost vdd vss

* pin pull-downs, long nfets with their gates on vdd, so an open pin reads
* low and a driven pin loads its driver with a few uA
xpden en vdd vss vss sky130_fd_pr__nfet_01v8 l=8 w=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdlp lp vdd vss vss sky130_fd_pr__nfet_01v8 l=8 w=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdhg hg vdd vss vss sky130_fd_pr__nfet_01v8 l=8 w=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* boost inverter, 80 kohm from en, 22 uA from the en driver in low power;
* with the M3 switch's gate it sets a 40 ns rising edge
xrbo en boost vss sky130_fd_pr__res_high_po_0p35 l=85
xmbl boost lp vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends gb_ctrl
