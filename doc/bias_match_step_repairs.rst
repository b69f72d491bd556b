=====================================================
Note: mirror ratio, match centring and the gain step
=====================================================

1. Design
=========

Four margins of the drawn core were worked on together, because they share
the input network and the bias. Each has a target, not a row, and no row
was given up for one.

.. list-table::
   :header-rows: 1

   * - Target
     - Before
     - Now
   * - Core current over reference within 5 % of its tt value, every
       corner and crossing
     - 38 to 51
     - 19.75 to 20.50, tt 20.15 (-2.0 % to +1.7 %)
   * - Worst in-band S11, HG and HL, every corner and crossing
     - -9.81 dB (HG, ff_cold), -9.07 dB (HL, sf_hot)
     - -10.92 dB (HG), -10.02 dB (HL)
   * - Gain step 7 to 9 dB, every corner, crossing and mismatch sample
     - 6.78 to 9.34 dB
     - 7.25 to 8.60 dB, mismatch 7.86 to 7.99 dB
   * - HG noise figure at ss_hot at most 4.0 dB
     - 4.07 dB
     - 4.002 dB, missed (section 4)

The figures under "Now" come from ``make crossings`` on commit b205dcd (the
crossing record in ``runs/``), on the extracted core, at tt, ss_hot,
ff_cold and the four crossings.

2. Mirror
=========

Mb sat at VDS = VGS while the pair sees the drain voltage d, and with
L = 0.15 um the ratio followed the supply. The mirror now has a replica of
the cascode above Mb (``xmc``, one 4.7 um finger at M2's length and current
density, gate on the en level like vcas), so Mb's drain follows d. The loop
is closed on Mb's gate by a resistor divider from the pin (15 and 36 kohm),
which holds the pin 0.3 to 0.4 V above the gate so that Mc stays saturated
at ff_cold. A 0.25 pF MIM on the pin sets the loop's crossover near 60 MHz.
Mb is two 4 um fingers in the array row between dummies, so the ratio is
1:24 and the reference 240 uA.

The attempts were these.

1. A replica cascode with a source follower from the pin to Mb's gate
   (commit 0f45f03). It predated the power-down scheme, in which no device
   may load vdd with en low, and was replaced before it was drawn.
2. The replica with its gate on en and a 22 and 54 kohm divider (commit
   9d02c73), drawn at 53b5e07.
3. The divider at 15 and 36 kohm and Mc at M2's 0.18 um length (commits
   a9b7990 and 211ccef), so that g charges faster and Mc tracks M2.

The ratio at each corner and crossing is printed by ``tran`` as
``core_over_iref``. With the 1:24 mirror it reads 20.15 at tt, 20.28 at
ss_hot, 20.01 at ff_cold, and 19.75 to 20.50 at the crossings, and the HG
power from the supply reads 8.07 to 10.22 mW everywhere (``make crossings``
on commit b205dcd). The ratio sits below 24 because Mb's source switch and
the divider's current offset the replica, and the offset tracks.

3. Match and step
=================

HG's resonance sat near 2.37 GHz with a 2 pF Ci, and the MIM corner moved it
over 2.3 to 2.5 GHz. Ci is now 4.7 pF in three plates, a third of LG's
reactance, so the MIM corner moves the resonance less, and LG is 5.3 nH and
Ls 2.8 nH to recentre both modes. Ca is 0.35 pF.

The step's spread came from the damped Cb1 branch, whose conductance moved
about 15 % when the poly and MIM corners moved together. Cb1 is now 0.82 pF
against its 186 ohm and a 6-finger switch, where the branch's conductance
moves about 8 %, and more of the step comes from the width ratio: M4 is 18
fingers, W4/W2 = 0.75. M2 and M4 are drawn at L = 0.18 um, because at
0.15 um the tank's impedance reached d through M2's output resistance by an
amount that followed the corner, which spread the step by 0.8 dB.

The attempts, each on the extracted core at tt, ss_hot and ff_cold, were
these.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Step (dB)
     - Worst HG S11 (dB)
     - Worst HL S11 (dB)
     - NF at ss_hot (dB)
   * - Before (commit c062eaf)
     - 6.81 to 9.29
     - -10.06
     - -9.26
     - 4.14
   * - 1: Ci 4.7 pF, LG 5.3 nH, Ls 2.8 nH, Cb1 0.53 pF, M4 17 fingers
       (cd53bb2, run on 149793a)
     - 7.21 to 8.87
     - -10.60
     - -9.96
     - 3.88
   * - 2: M2, M4 and Mc at 0.18 um, Cb1 0.82 pF, M4 18 fingers (211ccef,
       run on b10447e)
     - 7.23 to 8.61
     - -10.92
     - -10.06
     - 3.97
   * - 3: Rb2 at 7 kohm (6d947cd, run on b205dcd with the crossings)
     - 7.25 to 8.60
     - -11.11
     - -10.02
     - 4.002

4. Noise figure at ss_hot
=========================

The larger Ci charges through Rb2, and at 10 kohm the bias at ss_hot was
still moving 1 % in the ``tran`` bench's settling check. Rb2 at 7 kohm
settles it and costs 0.03 dB of noise figure, so the HG figure at ss_hot
reads 4.002 dB, 0.998 dB inside the 5 dB limit, against the 1 dB target.
The best figure of the three attempts was 3.88 dB (attempt 1), where HL's
S11 missed its -10 dB target at ss_hot. The target stays missed by 0.002 dB.
