=======================================================
Note: high-linearity attempt 2, a damped Cb1 branch
=======================================================

1. Change
=========

The Cb1 branch became a 28 x 28 um MIM (about 1.6 pF) in series with a
res_high_po_5p73 of 2 um (about 186 ohm at tt), through an 8 x 4 um switch
of about 25 ohm (commit f0ef762). At 2.45 GHz the branch is mostly the
resistor, with the susceptance of about 70 fF. M4 was cut to 14 fingers
(W4/W2 of 0.58) to hold the gain step.

2. Figures
==========

The two-tone figures come from ``make iip3-transistor`` (recorded with its
run in the transistor two-tone record of the ``runs`` folder), the others
from ``signoff sim`` of the ``ac`` bench at each corner and ``sweeps/crossings.toml``
at the crossings, all on the schematic of commit f0ef762.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - worst crossing
   * - HG IIP3 (dBm)
     - -0.62
     -
     -
     -
   * - HL IIP3 (dBm)
     - 3.38
     -
     -
     -
   * - Gain step (dB)
     - 7.97
     - 6.95
     - 9.31
     - 7.41 (ss_cold)
   * - HG S11 (dB)
     - -12.38
     - -11.71
     - -8.96
     - -10.40 (ff_hot_low)
   * - HL S11 (dB)
     - -11.56
     - -10.37
     - -13.16
     - -10.61 (ss_cold)

HL IIP3 is 4.00 dB above HG at tt. The two-tone slopes are 3.16 to 3.18
between -30 and -25 dBm per tone.

3. Why it moved
===============

The resistor absorbs part of the available input power in high linearity,
so less reaches the input pair's real part and the gate swing of M1 and M3
falls. The products fall by three times as much as the tone. Because the
branch adds little susceptance, the input resonance stays in band, and the
added conductance lowers the input Q, which widens the match (Re Zin near
45 ohm in high linearity against 27 ohm in attempt 1).

The cost is a wider spread of the gain step over the corners (6.95 to
9.31 dB), because the resistor's share of the input power follows the
input pair's real part and the poly corner. The wide switch keeps its
on-resistance small beside the poly, so the loss no longer rides on the
switch's process and temperature.

4. After the core was drawn
===========================

The retune after extraction (note on match and noise margins after
extraction) changed Ca, Cb0, LG and M4 but kept this branch. ``make
iip3-transistor`` on the extracted core at tt then read HG IIP3 -1.02 dBm and
HL IIP3 3.22 dBm, so HL stands 4.24 dB above HG.
