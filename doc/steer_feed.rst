==========================================
Note: the cascode bias moved with the mode
==========================================

1. What was seen
================

In the first cut the steer node was fed from vcas through its 40 kohm
resistor. In high gain the pull-down holds steer at vss, so about 40 uA flowed
from vdd through the 2 kohm cascode gate resistor, and vcas sat about 80 mV
below vdd in that mode only. The drain node d and the input pair's drain
voltage followed, and the supply current stepped from 5.15 to 5.50 mA at the
mode edge in the ``tran`` bench at tt.

2. Cause
========

The cascode gate resistor carried the pull-down current, so M2's gate was
not a fixed level but depended on the mode.

3. Fix
======

The steer resistor is now taken from vdd beside the cascode gate resistor
(``xrst`` in the cascode block). Neither resistor carries dc current in high
linearity, so steer and vcas both sit at vdd there and M4's gate still equals
M2's. In high gain the pull-down current flows only in the steer resistor,
and vcas stays at vdd.

The ``tran`` bench now prints the supply current in each mode. On the
schematic at tt (``signoff sim signoff/gamma_boost.toml tran --corner tt``,
commit f0ef762) it reads 5.17 mA in high gain and 5.42 mA in high linearity.
The high-gain figure holds the 45 uA of the pull-down. A probe deck made from
that run's deck read vcas at 1.799 V in both modes, and d at 0.788 V in high gain and
0.839 V in high linearity. The rest of the step is therefore the steering
itself: d rises by 51 mV when M2 and M4 share the current, and the input
pair's drain voltage with it.
