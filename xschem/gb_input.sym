v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* gb_input.sym  bench gate inductor, bond wire and pad
* ----------------------------------------------------------------------------
}
G {}
K {type=primitive
format="@name @pinlist gb_input"
template="name=xin"
}
V {}
S {}
E {}
L 4 -40 -20 40 -20 {}
L 4 40 -20 40 20 {}
L 4 40 20 -40 20 {}
L 4 -40 20 -40 -20 {}
L 4 -60 0 -40 0 {}
L 4 40 0 60 0 {}
L 4 0 20 0 40 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=port dir=inout}
B 5 57.5 -2.5 62.5 2.5 {name=rfin dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=vss dir=inout}
T {gb_input} -30 -14 0 0 0.2 0.2 {}
T {@name} -40 -40 0 0 0.2 0.2 {}
