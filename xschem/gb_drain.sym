v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* gb_drain.sym  bench drain inductor LD
* ----------------------------------------------------------------------------
}
G {}
K {type=primitive
format="@name @pinlist gb_drain"
template="name=xld"
}
V {}
S {}
E {}
L 4 -15 -20 15 -20 {}
L 4 15 -20 15 20 {}
L 4 15 20 -15 20 {}
L 4 -15 20 -15 -20 {}
L 4 0 -30 0 -20 {}
L 4 0 20 0 30 {}
B 5 -2.5 -32.5 2.5 -27.5 {name=vdd dir=inout}
B 5 -2.5 27.5 2.5 32.5 {name=out dir=inout}
T {gb_drain} 20 -10 0 0 0.2 0.2 {}
T {@name} 20 5 0 0 0.2 0.2 {}
