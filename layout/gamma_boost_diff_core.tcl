# ----------------------------------------------------------------------------
# gamma_boost_diff_core.tcl  drawn differential LNA core
# ----------------------------------------------------------------------------

# ------------------------------------------------------------ sizes ---------
# Transistors give one finger's width and the finger count (units of two
# fingers in the input array), capacitors the plate, resistors the length
# and the kit's width code. A split resistor is drawn as two equal segments
# in series. The array takes units in multiples of four per device.
set size {
    m1     {w 4    l 0.15 units 12}
    m3     {w 4    l 0.15 units 12}
    msw3   {w 4    l 0.15 nf 50}
    m2     {w 4    l 0.18 nf 24}
    m4     {w 4    l 0.18 nf 18}
    mb     {w 4    l 0.15 nf 3}
    mc     {w 4.7  l 0.18 nf 1}
    mref   {w 4    l 0.15 nf 12}
    msw    {w 4    l 0.15 nf 6}
    mpd    {w 1    l 0.15 nf 1}
    mbl    {w 1    l 0.15 nf 1}
    pin_pd {w 0.42 l 8    nf 1}
    ci     {w 28   l 28}
    ca     {w 12.9 l 12.9}
    cb0    {w 3    l 3}
    cb1    {w 18   l 18}
    cl     {w 20   l 20}
    co     {w 22.2 l 22.2}
    cd     {w 22.2 l 22.2}
    cn     {w 22.2 l 22.2}
    ccas   {w 22.2 l 22.2}
    cst    {w 15.6 l 15.6}
    csn    {w 4    l 4}
    cpin   {w 11   l 11}
    rb1    {l 1.17 type 0p35}
    rb2    {l 6.5  type 0p35}
    rcas   {l 1.2  type 0p35}
    rst    {l 42.5 type 0p35}
    rbo    {l 85   type 0p35 split 2}
    rhold  {l 20.6 type 0p35 split 2}
    rls    {l 6    type 0p35}
    rdiv   {l 14.2 type 0p35 split 2}
    rdamp  {l 1.4  type 5p73}
    rsn    {l 2    type 5p73}
}

# Ports in the schematic's order. gp, gn, dp and dn are probes only.
set ports {rfinp rfinn s1p s1n outp outn rfoutp rfoutn en lp hg iref vdd vss}

set out_dir build/layout
file mkdir $out_dir

# ------------------------------------------------------------ helpers -------
source layout/placement.tcl

# Mirror helpers: a half draws in u, the distance from the cell's axis, and
# side is -1 for half p (west) and 1 for half n (east).
set side 1
proc hx {u} {return [expr {$::side * $u}]}
proc hrect {layer u1 y1 u2 y2} {rect $layer [hx $u1] $y1 [hx $u2] $y2}
proc hstack {low high u1 y1 u2 y2} {
    stack $low $high [expr {min([hx $u1], [hx $u2])}] $y1 [expr {max([hx $u1], [hx $u2])}] $y2
}

# MIM in a half: its inner edge u from the axis
proc hcap {name key u y {edge top}} {
    set width [expr {[param $key w] + 1.86}]
    set x [expr {$::side > 0 ? $u : -$u - $width}]
    cap $name $key $x $y $edge [expr {$::side < 0}]
}

# Inner or outer end of a resistor lying along x in a half
proc hpad {name where {width 0.8}} {
    set end [expr {($where eq "outer") == ($::side > 0)}]
    return [pad $name $end $width]
}

# ------------------------------------------------------------ floor plan ----
load gamma_boost_diff_core -force
snap internal

set ring_y1  37.0
set switch_y [expr {$ring_y1 + 4.46}]
set array_y  [expr {$switch_y + 7.8}]
set casc_y   [expr {$array_y + 7.8}]
set ring_y2  [expr {$casc_y + 4.46}]
set row0_top 30.0
set gbar     {31.0 33.0}

# ------------------------------------------------------------ input array ---
# One row of two-finger units about the axis: Mb in the middle between two
# dummies, then the units of M1 and M3 of both halves, then a dummy at each
# end. Every unit east of the axis has its mirror image west of it in the
# other half, and in each group of eight units the halves take the order
# p p n n n n p p of M1 and M3 interleaved, so M1p, M3p, M1n and M3n share
# their centroid on the axis.
set unit_w     [param m1 w]
set unit_pitch 1.6
set inner_u    1.8
set units      [expr {[param m1 units] + [param m3 units]}]
if {[param m1 units] != [param m3 units] || [param m1 units] % 4} {
    error "the array needs equal M1 and M3 unit counts in multiples of four"
}
set end_u      [expr {$inner_u + ($units + 1) * $unit_pitch}]
set last_u     [expr {$inner_u + $units * $unit_pitch}]
set ring_u     [expr {$end_u + 5.0}]
set pattern    {m1p m3p m3n m1n m1n m3n m3p m1p}

proc unit_u {k} {return [expr {$::inner_u + $k * $::unit_pitch}]}

# Metal2 bands over the units, from the top: Mb's drain, half p's drain,
# M1 source and M3 source, then half n's in reverse order, then Mb's source.
# The stack is then symmetric about the row's centre line with p and n
# swapped, as the gate rails are, so each band has its twin's neighbours.
# The outermost two are free outside Mb, so the end dummies take vss on them.
set band_nets {drep dp s1p s3p s3n s1n dn mbs}
foreach net $band_nets index {0 1 2 3 4 5 6 7} {
    set top [expr {$array_y + 1.93 - 0.5 * $index}]
    set band($net) [list [expr {$top - 0.36}] $top]
}

# Gate rails, each half on one rail next to the units and one beyond
set grail(gp_top)    [list [expr {$array_y + 2.3}]  [expr {$array_y + 2.8}]]
set grail(gn_top)    [list [expr {$array_y + 3.04}] [expr {$array_y + 3.54}]]
set grail(gn_bottom) [list [expr {$array_y - 2.8}]  [expr {$array_y - 2.3}]]
set grail(gp_bottom) [list [expr {$array_y - 3.54}] [expr {$array_y - 3.04}]]

proc band_via {net x} {
    lassign $::band($net) y1 y2
    stripe_via $x $y1 $y2
}

# Contact patch over a unit's gate contacts, top and bottom, with a via or a
# riser to its half's rails
proc unit_gate {x half} {
    global array_y grail
    set top [expr {$array_y + 2.16}]
    set low [expr {$array_y - 2.16}]
    rect metal1 [expr {$x - 0.6}] $top [expr {$x + 0.6}] [expr {$top + 0.7}]
    rect metal1 [expr {$x - 0.6}] $low [expr {$x + 0.6}] [expr {$low - 0.7}]
    foreach end {top bottom} {
        lassign $grail(${half}_$end) y1 y2
        set near [expr {($half eq "gp") == ($end eq "top")}]
        if {$near} {
            rect via1 [expr {$x - 0.3}] [expr {$y1 + 0.06}] [expr {$x + 0.3}] [expr {$y2 - 0.06}]
        } else {
            rect metal1 [expr {$x - 0.15}] [expr {min($y1, $top)}] [expr {$x + 0.15}] [expr {max($y2, $low)}]
            cut via1 $x [expr {$y1 + 0.06}] [expr {$y2 - 0.06}]
        }
    }
}

