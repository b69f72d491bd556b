* ----------------------------------------------------------------------------
* gb_load.spice  tuned drain load
* ----------------------------------------------------------------------------
* Topology: parallel resonance of the bench's LD with CL at out, ac coupling
* Co to the mixer, an RC snubber at out, and supply decoupling.

.subckt gb_load out rfout vdd vss

* CL tunes LD to 2.45 GHz with M2's drain and the mixer
xcl out vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* Co coupling to the mixer, 2 pF, metal3 plate on rfout
xco1 out rfout sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xco2 out rfout sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* vdd decoupling, 5 pF
xcd1 vdd vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcd2 vdd vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcd3 vdd vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcd4 vdd vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcd5 vdd vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* output snubber, 186 ohm and 35 fF from out to vss. Above the band LD's
* fixed loss no longer damps out, and in low power, with M3 off, the
* extracted core read K of 0.56 at 10 GHz at ss_hot without it. It costs
* about 0.3 dB of gain in band.
xrsn out snub vss sky130_fd_pr__res_high_po_5p73 l=2
xcsn snub vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4

.ends gb_load
