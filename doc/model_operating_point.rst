======================================================
Model of the input pair at each mode's operating point
======================================================

1. Design
=========

The ``model`` bench (``bench/model.tcl``) replaces the input pair of the
extracted core by the Verilog-A model ``model/gb_gm.va`` and compares the
two in the same lumped network. The pair is every finger whose gate is on g.
It is fitted once in each mode, about that mode's own operating point, and
each mode's agreement run uses its own fit. The two-tone runs in high gain
and high linearity only.

The table gives the modes that the bench fits and the state of the pair in
each. The pins are driven through 1 kohm (parameters ``mode_hg`` and
``mode_lp`` of ``bench/model/gain.sp`` and ``bench/model/twotone.sp``).

====  ==  ==  ==  ==============================  =============================  ========
Mode  en  lp  hg  M3 source switch xmsw3          Pair current                   Two-tone
====  ==  ==  ==  ==============================  =============================  ========
HG    1   0   1   on, s3 about 10 mV above vss    both halves                    yes
HL    1   0   0   on                              both halves, M4 shares d       yes
LP    1   1   1   off, s3 floats to about 0.6 V   M1 alone, M3 below 2 nA        no
====  ==  ==  ==  ==============================  =============================  ========

In each mode the bench runs the gain deck on the extracted transistors and
keeps its whole operating point. It then sweeps the pair's own fingers
(``bench/model/pair.sp``) about that mode's g, s1, s3 and d, writes that
mode's model card and runs the same gain deck on the model. The figures
``gain_err_hg_db``, ``gain_err_hl_db`` and ``gain_err_lp_db`` are the
magnitude of the model's gain less the transistors' at 2.45 GHz. The fit
terms of HG keep their earlier names (``gm_m1_ms`` and so on), and those of
the other modes carry the mode in their names.

2. Terminals and terms
======================

The table lists the model's terminals.

========  ==========================  ==============================================
Terminal  Net of the core             Function
========  ==========================  ==============================================
d         d                           drain of both halves
g         g                           gate of both halves
s1        s1                          source of M1, to Ls
s3        s3 (``xgm_s3`` extracted)   source of M3, on xmsw3
b         vss                         body of both halves
========  ==========================  ==============================================

xmsw3 stays an extracted device in the rest of the core, so the switch's
resistance and junctions come from the layout. The model keeps both halves
on d whatever drain net the extraction gives, so a pair whose M3 drains
elsewhere reads far from the transistors. The planted fault
``m3_drain_on_s1`` gave a high-gain error of 5.40 dB at tt under
``signoff sim`` (model bench without its two-tone, in a copy of commit
c1d3044 with the patch applied).

Each half's drain current is a polynomial about its own source, in the
deviations v, u and y of its vgs, vbs and vds from the point::

    i = I0 + gm v + gm' v^2/2 + gm'' v^3/6 + gmb u + gmb' u^2/2 + gmb'' u^3/6
      + gmx v u + gmx21 v^2 u/2 + gmx12 v u^2/2 + gds y

The table gives where each term is taken from.

=====================================  =================================================================
Term                                   Source
=====================================  =================================================================
I0                                     drain current at the point (operating point of ``pair.sp``)
gm, gds                                real part of the drain admittance at 2.45 GHz, gate and drain driven
gmb                                    real part with the source driven, less gm and gds
second and third orders                least-squares fit of degree 5 to the grid of g and both sources,
                                       13 x 13 points over 120 mV either side with d held, the three
                                       terms above fixed
capacitances                           matrix of each half against b, from the imaginary admittances
                                       at 2.45 GHz
=====================================  =================================================================

The current and the first derivatives are the device's own at the point, so
the model's small-signal gain does not depend on the fit. On a flattened
schematic core during development, a fit of every term over the grid left
gm 0.7 % below the device's value and the HG gain error at 0.038 dB,
against 0.009 dB with the terms read at the point.

The capacitances are a full matrix because the kit's charge model is not
reciprocal. In saturation the drain reads about +30 fF from the source,
where a capacitor would read a negative value, while the source reads
almost nothing from the drain. No set of two-terminal capacitors gives both,
and on the same flattened core the HG gain error moved between 0.03 and
0.07 dB with the row that the earlier branch set read.

3. M3 in low power
==================

With xmsw3 off, M3's source floats up until its current meets the switch's
leakage, 0.14 nA at tt and 1.1 nA at ss_hot. A half whose current at its
point is below 1 % of the pair's is therefore modelled by its capacitances
alone (``::meas::idle_halves`` in ``meas/fit.tcl``), and its current terms
are zero.

A check of conditioning would not catch this case. The normal equations
depend only on the grid, which is the same in every mode. What goes wrong is
the fit itself. Over the grid M3's current spans -12 nA to 0.8 uA at
ss_hot, so the second and third orders are residuals of an exponential
(gm'' read 0.17 mA/V^3 with the polynomial kept), and the real parts at the
point give sub-microsiemens slopes with a source conductance of the wrong
sign. Such terms have no meaning, and with the switch off they alone would
set the model's s3.

