=================================================
Note: the differential halves' match and gain step
=================================================

1. What was seen
================

The first cut of ``gamma_boost_diff_core`` had Ls at 1.3 nH in each half
and the single-ended Cb bank. Behind the 1:1 balun each half sees 25 ohm.
With that Ls the real part of a half read 16.7 ohm and the HG S11 -6.4 dB at
ss_hot, against -7 dB. Once the halves were matched, the Cb1 branch of the
single-ended bank (16 x 16 um MIM and 254 ohm) gave a gain step of 6.83 dB at
ss_hot with en behind 5 kohm, under the 7 to 9 dB target of the plan. All
figures are from ``diff_ac`` on the extracted cell at ss_hot.

2. Cause
========

The real part of a half is set by gm times Ls over Cgs, and a half runs at
about 3.1 mA, so 1.3 nH left it far below 25 ohm. The Cb1 branch takes its share of the input power
through its resistor, which set the branch's conductance, so a larger MIM
alone moved the step little.

3. Fix
======

Each half has Ls 2.1 nH (Q 8) and LG 3.5 nH (Q 30) in the bench network,
which puts the half's real part near 23 ohm and centres the match behind
the balun's 8 nH magnetising inductance. The cell has its own bank,
``gb_cb_diff``, with Cb1 at 0.65 pF (18 x 18 um) and 152 ohm of poly.

4. Result
=========

The next table gives the extracted cell's figures from ``signoff run
signoff/gamma_boost_diff.toml`` on commit 483626a.

======================= ======== ======== ========
Figure                  ss_hot   tt       ff_cold
======================= ======== ======== ========
Real part of a half, HG 22.8 ohm 22.6 ohm 22.8 ohm
HG S11 (dB)             -16.20   -16.88   -11.54
HL S11 (dB)             -8.48    -8.93    -9.68
Gain step (dB)          7.79     8.24     8.23
======================= ======== ======== ========

The step spans 0.45 dB over the corners, inside the 7 to 9 dB target.
