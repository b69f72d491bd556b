v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* gamma_boost_diff_core.sym  symbol of the differential LNA core
* ----------------------------------------------------------------------------
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="tcleval(.include [file normalize [file dirname [abs_sym_path gamma_boost_diff_core.sym]]/../ip/gamma_boost_diff_core.spice])"
}
V {}
S {}
E {}
L 4 -120 -130 120 -130 {}
L 4 120 -130 120 130 {}
L 4 120 130 -120 130 {}
L 4 -120 130 -120 -130 {}
L 4 -140 -100 -120 -100 {}
L 4 -140 -80 -120 -80 {}
L 4 -140 20 -120 20 {}
L 4 -140 40 -120 40 {}
L 4 -140 60 -120 60 {}
L 4 -140 100 -120 100 {}
L 4 120 -100 140 -100 {}
L 4 120 -80 140 -80 {}
L 4 120 -40 140 -40 {}
L 4 120 -20 140 -20 {}
L 4 0 -150 0 -130 {}
L 4 -60 130 -60 150 {}
L 4 -40 130 -40 150 {}
L 4 60 130 60 150 {}
B 5 -142.5 -102.5 -137.5 -97.5 {name=rfinp dir=in sim_pinnumber=1}
B 5 -142.5 -82.5 -137.5 -77.5 {name=rfinn dir=in sim_pinnumber=2}
B 5 -62.5 147.5 -57.5 152.5 {name=s1p dir=inout sim_pinnumber=3}
B 5 -42.5 147.5 -37.5 152.5 {name=s1n dir=inout sim_pinnumber=4}
B 5 137.5 -102.5 142.5 -97.5 {name=outp dir=inout sim_pinnumber=5}
B 5 137.5 -82.5 142.5 -77.5 {name=outn dir=inout sim_pinnumber=6}
B 5 137.5 -42.5 142.5 -37.5 {name=rfoutp dir=out sim_pinnumber=7}
B 5 137.5 -22.5 142.5 -17.5 {name=rfoutn dir=out sim_pinnumber=8}
B 5 -142.5 17.5 -137.5 22.5 {name=en dir=in sim_pinnumber=9}
B 5 -142.5 37.5 -137.5 42.5 {name=lp dir=in sim_pinnumber=10}
B 5 -142.5 57.5 -137.5 62.5 {name=hg dir=in sim_pinnumber=11}
B 5 -142.5 97.5 -137.5 102.5 {name=iref dir=in sim_pinnumber=12}
B 5 -2.5 -152.5 2.5 -147.5 {name=vdd dir=inout sim_pinnumber=13}
B 5 57.5 147.5 62.5 152.5 {name=vss dir=inout sim_pinnumber=14}
T {rfinp} -115 -106 0 0 0.2 0.2 {}
T {rfinn} -115 -86 0 0 0.2 0.2 {}
T {en} -115 14 0 0 0.2 0.2 {}
T {lp} -115 34 0 0 0.2 0.2 {}
T {hg} -115 54 0 0 0.2 0.2 {}
T {iref} -115 94 0 0 0.2 0.2 {}
T {outp} 115 -106 0 1 0.2 0.2 {}
T {outn} 115 -86 0 1 0.2 0.2 {}
T {rfoutp} 115 -46 0 1 0.2 0.2 {}
T {rfoutn} 115 -26 0 1 0.2 0.2 {}
T {vdd} -10 -125 0 0 0.2 0.2 {}
T {s1p} -75 108 0 0 0.2 0.2 {}
T {s1n} -45 108 0 0 0.2 0.2 {}
T {vss} 50 108 0 0 0.2 0.2 {}
T {@symname} -80 -20 0 0 0.25 0.25 {}
T {@name} 125 -155 0 0 0.2 0.2 {}
