gamma-boost differential common-mode bench
* ----------------------------------------------------------------------------
* diff_cm.sp  both inputs kicked in phase through the balun's centre tap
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

.param t_kick = 20e-9
.param v_kick = 50e-3
.param t_edge = 50e-12
.param t_wide = 200e-12

* high gain from its operating point, reference from the bench mirror
vsup   vsrc 0 {vdd}
rsup   vsrc vdd 0.1
vtop   top 0 {vdd}
ibias  diode 0 {iref_a}
xref   irefo top diode gb_iref
vsense irefo iref 0
ven    ensrc 0 {vdd}
ren    ensrc en 1k
vhg    hgsrc 0 {vdd}
rhg    hgsrc hg 1k
vlp    lpsrc 0 0
rlp    lpsrc lp 1k
rlop   vdd lop 1k
rlom   lom 0 1k

* The kick is a short pulse on the centre-tap source, which moves both
* secondary halves together, so it reaches both pins in phase through LG and
* the bond wires.
rs   port 0 50
vtap tap 0 pulse(0 {v_kick} {t_kick} {t_edge} {t_edge} {t_wide} 1)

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
save v(tap) v(rfoutp) v(rfoutn) v(outp) v(outn)
tran 10p 250n 0 10p
linearize v(tap) v(rfoutp) v(rfoutn) v(outp) v(outn)
write diff_cm.raw v(tap) v(rfoutp) v(rfoutn) v(outp) v(outn)
.endc
.end
