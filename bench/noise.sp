gamma-boost noise bench
* ----------------------------------------------------------------------------
* noise.sp  noise figure at 2.45 GHz, high gain and low power
* ----------------------------------------------------------------------------

.include ../ip/gb_gm.spice
.include ../ip/gb_casc.spice
.include ../ip/gb_cb.spice
.include ../ip/gb_bias.spice
.include ../ip/gb_load.spice
.include ../ip/gb_ctrl.spice
.include ../ip/gamma_boost_core.spice
.include lib/gb_network.spice

.csparam ren_weak = {ren_max}


* supply, reference and mode pins
vsup vsrc 0 {vdd}
rsup vsrc vdd 0.1
iref vdd iref {iref_a}
vhg  hgsrc 0 {vdd}
rhg  hgsrc hg 1k
ven  ensrc 0 {vdd}
ren  ensrc en 1k
vlp  lpsrc 0 0
rlp  lpsrc lp 1k
rlop vdd lop 1k

* The source resistor stays at the corner temperature and post_noise.tcl
* rescales its term to 290 K. An instance temp= is not used, because
* ngspice adds TNOM to it in the noise analysis.
vs  src 0 dc 0 ac 1
rs  src port 50

xin   port rfin 0             gb_input
xls   s1 0                    gb_degen
xld   vdd out                 gb_drain
xdut  rfin s1 out rfout en lp hg iref vdd 0 gamma_boost_core
xmix  rfout lop 0 bbp bbm 0   gb_mixer

.control
set num_threads=1
set filetype=binary

* one point in high gain, with every generator's share
noise v(rfout) vs lin 1 2.45e9 2.45e9 1
setplot noise1
write noise.raw all

* the same in low power, lp driven high
let vfull = @vsup[dc]
alter vlp dc = vfull
noise v(rfout) vs lin 1 2.45e9 2.45e9 1
setplot noise2
write noise_lp.raw all

* low power again, en from the weakest driver of the pin table and lp at 1.2 V
set rweak = "$&ren_weak"
alter ren r = $rweak
alter vlp dc = 1.2
noise v(rfout) vs lin 1 2.45e9 2.45e9 1
setplot noise3
write noise_lp_weak.raw all
.endc
.end