# Dummy: gate contacts strapped to the stripes, stripes on one band
proc dummy {name x net} {
    global array_y unit_w
    place $name nfet_01v8 $x $array_y [list w $unit_w l [param m1 l] nf 2 guard 0] 0 [expr {$x < 0}]
    foreach k {0 1 2} {band_via $net [stripe_x $x 2 $k]}
    set top [expr {$array_y + $unit_w / 2.0}]
    set low [expr {$array_y - $unit_w / 2.0}]
    rect metal1 [expr {$x - 0.595}] [expr {$top - 0.1}] [expr {$x + 0.595}] [expr {$top + 0.39}]
    rect metal1 [expr {$x - 0.595}] [expr {$low + 0.1}] [expr {$x + 0.595}] [expr {$low - 0.39}]
}

foreach side {1 -1} {
    set mirror [dict create p n n p]
    for {set k 1} {$k <= $units} {incr k} {
        set kind [lindex $pattern [expr {($k - 1) % 8}]]
        if {$side < 0} {set kind [string range $kind 0 1][dict get $mirror [string index $kind 2]]}
        set device [string range $kind 0 1]
        set half [string index $kind 2]
        set x [hx [unit_u $k]]
        place x${kind}_[expr {$side > 0 ? "e" : "w"}]$k nfet_01v8 $x $array_y \
            [list w $unit_w l [param $device l] nf 2 guard 0] 0 [expr {$side < 0}]
        set source [expr {$device eq "m1" ? "s1$half" : "s3$half"}]
        band_via d$half $x
        band_via $source [stripe_x $x 2 0]
        band_via $source [stripe_x $x 2 2]
        unit_gate $x g$half
    }
    set tag [expr {$side > 0 ? "e" : "w"}]
    dummy xdummy_${tag}0 [hx $inner_u] [expr {$side > 0 ? "s3n" : "s3p"}]
    dummy xdummy_${tag}1 [hx $end_u] mbs
    band_via drep [stripe_x [hx $end_u] 2 0]
    band_via drep [stripe_x [hx $end_u] 2 1]
    band_via drep [stripe_x [hx $end_u] 2 2]
}

# Mb: odd stripes on its drain band, even ones on its source band
set mb_nf [param mb nf]
place xmb nfet_01v8 0 $array_y [list w [param mb w] l [param mb l] nf $mb_nf guard 0]
for {set k 0} {$k <= $mb_nf} {incr k} {
    band_via [expr {$k % 2 ? "drep" : "mbs"}] [stripe_x 0 $mb_nf $k]
}
set mb_reach [expr {$mb_nf * 0.24 + 0.15}]
rect metal1 -0.45 [expr {$array_y + 2.16}] 0.45 [expr {$array_y + 2.86}]
rect metal1 [expr {-$mb_reach}] [expr {$array_y - 2.16}] $mb_reach [expr {$array_y - 2.86}]

# ------------------------------------------------------------ array rails ---
set rail_u [expr {$last_u + 0.7}]
foreach net {dp dn s1p s1n s3p s3n} {
    rect metal2 [expr {-$rail_u}] {*}[lindex $band($net) 0] $rail_u [lindex $band($net) 1]
}
foreach {net west east} [list gp_top [expr {-$ring_u + 1.0}] $rail_u \
        gp_bottom [expr {-$ring_u + 1.0}] $rail_u \
        gn_top [expr {-$rail_u}] [expr {$ring_u - 1.0}] \
        gn_bottom [expr {-$rail_u}] [expr {$ring_u - 1.0}]] {
    rect metal2 $west [lindex $grail($net) 0] $east [lindex $grail($net) 1]
}

# Mb's drain and source bands run past the inner dummies to their straps.
# The same bands carry vss from the end dummies to the ring.
set drep_x 2.3
set mbs_x  -2.3
rect metal2 [expr {-$mb_reach - 0.05}] {*}[lindex $band(drep) 0] [expr {$drep_x + 0.35}] [lindex $band(drep) 1]
rect metal2 [expr {$mbs_x - 0.35}] [lindex $band(mbs) 0] [expr {$mb_reach + 0.05}] [lindex $band(mbs) 1]
foreach side {-1 1} {
    foreach net {drep mbs} {
        hrect metal2 [expr {$end_u - 0.7}] [lindex $band($net) 0] [expr {$ring_u - 0.1}] [lindex $band($net) 1]
        ring_tie [hx [expr {$ring_u - 0.45}]] [expr {[lindex $band($net) 0] + 0.05}] \
            [hx [expr {$ring_u - 0.15}]] [expr {[lindex $band($net) 1] - 0.05}]
    }
}

# ------------------------------------------------------------ switch row ----
# Mref on the axis under Mb, each half's M3 switch beside it. Drains on the
# upper rails, which reach up past the gate bus so that the straps from the
# array land clear of the stripe vias. Sources on one vss rail.
set sw_upper [list [expr {$switch_y + 0.2}] [expr {$switch_y + 1.9}]]
set sw_vss   [list [expr {$switch_y - 1.9}] [expr {$switch_y - 0.2}]]
set mref_nf  [param mref nf]
set msw3_nf  [param msw3 nf]
set sw3_u    [expr {[reach $mref_nf] + 2.0 + [reach $msw3_nf]}]
set landing  [expr {$switch_y + 2.9}]

finger_row xmref mref 0 $switch_y $sw_vss $sw_upper
rect metal2 [expr {-[half $mref_nf] - 0.1}] [lindex $sw_upper 0] [expr {[half $mref_nf] + 0.1}] $landing
foreach side {-1 1} {
    finger_row xmsw3[expr {$side > 0 ? "n" : "p"}] msw3 [hx $sw3_u] $switch_y $sw_vss $sw_upper [expr {$side < 0}]
    hrect metal2 [expr {$sw3_u - [half $msw3_nf] - 0.1}] [lindex $sw_upper 0] \
        [expr {$sw3_u + [half $msw3_nf] + 0.1}] $landing
}
rect metal2 [expr {-$ring_u + 0.1}] {*}[lindex $sw_vss 0] [expr {$ring_u - 0.1}] [lindex $sw_vss 1]

# ------------------------------------------------------------ cascode row ---
# M4 next to the axis and M2 outside it in each half, sources on the d rail
# below, which reaches down past the gate bus for the straps' landings.
# Mc sits east of the axis above Mb's drain strap.
set m2_nf [param m2 nf]
set m4_nf [param m4 nf]
set m4_u  12.0
set m2_u  [expr {$m4_u + [reach $m4_nf] + 0.64 + [reach $m2_nf]}]
set casc_lower [list [expr {$casc_y - 1.9}] [expr {$casc_y - 0.2}]]
set casc_upper [list [expr {$casc_y + 0.2}] [expr {$casc_y + 1.9}]]
set casc_landing [expr {$casc_y - 2.9}]

foreach side {-1 1} {
    set h [expr {$side > 0 ? "n" : "p"}]
    finger_row xm2$h m2 [hx $m2_u] $casc_y $casc_lower $casc_upper [expr {$side < 0}]
    finger_row xm4$h m4 [hx $m4_u] $casc_y $casc_lower $casc_upper [expr {$side < 0}]
    foreach {u nf} [list $m2_u $m2_nf $m4_u $m4_nf] {
        hrect metal2 [expr {$u - [half $nf] - 0.1}] {*}[lindex $casc_upper 0] \
            [expr {$u + [half $nf] + 0.1}] [lindex $casc_upper 1]
    }
    hrect metal2 [expr {$m4_u - [half $m4_nf] - 0.1}] $casc_landing \
        [expr {$m2_u + [half $m2_nf] + 0.1}] [lindex $casc_lower 1]
}

