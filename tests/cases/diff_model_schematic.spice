* ----------------------------------------------------------------------------
* diff_model_schematic.spice  two-half cell written as blocks
* ----------------------------------------------------------------------------

* input pair of one half, M3's source inside the block
.subckt gm d g s1 boost vss
xm1 d g s1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2
xm3 d g s3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2
xsw s3 boost vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4
.ends gm

* shared reference
.subckt bias iref bias vss
xrb1 iref bias vss sky130_fd_pr__res_high_po_0p35 l=1
xci  bias vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends bias

.subckt cell rfinp rfinn s1p s1n outp outn rfoutp rfoutn en lp hg iref vdd vss
xbias iref bias vss bias
xrb2p bias gp vss sky130_fd_pr__res_high_po_0p35 l=6
xrb2n bias gn vss sky130_fd_pr__res_high_po_0p35 l=6
xcip  gp rfinp sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcin  gn rfinn sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xgmp  dp gp s1p boost vss gm
xgmn  dn gn s1n boost vss gm
xm4p  outp en dp vss sky130_fd_pr__nfet_01v8 w=4 l=0.18
xm4n  outn en dn vss sky130_fd_pr__nfet_01v8 w=4 l=0.18
xcop  outp rfoutp sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcon  outn rfoutn sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xinv  boost lp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends cell
