gamma-boost transient bench
* ----------------------------------------------------------------------------
* tran.sp  start-up, -30 dBm tone, mode change
* ----------------------------------------------------------------------------

.include ../ip/gb_gm.spice
.include ../ip/gb_casc.spice
.include ../ip/gb_cb.spice
.include ../ip/gb_bias.spice
.include ../ip/gb_load.spice
.include ../ip/gb_ctrl.spice
.include ../ip/gamma_boost_core.spice
.include lib/gb_network.spice

.param t_ramp  = 100e-9
.param t_mode  = 1000e-9
.param t_edge  = 1e-9
.param v_tone  = 20e-3

* supply and reference ramp up together from zero
vsup  vsrc 0 pwl(0 0 {t_ramp} {vdd})
rsup  vsrc vdd 0.1
viref vdd irefsrc 0
iref  irefsrc iref pwl(0 0 {t_ramp} {iref_a})

* mode pin follows the supply, then falls to high linearity
vhg  hgsrc 0 pwl(0 0 {t_ramp} {vdd} {t_mode} {vdd} {t_mode+t_edge} 0)
rhg  hgsrc hg 1k
ven  ensrc 0 pwl(0 0 {t_ramp} {vdd})
ren  ensrc en 1k
rlp  lp 0 1k
rlop vdd lop 1k

* -30 dBm available: 20 mV open circuit behind 50 ohm
vs  src 0 dc 0 sin(0 {v_tone} 2.45e9)
rs  src port 50

* LD is fed through a 0 V source to read the core current
vild  vdd ldtop 0
xin   port rfin 0             gb_input
xls   s1 0                    gb_degen
xld   ldtop out               gb_drain
xdut  rfin s1 out rfout en lp hg iref vdd 0 gamma_boost_core
xmix  rfout lop 0 bbp bbm 0   gb_mixer

.control
set num_threads=1
set filetype=binary
save v(src) v(rfout) v(hg) v(vsrc) i(vsup) i(vild) i(viref)
tran 5p 1.5u 0 5p
linearize v(src) v(rfout) v(hg) v(vsrc) i(vsup) i(vild) i(viref)
write tran.raw v(src) v(rfout) v(hg) v(vsrc) i(vsup) i(vild) i(viref)
.endc
.end
