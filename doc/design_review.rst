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
       At ss_hot the terms are worth 0.17 dB in high gain (error 0.013 dB
       with them, 0.186 dB without).
     - ``make model-terms`` on commit 28efa50, recorded in the model terms
       record of ``runs/``
   * - 6
     - A signed agreement figure with only a maximum passes a model that
       reads 3 dB low.
     - locked row cannot fail
     - The figure is the magnitude of the difference.
     - tcltest cases gain-1.1 to gain-1.4 (1.5 dB low and high, each in
       both orders, read 1.5 dB and fail the limit)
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
     - Wall times are recorded with the runs outside CI in ``runs/``
       (crossings about 10 minutes, transistor two-tone about 40)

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

3. Review of the first circuit
==============================

The first circuit was read as netlists, operating points and the ``tran``
waveform, with three runs beside its own benches. The table keeps each
finding with its fix.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A transistor two-tone at tt read HG IIP3 -0.97 dBm and HL IIP3
       -1.05 dBm, so the steering step bought no linearity.
     - stretch row iip3_step missed by about 3 dB
     - Two recorded attempts (notes on high-linearity attempts 1 and 2).
       The second damps a 1.6 pF Cb1 with a 186 ohm poly resistor and cuts
       M4 to 14 fingers. HL IIP3 read 4.00 dB above HG at tt on the
       schematic, and 4.24 dB on the extracted core after the retune of
       finding 19.
     - ``make iip3-transistor`` in both modes at tt, recorded in the
       transistor two-tone record
   * - R2
     - In HG the steer pull-down drew about 40 uA through the cascode gate
       resistor, so vcas sat 80 mV low in that mode only and the supply
       current stepped by 7 % at the mode edge.
     - costs margin
     - Steer fed from vdd through its own resistor (note on the steer
       feed). vcas reads 1.799 V in both modes.
     - ``tran`` prints ``supply_hg_ma`` and ``supply_hl_ma`` at every
       corner (5.17 and 5.42 mA at tt)
   * - R3
     - Only K was gated, and abs(D) read 0.992 to 0.994, so the stability
       claim lacked its companion condition.
     - a stability claim without its proof
     - Own rows ``delta_hg`` and ``delta_hl`` hold abs(D) below 1 at every
       corner. ``stab`` also prints the least mu factor in each mode.
     - ``stab`` at every corner; tcltest cases rf-3.1 to rf-3.7

4. Findings of the crossing runs
================================

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 15
     - With the 0.41 pF Cb1 of attempt 1, HL S11 read -5.77 dB at the
       ff_passives_high crossing (ff, 1.98 V, -40 C, res and cap high),
       because the HL resonance sat below the band and the match rested on
       the switch's on-resistance.
     - blocked s11_hl at a crossing
     - Attempt 2 (damped Cb1 branch). HL S11 is -10.37 dB or lower at every
       corner and crossing.
     - ``make crossings``, recorded in the crossing record

5. Review of the high-linearity change
======================================

The change of attempts 1 and 2 was reviewed by a reviewer who had no part
in it, with the benches run at every corner and crossing on the schematic
of commit f0ef762, the ``ac`` mismatch samples at tt, and the two-tone at
ss_hot and ff_cold. No row failed. HL IIP3 read 4.32 dB above HG at ss_hot
and 4.80 dB at ff_cold.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 16
     - In HG the 1.6 pF Cb1 charges through the 20 kohm hold resistor and
       Rb2, which slows the gate bias to a time constant near 80 ns. The
       ``tran`` bench read its HG window at 400 to 500 ns, 3 % short of the
       settled supply current at ss_hot, so power read low.
     - wrong figures, in the direction that hides a miss
     - The mode edge moved to 1 us and the record to 1.5 us. The post
       script places its windows from the mode edge and the record's end,
       and fails when the HG supply current moves by more than 0.5 %
       between a window 200 ns earlier and the HG window.
     - ``tran`` at every corner; tcltest case post-2.6 (a drifting bias
       must fail)
   * - 17
     - HG noise figure at ss_hot reads 4.01 dB, a margin of 0.99 dB against
       the 1 dB margin rule. The off-state Cb1 branch loads g and cost
       0.07 dB.
     - costs margin
     - None on the schematic. The figure after extraction is the one that
       counts, and it is given in the README.
     - ``noise`` at ss_hot
   * - 18
     - The new nodes damp and bank carry no wire-load estimate, and the
       MIM model has no bottom-plate capacitance. An estimate of 16 fF on
       damp and 5 fF on bank moved HG S11 at ss_hot from -11.71 to
       -10.88 dB.
     - costs margin
     - The extracted core replaces every estimate, bottom plates included.
     - every bench on the extracted core

