v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* gb_degen.sym  bench source inductor Ls
* ----------------------------------------------------------------------------
}
G {}
K {type=primitive
format="@name @pinlist gb_degen"
template="name=xls"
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
B 5 -2.5 -32.5 2.5 -27.5 {name=s1 dir=inout}
B 5 -2.5 27.5 2.5 32.5 {name=vss dir=inout}
T {gb_degen} 20 -10 0 0 0.2 0.2 {}
T {@name} 20 5 0 0 0.2 0.2 {}
