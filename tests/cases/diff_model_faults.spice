* ----------------------------------------------------------------------------
* diff_model_faults.spice  cells that the half split must refuse
* ----------------------------------------------------------------------------

* a resistor from one half's gate to the other's
.subckt joined rfinp rfinn s1p s1n outp outn rfoutp rfoutn en lp hg iref vdd vss
X1 dp gp s1p vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
X2 dn gn s1n vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
X3 outp en dp vss sky130_fd_pr__nfet_01v8 w=4 l=0.18
X4 outn en dn vss sky130_fd_pr__nfet_01v8 w=4 l=0.18
xrj gp gn vss sky130_fd_pr__res_high_po_0p35 l=6
.ends joined

* half n's gate net under another name
.subckt no_gate rfinp rfinn s1p s1n outp outn rfoutp rfoutn en lp hg iref vdd vss
X1 dp gp s1p vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
X2 dn gate_n s1n vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
X3 outp en dp vss sky130_fd_pr__nfet_01v8 w=4 l=0.18
X4 outn en dn vss sky130_fd_pr__nfet_01v8 w=4 l=0.18
.ends no_gate

* a net that already has a single-ended name
.subckt named_g rfinp rfinn s1p s1n outp outn rfoutp rfoutn en lp hg iref vdd vss
X1 dp gp s1p vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
X2 dn gn s1n vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
X3 outp en dp vss sky130_fd_pr__nfet_01v8 w=4 l=0.18
X4 outn en dn vss sky130_fd_pr__nfet_01v8 w=4 l=0.18
xrg g gp vss sky130_fd_pr__res_high_po_0p35 l=6
.ends named_g

* half n's Rb2 in two pieces, so the halves reach the bias net at
* different steps
.subckt uneven rfinp rfinn s1p s1n outp outn rfoutp rfoutn en lp hg iref vdd vss
xrb1  iref bias vss sky130_fd_pr__res_high_po_0p35 l=1
xrb2p bias gp vss sky130_fd_pr__res_high_po_0p35 l=6
xrb2a gn mid vss sky130_fd_pr__res_high_po_0p35 l=3
xrb2b mid bias vss sky130_fd_pr__res_high_po_0p35 l=3
X1 dp gp s1p vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
X2 dn gn s1n vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
X3 outp en dp vss sky130_fd_pr__nfet_01v8 w=4 l=0.18
X4 outn en dn vss sky130_fd_pr__nfet_01v8 w=4 l=0.18
.ends uneven

* half n's M3 source left unlabelled, as under a layout fault
.subckt unlabelled rfinp rfinn s1p s1n outp outn rfoutp rfoutn en lp hg iref vdd vss
X1 dp gp s1p vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
X2 dp gp xgmp_s3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
X3 dn gn s1n vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
X4 a_120_44# gn dn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
X5 outp en dp vss sky130_fd_pr__nfet_01v8 w=4 l=0.18
X6 outn en dn vss sky130_fd_pr__nfet_01v8 w=4 l=0.18
X7 xgmp_s3 hg vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
X8 a_120_44# hg vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
.ends unlabelled