6. Findings met on the drawn core
=================================

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 19
     - The first extraction put about 40 fF on g and 90 fF on d. HG S11
       fell to -8.38 dB at ss_hot and the noise figure rose to 4.52 dB
       there.
     - costs margin on s11_hg and nf_hg
     - Cb0 cut to about 20 fF, Ca to 0.34 pF, LG retuned to 6.45 nH, M4 to
       13 fingers (note on match and noise margins after extraction).
     - every bench on the extracted core at every corner, and
       ``make crossings``
   * - 20
     - With the extracted core in every bench, the planted M4 gate slip in
       the schematic alone no longer reached any simulation, and the fault
       check read no change in the gain step.
     - a planted fault that could not be caught
     - The patch carries the same slip into the drawn strap, so LVS still
       matches and the extracted core shows it.
     - ``signoff run`` fault m4_gate_on_vcas (gain step 3.64 dB at tt)
   * - 21
     - The extraction writes each finger as its own device, and at the
       fast corner the kit's models give 24 single fingers about 2.7 %
       more current than one 24-finger device, so the drawn core draws
       3 % more than the schematic at ff_cold.
     - figures differ from the schematic
     - None. The extracted core is the one signed off, and the core's own
       row holds its current over the corners.
     - ``core`` bench of the core's own configuration (core_current)

