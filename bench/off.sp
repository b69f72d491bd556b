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
.param ref_level = 1
.param lp_level  = 0
.param hg_level  = 0

* Supply ramp from zero. The reference is a resistor from its own source,
* which gives about iref_a with the core on, so an open pin meets a real
* compliance. The pins ramp with the supply and en is held low.
vsup  vsrc 0 pwl(0 0 {t_ramp} {vdd})
rsup  vsrc vdd 0.1
vref  refsrc 0 pwl(0 0 {t_ramp} {ref_level * vdd})
rref  refsrc iref {rref_r}
ven   ensrc 0 0
ren   ensrc en 1k
vlp   lpsrc 0 pwl(0 0 {t_ramp} {lp_level * vdd})
rlp   lpsrc lp 1k
vhg   hgsrc 0 pwl(0 0 {t_ramp} {hg_level * vdd})
rhg   hgsrc hg 1k
rlop  vdd lop 1k

* quiet input
rs  port 0 50

xin   port rfin 0             gb_input
xls   s1 0                    gb_degen
xld   vdd out                 gb_drain
xdut  rfin s1 out rfout en lp hg iref vdd 0 gamma_boost_core
xmix  rfout lop 0 bbp bbm 0   gb_mixer

* Eight cases: the reference left on or off, lp and hg each low and high.
* Each writes off_REF_LP_HG.raw.
.control
set num_threads=1
set filetype=binary
save i(vsup) i(vref)
foreach ref 1 0
  foreach lp 0 1
    foreach hg 0 1
      alterparam ref_level = $ref
      alterparam lp_level = $lp
      alterparam hg_level = $hg
      reset
      tran 2n 2u
      linearize i(vsup) i(vref)
      write off_{$ref}_{$lp}_{$hg}.raw i(vsup) i(vref)
    end
  end
end
.endc
.end
