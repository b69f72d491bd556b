gamma-boost differential power-down bench
* ----------------------------------------------------------------------------
* diff_off.sp  supply and reference-pin current after en falls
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

.param t_ramp    = 100e-9
.param t_off     = 300e-9
.param t_edge    = 1e-9
.param ref_level = 1
.param lp_level  = 0
.param hg_level  = 0

* The supply ramps from zero with en, so the core starts up, and en falls at
* t_off. The reference mirror's bench current is on with en, and after the
* edge stays on or turns off with en. The mode pins ramp with the supply.
vsup   vsrc 0 pwl(0 0 {t_ramp} {vdd})
rsup   vsrc vdd 0.1
vtop   top 0 pwl(0 0 {t_ramp} {vdd})
ibias  diode 0 pwl(0 0 {t_ramp} {iref_a} {t_off} {iref_a} {t_off+t_edge} {ref_level*iref_a})
xref   irefo top diode gb_iref
vsense irefo iref 0
ven    ensrc 0 pwl(0 0 {t_ramp} {vdd} {t_off} {vdd} {t_off+t_edge} 0)
ren    ensrc en 1k
vlp    lpsrc 0 pwl(0 0 {t_ramp} {lp_level*vdd})
rlp    lpsrc lp 1k
vhg    hgsrc 0 pwl(0 0 {t_ramp} {hg_level*vdd})
rhg    hgsrc hg 1k
rlop   vdd lop 1k
rlom   lom 0 1k

* quiet input
rs   port 0 50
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

* Eight cases: the reference left on or off, lp and hg each low and high.
* Each writes diff_off_REF_LP_HG.raw.
.control
set num_threads=1
set filetype=binary
save i(vsup) i(vsense) v(en)
foreach ref 1 0
  foreach lp 0 1
    foreach hg 0 1
      alterparam ref_level = $ref
      alterparam lp_level = $lp
      alterparam hg_level = $hg
      reset
      tran 2n 3u
      linearize i(vsup) i(vsense) v(en)
      write diff_off_{$ref}_{$lp}_{$hg}.raw i(vsup) i(vsense) v(en)
    end
  end
end
.endc
.end
