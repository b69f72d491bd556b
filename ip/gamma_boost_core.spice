* ----------------------------------------------------------------------------
* gamma_boost_core.spice  gamma-boost LNA core, blocks wired
* ----------------------------------------------------------------------------
* Topology: added-transistor cascode LNA with gain steering. Inductors, pad,
* source, mixer and reference current stay in the testbench. The cascode
* gates and the M3 switch are fed from en, so power-down needs no pull-down
* on a resistor from vdd.

.subckt gamma_boost_core rfin s1 out rfout en lp hg iref vdd vss

xctrl en lp hg boost vdd vss      gb_ctrl
xgm   rfin g s1 d boost vss       gb_gm
xcasc d out hg en steer vdd vss   gb_casc
xcb   g steer vss                 gb_cb
xbias iref g en vss               gb_bias
xload out rfout vdd vss           gb_load

.ends gamma_boost_core
