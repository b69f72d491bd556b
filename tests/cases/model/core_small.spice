* ----------------------------------------------------------------------------
* core_small.spice  small core in the form of Magic's extraction
* ----------------------------------------------------------------------------

.subckt gamma_boost_core rfin s1 out rfout en lp hg iref vdd vss
X0 g rfin sky130_fd_pr__cap_mim_m3_1 l=22.2 w=22.2
X1 d xcasc_vcas out vss sky130_fd_pr__nfet_01v8 ad=0.66 pd=4.33 as=0.66 ps=4.33 w=4 l=0.15
X2 vdd steer d vss sky130_fd_pr__nfet_01v8 ad=0.66 pd=4.33 as=0.66 ps=4.33 w=4 l=0.15
X3 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=1.24 pd=8.62 as=0 ps=0 w=4 l=0.15
X4 d g xgm_s3 vss sky130_fd_pr__nfet_01v8 ad=0.66 pd=4.33 as=1.24 ps=8.62 w=4 l=0.15
X5 xgm_s3 g d vss sky130_fd_pr__nfet_01v8 ad=1.24 pd=8.62 as=0.66 ps=4.33 w=4 l=0.15
X6 s1 g d vss sky130_fd_pr__nfet_01v8 ad=1.24 pd=8.62 as=0.66 ps=4.33 w=4 l=0.15
X7 xgm_s3 boost vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.6 ps=4.46 w=4 l=0.15
X8 vss boost xgm_s3 vss sky130_fd_pr__nfet_01v8 ad=0.6 pd=4.46 as=0.58 ps=4.29 w=4 l=0.15
X9 vdd vss sky130_fd_pr__cap_mim_m3_1 l=22.2 w=22.2
X17 d xcasc_vcas out vss sky130_fd_pr__nfet_01v8 ad=0.66 pd=4.33 as=0.66 ps=4.33 w=4 l=0.15
* input pair, second half
X19 d g s1 vss sky130_fd_pr__nfet_01v8 ad=0.66 pd=4.33 as=1.24 ps=8.62 w=4 l=0.15
X20 out xcasc_vcas d vss sky130_fd_pr__nfet_01v8 ad=0.66 pd=4.33 as=1.24 ps=8.62 w=4 l=0.15
X21 s1 g d vss sky130_fd_pr__nfet_01v8 ad=1.24 pd=8.62
+ as=0.66 ps=4.33 w=4 l=0.15
X34 xbias_bias g vss sky130_fd_pr__res_high_po_0p35 l=10
X35 xbias_ref xbias_ref vss vss sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.15
X36 iref en xbias_ref vss sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.15
X37 out rfout sky130_fd_pr__cap_mim_m3_1 l=20 w=20
X40 g xcb_lpcap sky130_fd_pr__cap_mim_m3_1 l=8 w=8
X41 xcb_lpcap lp vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=1.16 ps=8.58 w=4 l=0.15
C0 g vss 1.2e-14
C1 d vss 8.5e-15
C2 xcasc_vcas vss 2.3e-15
C3 xgm_s3 vss 4.1e-15
.ends
