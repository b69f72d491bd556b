v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* gb_mixer.sym  bench passive mixer quad, LO static
* ----------------------------------------------------------------------------
}
G {}
K {type=primitive
format="@name @pinlist gb_mixer"
template="name=xmix"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 0 -60 0 {}
L 4 -80 20 -60 20 {}
L 4 60 -20 80 -20 {}
L 4 60 0 80 0 {}
L 4 0 40 0 60 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=rfout dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=lop dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=lom dir=inout}
B 5 77.5 -22.5 82.5 -17.5 {name=bbp dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=bbm dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
T {rfout} -55 -26 0 0 0.2 0.2 {}
T {lop} -55 -6 0 0 0.2 0.2 {}
T {lom} -55 14 0 0 0.2 0.2 {}
T {bbp} 55 -26 0 1 0.2 0.2 {}
T {bbm} 55 -6 0 1 0.2 0.2 {}
T {gb_mixer} -25 22 0 0 0.2 0.2 {}
T {@name} -60 -60 0 0 0.2 0.2 {}
