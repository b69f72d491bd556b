gamma-boost differential cell model two-tone bench
* ----------------------------------------------------------------------------
* diff_cell_twotone.sp  third-order intercept of the whole cell on the model
* ----------------------------------------------------------------------------

* setup.spice holds the models, the flat cell with the pair model in both
* halves, both testbench networks and the parameters mode_hg, mode_lp and
* tone_dbm (available power of each tone from the 50 ohm source).
.include setup.spice

.param f_low   = 2.449e9
.param f_high  = 2.451e9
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
rlom lom 0 1k

* two tones in series behind 50 ohm, both from zero phase at t = 0
vs1  src  mid  dc 0 sin(0 {v_tone} {f_low})
vs2  mid  0    dc 0 sin(0 {v_tone} {f_high})
rs   src port 50
vtap tap 0 0

xbal  port inp inn tap 0      gb_balun
xinp  inp rfinp 0             gb_diff_input
xinn  inn rfinn 0             gb_diff_input
xlsp  s1p 0                   gb_diff_degen
xlsn  s1n 0                   gb_diff_degen
xldp  vdd outp                gb_drain
xldn  vdd outn                gb_drain
xdut  rfinp rfinn s1p s1n outp outn rfoutp rfoutn en lp hg iref vdd 0
+     gamma_boost_diff_core
xmix  rfoutp rfoutn lop lom bbp bbm 0 gb_diff_mixer

* differential mixer input, a probe only
erfout rfout 0 rfoutp rfoutn 1

* step and tolerances of the single-ended two-tone
.options reltol=1e-6 vntol=1e-9 abstol=1e-15

.control
set num_threads=1
set filetype=binary
save v(src) v(rfout)
tran 2.5p 1.25u 0 1.25p
linearize v(src) v(rfout)
write twotone.raw v(src) v(rfout)
.endc
.end
