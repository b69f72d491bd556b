==================================================
Note: the model settled at a wrong operating point
==================================================

1. What was seen
================

The first run of the ``model`` bench at ff_cold, before commit 28efa50, read
a model gain of 1.53 dB in high gain against 24.23 dB for the extracted
transistors. The model's operating point had d at 157 V and s1 at -2.7 V.
At tt and ss_hot the same bench had started Newton from g, s1 and d alone
and found the right point, with d within 0.2 mV of the transistors'.

2. Cause
========

The model's drain currents are cubics in the gate and body voltages. A cubic
keeps rising or falling outside the fitted range, so the network has more
than one operating point, and most of them are far from any real bias. Every
node other than g, s1 and d started at 0 V, so the first Newton steps
evaluated the cubics hundreds of millivolts away from their fit and ran off.
ngspice's source stepping cannot recover it, because it scales the sources
but not the model's I0 terms, which are parameters.

3. Fix
======

The transistor run of the same bench writes its whole operating point
(``op.raw``), and every model run sets a ``.nodeset`` on each node that the
model's network shares with it, device-internal nodes excepted. Newton then
starts next to the real bias and converges there. The bench prints the
model's d against the transistors' as ``op_d_error_mv``, which read 0.19,
0.13 and 0.34 mV at tt, ss_hot and ff_cold on commit 28efa50, so a model
that settles elsewhere shows at once.
