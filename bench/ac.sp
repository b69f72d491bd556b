gamma-boost ac bench
* ----------------------------------------------------------------------------
* ac.sp  gain, S11 and Re Zin in each mode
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

* ac 2 behind 50 ohm, so v(rfout) is the gain and v(port) - 1 is S11
vs  src 0 dc 0 ac 2
rs  src port 50

xin   port rfin 0             gb_input
xls   s1 0                    gb_degen
xld   vdd out                 gb_drain
xdut  rfin s1 out rfout en lp hg iref vdd 0 gamma_boost_core
xmix  rfout lop 0 bbp bbm 0   gb_mixer

.control
set num_threads=1
set filetype=binary
save v(port) v(rfout) v(en) v(ensrc)

* high gain, pin at vdd
ac lin 61 2.3e9 2.6e9
write ac_hg.raw v(port) v(rfout)

* high gain, pin driven from a 1.2 V logic level
alter vhg dc=1.2
ac lin 61 2.3e9 2.6e9
write ac_pin.raw v(port) v(rfout)

* high linearity, pin low
alter vhg dc=0
ac lin 61 2.3e9 2.6e9
write ac_hl.raw v(port) v(rfout)

* low power, hg high and lp driven high
let vfull = @vsup[dc]
set vfull = "$&vfull"
set rweak = "$&ren_weak"
alter vhg dc = $vfull
alter vlp dc = $vfull
ac lin 61 2.3e9 2.6e9
write ac_lp.raw v(port) v(rfout)

* en from the weakest driver that the pin table allows, in each mode. The
* en level and current are results, and lp is driven at 1.2 V.
alter ren r = $rweak

alter vhg dc = $vfull
alter vlp dc = 0
op
let en_level = v(en)
let en_current = (v(ensrc) - v(en)) / $rweak * 1e6
echo "en_weak_hg_v = $&en_level"
echo "en_weak_hg_ua = $&en_current"
ac lin 61 2.3e9 2.6e9
write ac_weak_hg.raw v(port) v(rfout)

alter vhg dc = 0
op
let en_level = v(en)
let en_current = (v(ensrc) - v(en)) / $rweak * 1e6
echo "en_weak_hl_v = $&en_level"
echo "en_weak_hl_ua = $&en_current"
ac lin 61 2.3e9 2.6e9
write ac_weak_hl.raw v(port) v(rfout)

alter vhg dc = $vfull
alter vlp dc = 1.2
op
let en_level = v(en)
let en_current = (v(ensrc) - v(en)) / $rweak * 1e6
echo "en_weak_lp_v = $&en_level"
echo "en_weak_lp_ua = $&en_current"
ac lin 61 2.3e9 2.6e9
write ac_weak_lp.raw v(port) v(rfout)
.endc
.end
