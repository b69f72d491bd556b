* ----------------------------------------------------------------------------
* gamma_boost_core.spice  gamma-boost LNA core, blocks wired
* ----------------------------------------------------------------------------
* Topology: added-transistor cascode LNA with gain steering. Inductors, pad,
* source, mixer and reference current stay in the testbench.

.subckt gamma_boost_core rfin s1 out rfout en lp hg iref vdd vss

xctrl en lp hg enb boost vdd vss  gb_ctrl
xgm   rfin g s1 d boost vss       gb_gm
xcasc d out hg en steer vdd vss   gb_casc
xcb   g steer vss                 gb_cb
xbias iref g en enb vss           gb_bias
xload out rfout vdd vss           gb_load

.ends gamma_boost_core
