* ----------------------------------------------------------------------------
* gb_network.spice  lumped testbench network around the core
* ----------------------------------------------------------------------------

* ------------------------------------------------------------ values --------
.param freq_rf = 2.45e9
.param lg_h    = 5.3e-9
.param lp_h    = 1.0e-9
.param ls_h    = 2.8e-9
.param ld_h    = 4.0e-9
.param cpad_f  = 100e-15
.param q_wire  = 30
.param q_chip  = 8
.param iref_a  = 240e-6
.param ren_max = 5e3

* ------------------------------------------------------------ inductor ------
* Series loss fixed at the Q given at 2.45 GHz. The loss then falls against
* the reactance above the band, which is the hard case for stability.
.subckt gb_ind a b lval=1n qval=8
lbody a mid {lval}
rloss mid b {2*3.14159265*freq_rf*lval/qval}
.ends gb_ind

* ------------------------------------------------------------ input ---------
* gate inductor, bond wire and pad
.subckt gb_input port rfin vss
xlg port gate  gb_ind lval={lg_h} qval={q_wire}
xlp gate rfin  gb_ind lval={lp_h} qval={q_wire}
cpad rfin vss {cpad_f}
.ends gb_input

* ------------------------------------------------------------ degeneration --
.subckt gb_degen s1 vss
xls s1 vss gb_ind lval={ls_h} qval={q_chip}
.ends gb_degen

* ------------------------------------------------------------ drain load ----
.subckt gb_drain vdd out
xld vdd out gb_ind lval={ld_h} qval={q_chip}
.ends gb_drain

* ------------------------------------------------------------ mixer ---------
* Passive switch quad with its LO static, lop high and lom low, so the pair
* rfout to bbp and vss to bbm is on. The RF minus input is the ac ground.
.subckt gb_mixer rfout lop lom bbp bbm vss
xsw1 rfout lop bbp vss sky130_fd_pr__nfet_01v8 l=0.15 w=20 nf=5
+ ad=3.48 as=3.48 pd=25.74 ps=25.74
xsw2 rfout lom bbm vss sky130_fd_pr__nfet_01v8 l=0.15 w=20 nf=5
+ ad=3.48 as=3.48 pd=25.74 ps=25.74
xsw3 vss   lop bbm vss sky130_fd_pr__nfet_01v8 l=0.15 w=20 nf=5
+ ad=3.48 as=3.48 pd=25.74 ps=25.74
xsw4 vss   lom bbp vss sky130_fd_pr__nfet_01v8 l=0.15 w=20 nf=5
+ ad=3.48 as=3.48 pd=25.74 ps=25.74
rbb bbp bbm 200
.ends gb_mixer

* ------------------------------------------------------------ reference -----
* Kit pfet mirror on its own supply top, fed by the bench's 240 uA into
* diode. Long devices keep the output within about 2 % of the input with
* the pin 0.3 V below top, and an open pin pulls out up to top, which is
* the compliance that power-down meets with the reference left on.
.subckt gb_iref out top diode
xpin  diode diode top top sky130_fd_pr__pfet_01v8 l=2 w=640 nf=32
+ ad=92.8 as=98.6 pd=649.3 ps=689.9
xpout out   diode top top sky130_fd_pr__pfet_01v8 l=2 w=640 nf=32
+ ad=92.8 as=98.6 pd=649.3 ps=689.9
.ends gb_iref