set mc_x [expr {$drep_x + [param mc l] / 2.0 + 0.145}]
set mc_d [expr {$mc_x + [param mc l] / 2.0 + 0.145}]
place xmc nfet_01v8 $mc_x $casc_y [list w [param mc w] l [param mc l] nf 1 guard 0 topc 0]

# ------------------------------------------------------------ ring ----------
set ring_y1 [expr {$switch_y - 4.46}]
tap_ring [expr {-$ring_u}] $ring_y1 $ring_u $ring_y2
foreach side {-1 1} {
    ring_tie [hx [expr {$ring_u - 0.45}]] [expr {[lindex $sw_vss 0] + 0.1}] \
        [hx [expr {$ring_u - 0.15}]] [expr {[lindex $sw_vss 1] - 0.1}]
}

# ------------------------------------------------------------ array straps --
# Metal3 straps leave the bands in the gaps between units: drains up to the
# cascode rails, M3 sources down to the switches, M1 sources down to Ca.
# The gate rails take metal3 fingers from the g bar under the ring, and the
# far end of each half's rails is joined top to bottom beside the end dummy.
proc gap_u {k} {return [expr {[unit_u $k] + 0.8}]}

proc band_strap {net x y} {
    lassign $::band($net) y1 y2
    rect via2 [expr {$x - 0.14}] [expr {$y1 + 0.04}] [expr {$x + 0.14}] [expr {$y2 - 0.04}]
    rect metal3 [expr {$x - 0.3}] [expr {min($y1, $y)}] [expr {$x + 0.3}] [expr {max($y2, $y)}]
}

proc landing_via {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y + 0.1}] [expr {$x + 0.14}] [expr {$y + 0.7}]
}

set jumper_u [expr {$end_u + 1.6}]
foreach side {-1 1} {
    set h [expr {$side > 0 ? "n" : "p"}]
    foreach k {4 7 10 13} {
        band_strap d$h [hx [gap_u $k]] [expr {$casc_landing + 0.8}]
        landing_via [hx [gap_u $k]] $casc_landing
    }
    foreach k {9 12 15} {
        band_strap s3$h [hx [gap_u $k]] [expr {$landing - 0.8}]
        landing_via [hx [gap_u $k]] [expr {$landing - 0.8}]
    }
    foreach k {3 6} {
        band_strap s1$h [hx [gap_u $k]] [expr {$row0_top - 0.5}]
    }
    set near [expr {$h eq "p" ? "top" : "bottom"}]
    set far  [expr {$h eq "p" ? "bottom" : "top"}]
    foreach u [list [gap_u 16] [gap_u 20] [gap_u 23] $jumper_u] {
        set x [hx $u]
        lassign $grail(g${h}_bottom) y1 y2
        rect via2 [expr {$x - 0.14}] [expr {$y1 + 0.06}] [expr {$x + 0.14}] [expr {$y2 - 0.06}]
        rect metal3 [expr {$x - 0.3}] [expr {[lindex $gbar 0] + 0.2}] [expr {$x + 0.3}] $y2
        stack 3 4 [expr {$x - 0.24}] [expr {[lindex $gbar 0] + 0.26}] [expr {$x + 0.24}] [expr {[lindex $gbar 1] - 0.26}]
    }
    set x [hx $jumper_u]
    lassign $grail(g${h}_top) y1 y2
    rect via2 [expr {$x - 0.14}] [expr {$y1 + 0.06}] [expr {$x + 0.14}] [expr {$y2 - 0.06}]
    rect metal3 [expr {$x - 0.3}] [lindex $grail(g${h}_bottom) 0] [expr {$x + 0.3}] $y2
}

# Mb's drain up to Mc's source, its source down to Mref's drains
band_strap drep $drep_x [expr {$casc_y - 2.2}]
band_strap mbs $mbs_x [expr {$landing - 0.8}]
landing_via $mbs_x [expr {$landing - 0.8}]
stripe_via $drep_x [expr {$casc_y - 2.0}] [expr {$casc_y - 1.2}]
rect metal2 [expr {$drep_x - 0.2}] [expr {$casc_y - 3.0}] [expr {$drep_x + 0.2}] [expr {$casc_y - 1.2}]
rect via2 [expr {$drep_x - 0.14}] [expr {$casc_y - 2.9}] [expr {$drep_x + 0.14}] [expr {$casc_y - 2.3}]

# ------------------------------------------------------------ tracks --------
# Metal4 tracks over the rows carry the shared nets across the axis. Over
# the cascode row: vcas, steer, iref and ref westward, en eastward. Over the
# switch row: boost, en and mbs.
set lane(vcas)  [list [expr {$casc_y + 2.6}] [expr {$casc_y + 3.2}]]
set lane(steer) {58.2 59.2}
set lane(iref)  [list [expr {$casc_y - 0.5}] [expr {$casc_y + 0.1}]]
set lane(ref)   [list [expr {$casc_y - 1.9}] [expr {$casc_y - 1.3}]]
set lane(en)    [list [expr {$casc_y - 2.9}] [expr {$casc_y - 2.3}]]
set lane(boost) [list [expr {$switch_y + 0.3}] [expr {$switch_y + 0.9}]]
set lane(enlow) [list [expr {$switch_y - 2.85}] [expr {$switch_y - 2.25}]]
set lane(mbs)   [list [expr {$switch_y + 2.3}] [expr {$switch_y + 2.9}]]
proc track {net x1 x2} {rect metal4 $x1 [lindex $::lane($net) 0] $x2 [lindex $::lane($net) 1]}
proc track_stack {low net x} {
    lassign $::lane($net) y1 y2
    stack $low 4 [expr {$x - 0.2}] [expr {$y1 + 0.06}] [expr {$x + 0.2}] [expr {$y2 - 0.06}]
}

# side bars: M2 gates on vcas, M4 gates on steer, switches on boost, Mref on en
set m2_bar [expr {$m2_u - [reach $m2_nf] + 0.25}]
set m4_bar [expr {$m4_u - [reach $m4_nf] + 0.25}]
set sw3_bar [expr {$sw3_u + [reach $msw3_nf] - 0.25}]
set mref_bar [expr {[reach $mref_nf] - 0.25}]
foreach side {-1 1} {
    track_stack 1 vcas [hx $m2_bar]
    stack 1 4 [expr {[hx $m4_bar] - 0.19}] [expr {$casc_y + 1.3}] [expr {[hx $m4_bar] + 0.19}] [expr {$casc_y + 1.7}]
    track_stack 1 boost [hx $sw3_bar]
}
track vcas [expr {-$m2_bar - 0.3}] [expr {$m2_bar + 0.3}]
track boost [expr {-$sw3_bar - 0.3}] 59.5
track_stack 1 enlow $mref_bar
track enlow [expr {$mref_bar - 0.3}] 55.5

# Mb's gate: both contact rows rise past the gate rails to a metal4 spine
# on the axis, which turns west on the ref track
foreach sign {1 -1} {
    set y0 [expr {$array_y + $sign * 2.5}]
    set y1 [expr {$array_y + $sign * 4.4}]
    rect metal1 -0.15 $y0 0.15 $y1
    stack 1 4 -0.2 [expr {min($y1, $y1 - $sign * 0.45)}] 0.2 [expr {max($y1, $y1 - $sign * 0.45)}]
}
rect metal4 -0.31 [expr {$array_y - 4.46}] 0.31 [lindex $lane(ref) 1]
track ref -52.0 0.31