7. Findings met on the model
============================

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 22
     - The model's cubics give the network more than one operating point.
       At ff_cold the first model run settled with d at 157 V and read
       1.53 dB of gain against 24.23 dB.
     - wrong figures
     - Every model run starts Newton from the transistors' whole operating
       point (note on the model's operating point). The bench prints the
       model's d against the transistors' as ``op_d_error_mv``.
     - ``model`` at every corner (0.13 to 0.34 mV on commit 28efa50)
   * - 23
     - A pair device with one diffusion on s1 and the other on vss went to
       M1 or M3 by the order in which the extraction wrote them. With M1
       first, the planted slip of M3's drain on s1 moved the model's gain by
       only 0.65 dB at tt and passed the agreement row.
     - a planted fault that could not be caught
     - vss decides first, because s1 sits above ground, so such a device
       has its source on vss and is M3 whichever way it is written. The
       model, which keeps both halves on d, then reads 6.1 dB above the
       transistors under the slip. Since M3's source moved to s3, a device
       on vss or s3 is M3 and one on s1 alone is M1, and the slip (now
       from s1 to s3) reads 5.40 dB above the transistors at tt on commit
       c1d3044.
     - tcltest cases split-1.10 and split-1.11; ``signoff run`` fault
       m3_drain_on_s1
   * - 24
     - The least-squares solver treated a fit as singular only at a pivot of
       exactly zero, so a sweep of repeated points gave coefficients with
       no error.
     - wrong figures from a broken sweep
     - A pivot below 1e-13 of the largest diagonal term is singular, and a
       fit needs more distinct points than its degree.
     - tcltest cases solve-1.6 and poly-1.7
   * - 25
     - In low power M3's source floats and it carries about 1 nA, so its
       polynomial fitted over the grid is the residual of an exponential,
       with slopes of the wrong sign, and alone would set s3 in the model.
     - wrong figures in low power
     - A half below 1 % of the pair's current at its point is modelled by
       its capacitances alone (note on the model's operating point).
     - tcltest cases idle-1.1 to idle-1.8; ``model`` at every corner


8. Review of the drawn core and of the modes plan
=================================================

The drawn core and the plan for the power-down and low-power modes were
reviewed by reading and hand calculation. The first table keeps the
findings on the drawn core, the second those on the plan for the modes, and
the third the faults met while the modes and repairs were built. Figures
are from the extracted core, from ``make crossings`` on commit b205dcd
unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 26
     - ``make sim`` on a fresh clone failed, because the benches read the
       layout that nothing had drawn yet.
     - the main job fails for a new user
     - ``sim`` and ``bench`` draw the layout first.
     - ``make sim`` in a fresh clone
   * - 27
     - HG's resonance sat near 2.37 GHz and HL's match was resistive, so
       the worst in-band S11 was -9.81 dB (HG, ff_cold) and -9.07 dB (HL,
       sf_hot).
     - costs margin
     - Ci 4.7 pF in three plates, LG 5.3 nH, Ls 2.8 nH, Ca 0.35 pF. The
       worst S11 is -10.92 dB (HG) and -10.02 dB (HL) over the corners and
       crossings (note on the mirror, match and step).
     - ``ac`` at the corners and ``make crossings``
   * - 28
     - The core current over the reference ran from 38 to 51, because Mb
       sat at VDS = VGS while the pair sees d.
     - costs margin (power over 12 mW off tt)
     - A replica of the cascode above Mb, its gate on the en level, and a
       divider from the pin closing the loop on Mb's gate.
     - ``tran`` prints ``core_over_iref`` at the corners and crossings
   * - 29
     - Mb was one 4 um finger outside the array against 48 inside it, so
       its edge and diffusion-length effects differed from the pair's.
     - costs margin on the ratio
     - Mb is two 4 um fingers in the array row, between dummies, inside
       the array's tap ring. The ratio is 1:24 and the reference 240 uA.
     - ``core`` (core_current) and the mismatch rows of ``ac``
   * - 30
     - The mode pin had no defined state when left open.
     - undefined mode at power-up
     - en, lp and hg each have a long nfet pull-down with its gate on vdd,
       so an open pin reads low and en open is power-down.
     - ``off`` prints ``off_open_ua`` with every control pin open
   * - 31
     - The crossing record was written by the project's own TOML reader
       and parser of the verdicts of ``signoff sim``.
     - the project parsed what the command checks
     - ``make crossings`` runs ``signoff run --only spec`` on the crossing
       configuration and keeps signoff's own table and values. The reader,
       the parser and their tests are gone.
     - ``make crossings``
   * - 32
     - The HG noise figure at ss_hot left 0.93 dB of margin against the
       1 dB that the plan asks for.
     - costs margin
     - Three attempts (note on the mirror, match and step). The best read
       3.88 dB but missed the HL S11 target. The design reads 4.002 dB,
       0.002 dB short of the target, because Rb2 was cut to 7 kohm for
       the bias to settle (row 41).
     - ``noise`` at ss_hot

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 33
     - In power-down with hg high the steer pull-down draws 45 uA through
       the steer feed from vdd, and a reference left on sends current
       into Mb and Rb1.
     - blocks off_vdd
     - The cascode gate and steer feeds hang from en, so the pull-down
       loads en and M2 and M4 turn off with en low. Mb's source switch
       and the replica's gate on en open the reference path.
     - ``off`` (off_vdd, off_ref, eight cases), fault steer_feed_on_vdd
   * - 34
     - Low power by halving both halves' current lowers the real part at
       g to 22 to 27 ohm, so S11 at ss_hot reaches only -6.9 to -7.8 dB.
     - blocks lp_s11
     - A 200 um nfet opens M3's source in low power. M1 keeps its bias and
       the real part at g (38 to 42 ohm).
     - ``ac`` in low power prints ``rezin_lp_ohm`` and ``s11_lp_db``
   * - 35
     - Low power at half current with a two-finger Mb could exceed 5 mW
       and 5 dB of noise figure at ss_hot.
     - blocks lp_power or lp_nf
     - The M3 switch of row 34, feeds that draw only in the modes that use
       them, and no low-power trim (row 38).
     - ``modes`` (lp_power at tt), ``noise`` in low power at ss_hot
   * - 36
     - A step repair aimed at ff_cold alone cannot leave 1 dB at both ends
       of a 2.56 dB spread.
     - costs margin
     - More of the step from W4/W2 (M4 18 fingers, M2 and M4 at 0.18 um),
       Cb1 0.82 pF where its conductance moves less. The step reads 7.25
       to 8.60 dB over the corners and crossings and 7.86 to 7.99 dB over
       the mismatch samples.
     - ``ac`` at the corners, crossings and mismatch; ``make
       iip3-transistor`` for the HL IIP3 step, not rerun on this core
       (README, section 2)

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 37
     - A reference switch above Mb has its source on Mb's gate voltage.
       At ss_hot it could not pass 240 uA, the ideal bench source drove
       the pin to 5.72 V and the gain fell from 21.09 to 19.63 dB on the
       schematic, and with en at 1.2 V the core would not bias.
     - blocks core_current and the pin's 1.2 V level
     - Mb's source is switched instead, where the gate drive is the whole
       pin level, and the feeds on en keep the pair off with a reference
       left on (note on power-down).
     - ``core`` at ss_hot; ``modes`` with en at 1.2 V, run by hand
   * - 38
     - The low-power trim capacitor on g lowered the real part and added
       its switch's noise: low-power noise figure 5.89 dB at ss_hot on
       the schematic with 130 fF.
     - blocks lp_nf
     - The trim was dropped (4.83 dB on the same schematic). The drawn
       wiring recentres low power (note on the low-power trim).
     - ``noise`` and ``ac`` in low power at every corner
   * - 39
     - With M3 off the pair's drain loses M3's output conductance, and the
       extracted core read low-power K of 0.56 at 10 GHz at ss_hot, with
       abs(S22) reaching 1.
     - blocks lp_k
     - An RC snubber at out, 186 ohm and 35 fF. It costs about 0.3 dB of
       gain in band.
     - ``stab`` in every mode at every corner
   * - 40
     - With the steer feed at 80 kohm the high-linearity edge settled in
       280 ns at ss_hot against 300 ns.
     - costs margin on settle_hl
     - The steer feed is back to 40 kohm.
     - ``tran`` at every corner
   * - 41
     - With Ci at 4.7 pF charging through Rb2 at 10 kohm, the bias at
       ss_hot still moved 1 % in the ``tran`` bench's settling check.
     - wrong figures (the check fails the run)
     - Rb2 at 7 kohm, which costs 0.03 dB of noise figure.
     - ``tran`` at every corner

9. Review of the modes and of the differential plan
===================================================

The core with its modes was reviewed by reading its netlists, the ``modes``
waveforms and the sign-off tables, and the plan for the repairs and the
differential cell by reading and hand calculation. The rows keep the
review's own keys. Figures of the single-ended core are from ``signoff sim
signoff/gamma_boost.toml BENCH`` at each corner on commit ca340ca (the
``off`` and ``modes`` figures at ss_hot again on commit 483626a, with the
same results). Figures of the differential cell are from ``signoff run
signoff/gamma_boost_diff.toml`` on commit 483626a (SIGNOFF PASS, 18 of 18
rows), all on the extracted cells.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R12
     - en feeds the cascode and steer gates, so its high level is the
       cascode bias, while the README called it a CMOS input high at
       1.2 V. At that level the extracted core read a step of 4.84 dB,
       HG gain 16.1 dB and S11 -7.85 dB at ss_hot.
     - a documented pin level that fails the rows
     - en is specified as a supply-level enable driven from the LNA's own
       vdd through at most 5 kohm, with its level and current per mode in
       the pin table. ``ac`` and ``noise`` drive en from the corner's vdd
       behind 5 kohm and print its level. The own rows read gain 19.23 to
       22.21 dB and step 7.05 to 8.23 dB.
     - ``ac`` rows ``gain_en_low`` and ``step_en_low`` at every corner
   * - R13
     - The reference in ``modes`` and ``off`` came from 2.4 kohm on vdd,
       173 uA at ss_hot and 327 uA at ff_cold, so the wake-up and the power
       were read at another bias.
     - wrong figures
     - Both benches take the reference from a kit pfet mirror on its own
       source at the corner's vdd, fed by 240 uA. The wake-up reads 360,
       460 and 280 ns at tt, ss_hot and ff_cold, and the LP power 4.96 mW
       at tt.
     - ``modes`` and ``off`` at every corner
   * - R14
     - The core current over the reference reads about 20, not the 24 of
       Mb against M1 and M3.
     - wrong figures in the documents
     - The README's pin table gives the measured ratio (20.01 to 20.28)
       and its two causes, the divider's current beside Mb and Ls's series
       loss on M1 alone. The differential cell's ratio, 25.4 against 32 at
       tt, is given the same way.
     - ``tran`` (core_over_iref) at every corner; ``diff_tran`` at tt
   * - R15
     - The LP noise figure leaves 0.40 dB of margin at ss_hot (4.60 dB,
       4.76 dB with en behind 5 kohm).
     - costs margin
     - Recorded, not changed. The differential cell has no LP rows, and
       its LP noise figure at ss_hot, printed only, reads 5.65 dB.
     - ``noise`` in LP at ss_hot; ``diff_noise`` prints LP
   * - M5
     - A 1:1 balun doubles LG's loss against 25 ohm and adds its own, so
       the differential noise figure at ss_hot was estimated at 4.6 to
       4.9 dB.
     - costs margin (NF)
     - 1:1 balun at Q 30 with a grounded centre tap, each half near 3.0 to
       3.1 mA, LG 3.5 nH and Ls 2.1 nH set for 25 ohm a half. The noise
       figure reads 4.54 dB at ss_hot, where the balun takes 0.164 and LG
       0.110 of F - 1.
     - ``diff_noise`` at every corner, with both shares printed
   * - N1
     - A bench pfet mirror that draws from vdd or the reference source
       would be read as off_vdd or off_ref and added to the power.
     - blocks the OFF rows; wrong power figures
     - The mirror sits on its own source, and the reference is read
       through a 0 V source in series with the pin. off_ref reads 0.60 nA
       at ss_hot on the single-ended core and 1.54 nA on the differential
       cell.
     - ``off``, ``modes``, ``diff_off``, ``diff_modes`` at every corner
   * - N2
     - en's current depends on the mode, so the driver's drop moves vcas in
       HG alone, and two steer feeds would double it.
     - can block diff_step
     - One steer feed, one cascode feed and one boost inverter serve both
       halves. en draws 42.4 uA in HG at tt behind 5 kohm against the
       single-ended core's 43.0 uA, and its power is a line of the HG
       budget (0.084 mW).
     - ``diff_ac`` with en behind 5 kohm at every corner; ``diff_tran``
   * - N3
     - The Cb1 branch behind a 25 ohm half takes a larger share of the
       input power. The first cut's branch gave a step of 6.83 dB at
       ss_hot, under the 7 to 9 dB target.
     - costs margin on diff_step
     - The cell's own bank, ``gb_cb_diff``, with Cb1 at 0.65 pF and
       152 ohm. The step reads 7.79, 8.24 and 8.23 dB at ss_hot, tt and
       ff_cold.
     - ``diff_ac`` at every corner
   * - N4
     - One shared mirror charges both Ci through the divider, which
       lengthens the wake-up, and an OFF current read too early is partly
       a charging tail.
     - costs margin on wake-up; OFF figure read in a transient
     - The divider is under half of the single-ended one (6.9 and
       15.1 kohm). The wake-up reads 420, 520 and 340 ns. The OFF
       currents are read at least ten time constants after en falls
       (10.8 at ss_hot, time constant 232 ns).
     - ``diff_modes`` and ``diff_off`` at every corner
   * - N5
     - The second cell's transients and two-tones take about twice the
       first's, and the configurations ran one after another in CI.
     - costs the CI time
     - ``.ci/run`` runs the configurations side by side, and the model
       two-tone runs on each half behind 25 ohm into half the quad, both
       halves at once. In ``.ci/run`` on a clean clone with an empty HOME
       (commit 19349ee) the differential rows took 850 s, the single-ended
       rows and faults 1017 s beside them, and the whole run 18 minutes.
     - ``.ci/run`` on a clean clone
   * - 42
     - The model bench's half decks put a second 200 ohm from bbp to
       ground beside the quad's own 100 ohm, so each half drove 67 ohm.
       The half's HG gain read 1.75 dB under the whole cell's, and its
       intercepts were low by 0.6 to 2.4 dB.
     - wrong figures (the IIP3 row's margin understated)
     - The extra resistor is gone from both half decks. The halves read
       0.11 dB above the whole cell in HG gain at tt.
     - ``model`` of the differential configuration at every corner; one
       run with ``--whole yes`` at tt (differential model record)
   * - 43
     - The differential measurement suite ended with ``cleanupTests``
       alone, so a failed test left ``make test`` passing.
     - a failing test would not fail CI
     - The suite exits non-zero when a test fails, as the others do.
     - ``make test``

10. Library procedures, the model at the fast corner and the datasheet
======================================================================

R10 and R11 come from the review of the drawn core (section 8 holds the
others of that review). D1 to D4 were met while the model gained its terms
and the datasheet was written for both cells. D5 came from a run with the
single-ended core's supply and ground bonded, outside any bench of the
project. Transistor figures are from
``make iip3-transistor`` on the extracted core (started on commit 4220f55,
its sources committed as d9927b6), model figures from the model half of the
same target on commit 8018c5b.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R10
     - ``meas/fit.tcl`` solved the model's least squares by a hand-written
       elimination (which once let a near-singular fit through, row 24),
       and ``meas/rf.tcl`` held its own complex arithmetic, where tcllib
       has both.
     - the project kept code that a kept library does
     - ``math::linearalgebra::leastSquaresSVD`` with a floor of 1e-10 on
       the singular values' ratio, and ``math::complexnumbers``. The model
       bench at tt printed the same figures and cards to nine digits
       before and after (commits 4220f55 and 95d268c).
     - ``tests/model.test``, ``tests/meas.test``; ``model`` at tt before
       and after (note on the pair model at the fast corner)
   * - R11
     - The cubic pair read HG IIP3 0.58 dB above the transistors at
       ff_cold (-2.80 against -3.38 dBm) and the transistor two-tone ran
       its four cases in one ngspice, past its time limit on a shared
       machine.
     - costs trust in the model's worst corner
     - The two-tone runs one case a run, eight side by side at tt and
       ff_cold. The pair holds every order to the fifth in vgs and vbs and
       gm's dependence on vds from a second grid (d stepped), which the
       held drain of the first grid could not show. The model reads 0.09
       to 0.39 dB below the transistors in both modes, at both corners and
       both levels. Fourth and fifth orders alone moved HG at ff_cold to
       +0.74 dB, and a fit of degree 7 to +0.62 dB.
     - ``make iip3-transistor`` at tt and ff_cold (transistor two-tone
       record); ``model`` at every corner in CI
   * - D1
     - The model's input P1dB lies 2.3 dB above the transistors' in HG at
       tt (-6.68 against -8.95 dBm), because the tone runs more than
       20 dB above the levels that the grids serve, and in HL the model
       found none up to 0 dBm.
     - a datasheet figure that reads high
     - The datasheet prints the model's P1dB only beside the transistor
       check and says that it reads high. A transistor P1dB bench is not
       built.
     - open; the check was a scratch run outside any bench (note on the
       pair model at the fast corner, section 5)
   * - D2
     - The transistor HL case at ff_cold and -25 dBm per tone has its
       empty bins 46.8 dB below the product, against 64 to 93 dB in the
       other seven cases.
     - up to 0.04 dB on that intercept
     - not traced; the record gives the floor beside the figure
     - transistor two-tone record
   * - D3
     - The differential half's third-order product rises 2.2 to 2.8 dB per
       dB between -40 and -20 dBm per tone on the model, against 3.1 to
       3.6 for the single-ended core.
     - the differential two-tone curve is not a clean slope-3 line
     - not traced
     - ``make datasheet`` (differential two-tone plot)
   * - D4
     - The symbols include their cell's netlist, and xschem then orders
       the pins by the ``.subckt`` line, which would hide a symbol whose
       own pin numbers are wrong.
     - a symbol could pass the netlisted bench with a wrong pin order
     - ``xschem/run_tb.sh`` compares each symbol's pin numbers with its
       cell's ``.subckt`` line before it netlists, and the netlisted bench
       must agree with the ``ac`` bench on the schematic within 0.01 dB
       (a pin on the wrong net moves the gain by whole dB)
     - ``make xschem-bench`` in CI
   * - D5
     - Bond-wire inductance in series with the single-ended core's vdd
       and vss: K below 1, match lost, oscillation at ff_cold.
     - rows hold only on an ideal supply and ground
     - documents state it; circuit unchanged
     - no bench
