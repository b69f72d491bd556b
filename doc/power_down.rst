===========================================
Note: power-down with an nfet-only core
===========================================

1. Design
=========

With en low the core must draw at most 1 uA from vdd and from the reference
pin, whether the reference is left on or not. The control pins are CMOS
inputs, high at 1.2 V or above. Only nfet_01v8 switches are available, so
every en-gated device that must conduct current has its source on vss, where
its gate drive is the whole pin level.

The power-down in the core works as follows.

- Mb's source is switched to vss by ``xmref`` (12 x 4 um, gate en). A
  reference left on lifts the iref pin to its source, and no current flows.
- The cascode gate resistor (``xrcas``) and the steer feed (``xrst``) are
  fed from en instead of vdd. With en low M2 and M4 have their gates at vss,
  so the pair's drain is cut off from vdd even when g has followed the
  reference pin up. The steer pull-down then loads a resistor on en, not on
  vdd, and needs no gating of its own.
- The M3 switch drive (``boost``) is a resistor from en with an nfet on lp,
  so it is low in power-down and in low power and draws nothing from vdd.
- Each pin has a long nfet pull-down (8 um) with its gate on vdd, so an open
  pin reads low and en open is power-down.

The table gives the figures of the schematic at commit 044393c
(``signoff sim signoff/gamma_boost.toml off`` and ``modes --schematic``).
The extracted figures are in the README.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - Power-down vdd current, largest of eight cases (nA)
     - 0.15
     - 1.14
     - 0.18
   * - Power-down reference-pin current, reference left on (nA)
     - 0.55
     - 0.85
     - 0.39

2. Schemes that failed
======================

A switch above Mb (first cut, commit a227b11) sits with its source on Mb's
gate voltage, 0.84 to 0.9 V. With body effect it needs about 1.6 V on its
gate to pass 240 uA. At tt with en at vdd the pin rose to 1.57 V, and at
ss_hot (1.62 V) the switch could not carry the reference: the ideal bench
source drove the pin to 5.72 V and the high-gain gain fell from 21.09 to
19.63 dB on the schematic. With en at 1.2 V the core would not bias at all.

Mb's source switch alone leaves a path from a reference left on through Rb1
and Rb2 to g. A pull-down on the filter with an en-gated switch between the
pin and g (commit c672488, and a variant with the switch after Cn that was
not committed) passes the gate voltage with no dc current, but only in
subthreshold when en is below about 1.7 V. In the ``modes`` bench at tt on
the schematic, the high-gain supply current 1 us after the en edge read
0.21 mA with en at 1.2 V, 2.16 mA at 1.4 V and 4.45 mA at 1.5 V, against
5.14 mA settled.

An en-gated switch in M1's source (200 um, not committed) biased correctly
and woke in 280 ns at 1.2 V, but its 4 ohm and its junction capacitance at
s1 cost 0.35 dB of high-gain gain and 1.7 dB of low-power gain at tt, and
raised the noise figure at ss_hot from 3.61 to 4.08 dB in high gain and from
3.91 to 4.81 dB in low power.

3. Pin level
============

With en driven at 1.2 V, vcas and steer sit at 1.2 V and d near 0.55 V. The
core still biases and wakes in 280 ns (``modes`` with en at 1.2 V, tt,
schematic, commit 044393c), but the pair's lower drain voltage cuts the
high-gain supply current from 5.05 to 3.75 mA and the tone gain from 21.87
to 20.01 dB. The rows are judged with en at vdd.
