gamma-boost differential stability bench
* ----------------------------------------------------------------------------
* diff_stab.sp  two-port S-parameters, 50 ohm source to differential output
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

* port 1 at the 50 ohm side of the balun, port 2 behind an ideal output
* balun across rfoutp and rfoutn, with the mixer removed
vp1  port 0 dc 0 ac 1 portnum 1 z0 50
vp2  pout 0 dc 0 ac 0 portnum 2 z0 50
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
xob   rfoutp rfoutn pout 0    gb_out_balun

.control
set num_threads=1
set filetype=binary

* high gain
sp dec 50 1e8 1e10
write diff_stab_hg.raw S_1_1 S_1_2 S_2_1 S_2_2
sp lin 1 2.45e9 2.45e9
write diff_stab_iso_hg.raw S_1_2

* high linearity
alter vhg dc=0
sp dec 50 1e8 1e10
write diff_stab_hl.raw S_1_1 S_1_2 S_2_1 S_2_2
sp lin 1 2.45e9 2.45e9
write diff_stab_iso_hl.raw S_1_2

* low power, hg and lp high at 1.2 V
alter vhg dc = 1.2
alter vlp dc = 1.2
sp dec 50 1e8 1e10
write diff_stab_lp.raw S_1_1 S_1_2 S_2_1 S_2_2
sp lin 1 2.45e9 2.45e9
write diff_stab_iso_lp.raw S_1_2
.endc
.end
