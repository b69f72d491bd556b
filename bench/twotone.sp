gamma-boost two-tone bench
* ----------------------------------------------------------------------------
* twotone.sp  third-order intercept, one mode and level
* ----------------------------------------------------------------------------

.include ../ip/gb_gm.spice
.include ../ip/gb_casc.spice
.include ../ip/gb_cb.spice
.include ../ip/gb_bias.spice
.include ../ip/gb_load.spice
.include ../ip/gb_ctrl.spice
.include ../ip/gamma_boost_core.spice
.include lib/gb_network.spice

* ------------------------------------------------------------ parameters ----
* One case a run: mode_hg is 1 for high gain (pin at vdd) and 0 for high
* linearity, and tone_dbm is the available power of each tone from the 50 ohm
* source. make iip3-transistor sets both per run.
.param mode_hg  = 1
.param tone_dbm = -30
.param hg_level = {mode_hg}
.param pin_dbm  = {tone_dbm}
.param f_low    = 2.449e9
.param f_high   = 2.451e9
.param v_tone   = {sqrt(8 * 50 * 1e-3 * pow(10, pin_dbm / 10))}

* supply, reference and mode pins
vsup vsrc 0 {vdd}
rsup vsrc vdd 0.1
iref vdd iref {iref_a}
vhg  hgsrc 0 {hg_level * vdd}
rhg  hgsrc hg 1k
ven  ensrc 0 {vdd}
ren  ensrc en 1k
rlp  lp 0 1k
rlop vdd lop 1k

* two tones in series behind 50 ohm, both from zero phase at t = 0
vs1 src  mid  dc 0 sin(0 {v_tone} {f_low})
vs2 mid  0    dc 0 sin(0 {v_tone} {f_high})
rs  src  port 50

xin   port rfin 0             gb_input
xls   s1 0                    gb_degen
xld   vdd out                 gb_drain
xdut  rfin s1 out rfout en lp hg iref vdd 0 gamma_boost_core
xmix  rfout lop 0 bbp bbm 0   gb_mixer

* The products sit near -58 dBc. With the default vntol of 1 uV the Newton
* error moved one of them by 0.8 dB between 5 and 0.625 ps steps, so the
* voltage and current tolerances are far below the default.
.options reltol=1e-6 vntol=1e-9 abstol=1e-15

* The record starts from the operating point. The internal step is fixed at
* 1.25 ps, because at 2.5 ps the source tones read 0.001 dB low after
* linearize and the empty bins rose to 47 dB below the products. linearize
* keeps every second point. post_twotone.tcl reads the 1 us from 250 ns on.
.control
set num_threads=1
set filetype=binary
save v(src) v(rfout)
tran 2.5p 1.25u 0 1.25p
linearize v(src) v(rfout)
write twotone.raw v(src) v(rfout)
.endc
.end
