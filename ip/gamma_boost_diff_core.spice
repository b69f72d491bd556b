* ----------------------------------------------------------------------------
* gamma_boost_diff_core.spice  mixer-facing differential LNA core
* ----------------------------------------------------------------------------
* Topology: two added-transistor cascode halves with gain steering, sharing
* the mode control, the cascode and steer feeds and the mirror. Inductors,
* pads, balun, source, mixer and reference current stay in the testbench.

.subckt gamma_boost_diff_core rfinp rfinn s1p s1n outp outn rfoutp rfoutn
+ en lp hg iref vdd vss

xctrl  en lp hg boost vdd vss                  gb_ctrl
xcasc  dp dn outp outn hg en steer vdd vss     gb_casc_diff
xbias  iref gp gn en vss                       gb_bias_diff

* ------------------------------------------------------------ half p --------
xgmp   rfinp gp s1p dp boost vss               gb_gm
xcbp   gp steer vss                            gb_cb_diff
xloadp outp rfoutp vdd vss                     gb_load

* ------------------------------------------------------------ half n --------
xgmn   rfinn gn s1n dn boost vss               gb_gm
xcbn   gn steer vss                            gb_cb_diff
xloadn outn rfoutn vdd vss                     gb_load

.ends gamma_boost_diff_core
