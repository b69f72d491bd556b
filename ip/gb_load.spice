* ----------------------------------------------------------------------------
* gb_load.spice  tuned drain load
* ----------------------------------------------------------------------------
* Topology: parallel resonance of the bench's LD with CL at out, ac coupling
* Co to the mixer, and supply decoupling.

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

.ends gb_load
