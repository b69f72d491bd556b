gamma-boost input pair characterisation
* ----------------------------------------------------------------------------
* pair.sp  DC and AC sweeps of the extracted M1 and M3
* ----------------------------------------------------------------------------

* setup.spice holds the models, the pair subcircuits gb_pair_m1 and
* gb_pair_m3 taken from the extracted core, and the operating point vg0,
* vs1_0, vs3_0, vd0 of the core in one mode.
.include setup.spice

* Each half has its own gate, source and drain source, so its currents and
* admittances are read apart. The deviation sources step g, both sources
* together, and d about the operating point. The first DC sweep holds d and
* the second the sources.
vgstep gx 0    dc 0 ac 0
vsstep sx 0    dc 0 ac 0
vdstep dx 0    dc 0 ac 0
vg1    g1 gx   {vg0}
vg3    g3 gx   {vg0}
vs1    s1 sx   {vs1_0}
vs3    s3 sx   {vs3_0}
vd1    d1 dx   {vd0}
vd3    d3 dx   {vd0}

xm1 d1 g1 s1 0 gb_pair_m1
xm3 d3 g3 s3 0 gb_pair_m3

.control
set num_threads=1
set wr_singlescale

* drain currents at the operating point
op
let i1_op = -i(vd1)
let i3_op = -i(vd3)
print i1_op
print i3_op

* g and the sources stepped, d held
dc vgstep -0.12 0.12 0.02 vsstep -0.12 0.12 0.02
let id1 = -i(vd1)
let id3 = -i(vd3)
wrdata pair_dc.txt v(g1) v(s1) v(s3) id1 id3

* g and d stepped, the sources held
dc vgstep -0.12 0.12 0.02 vdstep -0.12 0.12 0.02
let id1 = -i(vd1)
let id3 = -i(vd3)
wrdata pair_dc_d.txt v(g1) v(d1) v(d3) id1 id3

* admittances at 2.45 GHz, one terminal driven at a time. The real parts
* of the drain rows are the small-signal conductances at the point.
alter @vgstep[acmag] = 1
ac lin 1 2.45e9 2.45e9
let y1_gg = imag(-i(vg1))
let y1_sg = imag(-i(vs1))
let y1_dg = imag(-i(vd1))
let y3_gg = imag(-i(vg3))
let y3_sg = imag(-i(vs3))
let y3_dg = imag(-i(vd3))
let g1_dg = real(-i(vd1))
let g3_dg = real(-i(vd3))
print y1_gg
print y1_sg
print y1_dg
print y3_gg
print y3_sg
print y3_dg
print g1_dg
print g3_dg

alter @vgstep[acmag] = 0
alter @vsstep[acmag] = 1
ac lin 1 2.45e9 2.45e9
let y1_gs = imag(-i(vg1))
let y1_ss = imag(-i(vs1))
let y1_ds = imag(-i(vd1))
let y3_gs = imag(-i(vg3))
let y3_ss = imag(-i(vs3))
let y3_ds = imag(-i(vd3))
let g1_ds = real(-i(vd1))
let g3_ds = real(-i(vd3))
print y1_gs
print y1_ss
print y1_ds
print y3_gs
print y3_ss
print y3_ds
print g1_ds
print g3_ds

alter @vsstep[acmag] = 0
alter @vdstep[acmag] = 1
ac lin 1 2.45e9 2.45e9
let y1_gd = imag(-i(vg1))
let y1_sd = imag(-i(vs1))
let y1_dd = imag(-i(vd1))
let y3_gd = imag(-i(vg3))
let y3_sd = imag(-i(vs3))
let y3_dd = imag(-i(vd3))
let g1_dd = real(-i(vd1))
let g3_dd = real(-i(vd3))
print y1_gd
print y1_sd
print y1_dd
print y3_gd
print y3_sd
print y3_dd
print g1_dd
print g3_dd
.endc
.end
