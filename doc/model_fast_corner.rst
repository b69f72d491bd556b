=====================================
Pair model at the fast corner
=====================================

1. Design
=========

The model bench (``bench/model.tcl``) replaces M1 and M3 of the extracted
core by the Verilog-A pair model (``model/gb_gm.va``) and judges the IIP3
rows on it. Each half's drain current is a Taylor series about the mode's
operating point in three deviations: v (vgs), u (vbs) and y (vds). The
current and the first derivatives are the device's own, from the operating
point and the AC real parts at 2.45 GHz. The higher orders are fitted by
least squares from two DC grids of the extracted pair (``bench/model/pair.sp``).
Every grid steps g over +-120 mV in 20 mV steps against a second terminal
over the same range.

The table gives the grids and the terms that each one sets.

==================  =====================  ==================================================
Grid                Second terminal        Terms
==================  =====================  ==================================================
sources stepped     s1 and s3, d held      every order 2 to 5 in v and u (gm2 to gm5, gmb2
                                           to gmb5, gmx and the cross terms gmx21 to gmx14)
drain stepped       d, the sources held    gmd, gmd21, gmd12, gds2 and gds3 (v-y terms to
                                           the third order)
==================  =====================  ==================================================

On the source grid vds moves with the source exactly as vbs does, so that
grid sees y = u. Each drain term is therefore taken out of the u term of
the same orders (gmd out of gmx, gds2 out of gmb2, and so on), and the model
agrees with both grids. The capacitances stay linear, from the AC
admittances at 2.45 GHz.

Both fits are of total degree 5 in two variables. The bench takes the fit
degree (``--degree 5``, 6 or 7), the highest order handed to the model
(``--order 3`` to 5) and the drain terms (``--drain yes`` or ``no``) as
options. ``--order 3 --drain no`` gives back the cubic pair of the earlier
model.

2. Library procedures
=====================

``::meas::least_squares`` (``meas/fit.tcl``) now solves with tcllib's
``math::linearalgebra::leastSquaresSVD``. The singular values of the basis
come from ``math::linearalgebra::determineSVD``, and a fit whose smallest
singular value is below 1e-10 of its largest is refused as singular. The
message names the first coefficient whose column depends on those before
it, as the elimination did. The model's scaled grids keep ratios above
1e-3 up to degree 7, and a dependent column leaves about 1e-16. The
abscissae of ``derivatives`` and ``derivatives2`` are still scaled to +-1.
The complex helpers of ``meas/rf.tcl`` (cadd, csub, cmul, cdiv, cabs and
the conjugate in the mu factor) call ``math::complexnumbers``, whose values
are lists {re im}, the form the raw reader already gives. A real argument
is widened to that form, and a zero divisor is still refused.

The table gives the model bench at tt before and after the change, with
the cubic pair of that time. Both runs are ``signoff sim
signoff/gamma_boost.toml model --corner tt --samples 0`` on the extracted
core, before on commit 4220f55 and after on commit 95d268c.

===============================  ==========  ==========
Figure (model, tt)               4220f55     95d268c
===============================  ==========  ==========
HG IIP3 at -30 dBm (dBm)         -1.00449    -1.00449
HL IIP3 at -30 dBm (dBm)         3.01216     3.01216
HL less HG IIP3 (dB)             4.01666     4.01666
gain_err_hg_db                   0.00023     0.00023
gain_err_hl_db                   0.0003      0.0003
gain_err_lp_db                   0.00084     0.00084
gm_m1_ms                         23.9204     23.9204
===============================  ==========  ==========

Every printed figure and every coefficient of the three model cards agree
to the nine digits that the cards carry.

3. Higher-order terms
=====================

3.1 Transistor reference
------------------------

The transistor figures are those of the transistor two-tone record (the
``twotone`` bench of ``sweeps/iip3_transistor.toml`` on the extracted core,
tones at 2.449 and 2.451 GHz) run at tt and ff_cold, one case per run. That
run (``make iip3-transistor``) started on Thu Dec 24 20:05:57 UTC 2026 on
commit 4220f55, with the one-case deck, its post script, the record script
and the two-corner configuration as local changes, committed after as
d9927b6 with no change to the circuit. The transistor two-tone record holds
the run.

The table gives the transistor IIP3 (extracted, dBm).

==========  ===========  ===========  ===========  ===========
Corner      HG, -30 dBm  HG, -25 dBm  HL, -30 dBm  HL, -25 dBm
==========  ===========  ===========  ===========  ===========
tt          -0.841       -1.182       3.261        2.782
ff_cold     -3.376       -3.479       0.897        0.783
==========  ===========  ===========  ===========  ===========

3.2 Attempts
------------

