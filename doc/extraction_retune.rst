==============================================
Note: match and noise margins after extraction
==============================================

1. What was seen
================

The first extraction of the drawn core, at the sizes of commit f0ef762, met
every row but lost margin against the schematic. The figures below come from
``signoff sim signoff/gamma_boost.toml BENCH --corner CORNER`` on that
extracted core, one bench at a time.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - HG S11 (dB, at most -7)
     - -9.07
     - -8.38
     - -8.44
   * - HG Re Zin at 2.45 GHz (ohm)
     - 26.3
     - 27.6
     - 22.8
   * - HG noise figure (dB, at most 5)
     - 3.15
     - 4.52
     - 1.92
   * - Gain step (dB, 6 to 10)
     - 7.61
     - 6.58
     - 9.06

2. Cause
========

The drawn wiring adds about 40 fF from g to vss and 90 fF on d, where the
schematic had estimated 15 and 20 fF. The shunt at g carries no current
through Ls, so it lowers the real part at g, and the HG match lost about
3 dB at tt. The noise figure rose by 0.5 dB at ss_hot for the same reason,
because less of the source power reaches the degenerated branch.

3. Fix
======

Cb0 was cut from 100 fF to about 20 fF, because the drawn wiring now
supplies most of the shunt that it stood for. Ca was cut from 0.37 to
0.34 pF to lower the noise figure, LG was retuned from 6.0 to 6.45 nH, and
M4 was cut from 14 to 13 fingers to centre the gain step. Twelve other
variants (Ca, Cb0, LG, Ls and M4) were drawn, extracted and run with ``ac``
at the three corners, ``noise`` at ss_hot and ``stab`` at ff_cold before
this one was kept. Raising Ls to 3.5 or 4 nH did not lift the real part. The figures after the fix
are in the README's results table.
