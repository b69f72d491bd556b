gamma-boost bias bench
* ----------------------------------------------------------------------------
* bias.sp  mirror ratio and the bias step at the en edge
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

* the reference steps on with en
viref vdd irefsrc 0
iref  irefsrc iref pwl(0 0 {t_en} 0 {t_en+t_edge} {iref_a})

rs    port 0 50
vild  vdd ldtop 0
xin   port rfin 0             gb_input
xls   s1 0                    gb_degen
xld   ldtop out               gb_drain
xdut  rfin s1 out rfout en lp hg iref vdd 0 gamma_boost_core
xmix  rfout lop 0 bbp bbm 0   gb_mixer

.control
set num_threads=1

* ------------------------------------------------------------ step ----------
* high gain, reference and en from zero at t_en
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
let settle_ns = 1e9 * (t_out - 200e-9)
let overshoot_pct = 100 * (core_peak / core_end - 1)
print core_over_iref settle_ns overshoot_pct
.endc
.end
