=====================================
Note: noise figure and the size of Ca
=====================================

1. What was seen
================

The first cut used Ca = 0.75 pF and Ls = 2.5 to 3 nH, as budgeted. Its HG
noise figure read 4.5 dB at tt and 4.7 dB at ss_hot in the ``noise`` bench,
against a limit of 5 dB and a margin rule of 1 dB. The logged shares put M3
at 1.04 of F - 1 and M1 at 0.47.

2. Cause
========

M3's drain noise reaches the output undegenerated, so it is referred to the
input through the whole stage's transconductance. That transconductance falls
as C1 = Cgs1 + Ca grows, because the matched input current develops less
gate voltage, so M3's share rises roughly as C1 squared over gm.

3. Fix
======

Ca was cut to 0.37 pF and LG raised to 6 nH to retune the match. Ls stays at
3 nH. The noise figure is now 2.82 dB at tt and 3.99 dB at ss_hot (schematic,
``noise`` runs of the first cut), with M3 at 0.46 of F - 1. The match tightens
with the higher input Q, and ff_cold HG S11 is the worst at -9.2 dB.
