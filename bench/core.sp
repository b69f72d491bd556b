gamma-boost core supply current
* ----------------------------------------------------------------------------
* core.sp  high-gain supply current of the core alone
* ----------------------------------------------------------------------------

.param iref_a = 240e-6
.param t_ramp = 100e-9

* supply and reference ramp up together from zero
vsup  vdd 0 pwl(0 0 {t_ramp} {vdd})
iref  vdd iref pwl(0 0 {t_ramp} {iref_a})

* 0 V sources where the bench holds Ls and LD, 50 ohm at the input, and the
* mixer's baseband load on rfout so that node has a dc path
vls   s1 0 0
vld   vdd out 0
rs    rfin 0 50
rmix  rfout 0 200

* en and hg on vdd, lp on vss: high gain
xdut  rfin s1 out rfout vdd 0 vdd iref vdd 0 gamma_boost_core

.control
set num_threads=1
save i(vsup)
tran 2n 1.5u

* A failed measure keeps the value it had, so both start positive and the
* supply current, which is negative, must replace them.
let i_early = 1
let i_late = 1
meas tran i_early avg i(vsup) from=1.2u to=1.3u
meas tran i_late avg i(vsup) from=1.4u to=1.5u
if i_late >= 0
  echo "error: the supply current was not measured"
  quit 1
end
if i_early >= 0
  echo "error: the supply current was not measured"
  quit 1
end
let drift = abs(i_late - i_early) / abs(i_late)
if drift > 0.005
  echo "error: the bias has not settled"
  print drift
  quit 1
end
let core_ma = -1000 * i_late
print core_ma
.endc
.end