With the capacitances alone, the model's s3 settles at vss through the off
switch instead of about 0.6 V. That moves only xmsw3's junction capacitance,
and the LP gain with the polynomial kept read within 0.001 dB of the
capacitance-only model at ss_hot.

4. Results
==========

The table gives the figures at the three corners, made by ``make layout``
and ``signoff sim signoff/gamma_boost.toml model --corner CORNER --samples 0``
on commit c1d3044 (extracted transistors and model, as marked).

==============================================  ============  ========  ========  ========
Figure                                          Limit         tt        ss_hot    ff_cold
==============================================  ============  ========  ========  ========
HG gain, extracted (dB)                                       21.107    19.305    23.328
HG gain, model (dB)                                           21.113    19.304    23.330
HG gain error, magnitude (dB)                   at most 1     0.005     0.001     0.002
HL gain, extracted (dB)                                       13.329    12.570    14.079
HL gain, model (dB)                                           13.330    12.569    14.081
HL gain error, magnitude (dB)                   at most 1     0.001     0.002     0.001
LP gain, extracted (dB)                                       15.267    14.129    16.156
LP gain, model (dB)                                           15.271    14.112    16.159
LP gain error, magnitude (dB)                   at most 1     0.005     0.017     0.003
HG IIP3, model (dBm)                            at least -12  -0.92     -0.71     -3.33
HL IIP3, model (dBm)                                          3.40      3.63      0.80
HL less HG IIP3, model (dB, stretch)            at least 3    4.32      4.34      4.13
Model d less transistor d, HG, HL, LP (mV)                    0.0       0.0       0.0
==============================================  ============  ========  ========  ========

The table gives the fitted terms of the same runs (model).

==================================  ========  ========  ========
Term                                tt        ss_hot    ff_cold
==================================  ========  ========  ========
M1 drain current, HG (mA)           2.438     2.358     2.726
M3 drain current, HG (mA)           2.562     2.371     3.053
gm of M1, HG (mS)                   24.46     21.43     32.67
gm of M3, HG (mS)                   25.12     21.49     34.68
gmb of M1, HG (mS)                  3.97      3.89      4.85
gmb of M3, HG (mS)                  4.09      3.90      5.16
gds of M1, HG (mS)                  1.37      1.01      2.14
Cgs of M1, HG (fF)                  75.8      76.7      74.6
gm of M1, HL (mS)                   24.97     21.80     33.85
gm of M3, HL (mS)                   25.67     21.88     35.96
gm of M1, LP (mS)                   24.91     21.80     33.49
M3 drain current, LP (nA)           0.14      1.06      0.07
Cgs of M3, LP (fF)                  25.2      25.3      25.5
==================================  ========  ========  ========

The bench took 4 min 45 s, 3 min 37 s and 3 min 40 s of wall time at tt,
ss_hot and ff_cold. The HG and HL two-tones run at once, one ngspice each,
and each took 170 to 240 s. The new devices of the core's rest (mode
control, switches and snubber) set that time, while the model itself is
about 5 % of the device evaluation.

5. HL against a fit at the high-gain point
==========================================

Before, HL ran on the fit of HG's point, and d, about 60 mV higher in HL,
reached the model only through its linear output conductance. The
table compares the HL error of each mode's own fit with that of the HG fit
on the same runs, and with the figures of commit 28efa50 (before the
switch, fitted at HG's point).

==============================================  ========  ========  ========
HL gain error, magnitude (dB)                   tt        ss_hot    ff_cold
==============================================  ========  ========  ========
Commit 28efa50, HG fit                          0.142     0.138     0.211
Commit c1d3044, HG fit                          0.148     0.130     0.257
Commit c1d3044, HL fit                          0.001     0.002     0.001
==============================================  ========  ========  ========

The middle row reruns each corner's HL gain deck on the model with the HG
card in place of the HL card, from the run folders above.

6. Start of Newton
==================

A cubic keeps rising or falling outside the fitted range, so the network
with the model has more than one operating point. The first model run at
ff_cold, before commit 28efa50, settled with d at 157 V and read 1.53 dB of
gain against 24.23 dB. ngspice's source stepping cannot recover it, because
it scales the sources but not the model's I0 terms, which are parameters.

The transistor run of each mode writes its whole operating point
(``op.raw``), and every model run of that mode sets a ``.nodeset`` on each
node that the model's network shares with it, device-internal nodes
excepted. Newton then starts next to the real bias and converges there. The
bench prints the model's d against the transistors' as ``op_d_error_mv``
(HG), ``op_d_error_hl_mv`` and ``op_d_error_lp_mv``. With I0 and the slopes
read at each point they read below 0.001 mV.
