gamma-boost bias bench
* ----------------------------------------------------------------------------
* bias.sp  mirror ratio, power-down currents, wake-up from en
* ----------------------------------------------------------------------------

.include ../ip/gb_gm.spice
.include ../ip/gb_casc.spice
.include ../ip/gb_cb.spice
.include ../ip/gb_bias.spice
.include ../ip/gb_load.spice
.include ../ip/gb_ctrl.spice
.include ../ip/gamma_boost_core.spice
.include lib/gb_network.spice

.param t_en   = 200e-9
.param t_edge = 1e-9

* supply and mode pins, en rising at t_en
vsup vsrc 0 {vdd}
rsup vsrc vdd 0.1
ven  ensrc 0 pwl(0 0 {t_en} 0 {t_en+t_edge} {vdd})
ren  ensrc en 1k
vhg  hgsrc 0 {vdd}
rhg  hgsrc hg 1k
vlp  lpsrc 0 0
rlp  lpsrc lp 1k
rlop vdd lop 1k

* The reference turns on at the en edge. rpin is closed only in the
* power-down runs, where it holds the pin at vdd as a reference left on
* would at the top of its compliance.
viref vdd irefsrc 0
iref  irefsrc iref pwl(0 0 {t_en} 0 {t_en+t_edge} {iref_a})
vpin  vdd pinhold 0
rpin  pinhold iref 1e12

rs    port 0 50
vild  vdd ldtop 0
xin   port rfin 0             gb_input
xls   s1 0                    gb_degen
xld   ldtop out               gb_drain
xdut  rfin s1 out rfout en lp hg iref vdd 0 gamma_boost_core
xmix  rfout lop 0 bbp bbm 0   gb_mixer

.control
set num_threads=1
let full = @vsup[dc]

* ------------------------------------------------------------ power-down ----
* every hg and lp state, with the reference left on and off
let off_iref_ua = 0
let off_vdd_ua = 0
foreach held 0.1 1e12
  alter rpin = $held
  foreach state 00 10 11 01
    if $state = 00
      alter vhg dc = 0
      alter vlp dc = 0
    end
    if $state = 10
      alter vhg dc = full
      alter vlp dc = 0
    end
    if $state = 11
      alter vhg dc = full
      alter vlp dc = full
    end
    if $state = 01
      alter vhg dc = 0
      alter vlp dc = full
    end
    op
    let pin_ua = 1e6 * abs(i(vpin))
    let vdd_ua = 1e6 * abs(-i(vsup) - i(vpin))
    if pin_ua > off_iref_ua
      let off_iref_ua = pin_ua
    end
    if vdd_ua > off_vdd_ua
      let off_vdd_ua = vdd_ua
    end
    destroy all
  end
end

* ------------------------------------------------------------ wake-up -------
* high gain, pin open, reference and en from zero at t_en
alter rpin = 1e12
alter vhg dc = full
alter vlp dc = 0
save i(vild) i(viref)
tran 0.5n 1.5u

* A failed measure keeps its old value, so each starts where a check
* below refuses it.
let core_end = -1
let ref_end = -1
let core_peak = -1
meas tran core_end avg i(vild) from=1.4u to=1.5u
meas tran ref_end avg i(viref) from=1.4u to=1.5u
meas tran core_peak max i(vild) from=200n to=1.5u
if core_end <= 0
  echo "error: the core current was not measured"
  quit 1
end
if ref_end <= 0
  echo "error: the reference current was not measured"
  quit 1
end

* last time the core current lies outside 1 % of its final value
let outside = abs(i(vild) / core_end - 1) gt 0.01
let t_out = vecmax(time * outside)
if t_out <= 200e-9
  echo "error: the core current never left its 1 % band after the edge"
  quit 1
end

let core_over_iref = core_end / ref_end
let wake_ns = 1e9 * (t_out - 200e-9)
let overshoot_pct = 100 * (core_peak / core_end - 1)
print core_over_iref wake_ns overshoot_pct off_iref_ua off_vdd_ua
.endc
.end
