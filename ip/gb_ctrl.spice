* ----------------------------------------------------------------------------
* gb_ctrl.spice  mode pins, pull-downs and gate drivers
* ----------------------------------------------------------------------------
* Topology: three pin pull-downs and two resistor-load nmos inverters. enb is
* high in power-down. boost is low only in low power with the core enabled,
* and both inverters draw nothing from vdd in power-down.

.subckt gb_ctrl en lp hg enb boost vdd vss

* pin pull-downs, long nfets with their gates on vdd, so an open pin reads
* low and a driven pin loads its driver with a few uA
xpden en vdd vss vss sky130_fd_pr__nfet_01v8 l=8 w=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdlp lp vdd vss vss sky130_fd_pr__nfet_01v8 l=8 w=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdhg hg vdd vss vss sky130_fd_pr__nfet_01v8 l=8 w=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* enable inverter, 80 kohm load, 22 uA while enabled
xren vdd enb vss sky130_fd_pr__res_high_po_0p35 l=85
xmen enb en vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* boost inverter, pulled down through lp and en in series, 22 uA in low
* power; its 80 kohm and the M3 switch's gate set a 40 ns rising edge
xrbo vdd boost vss sky130_fd_pr__res_high_po_0p35 l=85
xmbl boost lp bmid vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbe bmid en vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends gb_ctrl
