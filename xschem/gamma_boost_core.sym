v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* gamma_boost_core.sym  symbol of the single-ended LNA core
* ----------------------------------------------------------------------------
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="tcleval(.include [file normalize [file dirname [abs_sym_path gamma_boost_core.sym]]/../ip/gamma_boost_core.spice])"
}
V {}
S {}
E {}
L 4 -100 -110 100 -110 {}
L 4 100 -110 100 110 {}
L 4 100 110 -100 110 {}
L 4 -100 110 -100 -110 {}
L 4 -120 -80 -100 -80 {}
L 4 -120 0 -100 0 {}
L 4 -120 20 -100 20 {}
L 4 -120 40 -100 40 {}
L 4 -120 80 -100 80 {}
L 4 100 -80 120 -80 {}
L 4 100 -40 120 -40 {}
L 4 0 -130 0 -110 {}
L 4 -40 110 -40 130 {}
L 4 40 110 40 130 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=rfin dir=in sim_pinnumber=1}
B 5 -42.5 127.5 -37.5 132.5 {name=s1 dir=inout sim_pinnumber=2}
B 5 117.5 -82.5 122.5 -77.5 {name=out dir=inout sim_pinnumber=3}
B 5 117.5 -42.5 122.5 -37.5 {name=rfout dir=out sim_pinnumber=4}
B 5 -122.5 -2.5 -117.5 2.5 {name=en dir=in sim_pinnumber=5}
B 5 -122.5 17.5 -117.5 22.5 {name=lp dir=in sim_pinnumber=6}
B 5 -122.5 37.5 -117.5 42.5 {name=hg dir=in sim_pinnumber=7}
B 5 -122.5 77.5 -117.5 82.5 {name=iref dir=in sim_pinnumber=8}
B 5 -2.5 -132.5 2.5 -127.5 {name=vdd dir=inout sim_pinnumber=9}
B 5 37.5 127.5 42.5 132.5 {name=vss dir=inout sim_pinnumber=10}
T {rfin} -95 -86 0 0 0.2 0.2 {}
T {en} -95 -6 0 0 0.2 0.2 {}
T {lp} -95 14 0 0 0.2 0.2 {}
T {hg} -95 34 0 0 0.2 0.2 {}
T {iref} -95 74 0 0 0.2 0.2 {}
T {out} 95 -86 0 1 0.2 0.2 {}
T {rfout} 95 -46 0 1 0.2 0.2 {}
T {vdd} -10 -105 0 0 0.2 0.2 {}
T {s1} -48 88 0 0 0.2 0.2 {}
T {vss} 30 88 0 0 0.2 0.2 {}
T {@symname} -60 -20 0 0 0.25 0.25 {}
T {@name} 105 -135 0 0 0.2 0.2 {}