Each attempt ran the model bench at tt and at ff_cold (ff, 1.98 V, -40 C,
res and cap low, from the locked limits) through ``signoff sim`` of a
scratch configuration outside the repository that holds the model bench of
``signoff/gamma_boost.toml`` with the options given. Attempts 1 and 2 ran
on the working tree between commits 95d268c and 1747c95, before the drain
grid existed, so ``--drain no`` on commit 1747c95 gives the same model.
Attempt 3 is commit 1747c95 with its defaults.

The table gives the options of each attempt.

=======  =================================  ===============================================
Attempt  Options                            Change
=======  =================================  ===============================================
0        ``--order 3 --drain no``           cubic pair, the model before this note
1        ``--drain no``                     fourth and fifth orders of the degree-5 fit
2        ``--degree 7 --drain no``          fit of degree 7, orders to the fifth handed on
3        (defaults)                         attempt 1 with the drain grid's terms
=======  =================================  ===============================================

The table gives the model's IIP3 at -30 dBm per tone and its difference
from the transistors (model, dBm and dB).

=======  ==============  ==============  ==============  ==============
Attempt  HG tt           HL tt           HG ff_cold      HL ff_cold
=======  ==============  ==============  ==============  ==============
0        -1.004 (-0.16)  3.012 (-0.25)   -2.796 (+0.58)  1.143 (+0.25)
1        -0.899 (-0.06)  3.084 (-0.18)   -2.638 (+0.74)  1.226 (+0.33)
2        -0.874 (-0.03)  3.115 (-0.15)   -2.757 (+0.62)  1.109 (+0.21)
3        -1.149 (-0.31)  2.869 (-0.39)   -3.551 (-0.18)  0.683 (-0.21)
=======  ==============  ==============  ==============  ==============

The gain errors and operating points did not move between attempts,
because the current and the first derivatives are the device's own in
every attempt. gain_err_hg_db, gain_err_hl_db and gain_err_lp_db read
0.00023, 0.0003 and 0.00084 dB at tt and 0.00173, 0.00102 and 0.00248 dB at
ff_cold, and d of the model sat within 0.1 uV of the transistors' in every
mode.

The fifth-order terms alone moved the intercept up at both corners, which
helped at tt and widened the gap at ff_cold. A fit of degree 7 changed gm3
by 4 % (tt) and 8 % (ff_cold) and the third-order cross terms a great deal
(gmx21 of M1 at tt from 0.089 to 0.004), but the intercepts by 0.12 dB at
most, so the span and degree of the source grid were not what held the fast
corner high. The drain
grid shows gm rising by about 40 % per volt of vds (gmd near 9.5 mS/V at
tt), which the held drain of the source grid cannot show and which the
signal at d reaches through the cascode. With those terms every intercept
lies within 0.4 dB of the transistors at -30 dBm.

4. Agreement with the final model
=================================

The final model is attempt 3, the bench's defaults on commit 1747c95. It
ran with ``--levels -25 --hl-levels -25`` at tt (commit 1747c95) and at
ff_cold (commit 50a8107, whose fit is the same), through the scratch
configuration of section 3.2. The tt run's figures at -25 dBm are read from
its curve files (``twotone_hg.dat`` and ``twotone_hl.dat``), because its
datasheet step failed (section 5).

The table gives the final model against the transistors of section 3.1
(IIP3 in dBm, model less transistors in dB).

==========  ========  =================  =================  ==========
Corner      Mode      Level per tone     Model              Difference
==========  ========  =================  =================  ==========
tt          HG        -30 dBm            -1.149             -0.31
tt          HG        -25 dBm            -1.311             -0.13
tt          HL        -30 dBm            2.869              -0.39
tt          HL        -25 dBm            2.547              -0.24
ff_cold     HG        -30 dBm            -3.551             -0.18
ff_cold     HG        -25 dBm            -3.573             -0.09
ff_cold     HL        -30 dBm            0.683              -0.21
ff_cold     HL        -25 dBm            0.612              -0.17
==========  ========  =================  =================  ==========

Every intercept lies within 0.5 dB of the transistors, at both levels. The
HL less HG step reads 4.02 dB at tt and 4.23 dB at ff_cold against the
transistors' 4.10 and 4.27 dB. The model's intercept falls with level by
less than the transistors' (HG at tt 0.16 dB against 0.34 dB), so part of
the fall is still outside the terms of the model.

The table gives the gain agreement of the final model (model against
extracted transistors at 2.45 GHz, magnitude in dB). The row limit is 1 dB.
The ss_hot line comes from ``signoff sim signoff/gamma_boost.toml model
--corner ss_hot --samples 0`` on commit 50a8107, where the model's rows
read HG IIP3 -0.93 dBm and the step 4.17 dB, all met.

