gamma-boost differential half model two-tone bench
* ----------------------------------------------------------------------------
* diff_twotone.sp  third-order intercept of one half on the model
* ----------------------------------------------------------------------------

* setup.spice holds the models, one half with the pair model as
* gamma_boost_diff_half, both testbench networks and the parameters
* mode_hg, mode_lp and tone_dbm (available power of each tone from the
* 50 ohm source ahead of the balun).
.include setup.spice

* The half's source is half of the 50 ohm source's open-circuit voltage,
* behind 25 ohm.
.param f_low   = 2.449e9
.param f_high  = 2.451e9
.param v_tone  = {sqrt(8 * 50 * 1e-3 * pow(10, tone_dbm / 10)) / 2}

* supply, reference and mode pins
vsup vsrc 0 {vdd}
rsup vsrc vdd 0.1
iref vdd iref {iref_a}
vhg  hgsrc 0 {mode_hg * vdd}
rhg  hgsrc hg 1k
ven  ensrc 0 {vdd}
ren  ensrc en 1k
vlp  lpsrc 0 {mode_lp * vdd}
rlp  lpsrc lp 1k
rlop vdd lop 1k
rlom lom 0 1k

* two tones in series behind 25 ohm, both from zero phase at t = 0
vs1 src  mid  dc 0 sin(0 {v_tone} {f_low})
vs2 mid  0    dc 0 sin(0 {v_tone} {f_high})
rs  src port 25

xin   port rfin 0             gb_diff_input
xls   s1 0                    gb_diff_degen
xld   vdd out                 gb_drain
xdut  rfin s1 out rfout en lp hg iref vdd 0 gamma_boost_diff_half

* half of the quad, as in diff_gain.sp
xmix  rfout 0 lop lom bbp 0 0 gb_diff_mixer

* step and tolerances of the single-ended two-tone
.options reltol=1e-6 vntol=1e-9 abstol=1e-15

* The record starts from the operating point, and the measurement reads the
* 1 us from 250 ns on.
.control
set num_threads=1
set filetype=binary
save v(src) v(rfout)
tran 2.5p 1.25u 0 1.25p
linearize v(src) v(rfout)
write twotone.raw v(src) v(rfout)
.endc
.end
