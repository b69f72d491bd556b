gamma-boost differential ac bench
* ----------------------------------------------------------------------------
* diff_ac.sp  differential gain, S11, balance and bias in each mode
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

* en is driven from the corner's vdd behind the largest driver resistance
* that the pin table allows, so its level in each mode is a result; hg and
* lp are driven at a 1.2 V logic level.
.csparam ren_weak = {ren_max}

* supply, reference and mode pins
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

* ac 2 behind 50 ohm, so v(rfoutp) - v(rfoutn) is the gain and v(port) - 1
* is S11
vs   src 0 dc 0 ac 2
rs   src port 50
vtap tap 0 0

* LD is fed through 0 V sources to read each half's current
vldp vdd ldp 0
vldn vdd ldn 0

* 0 V source into half p's LG to read that half's input impedance
vinp  inp inpx 0

xbal  port inp inn tap 0      gb_balun
xinp  inpx rfinp 0            gb_diff_input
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
save v(port) v(rfoutp) v(rfoutn) v(inp) i(vinp) i(vldp) i(vldn) i(ven) i(vsup) v(en)

* bias of each mode
op
let half_p_ma  = 1e3 * i(vldp)
let half_n_ma  = 1e3 * i(vldn)
let supply_hg_ma = -1e3 * i(vsup)
let en_hg_ua   = -1e6 * i(ven)
let en_hg_v    = v(en)
print half_p_ma half_n_ma supply_hg_ma en_hg_ua en_hg_v

* high gain
ac lin 61 2.3e9 2.6e9
write diff_ac_hg.raw v(port) v(rfoutp) v(rfoutn) v(inp) i(vinp)

* high linearity, pin low
alter vhg dc=0
op
let en_hl_ua = -1e6 * i(ven)
let en_hl_v  = v(en)
print en_hl_ua en_hl_v
ac lin 61 2.3e9 2.6e9
write diff_ac_hl.raw v(port) v(rfoutp) v(rfoutn) v(inp) i(vinp)

* low power, hg and lp driven high at 1.2 V
alter vhg dc = 1.2
alter vlp dc = 1.2
op
let en_lp_ua = -1e6 * i(ven)
let en_lp_v  = v(en)
let supply_lp_ma = -1e3 * i(vsup)
print en_lp_ua en_lp_v supply_lp_ma
ac lin 61 2.3e9 2.6e9
write diff_ac_lp.raw v(port) v(rfoutp) v(rfoutn) v(inp) i(vinp)
.endc
.end