==========  ==============  ==============  ==============
Corner      gain_err_hg_db  gain_err_hl_db  gain_err_lp_db
==========  ==============  ==============  ==============
ss_hot      0.00768         0.001           0.00596
tt          0.00023         0.0003          0.00084
ff_cold     0.00173         0.00102         0.00248
==========  ==============  ==============  ==============

d of the model lies within 0.1 uV of the transistors' in every mode at tt
and ff_cold (op_d_error_mv, op_d_error_hl_mv and op_d_error_lp_mv).

5. Datasheet figures
====================

``--datasheet yes`` adds the LP two-tone at -30 dBm per tone and the input
P1dB of each mode named in ``--p1db-modes``. The P1dB is the available input
power of a single 2.45 GHz tone (``bench/model/tone.sp``) at which the tone
gain has fallen 1 dB below its value at -40 dBm. Each level is one 300 ns
record read over the 40 ns from 260 ns on, and the levels rise from
-24 dBm in 2 dB steps, two runs at a time, until the gain falls under the
mark. The bracket is then cut in thirds down to 0.1 dB and the crossing is
interpolated in it (``::meas::compression_point`` in ``meas/iip3.tcl``).
The search stops at 0 dBm.

The table gives the figures of ``tclsh bench/model.tcl --twotone no
--datasheet yes --p1db-modes 'hg lp'`` at tt on commit 50a8107 (model on the
extracted core, through the scratch configuration). The HG and HL
intercepts are those of section 4.

=======================================  =========  =========  =========
Figure (model, tt)                       HG         HL         LP
=======================================  =========  =========  =========
Tone gain at -40 dBm, transient (dB)     21.117     not run    15.478
Input P1dB (dBm)                         -6.68      none       -7.94
IIP3 at -30 dBm per tone (dBm)           -1.149     2.869      1.777
=======================================  =========  =========  =========

The tone gains at -40 dBm equal the ac gains of the agreement step to
0.001 dB. HL has no P1dB on the model. The first datasheet run (commit 1747c95, the
search open to +10 dBm) found the HL gain still within 1 dB at -2 dBm, and
the model failed to converge at +2 dBm, where the polynomial is far outside
its grid. That run failed as a whole, so its HG figure was not printed.

The model's P1dB reads high, so the datasheet gives it only beside this
check. A check ran the
same single-tone deck on the extracted transistors in HG at tt, outside any
bench, with the same search from -16 dBm (scratch script, the deck and
``::meas::compression_point`` of commit 50a8107). The table gives it
beside the model.

=======================================  ==============  ===============
Figure (HG, tt)                          Model           Transistors
=======================================  ==============  ===============
Tone gain at -40 dBm (dB)                21.117          21.117
Tone gain at -16 dBm (dB)                not run         20.948
Input P1dB (dBm)                         -6.68           -8.95
=======================================  ==============  ===============

The transistors' gain falls gradually from -16 dBm on, and their P1dB lies
2.3 dB below the model's. These levels lie more than 20 dB above the
-30 dBm tones that the grids serve, so the polynomial is extrapolated
there, and the bias shift under a large tone is only as good as that
extrapolation. A
datasheet P1dB needs the transistor search, about 150 s a level here,
or a model fitted over the swing of a compressed tone.

The differential model bench does not print these figures. Its halves run
their own decks behind 25 ohm with the intercept referred to the 50 ohm
side, so the P1dB needs its own single-tone half deck and referral, which
was not written.

6. Differential halves
======================

The differential model bench takes the same fit for each half. The table
gives ``signoff sim signoff/gamma_boost_diff.toml model --corner tt
--samples 0`` on commit 50a8107 (model on the extracted cell, intercepts
referred to the 50 ohm side).

=================================  ========  ========
Figure (model, tt)                 Half p    Half n
=================================  ========  ========
gain_err_hg_db                     0.00196   0.00198
gain_err_hl_db                     0.0012    0.0012
HG IIP3 at -30 dBm (dBm)           3.232     3.239
HL IIP3 at -30 dBm (dBm)           10.765    10.763
=================================  ========  ========

Both rows are met. The halves' HG intercepts read about 0.7 dB above the
earlier record of the differential model (2.49 and 2.51 dBm on commit
042ad2f, with the cubic pair). No run of the cubic pair on the present cell
was made, so that change is not split between the new terms and the
commits in between, and no transistor two-tone of the halves exists to
judge it.

7. Limits of the model
======================

The capacitances are linear and the drain terms stop at the third order.
The terms are fitted over +-120 mV about the point, so the model serves
the two-tone levels of its rows and not compression (section 5).
At tt the final model reads 0.3 to 0.4 dB below the transistors, where the
cubic pair read 0.2 dB below, so the fit now trades some of the typical
corner's agreement for the fast corner's. Every figure above is of the
model on the extracted core unless it is marked as a transistor figure.
