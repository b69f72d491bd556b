gamma-boost differential noise bench
* ----------------------------------------------------------------------------
* diff_noise.sp  noise figure at 2.45 GHz in high gain, balun included
* ----------------------------------------------------------------------------

.include ../ip/gb_gm.spice
.include ../ip/gb_casc_diff.spice
.include ../ip/gb_cb_diff.spice
.include ../ip/gb_bias_diff.spice
.include ../ip/gb_load.spice
.include ../ip/gb_ctrl.spice
.include ../ip/gamma_boost_diff_core.spice
.include lib/gb_network.spice
.include lib/gb_diff_network.spice

* supply, reference and mode pins; en from the corner's vdd behind the
* largest driver resistance that the pin table allows, hg and lp at 1.2 V
vsup vsrc 0 {vdd}
rsup vsrc vdd 0.1
iref vdd iref {iref_a}
vhg  hgsrc 0 1.2
rhg  hgsrc hg 1k
ven  ensrc 0 {vdd}
ren  ensrc en {ren_max}
vlp  lpsrc 0 0
rlp  lpsrc lp 1k
rlop vdd lop 1k
rlom lom 0 1k

* The source resistor stays at the corner temperature and the post script
* rescales its term to 290 K, as in the single-ended bench.
vs   src 0 dc 0 ac 1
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

.control
set num_threads=1
set filetype=binary

* one point in high gain, with every generator's share
noise v(rfoutp,rfoutn) vs lin 1 2.45e9 2.45e9 1
setplot noise1
write diff_noise.raw all

* the same in low power, lp driven high
alter vlp dc = 1.2
noise v(rfoutp,rfoutn) vs lin 1 2.45e9 2.45e9 1
setplot noise2
write diff_noise_lp.raw all
.endc
.end
