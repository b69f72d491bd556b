==========================
gamma-boost design review
==========================

1. Findings
===========

The plan was reviewed before any design work, by hand calculation only, and
fixed before the first circuit. The table below keeps each finding with its
failing case, its severity, the fix, and the bench run that now covers it.
Runs named ``sim`` are ``signoff sim signoff/gamma_boost.toml BENCH --corner
CORNER`` on the schematic; figures quoted here come from those runs.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - A 1.5 nH Ls with the full shunt at g (Cgs3, Miller Cgd, Cb0, pad)
       leaves Re Zin near 25 to 35 ohm, and HL S11 at ss_hot near -6 dB.
     - blocks s11_hl
     - Ls set to 3 nH with the shunt counted, LG tuned to 6 nH for the
       high-gain match, Cb step held to 120 fF, pad 100 fF in the bench.
       Re Zin is 33.5 ohm (HG) and 28.9 ohm (HL) at ss_hot, HL S11 -9.4 dB.
     - ``ac`` at every corner prints ``rezin_hg_ohm`` and ``rezin_hl_ohm``
   * - 2
     - M4's gate on the mode pin makes the HL split follow the pin's level.
     - blocks gain_step
     - The pin drives only the steer pull-down. M4's gate is fed from vcas
       through 40 kohm, and the Cb1 switch is gated by steer.
     - ``ac`` prints ``gain_step_pin_db`` with the pin high at 1.2 V, held
       by the project's row ``gain_step_pin`` at every corner (7.27 to
       7.42 dB). The crossing runs at ss_hot and ff_cold are not run yet.
   * - 3
     - The larger HL Cb diverts gate current and adds 1.1 to 1.6 dB to the
       step.
     - costs margin
     - W4/W2 set to 1.17 with the Cb term included. The step is 7.25 to
       7.41 dB over the corners.
     - ``ac`` at every corner and its 20 mismatch samples (7.22 to 7.42 dB
       at tt)
   * - 4
     - M3's undegenerated drain noise and the output network were left out
       of the noise budget.
     - costs margin
     - Both counted. The first cut still read 4.5 dB at tt, and Ca was cut
       to 0.37 pF (see the note on the noise figure and Ca).
     - ``noise`` at every corner logs each generator's share; NF is 2.82 dB
       at tt and 3.99 dB at ss_hot
   * - 5
     - A model without M1's body term and gds misses the gain by 0.15 to
       0.8 dB.
     - costs margin
     - M1 as i(vgs, vbs), gds for both halves, Csb, g and d labelled.
     - Not built yet. The ``model`` bench at ss_hot with the terms on and
       off comes with the model.
   * - 6
     - A signed agreement figure with only a maximum passes a model that
       reads 3 dB low.
     - locked row cannot fail
     - The figure is the magnitude of the difference.
     - Not built yet. The tcltest case 1.5 dB low in both orders comes with
       the model.
   * - 7
     - A de-Q resistor from out to vss draws vdd/R through LD.
     - blocks power_hg if fitted
     - Any de-Q resistor goes from out to vdd. None is fitted, because the
       least K is 1.88 at ff_cold without one.
     - ``tran`` power_hg_mw (9.27 mW at tt) with the load as drawn
   * - 8
     - Mb's VDS differs from M1's and M3's, so the core current is off the
       width ratio.
     - costs margin
     - Iref set from the transient at 120 uA. The error runs the other way
       from the plan's estimate, because d sits at 0.72 V, below Mb's
       0.85 V. The core draws 41.6 times Iref at tt against the 48 of the
       widths.
     - ``tran`` at every corner prints ``core_over_iref`` (40.5 to 46.6)
   * - 9
     - The MIM corner moves Ca by 12.5 % and a 100 fF Cb by 14 %.
     - costs margin on S11
     - Counted in the match. The cap corners ride with ss_hot and ff_cold.
     - ``ac`` at ss_hot and ff_cold (HG S11 -12.6 and -9.2 dB)
   * - 10
     - Inductors as L with a fixed series resistor lose damping above the
       band, and K near 10 GHz may fall below 1.
     - may block k_hg, k_hl
     - The fixed-Q model is kept as the hard case. No extra damping was
       needed on the schematic.
     - ``stab`` at every corner prints the least K and its frequency
       (1.88 at 6.0 GHz at ff_cold)
   * - 11
     - Corner closure, layout and retuning after extraction need about 1.5
       hours of runs.
     - costs time
     - The centred schematic lands first and the layout follows.
     - Not built yet. Wall times are recorded with the layout runs.

2. Findings met during the first cut
====================================

These came out of the first schematic runs and are kept with the same
columns.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 12
     - With Ca at 0.75 pF the HG noise figure read 4.5 dB at tt and 4.7 dB
       at ss_hot.
     - blocked nf_hg margin
     - Ca 0.37 pF, LG 6 nH.
     - ``noise`` at every corner
   * - 13
     - signoff runs each deck without the kit's ``ngbehavior=hsa``, and a
       24-finger M1 then carries 9 % more current than with it.
     - wrong figures
     - The setting is given once in the sign-off configuration's
       ``[spice] init``, so every bench runs with it.
     - every bench's log shows the compatibility mode
   * - 14
     - A resistor's instance ``temp=16.85`` sits at 317 K in ngspice's noise
       analysis, so the source term read 9 % high and the noise figure low.
     - wrong figures
     - The source resistor stays at the corner temperature and the post
       script rescales its term to 290 K from SIGNOFF_TEMP.
     - tcltest cases post-3.1, post-3.5 and post-3.6
