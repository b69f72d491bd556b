gamma-boost power-down bench
* ----------------------------------------------------------------------------
* off.sp  supply and reference-pin current with en low
* ----------------------------------------------------------------------------

.include ../ip/gb_gm.spice
.include ../ip/gb_casc.spice
.include ../ip/gb_cb.spice
.include ../ip/gb_bias.spice
.include ../ip/gb_load.spice
.include ../ip/gb_ctrl.spice
.include ../ip/gamma_boost_core.spice
.include lib/gb_network.spice

.param t_ramp    = 100e-9
.param t_en_on   = 200e-9
.param t_en_off  = 1200e-9
.param t_edge    = 1e-9
.param ref_level = 1
.param lp_level  = 0
.param hg_level  = 0

* Supply ramp from zero. The core runs from t_en_on to t_en_off, so the bias
* network is charged when en falls, and the currents are read at the end of
* the record, more than ten of its time constants later.
vsup  vsrc 0 pwl(0 0 {t_ramp} {vdd})
rsup  vsrc vdd 0.1
ven   ensrc 0 pwl(0 0 {t_en_on} 0 {t_en_on+t_edge} {vdd} {t_en_off} {vdd} {t_en_off+t_edge} 0)
ren   ensrc en 1k
vlp   lpsrc 0 pwl(0 0 {t_ramp} {lp_level * vdd})
rlp   lpsrc lp 1k
vhg   hgsrc 0 pwl(0 0 {t_ramp} {hg_level * vdd})
rhg   hgsrc hg 1k
rlop  vdd lop 1k

* Reference from a pfet mirror on its own supply, so its input branch is
* not the core's. The pin current is read in vsense.
vreft reftop 0 pwl(0 0 {t_ramp} {vdd})
iin   refdiode 0 pwl(0 0 {t_ramp} {ref_level * iref_a})
xref  refout reftop refdiode gb_iref
vsense iref refout 0

* quiet input
rs  port 0 50

xin   port rfin 0             gb_input
xls   s1 0                    gb_degen
xld   vdd out                 gb_drain
xdut  rfin s1 out rfout en lp hg iref vdd 0 gamma_boost_core
xmix  rfout lop 0 bbp bbm 0   gb_mixer

* Eight cases: the reference left on or off, lp and hg each low and high.
* Each writes off_REF_LP_HG.raw. A ninth leaves every control pin open.
.control
set num_threads=1
set filetype=binary
save i(vsup) i(vsense)
foreach ref 1 0
  foreach lp 0 1
    foreach hg 0 1
      alterparam ref_level = $ref
      alterparam lp_level = $lp
      alterparam hg_level = $hg
      reset
      tran 2n 5u
      linearize i(vsup) i(vsense)
      write off_{$ref}_{$lp}_{$hg}.raw i(vsup) i(vsense)
    end
  end
end

* every control pin left open, reference on
alterparam ref_level = 1
reset
alter ren r = 1e12
alter rlp r = 1e12
alter rhg r = 1e12
tran 2n 5u
linearize i(vsup) i(vsense)
write off_open.raw i(vsup) i(vsense)
.endc
.end
