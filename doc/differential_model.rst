=======================================
Model of the differential cell's halves
=======================================

1. Design
=========

``gamma_boost_diff_core`` is two boosted input pairs driven in antiphase
through a 1:1 balun, each with its own LG, Ls, LD and side of the quad
(gamma-boost architecture, section 13). Its model bench replaces each half's
M1 and M3 by the Verilog-A pair model of the single-ended core and judges
the IIP3 row on one half at a time. Each half is cut from the extracted
cell, fitted at its own operating point and run behind 25 ohm into half of
the quad. The design review chose the half circuit to keep the differential
cell's two-tone runs short (gamma-boost design review, section 5, N5).

The bench (``bench/diff_model.tcl``) sources the single-ended model bench
for its fit, agreement and two-tone steps, and runs them for both halves at
once, one ngspice each. ``--whole yes`` adds the whole cell on the model
for comparison and judges nothing.

2. Half circuit
===============

The extracted cell is flattened, and every net is given to half p, half n
or both. Each half starts from its own nets (rfin, s1, out, rfout, g and d
with the suffix p or n) and grows through elements that conduct, which are
transistor channels, resistors, inductors and kit capacitors. It never
crosses a port that both halves share (en, lp, hg, iref, vdd and vss). A
net that both halves reach at the same step is shared, so the bias node
between the two Rb2 stops both searches and the mirror stays shared. The
extraction's own nets of a half, such as ``xgmp_s3``, keep their names.

The table gives what the half circuit keeps of each class of element.

==========================================  ===================================================
Element                                     In the half circuit
==========================================  ===================================================
on the half's own nets                      kept, nets under the single-ended names (gp as g)
on shared nets only                         kept in both halves
on the other half's nets                    left out
wiring capacitance between the two halves   twice its value from the half's net to vss
any other element joining the two halves    the bench fails
==========================================  ===================================================

A wiring capacitance between the halves sees twice the half's swing in
the differential mode, hence the doubled value to vss. The bench also
fails when a half's net is missing and when the cell already holds a net
under a single-ended name.

Each half runs in its own testbench. The table gives it beside the whole
cell's.

=====================  =======================================  =============================================
Part                   Whole cell                               Half circuit
=====================  =======================================  =============================================
source                 50 ohm, 1:1 balun, centre tap grounded   half the open-circuit voltage behind 25 ohm
gate side              LG, bond wire and pad of each half       the same, one half
Ls, LD                 one of each per half                     one of each
quad                   four switches, LO static, 2 x 100 ohm    one on and two off switches, 100 ohm to vss
=====================  =======================================  =============================================

3. Fit at each half's own point
===============================

Each half runs the gain deck on its extracted transistors in HG and in HL.
Its pair is swept about that half's own g, s1, s3 and d, and the half gets
its own model card for each mode. The two halves of the drawn cell differ
only in their wiring capacitances, so their points agree closely, but a
mismatch between the halves in the layout would reach each half's fit
instead of being averaged away.

The gain agreement (model against transistors) and the two-tone both run
with the half's own card and start from the transistors' node voltages. A
half's intercept is measured against the power that its 25 ohm source
makes available. That is half the power of the 50 ohm source, so
10 log 2 (3.01 dB) is added to refer it to the 50 ohm side of the balun.

4. Why one half stands for the cell
===================================

In the differential mode the 1:1 balun with a grounded centre tap is, for
each side, half the source's open-circuit voltage behind 25 ohm. By
symmetry every shared net is a virtual ground for the fundamental, and the
quad with its LO static connects each side through one switch to its own
100 ohm to the grounded centre. One half behind 25 ohm into its side of the
quad therefore carries exactly the current of its side of the cell, and its
output is half the differential output. Odd-order products of the two
halves add at the differential output in the same proportion as the tones,
while even-order products cancel. The half's IIP3, referred to the 50 ohm
side, is the cell's.

The half leaves out what the symmetry argument does not cover. The balun's
magnetising inductance and loss, against which LG was centred, are absent
from the ideal 25 ohm source. The off switches of the quad see ground in
place of the other side's antiphase signal, and the shared nets carry the
half's own signal in place of none. The even-order products that both halves
feed into the shared nets are not doubled.

5. Rows
=======

The table gives the rows of the model bench. Every value under a figure is
judged, one per half, p first.

====================  ========================  =================  ==================================
Row                   Figure                    Limit              Measured on
====================  ========================  =================  ==================================
diff_iip3_hg          ``model.iip3_hg_dbm``     at least -12 dBm   model, each half, HG, -30 dBm tones
diff_model_gain_hg    ``model.gain_err_hg_db``  at most 1 dB       model and extracted, each half, HG
====================  ========================  =================  ==================================

6. Halves against the whole cell at tt
======================================

The table gives both halves and the whole cell at tt on the extracted
cell. They come from one run of ``tclsh bench/diff_model.tcl --whole yes``
in the sign-off environment of ``signoff sim signoff/gamma_boost_diff.toml
model --corner tt --samples 0``, on commit 042ad2f with the half decks'
baseband load corrected (gamma-boost differential model: halves against the
whole cell at tt, sections 1 and 2). Gains are from half the source's
open-circuit voltage to the differential mixer input at 2.45 GHz.

=====================================  ========  ========  ==========
Figure (tt)                            Half p    Half n    Whole cell
=====================================  ========  ========  ==========
HG gain, extracted transistors (dB)    19.41     19.40     19.30
HG gain, model less transistors (dB)   0.002     0.002     0.003
HL gain, extracted transistors (dB)    11.89     11.88     10.97
HG IIP3, model (dBm)                   2.49      2.51      1.40
HL IIP3, model (dBm)                   10.40     10.43     9.03
HG two-tone wall time (s)              90.0      90.1      126.9
=====================================  ========  ========  ==========

In HG the halves read 0.11 dB above the whole cell in gain and 1.1 dB above
it in IIP3, so the row's margin is 14.5 dB on the halves and 13.4 dB on the
whole cell. In HL the halves read 0.9 dB high in gain and 1.4 dB high in
IIP3. Scratch runs of the same record show that the HL gain difference is
the balun's magnetising inductance, and that the balun, the shared nets and
the quad's off switches together account for about half of the HG IIP3
difference (same record, section 5). The rest is not located, so the
halves' intercepts should be read as about 1 dB optimistic against the
whole cell on the model.