# Mc: drain to iref, gate with Rcas's lower end to en, Rcas's upper end
# to vcas
stack 1 4 [expr {$mc_d - 0.05}] [expr {$casc_y - 0.4}] [expr {$mc_d + 0.41}] [expr {$casc_y}]
track iref -90.0 [expr {$mc_d + 0.47}]
set rcas_x 4.6
set rcas_y [expr {$casc_y + 0.5}]
resistor xrcas rcas $rcas_x $rcas_y
lassign [pad xrcas 0] x1 y1 x2 y2
rect metal1 $x1 [lindex $lane(en) 0] $x2 $y2
rect metal1 [expr {$mc_x - 0.4}] [expr {$casc_y - [param mc w] / 2.0 - 0.75}] $x2 [expr {$casc_y - [param mc w] / 2.0 - 0.16}]
track_stack 1 en $rcas_x
track en [expr {$rcas_x - 0.3}] 55.5
lassign [pad xrcas 1] x1 y1 x2 y2
stack 1 4 [expr {$rcas_x - 0.2}] [expr {[lindex $lane(vcas) 0] + 0.1}] [expr {$rcas_x + 0.2}] [expr {$y2 - 0.1}]

# ------------------------------------------------------------ g rows --------
# Each half's input caps in a row under the ring, mirrored about the axis,
# tops aligned. The metal4 g bar over them takes the fingers from the gate
# rails. Cells sit 1.2 um apart, as in the single-ended core (capm.11).
set row0 {xca ca xcb0 cb0 xci1 ci xci2 ci xci3 ci xcb1 cb1}
foreach side {-1 1} {
    set h [expr {$side > 0 ? "n" : "p"}]
    set u 1.0
    foreach {name key} $row0 {
        hcap $name$h $key $u $row0_top
        stub $name$h [expr {[lindex $gbar 0] + 0.1}]
        set u [expr {$u + [param $key w] + 1.86 + 1.2}]
    }
    set west [expr {min([lindex [plate xca$h] 0], [lindex [plate xcb1$h] 0])}]
    set east [expr {max([lindex [plate xca$h] 2], [lindex [plate xcb1$h] 2])}]
    rect metal4 $west [lindex $gbar 0] $east [lindex $gbar 1]
    foreach {a b} {xci1 xci2 xci2 xci3} {join_plates metal3 $a$h $b$h}

    # Cb0's bottom plate up to the ring
    lassign [centre xcb0$h] x
    lassign [bottom xcb0$h] x1 y1 x2 y2
    rect metal3 [expr {$x - 0.9}] [expr {$y2 - 0.3}] [expr {$x + 0.9}] [expr {$ring_y1 + 0.7}]
    rect metal2 [expr {$x - 0.9}] [expr {$ring_y1 - 0.1}] [expr {$x + 0.9}] [expr {$ring_y1 + 0.7}]
    rect via2 [expr {$x - 0.8}] $ring_y1 [expr {$x + 0.8}] [expr {$ring_y1 + 0.6}]
    ring_tie [expr {$x - 0.75}] [expr {$ring_y1 + 0.15}] [expr {$x + 0.75}] [expr {$ring_y1 + 0.45}]

    # Rb2 under the ring's corner, g end down to the bar, bias end on metal5
    set rb2_l [param rb2 l]
    resistor xrb2$h rb2 [hx [expr {$ring_u - 1.8 + $rb2_l / 2.0 + 2.05}]] 35.0 1
    lassign [hpad xrb2$h inner] x1 y1 x2 y2
    set x [expr {([hx 0.01] < 0 ? $x2 - 0.4 : $x1 + 0.4)}]
    rect metal1 [expr {$x - 0.4}] [expr {[lindex $gbar 0] + 0.2}] [expr {$x + 0.4}] $y2
    stack 1 4 [expr {$x - 0.3}] [expr {[lindex $gbar 0] + 0.26}] [expr {$x + 0.3}] [expr {[lindex $gbar 1] - 0.26}]
    lassign [hpad xrb2$h outer 1.6] x1 y1 x2 y2
    set rb2_out($h) [expr {($x1 + $x2) / 2.0}]
    stack 1 5 [expr {$rb2_out($h) - 0.65}] [expr {$y1 + 0.15}] [expr {$rb2_out($h) + 0.65}] [expr {$y2 - 0.15}]
}
set bias_y {34.2 35.8}
rect metal5 [expr {$rb2_out(p) - 0.8}] [lindex $bias_y 0] [expr {$rb2_out(n) + 0.8}] [lindex $bias_y 1]

# ------------------------------------------------------------ upper rows ----
# Five columns a half on a common pitch, the shared Ccas and Cn in the
# two columns at the axis. Every bottom plate up here is on vss except
# Co's, so the vss plates are joined across the gaps.
set row2 {xccas ccas xcl cl xco1 co xco2 co xcd1 cd}
set row3 {xcn cn xcd2 cd xcd3 cd xcd4 cd xcd5 cd}
set widest  0.0
set tallest 0.0
foreach key {cl co cn ccas cd} {
    set widest [expr {max($widest, [param $key w])}]
    set tallest [expr {max($tallest, [param $key l])}]
}
set pitch  [expr {$widest + 1.86 + 2.0}]
set obar   {69.5 71.3}
set row2_y 73.0
set row3_y [expr {$row2_y + $tallest + 0.4 + 4.0}]
set vbar_y1 [expr {$row3_y + $tallest + 0.4 + 0.8}]
set vbar   [list $vbar_y1 [expr {$vbar_y1 + 1.8}]]
set gap2_y [expr {$row3_y - 2.0}]

