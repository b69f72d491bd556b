* ----------------------------------------------------------------------------
* gamma_boost_core.spice  gamma-boost LNA core, five blocks wired
* ----------------------------------------------------------------------------
* Topology: added-transistor cascode LNA with gain steering. Inductors, pad,
* source, mixer and reference current stay in the testbench.

.subckt gamma_boost_core rfin s1 out rfout hg iref vdd vss

xgm   rfin g s1 d vss         gb_gm
xcasc d out hg steer vdd vss  gb_casc
xcb   g steer vss             gb_cb
xbias iref g vss              gb_bias
xload out rfout vdd vss       gb_load

.ends gamma_boost_core
