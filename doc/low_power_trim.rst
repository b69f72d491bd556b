==============================================
Note: the low-power trim capacitor was dropped
==============================================

1. Design
=========

In low power M3's source switch opens, so M3 carries no current and its gate
capacitance mostly leaves g. M1 keeps its bias, so the real part at g stays
near 55 ohm. The input resonance moves up, and the first cut switched a trim
capacitor (``xclp``, an 8 x 8 um MIM plate, about 130 fF, with an 8 um nfet
on lp) onto g to bring it back.

2. What was seen
================

Every capacitance from g to ground lowers the real part at g, and the trim
switch adds its own channel noise. On the schematic (commit a227b11 with the
trim varied in the working tree, ``noise`` at ss_hot and ``ac`` at ff_cold)
the low-power figures read as below. The noise figure limit is 5 dB and the
S11 limit is -7 dB.

.. list-table::
   :header-rows: 1

   * - Trim
     - NF at ss_hot (dB)
     - S11 at ff_cold (dB)
   * - 8 x 8 um plate, 8 um switch
     - 5.89
     - -11.24
   * - 5 x 5 um plate, 16 um switch
     - 5.12
     - -9.07
   * - 6 x 6 um plate, 24 um switch
     - 5.25
     - -9.53
   * - none
     - 4.83
     - -7.96

3. Fix
======

The trim branch was removed (commit 338c2bb). The noise figure is the
binding low-power figure, and the drawn wiring at g lowers the resonance in
every mode, which recentres low power. The extracted figures are in the
README.
