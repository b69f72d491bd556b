* ----------------------------------------------------------------------------
* cell_flat.spice  flat two-half cell for the half-circuit cases
* ----------------------------------------------------------------------------

.subckt cell rfinp rfinn s1p s1n outp outn rfoutp rfoutn en lp hg iref vdd vss
xrb1  iref bias vss sky130_fd_pr__res_high_po_0p35 l=1
xcn   bias vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xrb2p bias gp vss sky130_fd_pr__res_high_po_0p35 l=6
xrb2n bias gn vss sky130_fd_pr__res_high_po_0p35 l=6
xrcas en vcas vss sky130_fd_pr__res_high_po_0p35 l=1
xrbo  en boost vss sky130_fd_pr__res_high_po_0p35 l=8
xcip  gp rfinp sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcin  gn rfinn sky130_fd_pr__cap_mim_m3_1 w=20 l=20
X1 dp gp s1p vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.6 as=0.6 pd=4.3 ps=4.3
X2 dn gn s1n vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.6 as=0.6 pd=4.3 ps=4.3
X3 dp gp s3p vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.6 as=0.6 pd=4.3 ps=4.3
X4 s3n gn dn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.6 as=0.6 pd=4.3 ps=4.3
X5 s3p boost vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.6 as=0.6 pd=4.3 ps=4.3
X6 s3n boost vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.6 as=0.6 pd=4.3 ps=4.3
X7 outp vcas dp vss sky130_fd_pr__nfet_01v8 w=4 l=0.18 ad=0.6 as=0.6 pd=4.3 ps=4.3
X8 outn vcas dn vss sky130_fd_pr__nfet_01v8 w=4 l=0.18 ad=0.6 as=0.6 pd=4.3 ps=4.3
xcop  outp rfoutp sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcon  outn rfoutn sky130_fd_pr__cap_mim_m3_1 w=20 l=20
C0 gp gn 3e-15
C1 gn vss 2e-15
C2 gp vcas 1e-15
C3 dn vcas 1e-15
C4 outn outp 0.5f
.ends cell
