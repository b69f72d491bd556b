* ----------------------------------------------------------------------------
* gb_diff_network.spice  balun, input sides and quad of the differential cell
* ----------------------------------------------------------------------------

* ------------------------------------------------------------ values --------
* Included after gb_network.spice, whose inductor, Ls and LD pieces and
* values are reused. lsd_h sets each half's real part near 23 ohm at 3.1 mA
* (1.3 nH gave 16.7 ohm and an S11 of -6.4 dB at ss_hot), and lgd_h
* re-centres the match behind the balun's 8 nH magnetising inductance.
.param lgd_h    = 3.5e-9
.param lsd_h    = 2.1e-9
.param balun_h  = 8e-9
.param balun_k  = 0.98
.param rbb_r    = 200
.param rcm_r    = 100e3

* ------------------------------------------------------------ balun ---------
* 1:1 balun of coupled inductors. The secondary is two halves of a quarter
* of the primary's inductance each, so its whole winding has the primary's
* turns and each half sees 25 ohm from the 50 ohm source. The series loss of
* each winding is fixed at Q 30 at 2.45 GHz.
.subckt gb_balun port inp inn tap vss
lpri port pmid {balun_h}
rpri pmid vss {2*3.14159265*freq_rf*balun_h/q_wire}
lsa  inp amid {balun_h/4}
rsa  amid tap {2*3.14159265*freq_rf*balun_h/4/q_wire}
lsb  tap bmid {balun_h/4}
rsb  bmid inn {2*3.14159265*freq_rf*balun_h/4/q_wire}
kpa  lpri lsa {balun_k}
kpb  lpri lsb {balun_k}
kab  lsa  lsb {balun_k}
.ends gb_balun

* ------------------------------------------------------------ input side ----
* gate inductor, bond wire and pad of one half
.subckt gb_diff_input port rfin vss
xlg port gate  gb_ind lval={lgd_h} qval={q_wire}
xlp gate rfin  gb_ind lval={lp_h} qval={q_wire}
cpad rfin vss {cpad_f}
.ends gb_diff_input

* ------------------------------------------------------------ degeneration --
.subckt gb_diff_degen s1 vss
xls s1 vss gb_ind lval={lsd_h} qval={q_chip}
.ends gb_diff_degen

* ------------------------------------------------------------ mixer ---------
* Double-balanced switch quad, switches of gb_mixer's size, with its LO
* static: lop high turns on rfoutp to bbp and rfoutn to bbm. The 200 ohm
* baseband load is split at a grounded centre, which gives the quad its dc
* level and the common mode a load, as a baseband amplifier's input would.
.subckt gb_diff_mixer rfoutp rfoutn lop lom bbp bbm vss
xsw1 rfoutp lop bbp vss sky130_fd_pr__nfet_01v8 l=0.15 w=20 nf=5
+ ad=3.48 as=3.48 pd=25.74 ps=25.74
xsw2 rfoutn lop bbm vss sky130_fd_pr__nfet_01v8 l=0.15 w=20 nf=5
+ ad=3.48 as=3.48 pd=25.74 ps=25.74
xsw3 rfoutp lom bbm vss sky130_fd_pr__nfet_01v8 l=0.15 w=20 nf=5
+ ad=3.48 as=3.48 pd=25.74 ps=25.74
xsw4 rfoutn lom bbp vss sky130_fd_pr__nfet_01v8 l=0.15 w=20 nf=5
+ ad=3.48 as=3.48 pd=25.74 ps=25.74
rbbp bbp vss {rbb_r/2}
rbbn vss bbm {rbb_r/2}
.ends gb_diff_mixer

* ------------------------------------------------------------ output balun --
* Ideal 1:1 output balun for the two-port benches: port carries the
* difference of outp and outn and the same current. Its 100 kohm legs give
* the outputs a dc level.
.subckt gb_out_balun outp outn port vss
ebal outp mid port vss 1
vbal mid outn 0
fbal port vss vbal -1
rcmp outp vss {rcm_r}
rcmn outn vss {rcm_r}
.ends gb_out_balun
