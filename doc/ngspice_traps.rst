=======================================
Note: ngspice traps met in the benches
=======================================

1. Multi-finger devices without hsa
===================================

signoff runs each deck in a fresh folder, where no ``.spiceinit`` selects the
kit's compatibility mode. Without ``ngbehavior=hsa`` a 24-finger M1 carried
3.31 mA at vgs = 0.85 V instead of 3.04 mA, and the core drew 0.44 mA more
than in the tuning runs. The setting now sits in the sign-off
configuration's ``[spice] init``.

2. Resistor temperature in noise
================================

An instance ``temp=16.85`` on the source resistor gave 317 K of noise at any
corner, because ngspice adds TNOM to it in the noise analysis. ``dtemp``
would work but needs the corner temperature in the deck. The source resistor
now stays at the corner temperature, and ``meas/post_noise.tcl`` rescales its
term to 290 K from SIGNOFF_TEMP.

3. Control commands after an S-parameter analysis
=================================================

On the full LNA, ngspice 45 ended with a segmentation fault when the control
section ran ``display`` or ``meas sp`` after ``sp``. The same ``meas`` on a
small RC and MOSFET circuit ran, so the cause was not isolated. The ``stab``
bench therefore only writes the four S-parameters, and
``meas/post_stab.tcl`` finds the least K.
