* ----------------------------------------------------------------------------
* diff_model_cell.spice  small two-half cell for the half-circuit cases
* ----------------------------------------------------------------------------

* Nets as the extraction names them: xgmp_s3 and xgmn_s3 are the halves'
* unlabelled M3 sources, xbias_bias the node between the two Rb2.
.subckt cell rfinp rfinn s1p s1n outp outn rfoutp rfoutn en lp hg iref vdd vss
xrb1  iref xbias_bias vss sky130_fd_pr__res_high_po_0p35 l=1
xcb   xbias_bias vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xrb2p xbias_bias gp vss sky130_fd_pr__res_high_po_0p35 l=6
xrb2n gn xbias_bias vss sky130_fd_pr__res_high_po_0p35 l=6
xrcas en vcas vss sky130_fd_pr__res_high_po_0p35 l=1
xmbo  boost lp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xcip  gp rfinp sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcin  rfinn gn sky130_fd_pr__cap_mim_m3_1 w=20 l=20
X1 dp gp s1p vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.6 as=0.6 pd=4.3 ps=4.3
X2 s1n gn dn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.6 as=0.6 pd=4.3 ps=4.3
X3 dp gp xgmp_s3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.6 as=0.6 pd=4.3 ps=4.3
X4 xgmn_s3 gn dn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.6 as=0.6 pd=4.3 ps=4.3
X5 xgmp_s3 boost vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.6 as=0.6 pd=4.3 ps=4.3
X6 vss boost xgmn_s3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.6 as=0.6 pd=4.3 ps=4.3
X7 outp vcas dp vss sky130_fd_pr__nfet_01v8 w=4 l=0.18 ad=0.6 as=0.6 pd=4.3 ps=4.3
X8 dn vcas outn vss sky130_fd_pr__nfet_01v8 w=4 l=0.18 ad=0.6 as=0.6 pd=4.3 ps=4.3
xcop  outp rfoutp sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcon  outn rfoutn sky130_fd_pr__cap_mim_m3_1 w=20 l=20
Cw0 gp gn 3e-15
Cw1 dn dp 0.25f
Cw2 gn vss 2e-15
Cw3 gp vcas 1e-15
Cw4 vcas dn 1e-15
Cw5 xbias_bias boost 4e-15
.ends cell
