=======================================================
Note: high-linearity attempt 1, a larger Cb1 step
=======================================================

1. Starting point
=================

In the first cut the high-linearity mode steered current through M4
(28 fingers) and switched a 120 fF Cb1 to g. A transistor two-tone at tt
(2.449 and 2.451 GHz, -30 and -25 dBm per tone, 1 us window) read an IIP3 of
-0.97 dBm in high gain and -1.05 dBm in high linearity, so the mode bought no
linearity. The distortion comes from the input pair, which sees the same
gate swing in both modes, and the steering acts only after it.

2. Change
=========

Cb1 was raised to 14 x 14 um (about 0.41 pF), still through the 2 x 4 um
switch, and M4 was cut to 18 fingers to bring the gain step back near 8 dB
(commit dbfd9f9). The switch's on-resistance of about 100 ohm is in series
with 157 ohm of Cb1 reactance, so the branch is lossy.

3. Figures
==========

The two-tone figures come from a scratch deck run before
``bench/twotone.sp`` existed, with the same tones, window and single-bin
DFT of v(rfout), on the schematic at tt. The match figures come from
``signoff sim`` of the ``ac`` bench on the schematic, and the crossing from
``make crossings`` on commit dbfd9f9.

.. list-table::
   :header-rows: 1

   * - Figure
     - First cut
     - Attempt 1
   * - HG IIP3, tt (dBm)
     - -0.97
     - -0.87
   * - HL IIP3, tt (dBm)
     - -1.05
     - 3.17
   * - Gain step, tt (dB)
     - 7.34
     - 8.43
   * - HL S11, tt (dB)
     - -10.45
     - -7.40
   * - HL S11, ff_passives_high crossing (dB)
     - not run
     - -5.77 (limit -6)

A trial with the same Cb1 and a switch four times wider read HL S11 of
-5.1 dB at tt and an HL IIP3 of 1.82 dBm, so the switch's loss carried both
the match and part of the gain in linearity.

4. Why it moved, and why it was dropped
=======================================

The larger Cb1 diverts gate current and lowers the swing of both input
halves, so the third-order products fall faster than the tone. The extra
capacitance also pulls the high-linearity input resonance below the band
(its S11 minimum sat at or below 2.30 GHz at every corner), and the band's
upper edge set the worst S11. At the crossing with fast, cold devices and
high MIM capacitance the match missed its limit, and the loss that held it
rested on the switch's on-resistance, which moves with process, supply and
temperature. Attempt 2 replaces that loss with a resistor.
