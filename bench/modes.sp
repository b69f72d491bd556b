gamma-boost mode transient bench
* ----------------------------------------------------------------------------
* modes.sp  wake-up from power-down, then the low-power edge
* ----------------------------------------------------------------------------

.include ../ip/gb_gm.spice
.include ../ip/gb_casc.spice
.include ../ip/gb_cb.spice
.include ../ip/gb_bias.spice
.include ../ip/gb_load.spice
.include ../ip/gb_ctrl.spice
.include ../ip/gamma_boost_core.spice
.include lib/gb_network.spice

.param t_ramp = 100e-9
.param t_en   = 200e-9
.param t_lp   = 1400e-9
.param t_edge = 1e-9
.param v_tone = 20e-3

* The supply ramps from zero with en low. At t_en the reference turns on
* with en. hg is high throughout and lp rises at t_lp.
vsup  vsrc 0 pwl(0 0 {t_ramp} {vdd})
rsup  vsrc vdd 0.1
ven   ensrc 0 pwl(0 0 {t_en} 0 {t_en+t_edge} {vdd})
ren   ensrc en 1k
vhg   hgsrc 0 pwl(0 0 {t_ramp} {vdd})
rhg   hgsrc hg 1k
vlp   lpsrc 0 pwl(0 0 {t_lp} 0 {t_lp+t_edge} {vdd})
rlp   lpsrc lp 1k
rlop  vdd lop 1k

* Reference from a pfet mirror on its own supply, so its input branch is
* not the core's. The pin current is read in vsense.
vreft reftop 0 pwl(0 0 {t_ramp} {vdd})
iin   refdiode 0 pwl(0 0 {t_en} 0 {t_en+t_edge} {iref_a})
xref  refout reftop refdiode gb_iref
vsense iref refout 0

* -30 dBm available: 20 mV open circuit behind 50 ohm
vs  src 0 dc 0 sin(0 {v_tone} 2.45e9)
rs  src port 50

xin   port rfin 0             gb_input
xls   s1 0                    gb_degen
xld   vdd out                 gb_drain
xdut  rfin s1 out rfout en lp hg iref vdd 0 gamma_boost_core
xmix  rfout lop 0 bbp bbm 0   gb_mixer

.control
set num_threads=1
set filetype=binary
save v(src) v(rfout) v(ensrc) v(lpsrc) v(vsrc) v(iref) v(hgsrc)
+ i(vsup) i(vsense) i(ven) i(vhg) i(vlp)
tran 10p 2u 0 10p
linearize v(src) v(rfout) v(ensrc) v(lpsrc) v(vsrc) v(iref) v(hgsrc) i(vsup) i(vsense) i(ven) i(vhg) i(vlp)
write modes.raw v(src) v(rfout) v(ensrc) v(lpsrc) v(vsrc) v(iref) v(hgsrc) i(vsup) i(vsense) i(ven) i(vhg) i(vlp)
.endc
.end