foreach side {-1 1} {
    set h [expr {$side > 0 ? "n" : "p"}]
    foreach {y row} [list $row2_y $row2 $row3_y $row3] {
        set column 0
        foreach {name key} $row {
            hcap $name$h $key [expr {1.0 + $column * $pitch}] $y bottom
            incr column
        }
    }
    foreach {a b} {xcd2 xcd3 xcd3 xcd4 xcd4 xcd5 xcn xcd2 xccas xcl xccas xcn xcl xcd2 xcd1 xcd5 xco1 xco2} {
        join_plates metal3 $a$h $b$h
    }

    # out bar from M2's drain rail to CL and Co, with the snubber under it
    set west [lindex [plate xcl$h] [expr {$side > 0 ? 0 : 2}]]
    set east [lindex [plate xco2$h] [expr {$side > 0 ? 2 : 0}]]
    rect metal4 $west [lindex $obar 0] $east [lindex $obar 1]
    foreach name {xcl xco1 xco2} {stub $name$h [expr {[lindex $obar 1] - 0.1}]}
    set out_u [expr {$m2_u + 4.5}]
    hrect metal2 [expr {$out_u - 0.75}] [lindex $casc_upper 0] [expr {$out_u + 0.75}] [expr {[lindex $obar 1] - 0.1}]
    hstack 2 4 [expr {$out_u - 0.69}] [expr {[lindex $obar 0] + 0.26}] [expr {$out_u + 0.69}] [expr {[lindex $obar 1] - 0.26}]

    set rsn_u [expr {$out_u + 5.5}]
    resistor xrsn$h rsn [hx $rsn_u] 65.0 1
    lassign [hpad xrsn$h inner 1.2] x1 y1 x2 y2
    rect via1 [expr {$x1 + 0.15}] [expr {$y1 + 0.15}] [expr {$x2 - 0.15}] [expr {$y2 - 0.15}]
    hrect metal2 $out_u $y1 [expr {$rsn_u - 1.0}] $y2
    hcap xcsn$h csn [expr {$rsn_u + 4.8}] 66.8 top
    lassign [hpad xrsn$h outer 1.2] x1 y1 x2 y2
    stack 1 4 [expr {$x1 + 0.3}] [expr {$y1 + 0.3}] [expr {$x2 - 0.3}] [expr {$y2 - 0.3}]
    lassign [plate xcsn$h] px1 py1 px2 py2
    rect metal4 [expr {($x1 + $x2) / 2.0}] [expr {$y1 + 0.24}] [expr {$side > 0 ? $px1 + 0.3 : $px2 - 0.3}] [expr {$y2 - 0.24}]
    lassign [bottom xcsn$h] x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2.0}]
    rect metal3 [expr {$x - 1.0}] [expr {$ring_y2 - 0.7}] [expr {$x + 1.0}] [expr {$y1 + 0.3}]
    rect metal2 [expr {$x - 1.0}] [expr {$ring_y2 - 0.7}] [expr {$x + 1.0}] [expr {$ring_y2 + 0.1}]
    rect via2 [expr {$x - 0.9}] [expr {$ring_y2 - 0.6}] [expr {$x + 0.9}] $ring_y2
    ring_tie [expr {$x - 0.85}] [expr {$ring_y2 - 0.45}] [expr {$x + 0.85}] [expr {$ring_y2 - 0.15}]

    # vss sheet down to the ring beside the vcas stub
    set x [hx 7.0]
    rect metal3 [expr {$x - 0.85}] [expr {$ring_y2 - 0.7}] [expr {$x + 0.85}] [expr {$row2_y + 0.3}]
    rect metal2 [expr {$x - 0.85}] [expr {$ring_y2 - 0.7}] [expr {$x + 0.85}] [expr {$ring_y2 + 0.1}]
    rect via2 [expr {$x - 0.75}] [expr {$ring_y2 - 0.6}] [expr {$x + 0.75}] $ring_y2
    ring_tie [expr {$x - 0.7}] [expr {$ring_y2 - 0.45}] [expr {$x + 0.7}] [expr {$ring_y2 - 0.15}]

    # vcas stub from the Ccas plate down to its track
    lassign [plate xccas$h] x1 y1
    hrect metal4 2.2 [lindex $lane(vcas) 0] 4.0 [expr {$y1 + 0.2}]

    # vdd: decoupling tops to the bar, metal5 down to M4's drain rail
    lassign [plate xcd1$h] x1 y1 x2 y2
    lassign [plate xcd5$h] bx1 by1 bx2 by2
    rect metal4 [expr {max($x1, $bx1)}] [expr {$y2 - 0.2}] [expr {min($x2, $bx2)}] [expr {$by1 + 0.2}]
    foreach name {xcd2 xcd3 xcd4 xcd5} {stub $name$h [expr {[lindex $vbar 0] + 0.1}]}
    set x [hx $m4_u]
    rect metal2 [expr {$x - 0.75}] [lindex $casc_upper 0] [expr {$x + 0.75}] 64.2
    stack 2 5 [expr {$x - 0.8}] 62.6 [expr {$x + 0.8}] 64.0
    stack 4 5 [expr {$x - 0.8}] [expr {[lindex $vbar 0] + 0.2}] [expr {$x + 0.8}] [expr {[lindex $vbar 1] - 0.2}]
    rect metal5 [expr {$x - 1.0}] 62.45 [expr {$x + 1.0}] [lindex $vbar 1]
}
join_plates metal3 xccasp xccasn
join_plates metal3 xcnp xcnn
foreach pair {xccas xcn} {
    lassign [plate ${pair}p] x1 y1 x2 y2
    lassign [plate ${pair}n] bx1
    rect metal4 [expr {$x2 - 0.2}] [expr {$y1 + 2.0}] [expr {$bx1 + 0.2}] [expr {$y2 - 2.0}]
}
rect metal4 [lindex [plate xcd5p] 0] [lindex $vbar 0] [lindex [plate xcd5n] 2] [lindex $vbar 1]

# bias up the axis on metal5 to the Cn plates
set y [lindex [centre xcnn] 1]
stack 4 5 -0.6 [expr {$y - 1.0}] 0.6 [expr {$y + 1.0}]
rect metal5 -0.8 [lindex $bias_y 0] 0.8 [expr {$y + 1.15}]

# ------------------------------------------------------------ mode control --
# The feeds from en and the mode pins are the single-ended core's, drawn in
# its coordinates and moved east of the ring. The feed rows lie along x
# from the en strap, the pull-downs share a tap ring above them, and steer
# leaves on the metal4 run that the steer track continues.
set ox -7.0
set oy 18.2
set feed_x  61.2
set feed_dy 2.1
set steer_y1 [expr {[lindex $lane(steer) 0] - $oy}]
set steer_y2 [expr {[lindex $lane(steer) 1] - $oy}]
foreach {name key y} {xrst rst 31.0 xrbo rbo 28.9} {
    set split [param $key split 1]
    set l [expr {double([param $key l]) / $split}]
    set x [expr {$feed_x + $l / 2.0 + 2.05}]
    set first [expr {$split == 1 ? $name : "${name}_a"}]
    resistor $first $key $x $y 1
    lassign [pad $first 0] x1 y1 x2 y2
    rect via1 61.6 [expr {$y1 + 0.1}] 62.4 [expr {$y2 - 0.1}]
    set out($name) [pad $first 1]
    if {$split == 1} continue

    resistor ${name}_b $key [expr {$x + 2.6}] [expr {$y - $feed_dy}] 1
    lassign [pad ${name}_a 1] x1 y1 x2 y2
    lassign [pad ${name}_b 1] bx1 by1 bx2 by2
    rect metal1 [expr {$x2 - 0.8}] $by1 [expr {$bx1 + 0.8}] $y2
    set out($name) [pad ${name}_b 0]
}

# en strap from the low en track up to the pins' en track
set en_track  {37.9 38.3}
set hg_track  {38.5 38.9}
set lp_track  {39.1 39.5}
set vdd_track {39.7 40.1}
set boost_y   {32.9 33.5}
set enlow_y [expr {[lindex $lane(enlow) 0] - $oy}]
set en_y    [expr {[lindex $lane(en) 0] - $oy}]
rect metal2 61.5 [expr {$enlow_y - 0.1}] 62.5 [lindex $en_track 1]
stack 2 4 61.8 [expr {$enlow_y + 0.06}] 62.2 [expr {$enlow_y + 0.54}]
stack 2 4 61.8 [expr {$en_y + 0.06}] 62.2 [expr {$en_y + 0.54}]

# Cst east of the rows, its plate under the steer run
set cst_x 111.5
cap xcst cst $cst_x 23.6 bottom
lassign [plate xcst] x1 y1 x2 y2
rect metal4 [expr {$x1 + 2.0}] [expr {$y2 - 0.2}] [expr {$x2 - 2.0}] $steer_y2

