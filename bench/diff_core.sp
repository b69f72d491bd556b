gamma-boost differential core supply current
* ----------------------------------------------------------------------------
* diff_core.sp  high-gain supply current of the differential core alone
* ----------------------------------------------------------------------------

.param iref_a = 240e-6
.param t_ramp = 100e-9

* supply and reference ramp up together from zero
vsup  vdd 0 pwl(0 0 {t_ramp} {vdd})
iref  vdd iref pwl(0 0 {t_ramp} {iref_a})

* 0 V sources where the bench holds Ls and LD, so each half's cascode
* current is read in its LD; 50 ohm at each input and the mixer's baseband
* load on each rfout
vlsp  s1p 0 0
vlsn  s1n 0 0
vldp  vdd outp 0
vldn  vdd outn 0
rsp   rfinp 0 50
rsn   rfinn 0 50
rmixp rfoutp 0 200
rmixn rfoutn 0 200

* en and hg on vdd, lp on vss: high gain
xdut  rfinp rfinn s1p s1n outp outn rfoutp rfoutn vdd 0 vdd iref vdd 0
+ gamma_boost_diff_core

.control
set num_threads=1
save i(vsup) i(vldp) i(vldn)
tran 2n 1.5u

* A failed measure keeps the value it had, so each starts on the wrong
* side of zero and must be replaced.
let i_early = 1
let i_late = 1
let i_p = -1
let i_n = -1
meas tran i_early avg i(vsup) from=1.2u to=1.3u
meas tran i_late avg i(vsup) from=1.4u to=1.5u
meas tran i_p avg i(vldp) from=1.4u to=1.5u
meas tran i_n avg i(vldn) from=1.4u to=1.5u
if i_late >= 0
  echo "error: the supply current was not measured"
  quit 1
end
if i_early >= 0
  echo "error: the supply current was not measured"
  quit 1
end
if i_p <= 0
  echo "error: the current of half p was not measured"
  quit 1
end
if i_n <= 0
  echo "error: the current of half n was not measured"
  quit 1
end
let drift = abs(i_late - i_early) / abs(i_late)
if drift > 0.005
  echo "error: the bias has not settled"
  print drift
  quit 1
end
let core_ma = -1000 * i_late
let half_p_ma = 1000 * i_p
let half_n_ma = 1000 * i_n
print core_ma
print half_p_ma
print half_n_ma
.endc
.end
