gamma-boost plot bench
* ----------------------------------------------------------------------------
* plots.sp  swept gain, S11, noise figure and S-parameters
* ----------------------------------------------------------------------------

.include ../ip/gb_gm.spice
.include ../ip/gb_casc.spice
.include ../ip/gb_cb.spice
.include ../ip/gb_bias.spice
.include ../ip/gb_load.spice
.include ../ip/gb_ctrl.spice
.include ../ip/gamma_boost_core.spice
.include lib/gb_network.spice


* mode pins of both copies
vhg  hgsrc 0 {vdd}
ven  ensrc 0 {vdd}

* ------------------------------------------------------------ ac and noise --
* The network of the ac and noise benches: ac 2 behind 50 ohm, so v(rfout)
* is the gain and v(port) - 1 is S11, and the mixer on rfout.
vsup vsrc 0 {vdd}
rsup vsrc vdd 0.1
iref vdd iref {iref_a}
rhg  hgsrc hg 1k
ren  ensrc en 1k
rlp  lp 0 1k
rlop vdd lop 1k

vs  src 0 dc 0 ac 2
rs  src port 50

xin   port rfin 0             gb_input
xls   s1 0                    gb_degen
xld   vdd out                 gb_drain
xdut  rfin s1 out rfout en lp hg iref vdd 0 gamma_boost_core
xmix  rfout lop 0 bbp bbm 0   gb_mixer

* ------------------------------------------------------------ s-parameters --
* The S-parameter ports replace the source resistor and the mixer, so the
* stab bench's network is a second copy with its own supply. The two copies
* share only ground and the ideal mode source, so neither loads the other.
vsup_sp vsrc_sp 0 {vdd}
rsup_sp vsrc_sp vdd_sp 0.1
iref_sp vdd_sp iref_sp {iref_a}
rhg_sp  hgsrc hg_sp 1k
ren_sp  ensrc en_sp 1k
rlp_sp  lp_sp 0 1k

vp1 port_sp  0 dc 0 ac 1 portnum 1 z0 50
vp2 rfout_sp 0 dc 0 ac 0 portnum 2 z0 50

xin_sp   port_sp rfin_sp 0    gb_input
xls_sp   s1_sp 0              gb_degen
xld_sp   vdd_sp out_sp        gb_drain
xdut_sp  rfin_sp s1_sp out_sp rfout_sp en_sp lp_sp hg_sp iref_sp vdd_sp 0 gamma_boost_core

.control
set num_threads=1
set filetype=binary

* high gain, pin at vdd
ac lin 301 1e9 4e9
write ac_hg.raw v(port) v(rfout)

noise v(rfout) vs lin 31 2.3e9 2.6e9 1
setplot noise1
write noise_hg.raw onoise_spectrum onoise_rs

sp dec 50 1e8 1e10
write stab_hg.raw S_1_1 S_1_2 S_2_1 S_2_2
sp lin 1 2.45e9 2.45e9
write stab_centre_hg.raw S_2_1

* high linearity, pin low
alter vhg dc=0
ac lin 301 1e9 4e9
write ac_hl.raw v(port) v(rfout)

sp dec 50 1e8 1e10
write stab_hl.raw S_1_1 S_1_2 S_2_1 S_2_2
.endc
.end
