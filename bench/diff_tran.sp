gamma-boost differential transient bench
* ----------------------------------------------------------------------------
* diff_tran.sp  start-up from a supply ramp, -30 dBm tone and power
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

.param t_ramp = 100e-9
.param v_tone = 20e-3

* Supply, reference mirror, its bench current and en ramp up together from
* zero. The reference mirror has its own source, so the pin current is read
* through vsense and counted at vdd.
vsup   vsrc 0 pwl(0 0 {t_ramp} {vdd})
rsup   vsrc vdd 0.1
vtop   top 0 pwl(0 0 {t_ramp} {vdd})
ibias  diode 0 pwl(0 0 {t_ramp} {iref_a})
xref   irefo top diode gb_iref
vsense irefo iref 0
ven    ensrc 0 pwl(0 0 {t_ramp} {vdd})
ren    ensrc en 1k
vhg    hgsrc 0 pwl(0 0 {t_ramp} {vdd})
rhg    hgsrc hg 1k
vlp    lpsrc 0 0
rlp    lpsrc lp 1k
rlop   vdd lop 1k
rlom   lom 0 1k

* -30 dBm available: 20 mV open circuit behind 50 ohm
vs   src 0 dc 0 sin(0 {v_tone} 2.45e9)
rs   src port 50
vtap tap 0 0

* LD is fed through 0 V sources to read each half's current
vldp vdd ldp 0
vldn vdd ldn 0

xbal  port inp inn tap 0      gb_balun
xinp  inp rfinp 0             gb_diff_input
xinn  inn rfinn 0             gb_diff_input
xlsp  s1p 0                   gb_diff_degen
xlsn  s1n 0                   gb_diff_degen
xldp  ldp outp                gb_drain
xldn  ldn outn                gb_drain
xdut  rfinp rfinn s1p s1n outp outn rfoutp rfoutn en lp hg iref vdd 0
+     gamma_boost_diff_core
xmix  rfoutp rfoutn lop lom bbp bbm 0 gb_diff_mixer

.control
set num_threads=1
set filetype=binary
save v(src) v(rfoutp) v(rfoutn) v(vsrc) v(ensrc) v(hgsrc) v(lpsrc)
+ i(vsup) i(vsense) i(ven) i(vhg) i(vlp) i(vldp) i(vldn)
tran 10p 1.2u 0 10p
linearize v(src) v(rfoutp) v(rfoutn) v(vsrc) v(ensrc) v(hgsrc) v(lpsrc) i(vsup) i(vsense) i(ven) i(vhg) i(vlp) i(vldp) i(vldn)
write diff_tran.raw v(src) v(rfoutp) v(rfoutn) v(vsrc) v(ensrc) v(hgsrc) v(lpsrc) i(vsup) i(vsense) i(ven) i(vhg) i(vlp) i(vldp) i(vldn)
.endc
.end
