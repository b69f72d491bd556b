gamma-boost differential plot bench
* ----------------------------------------------------------------------------
* diff_plots.sp  swept differential gain, S11, noise figure and S-parameters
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


* mode pins of both copies, as the differential benches drive them: en from
* vdd behind the weakest allowed driver, hg at a 1.2 V logic level
vhg  hgsrc 0 1.2
ven  ensrc 0 {vdd}

* ------------------------------------------------------------ ac and noise --
* The network of diff_ac and diff_noise: ac 2 behind 50 ohm, so
* v(rfoutp) - v(rfoutn) is the gain and v(port) - 1 is S11.
vsup vsrc 0 {vdd}
rsup vsrc vdd 0.1
iref vdd iref {iref_a}
rhg  hgsrc hg 1k
ren  ensrc en {ren_max}
rlp  lp 0 1k
rlop vdd lop 1k
rlom lom 0 1k

vs   src 0 dc 0 ac 2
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

* ------------------------------------------------------------ s-parameters --
* The network of diff_stab, a second copy with its own supply. The copies
* share only ground and the ideal mode sources.
vsup_sp vsrc_sp 0 {vdd}
rsup_sp vsrc_sp vdd_sp 0.1
iref_sp vdd_sp iref_sp {iref_a}
rhg_sp  hgsrc hg_sp 1k
ren_sp  ensrc en_sp {ren_max}
rlp_sp  lp_sp 0 1k

vp1     port_sp 0 dc 0 ac 1 portnum 1 z0 50
vp2     pout_sp 0 dc 0 ac 0 portnum 2 z0 50
vtap_sp tap_sp 0 0

xbal_sp  port_sp inp_sp inn_sp tap_sp 0   gb_balun
xinp_sp  inp_sp rfinp_sp 0                gb_diff_input
xinn_sp  inn_sp rfinn_sp 0                gb_diff_input
xlsp_sp  s1p_sp 0                         gb_diff_degen
xlsn_sp  s1n_sp 0                         gb_diff_degen
xldp_sp  vdd_sp outp_sp                   gb_drain
xldn_sp  vdd_sp outn_sp                   gb_drain
xdut_sp  rfinp_sp rfinn_sp s1p_sp s1n_sp outp_sp outn_sp rfoutp_sp rfoutn_sp
+        en_sp lp_sp hg_sp iref_sp vdd_sp 0 gamma_boost_diff_core
xob_sp   rfoutp_sp rfoutn_sp pout_sp 0    gb_out_balun

.control
set num_threads=1
set filetype=binary

* high gain, pin at 1.2 V
ac lin 301 1e9 4e9
write diff_ac_hg.raw v(port) v(rfoutp) v(rfoutn)

noise v(rfoutp,rfoutn) vs lin 31 2.3e9 2.6e9 1
setplot noise1
write diff_noise_hg.raw onoise_spectrum onoise_rs

sp dec 50 1e8 1e10
write diff_stab_hg.raw S_1_1 S_1_2 S_2_1 S_2_2
sp lin 1 2.45e9 2.45e9
write diff_stab_centre_hg.raw S_2_1

* high linearity, pin low
alter vhg dc=0
ac lin 301 1e9 4e9
write diff_ac_hl.raw v(port) v(rfoutp) v(rfoutn)

sp dec 50 1e8 1e10
write diff_stab_hl.raw S_1_1 S_1_2 S_2_1 S_2_2
.endc
.end