# steer straight up to the run, boost down to its track and up into the ring
lassign $out(xrst) x1 y1 x2 y2
stack 1 4 [expr {$x1 + 0.5}] [expr {$y1 + 0.1}] [expr {$x1 + 1.5}] [expr {$y2 - 0.1}]
rect metal4 [expr {$x1 + 0.44}] [expr {$y1 + 0.04}] [expr {$x1 + 1.56}] $steer_y2
lassign $out(xrbo) x1 y1 x2 y2
set boost_up [expr {$x1 + 2.4}]
rect metal1 $x2 $y1 [expr {$boost_up + 0.4}] $y2
cut via1 $boost_up [expr {$y1 + 0.1}] [expr {$y2 - 0.1}]
set boost_low [expr {[lindex $lane(boost) 0] - $oy}]
rect metal2 [expr {$boost_up - 0.2}] [expr {$boost_low - 0.1}] [expr {$boost_up + 0.2}] $y2
stack 2 4 [expr {$boost_up - 0.2}] [expr {$boost_low + 0.06}] [expr {$boost_up + 0.2}] [expr {$boost_low + 0.54}]

set ctrl_y 35.4
set cx1 63.0
set cy1 32.2
set cy2 41.0
set rail_top [expr {$cy1 + 0.6}]


foreach {name key x track} {xmbl mbl 68.0 lp xmpd mpd 69.6 hg} {
    logic_fet $name $key $x
    to_rail [expr {$x - 0.22}] $ctrl_y
    set y [expr {$ctrl_y + [param $key w] / 2.0 + 0.16}]
    rect metal1 [expr {$x - 0.15}] $y [expr {$x + 0.15}] [lindex [set ${track}_track] 1]
    track_via $x [set ${track}_track]
    set fet($name) $x
}

# boost from xmbl's drain to its feed
set x [expr {$fet(xmbl) + 0.22}]
set y0 [lindex $boost_y 0]
rect metal1 [expr {$x - 0.115}] [expr {$y0 + 0.05}] [expr {$x + 0.25}] $ctrl_y
rect via1 [expr {$x - 0.0625}] [expr {$y0 + 0.1}] [expr {$x + 0.1975}] [expr {$y0 + 0.36}]
rect metal2 [expr {$boost_up - 0.2}] $y0 [expr {$x + 0.25}] [lindex $boost_y 1]
rect metal2 [expr {$boost_up - 0.2}] [lindex $out(xrbo) 1] [expr {$boost_up + 0.2}] [lindex $boost_y 1]

# steer from xmpd's drain up to the run, raised clear of the vdd track
set x [expr {$fet(xmpd) + 0.22}]
rect metal1 [expr {$x - 0.115}] [expr {$ctrl_y - 0.5}] [expr {$x + 0.68}] [expr {$ctrl_y + 0.5}]
rect metal1 [expr {$x + 0.18}] [expr {$ctrl_y - 0.5}] [expr {$x + 0.68}] [expr {$steer_y2 + 0.56}]
rect metal4 [expr {$x + 0.12}] $steer_y1 [expr {$x + 0.74}] [expr {$steer_y2 + 0.56}]
stack 1 4 [expr {$x + 0.24}] [expr {$steer_y2 - 0.24}] [expr {$x + 0.62}] [expr {$steer_y2 + 0.5}]

# pin pull-downs, gates on vdd, drains out east and up to their pin tracks
set pd_w [param pin_pd w]
set pd_half [expr {[param pin_pd l] / 2.0 + 0.145}]
set pd_first [expr {$fet(xmpd) + 1.3 + $pd_half}]
set pd_pitch [expr {2.0 * $pd_half + 1.5}]
set column 0
foreach {name track} {xpden en xpdlp lp xpdhg hg} {
    set x [expr {$pd_first + $column * $pd_pitch}]
    incr column
    logic_fet $name pin_pd $x
    set y1 [expr {$ctrl_y - $pd_w / 2.0}]
    set y2 [expr {$ctrl_y + $pd_w / 2.0}]
    to_rail [expr {$x - $pd_half}] $y2
    set dx [expr {$x + $pd_half}]
    rect metal1 [expr {$dx - 0.115}] $y1 [expr {$dx + 0.6}] $y2
    rect metal1 [expr {$dx + 0.3}] $y1 [expr {$dx + 0.6}] [lindex [set ${track}_track] 1]
    track_via [expr {$dx + 0.45}] [set ${track}_track]
    set drain($track) [expr {$dx + 0.45}]
    rect metal1 [expr {$x - 0.3}] [expr {$y2 + 0.16}] [expr {$x + 0.3}] [lindex $vdd_track 1]
    track_via $x $vdd_track
}
set cx2 [expr {$dx + 2.2}]

# tap ring with its vss rail, tied east to the Cst plate and west to the
# main ring
tap_ring $cx1 $cy1 $cx2 $cy2
rect metal1 $cx1 $cy1 $cx2 $rail_top
rect metal1 [expr {$cx2 - 0.6}] $cy1 $cx2 $cy2
for {set x [expr {$cx1 + 1.0}]} {$x < $cx2} {set x [expr {$x + 4.0}]} {
    rect mcon [expr {$x - 0.3}] [expr {$cy1 + 0.215}] [expr {$x + 0.3}] [expr {$cy1 + 0.385}]
}
stack 1 3 [expr {$cx2 - 0.5}] 36.7 [expr {$cx2 - 0.1}] 37.3
rect metal3 [expr {$cx2 - 0.56}] 36.64 [expr {$cst_x + 0.5}] 37.36
stack 1 3 63.25 32.3 63.65 32.7
set link_y [expr {53.2 - $oy}]
rect metal3 63.19 32.24 63.71 [expr {$link_y + 0.25}]

# metal2 tracks, en from its strap and vdd from metal5
rect metal2 61.5 [lindex $en_track 0] [expr {$drain(en) + 0.2}] [lindex $en_track 1]
rect metal2 [expr {$fet(xmpd) - 0.2}] [lindex $hg_track 0] [expr {$drain(hg) + 0.2}] [lindex $hg_track 1]
rect metal2 [expr {$fet(xmbl) - 0.2}] [lindex $lp_track 0] [expr {$drain(lp) + 0.2}] [lindex $lp_track 1]
rect metal2 63.2 [lindex $vdd_track 0] [expr {$pd_first + 2 * $pd_pitch + 0.3}] [lindex $vdd_track 1]
rect metal2 63.2 [lindex $vdd_track 0] 63.8 45.6
stack 2 5 62.7 44.4 64.3 45.6

# The metal5 riser to the vdd bar goes up the gap between CL and Co of half
# n. Straight up from the track it would lie along Co's top plate and load
# outn alone.
lassign [bottom xcln] x1 y1 gap_west
lassign [bottom xco1n] gap_east
set riser_x [expr {($gap_west + $gap_east) / 2.0 - $ox}]
rect metal5 [expr {$riser_x - 0.8}] 44.25 64.5 45.85
rect metal5 [expr {$riser_x - 0.8}] 44.25 [expr {$riser_x + 0.8}] [expr {[lindex $vbar 1] - $oy}]
stack 4 5 [expr {$riser_x - 0.6}] [expr {[lindex $vbar 0] - $oy + 0.2}] [expr {$riser_x + 0.6}] [expr {[lindex $vbar 1] - $oy - 0.2}]

