gamma-boost model single-tone bench
* ----------------------------------------------------------------------------
* tone.sp  tone gain of one mode on the model at one input level
* ----------------------------------------------------------------------------

* setup.spice holds the models, the core with the pair model, the testbench
* network and the parameters mode_hg, mode_lp and tone_dbm (available power
* of the tone from the 50 ohm source).
.include setup.spice

.param f_tone  = 2.45e9
.param v_tone  = {sqrt(8 * 50 * 1e-3 * pow(10, tone_dbm / 10))}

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

* one tone behind 50 ohm from zero phase at t = 0
vs1 src  0    dc 0 sin(0 {v_tone} {f_tone})
rs  src port 50

xin   port rfin 0             gb_input
xls   s1 0                    gb_degen
xld   vdd out                 gb_drain
xdut  rfin s1 out rfout en lp hg iref vdd 0 gamma_boost_core
xmix  rfout lop 0 bbp bbm 0   gb_mixer

* Compression needs no product 100 dB down, so the step is twice that of
* the two-tone and the tolerances are the defaults but for abstol.
.options abstol=1e-15

* The record starts from the operating point, and the measurement reads the
* 40 ns (98 periods) from 260 ns on, after the bias has followed the tone.
.control
set num_threads=1
set filetype=binary
save v(src) v(rfout)
tran 2.5p 300n 0 2.5p
linearize v(src) v(rfout)
write tone.raw v(src) v(rfout)
.endc
.end
