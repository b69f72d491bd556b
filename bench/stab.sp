gamma-boost stability bench
* ----------------------------------------------------------------------------
* stab.sp  two-port S-parameters, RF pin to rfout, each mode
* ----------------------------------------------------------------------------

.include ../ip/gb_gm.spice
.include ../ip/gb_casc.spice
.include ../ip/gb_cb.spice
.include ../ip/gb_bias.spice
.include ../ip/gb_load.spice
.include ../ip/gb_ctrl.spice
.include ../ip/gamma_boost_core.spice
.include lib/gb_network.spice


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

* ports at the source side of LG and at rfout, with the mixer removed
vp1 port 0 dc 0 ac 1 portnum 1 z0 50
vp2 rfout 0 dc 0 ac 0 portnum 2 z0 50

xin   port rfin 0             gb_input
xls   s1 0                    gb_degen
xld   vdd out                 gb_drain
xdut  rfin s1 out rfout en lp hg iref vdd 0 gamma_boost_core

.control
set num_threads=1
set filetype=binary

* high gain
sp dec 50 1e8 1e10
write stab_hg.raw S_1_1 S_1_2 S_2_1 S_2_2
sp lin 1 2.45e9 2.45e9
write stab_iso_hg.raw S_1_2

* high linearity
alter vhg dc=0
sp dec 50 1e8 1e10
write stab_hl.raw S_1_1 S_1_2 S_2_1 S_2_2
sp lin 1 2.45e9 2.45e9
write stab_iso_hl.raw S_1_2

* low power, hg and lp high
let vfull = @vsup[dc]
alter vhg dc = vfull
alter vlp dc = vfull
sp dec 50 1e8 1e10
write stab_lp.raw S_1_1 S_1_2 S_2_1 S_2_2
sp lin 1 2.45e9 2.45e9
write stab_iso_lp.raw S_1_2
.endc
.end