# pin labels on their tracks
foreach net {en lp hg} {
    pin $net metal2 [expr {$drain($net) - 1.2}] [lindex [set ${net}_track] 0] [expr {$drain($net) - 0.4}] [lindex [set ${net}_track] 1]
}
set ox 0.0
set oy 0.0

# vss link to the main ring, steer run across the cell
set link_y 53.2
rect metal3 [expr {$ring_u - 0.5}] [expr {$link_y - 0.25}] [expr {63.71 - 7.0}] [expr {$link_y + 0.25}]
rect metal2 [expr {$ring_u - 0.55}] [expr {$link_y - 0.35}] [expr {$ring_u - 0.05}] [expr {$link_y + 0.35}]
rect via2 [expr {$ring_u - 0.44}] [expr {$link_y - 0.2}] [expr {$ring_u - 0.16}] [expr {$link_y + 0.2}]
ring_tie [expr {$ring_u - 0.45}] [expr {$link_y - 0.15}] [expr {$ring_u - 0.15}] [expr {$link_y + 0.15}]

# ------------------------------------------------------------ Cb switches ---
# Beyond each half's Cb1: Rdamp upright with its lower end on Cb1's bottom
# plate, the switch in a tap ring of its own, and the hold resistor in two
# rows under both. steer comes down on metal4 from the track.
set msw_nf [param msw nf]
set msw_w  [param msw w]
set msw_y  24.0
set msw_lower [list [expr {$msw_y - 1.9}] [expr {$msw_y - 0.2}]]
set msw_upper [list [expr {$msw_y + 0.2}] [expr {$msw_y + 1.9}]]
foreach side {-1 1} {
    set h [expr {$side > 0 ? "n" : "p"}]
    lassign [bottom xcb1$h] x1 y1 x2 y2
    set cb1_out [expr {$side > 0 ? $x2 : -$x1}]
    set rd_u [expr {$cb1_out + 4.1}]
    set rd_l [param rdamp l]
    resistor xrdamp$h rdamp [hx $rd_u] [expr {$msw_y + 1.0 - $rd_l / 2.0 + 0.055}]
    lassign [pad xrdamp$h 0 5.69] x1 y1 x2 y2
    stack 1 3 [expr {$x1 + 0.2}] [expr {$y1 + 0.15}] [expr {$x2 - 0.2}] [expr {$y2 - 0.15}]
    hrect metal3 [expr {$cb1_out - 0.3}] [expr {$y1 + 0.09}] [expr {$rd_u + 2.7}] [expr {$y2 - 0.09}]
    lassign [pad xrdamp$h 1 5.69] x1 y1 x2 y2
    rect via1 [expr {$x1 + 0.2}] [expr {[lindex $msw_upper 0] + 0.9}] [expr {$x2 - 0.2}] [expr {[lindex $msw_upper 1] - 0.1}]

    set msw_u [expr {$rd_u + 8.0}]
    finger_row xmsw$h msw [hx $msw_u] $msw_y $msw_lower $msw_upper [expr {$side < 0}]
    set msw_reach [reach $msw_nf]
    set msw_half [half $msw_nf]
    hrect metal2 [expr {$rd_u - 2.75}] [expr {[lindex $msw_upper 0] + 0.85}] [expr {$msw_u + $msw_half + 0.1}] [lindex $msw_upper 1]
    hrect metal2 [expr {$msw_u - $msw_half - 0.1}] {*}[lindex $msw_upper 0] [expr {$msw_u + $msw_half + 0.1}] [lindex $msw_upper 1]
    set ring_in  [expr {$msw_u - $msw_reach - 1.2}]
    set ring_out [expr {$msw_u + $msw_reach + 1.2}]
    set ring_lo  [expr {$msw_y - $msw_w / 2.0 - 2.16}]
    set ring_hi  [expr {$msw_y + $msw_w / 2.0 + 2.16}]
    tap_ring [expr {min([hx $ring_in], [hx $ring_out])}] $ring_lo [expr {max([hx $ring_in], [hx $ring_out])}] $ring_hi
    hrect metal2 [expr {$msw_u - $msw_half - 0.1}] [lindex $msw_lower 0] [expr {$ring_out - 0.1}] [lindex $msw_lower 1]
    ring_tie [hx [expr {$ring_out - 0.45}]] [expr {[lindex $msw_lower 0] + 0.1}] \
        [hx [expr {$ring_out - 0.15}]] [expr {[lindex $msw_lower 1] - 0.1}]

    # vss from the main ring's corner along its lower side to this ring
    set y [expr {$ring_y1 + 0.3}]
    hrect metal3 [expr {$ring_u - 0.7}] [expr {$y - 0.3}] [expr {$msw_u + 0.5}] [expr {$y + 0.3}]
    hrect metal3 [expr {$msw_u - 0.5}] [expr {$ring_hi - 0.6}] [expr {$msw_u + 0.5}] [expr {$y + 0.3}]
    foreach {u y} [list [expr {$ring_u - 0.3}] $y $msw_u [expr {$ring_hi - 0.3}]] {
        set x [hx $u]
        rect metal2 [expr {$x - 0.35}] [expr {$y - 0.3}] [expr {$x + 0.35}] [expr {$y + 0.3}]
        rect via2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        ring_tie [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    }

    set bar_u [expr {$msw_u + $msw_reach - 0.25}]
    hstack 1 4 [expr {$bar_u - 0.19}] [expr {$msw_y + 2.1}] [expr {$bar_u + 0.19}] [expr {$msw_y + 2.7}]
    hrect metal4 [expr {$bar_u - 0.25}] [expr {$msw_y + 2.04}] [expr {$bar_u + 0.25}] [lindex $lane(steer) 1]
    set steer_bar($h) [hx $bar_u]

    # hold resistor, bank end up beside Rdamp, vss end up to the ring
    set hold_l [expr {double([param rhold l]) / [param rhold split]}]
    set a_u [expr {$rd_u + 2.3 + $hold_l / 2.0 + 2.05}]
    resistor xrhold_a$h rhold [hx $a_u] 16.6 1
    resistor xrhold_b$h rhold [hx [expr {$a_u + 2.6}]] 14.5 1
    lassign [hpad xrhold_a$h outer] x1 y1 x2 y2
    lassign [hpad xrhold_b$h outer] bx1 by1 bx2 by2
    set ax [expr {$side > 0 ? $x2 - 0.8 : $x1 + 0.8}]
    set bx [expr {$side > 0 ? $bx1 + 0.8 : $bx2 - 0.8}]
    rect metal1 $ax $by1 $bx $y2
    lassign [hpad xrhold_a$h inner] x1 y1 x2 y2
    set x [hx [expr {$rd_u + 3.35}]]
    rect metal2 [expr {$x - 0.25}] [expr {$y1 - 0.05}] [expr {$x + 0.25}] [lindex $msw_upper 1]
    rect via1 [expr {$x - 0.2}] [expr {$y1 + 0.1}] [expr {$x + 0.2}] [expr {$y2 - 0.1}]
    hrect metal2 [expr {$rd_u + 2.5}] [expr {[lindex $msw_upper 0] + 0.85}] [expr {$rd_u + 3.6}] [lindex $msw_upper 1]
    lassign [hpad xrhold_b$h inner] x1 y1 x2 y2
    set x [hx [expr {$rd_u + 5.5}]]
    rect metal1 [expr {$x - 0.3}] $y1 [expr {$x + 0.3}] [expr {$ring_lo + 0.5}]
    rect mcon [expr {$x - 0.15}] [expr {$ring_lo + 0.2}] [expr {$x + 0.15}] [expr {$ring_lo + 0.4}]
    hrect metal1 [expr {$rd_u + 5.2}] $y1 [expr {($side > 0 ? $x1 : -$x2) + 0.3}] $y2
}
rect metal4 [expr {$steer_bar(p) - 0.25}] [lindex $lane(steer) 0] [expr {$steer_bar(n) + 0.25}] [lindex $lane(steer) 1]

# ------------------------------------------------------------ mirror loop ---
# Rls, the divider and Rb1 lie along x west of the ring, inner ends at the
# ref strap. iref comes down from its track to Rls and Cpin, mbs up from
# its track to the divider, and bias leaves Rb1 on metal5.
set loop_x -50.0
set loop {xrb1 rb1 52.0 xrls rls 49.9 xrdiv rdiv 47.8}
foreach {name key y} $loop {
    set split [param $key split 1]
    set l [expr {double([param $key l]) / $split}]
    set x [expr {$loop_x - $l / 2.0 - 2.05}]
    set first [expr {$split == 1 ? $name : "${name}_a"}]
    resistor $first $key $x $y 1
    lassign [pad $first 1] x1 y1 x2 y2
    rect via1 [expr {$loop_x - 1.25}] [expr {$y1 + 0.1}] [expr {$loop_x - 0.75}] [expr {$y2 - 0.1}]
    set outer($name) [pad $first 0]
    if {$split == 1} continue

    resistor ${name}_b $key [expr {$x - 2.6}] [expr {$y - 2.1}] 1
    lassign [pad ${name}_a 0] x1 y1 x2 y2
    lassign [pad ${name}_b 0] bx1 by1 bx2 by2
    rect metal1 [expr {$bx2 - 0.8}] $by1 [expr {$x1 + 0.8}] $y2
    set inner_b [pad ${name}_b 1]
}
rect metal2 [expr {$loop_x - 1.3}] 47.4 [expr {$loop_x - 0.7}] [lindex $lane(ref) 1]
stack 2 4 [expr {$loop_x - 1.2}] [expr {[lindex $lane(ref) 0] + 0.06}] [expr {$loop_x - 0.8}] [expr {[lindex $lane(ref) 1] - 0.06}]

lassign $outer(xrls) x1 y1 x2 y2
set x [expr {($x1 + $x2) / 2.0}]
stack 1 4 [expr {$x - 0.45}] [expr {$y1 + 0.15}] [expr {$x + 0.45}] [expr {$y2 - 0.15}]
rect metal4 [expr {$x - 0.51}] [expr {$y1 + 0.09}] [expr {$x + 0.51}] [lindex $lane(iref) 1]

lassign $inner_b x1 y1 x2 y2
set x [expr {($x1 + $x2) / 2.0}]
stack 1 4 [expr {$x - 0.45}] [expr {$y1 + 0.15}] [expr {$x + 0.45}] [expr {$y2 - 0.15}]
rect metal4 [expr {$x - 0.51}] [lindex $lane(mbs) 0] [expr {$x + 0.51}] [expr {$y2 - 0.09}]
track mbs [expr {$x - 0.51}] -0.7
stack 2 4 -1.2 [expr {[lindex $lane(mbs) 0] + 0.06}] -0.8 [expr {[lindex $lane(mbs) 1] - 0.06}]

set rb1_l [param rb1 l]
set x [expr {$loop_x - $rb1_l - 3.05}]
rect metal1 [expr {$x - 1.05}] 51.2 [expr {$x + 1.05}] 52.8
stack 1 5 [expr {$x - 0.65}] 51.35 [expr {$x + 0.65}] 52.65
rect metal5 [expr {$x - 0.8}] [lindex $bias_y 0] [expr {$x + 0.8}] 52.8

set cpin_x -90.5
cap xcpin cpin $cpin_x 56.2 top
lassign [plate xcpin] x1 y1 x2 y2
rect metal4 [expr {$x1 + 1.0}] [expr {$y2 - 0.2}] [expr {$x2 - 1.0}] [lindex $lane(iref) 1]
lassign [bottom xcpin] x1 y1 x2 y2
set west_link 53.45
rect metal3 [expr {$x2 - 0.5}] [expr {$west_link - 0.25}] [expr {-$ring_u + 0.5}] [expr {$west_link + 0.25}]
rect metal2 [expr {-$ring_u + 0.05}] [expr {$west_link - 0.35}] [expr {-$ring_u + 0.55}] [expr {$west_link + 0.35}]
rect via2 [expr {-$ring_u + 0.16}] [expr {$west_link - 0.2}] [expr {-$ring_u + 0.44}] [expr {$west_link + 0.2}]
ring_tie [expr {-$ring_u + 0.15}] [expr {$west_link - 0.15}] [expr {-$ring_u + 0.45}] [expr {$west_link + 0.15}]

# ------------------------------------------------------------ labels --------
# Each half's labels sit at its twin's places mirrored, g on the near rail
set labels {}
foreach side {-1 1} {
    set h [expr {$side > 0 ? "n" : "p"}]
    foreach {net name} {rfin xci1 rfout xco1} {
        lassign [bottom $name$h] x1 y1 x2 y2
        set u [expr {$side > 0 ? $x1 : -$x2}]
        lappend labels $net$h metal3 [hx [expr {$u + 2}]] [expr {$y1 + 1}] [hx [expr {$u + 3}]] [expr {$y1 + 2}]
    }
    set x [hx [gap_u 3]]
    lappend labels s1$h metal3 [expr {$x - 0.3}] 34.0 [expr {$x + 0.3}] 35.0
    set x [hx $m2_u]
    lappend labels out$h metal2 [expr {$x - 1}] [lindex $casc_upper 0] [expr {$x + 1}] [lindex $casc_upper 1]
    set rail [expr {$h eq "p" ? "gp_top" : "gn_bottom"}]
    lappend labels g$h metal2 [hx 19] [lindex $grail($rail) 0] [hx 20] [lindex $grail($rail) 1]
    lappend labels d$h metal2 [hx 19] [lindex $band(d$h) 0] [hx 20] [lindex $band(d$h) 1]
}
set x [hx $m4_u]
lappend labels iref metal4 -30 [lindex $lane(iref) 0] -29 [lindex $lane(iref) 1] \
    vdd metal2 [expr {$x - 1}] [lindex $casc_upper 0] [expr {$x + 1}] [lindex $casc_upper 1] \
    vss metal2 -1 [lindex $sw_vss 0] 1 [lindex $sw_vss 1]
foreach {net layer x1 y1 x2 y2} $labels {
    pin $net $layer $x1 $y1 $x2 $y2
}

# ------------------------------------------------------------ output --------
# The abstract hides everything but the ports. Magic's full rules follow
# for the log: the DRC style loads a CIF style of its own, so the GDS is
# written before it.
select top cell
gds write $out_dir/gamma_boost_diff_core.gds
lef write $out_dir/gamma_boost_diff_core.lef -hide

drc style drc(full)
drc check
drc catchup
puts "DRC errors: [drc list count total]"
foreach {why boxes} [drc listall why] {
    set places [lmap box [lrange $boxes 0 2] {lmap value $box {format %.2f [expr {$value / 200.0}]}}]
    puts "  $why: [llength $boxes] $places"
}
quit -noprompt
