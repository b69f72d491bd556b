# ----------------------------------------------------------------------------
# gamma_boost_core.tcl  drawn LNA core from the kit generators
# ----------------------------------------------------------------------------

# ------------------------------------------------------------ sizes ---------
# Transistors give one finger's width and the finger count, capacitors the
# plate, resistors the length and the kit's width code. A split resistor is
# drawn as two equal segments in series, which LVS merges. Rows and the
# blocks beside Cb1 move with these sizes, but the grid of the upper rows
# holds plates up to 30 um only.
set size {
    m1     {w 4    l 0.15 units 12}
    m3     {w 4    l 0.15 units 12}
    msw3   {w 4    l 0.15 nf 50}
    m2     {w 4    l 0.18 nf 24}
    m4     {w 4    l 0.18 nf 18}
    mb     {w 4    l 0.15 nf 2}
    mc     {w 4.7  l 0.18 nf 1}
    mref   {w 4    l 0.15 nf 12}
    msw    {w 4    l 0.15 nf 6}
    mpd    {w 1    l 0.15 nf 1}
    mbl    {w 1    l 0.15 nf 1}
    pin_pd {w 0.42 l 8    nf 1}
    ci     {w 28   l 28}
    ca     {w 12.9 l 12.9}
    cb0    {w 3    l 3}
    cb1    {w 20   l 20}
    cl     {w 20   l 20}
    co     {w 22.2 l 22.2}
    cd     {w 22.2 l 22.2}
    cn     {w 22.2 l 22.2}
    ccas   {w 22.2 l 22.2}
    cst    {w 15.6 l 15.6}
    rb1    {l 1.17 type 0p35}
    rb2    {l 6.5  type 0p35}
    rcas   {l 1.2  type 0p35}
    rst    {l 42.5 type 0p35}
    rbo    {l 85   type 0p35 split 2}
    rhold  {l 20.6 type 0p35 split 2}
    rls    {l 16   type 0p35}
    rdiv   {l 38   type 0p35 split 2}
    rdamp  {l 2    type 5p73}
    rsn    {l 2    type 5p73}
    csn    {w 4    l 4}
    cpin   {w 11   l 11}
}

# Ports in the schematic's order. Other labels (g, d) are probes only.
set ports {rfin s1 out rfout en lp hg iref vdd vss}

set out_dir build/layout
file mkdir $out_dir

# ------------------------------------------------------------ helpers -------
source layout/placement.tcl

# ------------------------------------------------------------ floor plan ----
load gamma_boost_core -force
snap internal

set unit_pitch 1.6
set array_x    6.0
set array_y    32.0
set casc_y     [expr {$array_y + 6.92}]
set switch_y   [expr {$array_y - 6.12}]
set unit_w     [param m1 w]
set units      [expr {[param m1 units] + [param m3 units]}]
set mb_i       [expr {$units + 2}]
set last       [expr {$units + 3}]

proc unit_x {i} {
    global array_x unit_pitch
    return [expr {$array_x + $i * $unit_pitch}]
}

# ------------------------------------------------------------ input array ---
# Units of two fingers share their drain. A and B are M1 and M3 in ABBA
# order. Mb is the unit past the end dummy, with one more dummy beyond it,
# so its fingers see the array's surroundings. The outer dummies are tied
# to vss, the inner one to s3.
set d_rail  [list [expr {$array_y + 0.75}] [expr {$array_y + 1.9}]]
set s1_rail [list [expr {$array_y - 0.55}] [expr {$array_y + 0.55}]]
set s3_rail [list [expr {$array_y - 1.9}] [expr {$array_y - 0.75}]]

for {set i 0} {$i <= $last} {incr i} {
    set x [unit_x $i]
    if {$i == 0 || $i == $units + 1 || $i == $last} {
        set kind dummy
    } elseif {$i == $mb_i} {
        set kind mb
    } elseif {(($i - 1) % 4) in {0 3}} {
        set kind m1
    } else {
        set kind m3
    }
    set name [expr {$kind eq "dummy" ? "xdummy$i" : "x${kind}_$i"}]
    place $name nfet_01v8 $x $array_y \
        [list w $unit_w l [param m1 l] nf 2 guard 0]
    set left   [stripe_x $x 2 0]
    set right  [stripe_x $x 2 2]
    set top    [expr {$array_y + $unit_w / 2.0}]
    set bottom [expr {$array_y - $unit_w / 2.0}]
    switch $kind {
        dummy {
            foreach k {0 1 2} {stripe_via [stripe_x $x 2 $k] {*}$s3_rail}
            rect metal1 [expr {$x - 0.595}] [expr {$top - 0.1}] \
                [expr {$x + 0.595}] [expr {$top + 0.39}]
            rect metal1 [expr {$x - 0.595}] [expr {$bottom + 0.1}] \
                [expr {$x + 0.595}] [expr {$bottom - 0.39}]
        }
        mb {
            stripe_via $x {*}$d_rail
            stripe_via $left [expr {[lindex $s3_rail 0] + 0.15}] [lindex $s3_rail 1]
            stripe_via $right [expr {[lindex $s3_rail 0] + 0.15}] [lindex $s3_rail 1]
        }
        m1 {
            stripe_via $x {*}$d_rail
            stripe_via $left {*}$s1_rail
            stripe_via $right {*}$s1_rail
        }
        m3 {
            stripe_via $x {*}$d_rail
            stripe_via $left {*}$s3_rail
            stripe_via $right {*}$s3_rail
        }
    }
}

set first_x [unit_x 1]
set last_x  [unit_x $units]
set mb_x    [unit_x $mb_i]
set end_x   [unit_x $last]

# gate buses with end jumpers around the dummies and Mb
gate_buses $array_y $unit_w [expr {$first_x - 0.385}] [expr {$last_x + 0.385}]
set bus_top    [expr {$array_y + $unit_w / 2.0 + 0.86}]
set bus_bottom [expr {$array_y - $unit_w / 2.0 - 0.86}]
rect metal1 [expr {$array_x - 1.4}] [expr {$bus_top - 0.3}] $first_x $bus_top
rect metal1 [expr {$array_x - 1.4}] [expr {$bus_bottom + 0.3}] $first_x $bus_bottom
rect metal1 $last_x [expr {$bus_top - 0.3}] [expr {$end_x + 1.4}] $bus_top
rect metal1 $last_x [expr {$bus_bottom + 0.3}] [expr {$end_x + 1.4}] $bus_bottom
rect metal1 [expr {$array_x - 1.4}] $bus_bottom [expr {$array_x - 0.9}] $bus_top
rect metal1 [expr {$end_x + 0.9}] $bus_bottom [expr {$end_x + 1.4}] $bus_top

# ------------------------------------------------------------ switch row ----
# xmsw3 and Mb's source switch xmref under the array, sources on one vss
# rail. xmsw3's drains take s3 and xmref's take mbs, so Mb's source sits in
# the same surroundings as M3's.
set sw_w   [param msw3 w]
set sw_s3  [list [expr {$switch_y + 0.2}] [expr {$switch_y + 1.9}]]
set sw_vss [list [expr {$switch_y - 1.9}] [expr {$switch_y - 0.2}]]
set sw3_x  [expr {$first_x - 1.4 + [reach [param msw3 nf]]}]
set mref_x [expr {$sw3_x + [reach [param msw3 nf]] + 3.8 + [reach [param mref nf]]}]
finger_row xmsw3 msw3 $sw3_x $switch_y $sw_vss $sw_s3
finger_row xmref mref $mref_x $switch_y $sw_vss $sw_s3

# boost and en land on a side bar each
set sw_bus_bottom [expr {$switch_y - $sw_w / 2.0 - 0.86}]
set boost_x [expr {$sw3_x - [reach [param msw3 nf]] + 0.25}]
set en_x    [expr {$mref_x + [reach [param mref nf]] - 0.25}]
foreach x [list $boost_x $en_x] {
    stack 1 3 [expr {$x - 0.19}] [expr {$sw_bus_bottom + 0.06}] [expr {$x + 0.19}] [expr {$sw_bus_bottom + 0.56}]
}

# ------------------------------------------------------------ cascode -------
# M2 and M4 share the d rail below them. Even stripes are their sources on
# d, odd stripes their drains on out and vdd.
set m2_x [expr {$array_x + 12.0}]
set m4_x [expr {$m2_x + [reach [param m2 nf]] + 0.64 + [reach [param m4 nf]]}]
set m4_half [half [param m4 nf]]
set dc_rail  [list [expr {$casc_y - 1.9}] [expr {$casc_y - 0.2}]]
set top_rail [list [expr {$casc_y + 0.2}] [expr {$casc_y + 1.9}]]

foreach {name x} [list xm2 $m2_x xm4 $m4_x] {
    set key [string range $name 1 end]
    finger_row $name $key $x $casc_y $dc_rail $top_rail
    set half [half [param $key nf]]
    rect metal2 [expr {$x - $half - 0.1}] [lindex $top_rail 0] [expr {$x + $half + 0.1}] [lindex $top_rail 1]
}
set dc_end [expr {$m4_x + $m4_half + 0.1}]
rect metal2 [expr {$m2_x - 6.0}] [lindex $dc_rail 0] $dc_end [lindex $dc_rail 1]

# d straps from the array up to the cascode
for {set x 13.0} {$x < $dc_end - 0.5} {set x [expr {$x + 4.0}]} {
    rect metal2 [expr {$x - 0.75}] [lindex $d_rail 0] [expr {$x + 0.75}] [lindex $dc_rail 1]
}

# ------------------------------------------------------------ rails ---------
set ring_x1 [expr {$array_x - 3.0}]
set ring_x2 [expr {$end_x + 3.0}]
set ring_y1 [expr {$switch_y - 4.46}]
set ring_y2 [expr {$casc_y + 4.46}]

rect metal2 [expr {$first_x - 0.8}] [lindex $d_rail 0] [expr {$last_x + 0.8}] [lindex $d_rail 1]
rect metal2 [expr {$array_x - 2.4}] [lindex $s1_rail 0] [expr {$last_x + 0.8}] [lindex $s1_rail 1]

# s3 sheet from the array's source rail down over xmsw3's drains
set end_dummy [unit_x [expr {$units + 1}]]
set sw3_half  [half [param msw3 nf]]
rect metal2 [expr {$first_x - 0.67}] [lindex $s3_rail 0] [expr {$end_dummy + 0.67}] [lindex $s3_rail 1]
rect metal2 [expr {$sw3_x - $sw3_half - 0.1}] [lindex $sw_s3 0] [expr {$sw3_x + $sw3_half + 0.1}] [lindex $s3_rail 1]

# mbs from Mb's sources down and along over xmref's drains
rect metal2 [expr {$mb_x - 0.67}] [lindex $s3_rail 0] [expr {$mb_x + 0.67}] [lindex $s3_rail 1]
rect metal2 [expr {$mb_x - 0.67}] [lindex $sw_s3 0] [expr {$mb_x - 0.07}] [lindex $s3_rail 0]
rect metal2 [expr {$mref_x - [half [param mref nf]] - 0.1}] [lindex $sw_s3 0] [expr {$mb_x - 0.07}] [lindex $sw_s3 1]

# vss under the outer dummies and along the switch row
rect metal2 [expr {$ring_x1 + 0.1}] [lindex $s3_rail 0] [expr {$array_x + 0.67}] [lindex $s3_rail 1]
rect metal2 [expr {$end_x - 0.67}] [lindex $s3_rail 0] [expr {$ring_x2 - 0.1}] [lindex $s3_rail 1]
rect metal2 [expr {$ring_x1 + 0.1}] [lindex $sw_vss 0] [expr {$ring_x2 - 0.1}] [lindex $sw_vss 1]

# ------------------------------------------------------------ ring ----------
tap_ring $ring_x1 $ring_y1 $ring_x2 $ring_y2
foreach x [list [expr {$ring_x1 + 0.3}] [expr {$ring_x2 - 0.3}]] {
    foreach rail [list $s3_rail $sw_vss] {
        ring_tie [expr {$x - 0.15}] [expr {[lindex $rail 0] + 0.1}] \
            [expr {$x + 0.15}] [expr {[lindex $rail 1] - 0.1}]
    }
}

# ------------------------------------------------------------ g caps --------
# Row below the ring, tops aligned. The metal4 g bar above them feeds the
# array's lower gate bus through metal3 fingers that cross the switch. The
# cells are 1.2 um apart, which keeps each MIM 1.4 um from its neighbour's
# metal3 (capm.11 asks 1.34 um), because a cell's plate overhangs its MIM by
# only 0.2 um on the west side.
# name, size and the least x of each cell, left to right
set row0 {
    xca  ca  0.0
    xcb0 cb0 0.0
    xci1 ci  0.0
    xci2 ci  0.0
    xci3 ci  0.0
    xcb1 cb1 0.0
}
set row0_top [expr {$ring_y1 - 4.94}]
set gbar_y1  [expr {$row0_top + 1.0}]
set gbar_y2  [expr {$gbar_y1 + 2.0}]
set x 0.0
foreach {name key least} $row0 {
    cap $name $key [expr {max($x, $least)}] $row0_top
    stub $name [expr {$gbar_y1 + 0.1}]
    set x [expr {[lindex [bottom $name] 2] + 1.2}]
}
rect metal4 [lindex [plate xca] 0] $gbar_y1 [lindex [plate xcb1] 2] $gbar_y2
set cb0_x [expr {([lindex [bottom xcb0] 0] + [lindex [bottom xcb0] 2]) / 2.0}]
foreach x {10.0 14.0 18.0 22.0 26.0 30.0 34.0 38.0 42.0} {
    unpaint metal2 [expr {$x - 0.56}] [expr {$bus_bottom - 0.2}] [expr {$x + 0.56}] [expr {$bus_bottom + 0.9}]
    if {abs($x - $cb0_x) < 2.0} continue
    rect metal3 [expr {$x - 0.5}] [expr {$gbar_y1 + 0.2}] [expr {$x + 0.5}] [expr {$bus_bottom + 0.7}]
    stack 3 4 [expr {$x - 0.44}] [expr {$gbar_y1 + 0.26}] [expr {$x + 0.44}] [expr {$gbar_y2 - 0.26}]
    stack 1 3 [expr {$x - 0.3}] [expr {$bus_bottom + 0.06}] [expr {$x + 0.3}] [expr {$bus_bottom + 0.64}]
}

# s1 down the left side to the Ca bottom plate
rect metal2 0.8 [lindex $s1_rail 0] $array_x [lindex $s1_rail 1]
stack 2 3 0.9 [expr {[lindex $s1_rail 0] + 0.1}] 2.3 [expr {[lindex $s1_rail 1] - 0.1}]
rect metal3 0.8 [expr {$row0_top - 0.3}] 2.4 [lindex $s1_rail 1]

# rfin plates joined
foreach {a b} {xci1 xci2 xci2 xci3} {
    join_plates metal3 $a $b
}

# Cb0 bottom plate up to the ring
lassign [bottom xcb0] x1 y1 x2 y2
set x $cb0_x
rect metal3 [expr {$x - 0.9}] [expr {$y2 - 0.3}] [expr {$x + 0.9}] [expr {$ring_y1 + 0.7}]
rect metal2 [expr {$x - 0.9}] [expr {$ring_y1 - 0.1}] [expr {$x + 0.9}] [expr {$ring_y1 + 0.7}]
rect via2 [expr {$x - 0.8}] $ring_y1 [expr {$x + 0.8}] [expr {$ring_y1 + 0.6}]
ring_tie [expr {$x - 0.75}] [expr {$ring_y1 + 0.15}] [expr {$x + 0.75}] [expr {$ring_y1 + 0.45}]

# ------------------------------------------------------------ upper rows ----
# Two rows on a column grid. Every bottom plate in them is on vss except
# Co's, so the vss plates are joined in the gaps into one metal3 sheet.
set row2 {xcl cl xco1 co xco2 co xcn1 cn xccas1 ccas xccas2 ccas}
set row3 {xcd1 cd xcd2 cd xcd3 cd xcn2 cn xcd4 cd xcd5 cd}
set widest  0.0
set tallest 0.0
foreach key {cl co cn ccas cd} {
    set widest [expr {max($widest, [param $key w])}]
    set tallest [expr {max($tallest, [param $key l])}]
}
set pitch  [expr {$widest + 1.86 + 2.0}]
set row2_y 49.0
set row3_y [expr {$row2_y + $tallest + 0.4 + 4.0}]
foreach {y row} [list $row2_y $row2 $row3_y $row3] {
    set column 0
    foreach {name key} $row {
        cap $name $key [expr {$column * $pitch}] $y bottom
        incr column
    }
}

foreach {a b} {xcd1 xcd2 xcd2 xcd3 xcd3 xcn2 xcn2 xcd4 xcd4 xcd5
        xcn1 xccas1 xccas1 xccas2 xcl xcd1 xcn1 xcn2 xccas1 xcd4 xccas2 xcd5
        xco1 xco2} {
    join_plates metal3 $a $b
}

# vss sheet down to the ring
set x1 [expr {$ring_x1 + 0.3}]
set x2 [expr {$ring_x1 + 2.0}]
rect metal3 $x1 [expr {$ring_y2 - 0.7}] $x2 [expr {$row2_y + 0.3}]
rect metal2 $x1 [expr {$ring_y2 - 0.7}] $x2 [expr {$ring_y2 + 0.1}]
rect via2 [expr {$x1 + 0.1}] [expr {$ring_y2 - 0.6}] [expr {$x2 - 0.1}] $ring_y2
ring_tie [expr {$x1 + 0.15}] [expr {$ring_y2 - 0.45}] [expr {$x2 - 0.15}] [expr {$ring_y2 - 0.15}]

# ------------------------------------------------------------ out -----------
set obar_y1 46.2
set obar_y2 48.0
rect metal4 [lindex [plate xcl] 0] $obar_y1 [lindex [plate xco2] 2] $obar_y2
foreach name {xcl xco1 xco2} {
    stub $name [expr {$obar_y2 - 0.1}]
}
foreach x [list [expr {$m2_x - 4.5}] $m2_x [expr {$m2_x + 4.5}]] {
    rect metal2 [expr {$x - 0.75}] [lindex $top_rail 0] [expr {$x + 0.75}] [expr {$obar_y2 - 0.1}]
    stack 2 4 [expr {$x - 0.69}] [expr {$obar_y1 + 0.26}] [expr {$x + 0.69}] [expr {$obar_y2 - 0.26}]
}

# ------------------------------------------------------------ snubber -------
# Rsn lies along x inside the ring, left of M2, with its east end on M2's
# drain rail. Csn covers the east half with its metal3 plate on vss, which
# joins the vss sheet at the ring's top.
set rsn_x 7.4
set rsn_y 38.9
resistor xrsn rsn $rsn_x $rsn_y 1
lassign [pad xrsn 1 1.6] x1 y1 x2 y2
rect via1 [expr {$x1 + 0.15}] [expr {$y1 + 0.15}] [expr {$x2 - 0.15}] [expr {$y2 - 0.15}]
rect metal2 $x1 $y1 $x2 $y2
rect metal2 $x1 [lindex $top_rail 0] [expr {$m2_x - [half [param m2 nf]]}] $y2

cap xcsn csn 6.5 42.5
lassign [pad xrsn 0 1.6] x1 y1 x2 y2
stack 1 4 [expr {$x1 + 0.15}] [expr {$y1 + 0.4}] [expr {$x1 + 0.95}] [expr {$y2 - 0.4}]
rect metal4 [expr {$x1 + 0.09}] [expr {$y1 + 0.34}] [expr {[lindex [plate xcsn] 0] + 0.1}] [expr {$y2 - 0.34}]
rect metal3 [expr {$ring_x1 + 0.3}] 41.9 [expr {[lindex [bottom xcsn] 0] + 0.5}] [expr {$ring_y2 - 0.6}]

# ------------------------------------------------------------ vdd -----------
# Decoupling tops join in a metal4 bar along the top edge. metal5 takes vdd
# down to a metal2 bar above the ring, which feeds M4 and the pull-downs'
# gates in the control ring.
set vbar_y1 [expr {$row3_y + $tallest + 0.4 + 0.8}]
set vbar_y2 [expr {$vbar_y1 + 1.8}]
rect metal4 [lindex [plate xcd1] 0] $vbar_y1 [lindex [plate xcd5] 2] $vbar_y2
foreach name {xcd1 xcd2 xcd3 xcd4 xcd5} {
    stub $name [expr {$vbar_y1 + 0.1}]
}
set vdd_y1 44.0
set vdd_y2 45.6
set vdd_x  63.0
rect metal2 [expr {$m4_x - $m4_half}] $vdd_y1 [expr {$vdd_x + 1.0}] $vdd_y2
foreach x [list [expr {$m4_x - $m4_half + 0.75}] $m4_x [expr {$m4_x + $m4_half - 0.75}]] {
    rect metal2 [expr {$x - 0.75}] [lindex $top_rail 0] [expr {$x + 0.75}] $vdd_y2
}
stack 2 5 [expr {$vdd_x - 0.8}] [expr {$vdd_y1 + 0.2}] [expr {$vdd_x + 0.8}] [expr {$vdd_y2 - 0.2}]
stack 4 5 [expr {$vdd_x - 0.8}] [expr {$vbar_y1 + 0.2}] [expr {$vdd_x + 0.8}] [expr {$vbar_y2 - 0.2}]
rect metal5 [expr {$vdd_x - 1.0}] $vdd_y1 [expr {$vdd_x + 1.0}] $vbar_y2

# ------------------------------------------------------------ bias ----------
# Rb1 takes ref to the filtered node, Rb2 feeds it to the g bar. Rb2's top
# end stays at the d rail's height whatever its length, and its lower end
# reaches down to the g bar on metal1, so the ref run below Rb1 crosses
# only Rb2's body.
set rb1_x [expr {$ring_x2 + 1.4}]
set rb2_x [expr {$rb1_x + 2.4}]
resistor xrb1 rb1 $rb1_x [expr {[lindex $d_rail 0] - 0.3 + [param rb1 l] / 2.0 + 2.05}]
resistor xrb2 rb2 $rb2_x [expr {[lindex $d_rail 1] + 0.03 - [param rb2 l] / 2.0 - 2.05}]
lassign [pad xrb1 1] x1 y1 x2 y2
lassign [pad xrb2 1] bx1 by1 bx2 by2
rect metal1 $x1 [expr {$y2 - 0.8}] $bx2 $y2
rect metal1 $bx1 $by1 $bx2 $y2
lassign [pad xrb2 0] x1 y1 x2 y2
rect metal1 $x1 [expr {$gbar_y1 + 0.2}] $x2 $y2
stack 1 4 [expr {$x1 + 0.06}] [expr {$gbar_y1 + 0.26}] [expr {$x2 - 0.06}] [expr {$gbar_y2 - 0.26}]

set gap2_y [expr {$row3_y - 2.0}]
set bias_x [expr {3 * $pitch + 11.0}]
lassign [pad xrb1 1 1.6] x1 y1 x2 y2
set bias_y [expr {$y1 + 0.15}]
stack 1 5 [expr {$x1 + 0.15}] $bias_y [expr {$x2 - 0.15}] [expr {$bias_y + 1.4}]
rect metal5 $x1 [expr {$bias_y - 0.1}] [expr {$bias_x + 1.0}] [expr {$bias_y + 1.5}]
rect metal5 [expr {$bias_x - 1.0}] [expr {$bias_y - 0.1}] [expr {$bias_x + 1.0}] [expr {$gap2_y + 1.2}]
lassign [plate xcn1] x1 y1 x2 y2
rect metal4 $x1 [expr {$y2 - 0.2}] $x2 [lindex [plate xcn2] 1]
stack 4 5 [expr {$bias_x - 0.8}] [expr {$gap2_y - 1.2}] [expr {$bias_x + 0.8}] [expr {$gap2_y + 1.0}]

# ------------------------------------------------------------ cascode gate --
# vcas runs on metal3 from M2's gate past rcas, then on metal5 up to the
# Ccas plates, which join in the gap under the decoupling row.
set rcas_x  59.0
set vcas_y1 42.4
set vcas_y2 43.2
set vcas_x  [expr {4 * $pitch - 1.0}]
resistor xrcas rcas $rcas_x [expr {38.9 + [param rcas l] / 2.0 + 2.05}]
pad xrcas 0
stack 1 3 [expr {$rcas_x - 0.3}] 39.0 [expr {$rcas_x + 0.3}] 39.9
rect metal3 [expr {$rcas_x - 0.4}] 38.9 [expr {$rcas_x + 0.4}] $vcas_y2
lassign [pad xrcas 1] x1 y1 x2 y2
set rcas_top [expr {$y1 + 0.1}]

set casc_bus [expr {$casc_y + [param m2 w] / 2.0 + 0.16}]
set vx1 [expr {$m2_x - 3.0}]
set vx2 [expr {$m2_x - 1.5}]
stack 1 3 $vx1 [expr {$casc_bus + 0.1}] $vx2 [expr {$casc_bus + 0.6}]
rect metal3 [expr {$vx1 - 0.06}] [expr {$casc_bus + 0.04}] [expr {$vx2 + 0.06}] $vcas_y2
rect metal3 [expr {$vx1 - 0.06}] $vcas_y1 [expr {$vcas_x + 0.85}] $vcas_y2
stack 3 5 [expr {$vcas_x - 0.85}] 41.9 [expr {$vcas_x + 0.85}] 43.4
rect metal5 [expr {$vcas_x - 1.0}] 41.75 [expr {$vcas_x + 1.0}] [expr {$gap2_y + 1.2}]
rect metal4 [expr {$vcas_x - 0.75}] [expr {$gap2_y - 1.2}] [lindex [plate xccas2] 2] [expr {$gap2_y + 1.2}]
stub xccas1 [expr {$gap2_y - 1.1}]
stub xccas2 [expr {$gap2_y - 1.1}]
stack 4 5 [expr {$vcas_x - 0.7}] [expr {$gap2_y - 1.0}] [expr {$vcas_x + 0.7}] [expr {$gap2_y + 1.0}]

# ------------------------------------------------------------ steer ---------
# A metal4 run from M4's gate crosses the Cst plate. The switch block below
# takes steer from the plate, and the feed comes up to the run from the
# resistor band.
set steer_y1 40.0
set steer_y2 41.0
set jumper_x [expr {$m4_x + [reach [param m4 nf]] - 0.25}]
stack 1 4 [expr {$jumper_x - 0.19}] [expr {$steer_y1 + 0.1}] [expr {$jumper_x + 0.19}] [expr {$steer_y2 - 0.1}]

# ------------------------------------------------------------ band ----------
# The feeds from en and the mirror's divider lie along x under the control
# ring. The feeds start at the en strap on the left, which also takes Rcas's
# top end. A split resistor is a pair of rows, the lower one back from the
# right end to its output at the left. An unsplit one has its output at the
# right end.
set feed_x  61.2
set feed_dy 2.1
set band {
    xrst  rst  31.0 en
    xrls  rls  28.9 -
    xrbo  rbo  26.8 en
    xrdiv rdiv 22.6 -
}
foreach {name key y from} $band {
    set split [param $key split 1]
    set l [expr {double([param $key l]) / $split}]
    set x [expr {$feed_x + $l / 2.0 + 2.05}]
    set first [expr {$split == 1 ? $name : "${name}_a"}]
    resistor $first $key $x $y 1
    set west($name) [pad $first 0]
    lassign $west($name) x1 y1 x2 y2
    if {$from eq "en"} {
        rect via1 61.6 [expr {$y1 + 0.1}] 62.4 [expr {$y2 - 0.1}]
        set strap_y $y1
    }
    set out($name) [pad $first 1]
    if {$split == 1} continue

    resistor ${name}_b $key [expr {$x + 2.6}] [expr {$y - $feed_dy}] 1
    lassign [pad ${name}_a 1] x1 y1 x2 y2
    lassign [pad ${name}_b 1] bx1 by1 bx2 by2
    rect metal1 [expr {$x2 - 0.8}] $by1 [expr {$bx1 + 0.8}] $y2
    set out($name) [pad ${name}_b 0]
}
rect metal2 61.5 $strap_y 62.5 [expr {$rcas_top + 0.8}]
rect metal1 $rcas_x $rcas_top 62.5 [expr {$rcas_top + 0.7}]
rect via1 61.6 [expr {$rcas_top + 0.1}] 62.4 [expr {$rcas_top + 0.6}]

set cst_x [expr {[lindex [bottom xccas2] 2] - [param cst w] - 1.86}]
cap xcst cst $cst_x 27.0 bottom
rect metal4 [expr {$jumper_x - 0.27}] $steer_y1 [expr {[lindex [plate xcst] 2] - 1.0}] $steer_y2

# steer straight up to the run, boost up into the control ring
lassign $out(xrst) x1 y1 x2 y2
stack 1 4 [expr {$x1 + 0.5}] [expr {$y1 + 0.1}] [expr {$x1 + 1.5}] [expr {$y2 - 0.1}]
rect metal4 [expr {$x1 + 0.44}] [expr {$y1 + 0.04}] [expr {$x1 + 1.56}] $steer_y2
lassign $out(xrbo) x1 y1 x2 y2
set boost_up [expr {$x1 + 2.4}]
rect metal1 $x2 $y1 [expr {$boost_up + 0.4}] $y2
cut via1 $boost_up [expr {$y1 + 0.1}] [expr {$y2 - 0.1}]

# ------------------------------------------------------------ mode control --
# The pin pull-downs, the boost inverter's nfet and the steer pull-down share
# a tap ring over the feeds. Its vss rail is metal1 over the ring's lower
# side, tied to the Cst plate. en and boost leave westward on metal3 tracks
# below the metal2 tracks that carry the gate nets inside.
set ctrl_y    35.4
set en_track  {37.9 38.3}
set hg_track  {38.5 38.9}
set lp_track  {39.1 39.5}
set vdd_track {39.7 40.1}
set en_y      {31.9 32.5}
set boost_y   {32.9 33.5}
set cx1 63.0
set cy1 32.2
set cy2 41.0
set rail_top [expr {$cy1 + 0.6}]


# boost inverter and steer pull-down: gate strap up to its track
foreach {name key x track} {xmbl mbl 68.0 lp xmpd mpd 69.6 hg} {
    logic_fet $name $key $x
    to_rail [expr {$x - 0.22}] $ctrl_y
    set y [expr {$ctrl_y + [param $key w] / 2.0 + 0.16}]
    rect metal1 [expr {$x - 0.15}] $y [expr {$x + 0.15}] [lindex [set ${track}_track] 1]
    track_via $x [set ${track}_track]
    set fet($name) $x
}

# boost from xmbl's drain to its feed strap and track
set x [expr {$fet(xmbl) + 0.22}]
set y0 [lindex $boost_y 0]
rect metal1 [expr {$x - 0.115}] [expr {$y0 + 0.05}] [expr {$x + 0.25}] $ctrl_y
rect via1 [expr {$x - 0.0625}] [expr {$y0 + 0.1}] [expr {$x + 0.1975}] [expr {$y0 + 0.36}]
rect metal2 [expr {$boost_up - 0.2}] $y0 [expr {$x + 0.25}] [lindex $boost_y 1]
rect metal2 [expr {$boost_up - 0.2}] [lindex $out(xrbo) 1] [expr {$boost_up + 0.2}] [lindex $boost_y 1]
cut via2 $boost_up [expr {$y0 + 0.06}] [expr {[lindex $boost_y 1] - 0.06}]

# steer from xmpd's drain up to the run, raised clear of the vdd track
set x [expr {$fet(xmpd) + 0.22}]
rect metal1 [expr {$x - 0.115}] [expr {$ctrl_y - 0.5}] [expr {$x + 0.68}] [expr {$ctrl_y + 0.5}]
rect metal1 [expr {$x + 0.18}] [expr {$ctrl_y - 0.5}] [expr {$x + 0.68}] [expr {$steer_y2 + 0.56}]
rect metal4 [expr {$x + 0.12}] $steer_y1 [expr {$x + 0.74}] [expr {$steer_y2 + 0.56}]
stack 1 4 [expr {$x + 0.24}] [expr {$steer_y2 - 0.24}] [expr {$x + 0.62}] [expr {$steer_y2 + 0.5}]

# pin pull-downs, gates on vdd, drains out right and up to their pin tracks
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

# tap ring with its vss rail, tied east to the Cst plate
tap_ring $cx1 $cy1 $cx2 $cy2
rect metal1 $cx1 $cy1 $cx2 $rail_top
rect metal1 [expr {$cx2 - 0.6}] $cy1 $cx2 $cy2
for {set x [expr {$cx1 + 1.0}]} {$x < $cx2} {set x [expr {$x + 4.0}]} {
    rect mcon [expr {$x - 0.3}] [expr {$cy1 + 0.215}] [expr {$x + 0.3}] [expr {$cy1 + 0.385}]
}
stack 1 3 [expr {$cx2 - 0.5}] 36.7 [expr {$cx2 - 0.1}] 37.3
rect metal3 [expr {$cx2 - 0.56}] 36.64 [expr {$cst_x + 0.5}] 37.36

# metal2 tracks, en from its strap and vdd from the bar above
rect metal2 61.5 [lindex $en_track 0] [expr {$drain(en) + 0.2}] [lindex $en_track 1]
rect metal2 [expr {$fet(xmpd) - 0.2}] [lindex $hg_track 0] [expr {$drain(hg) + 0.2}] [lindex $hg_track 1]
rect metal2 [expr {$fet(xmbl) - 0.2}] [lindex $lp_track 0] [expr {$drain(lp) + 0.2}] [lindex $lp_track 1]
rect metal2 63.2 [lindex $vdd_track 0] [expr {$pd_first + 2 * $pd_pitch + 0.3}] [lindex $vdd_track 1]
rect metal2 63.2 [lindex $vdd_track 0] 63.8 $vdd_y2

# ------------------------------------------------------------ westward tracks
# boost down to xmsw3's side bar, en from its strap down to xmref's.
rect metal3 [expr {$boost_x - 0.25}] [lindex $boost_y 0] [expr {$boost_up + 0.2}] [lindex $boost_y 1]
rect metal3 [expr {$boost_x - 0.25}] $sw_bus_bottom [expr {$boost_x + 0.25}] [lindex $boost_y 1]
rect metal3 [expr {$en_x - 0.25}] [lindex $en_y 0] 62.5 [lindex $en_y 1]
rect metal3 [expr {$en_x - 0.25}] $sw_bus_bottom [expr {$en_x + 0.25}] [lindex $en_y 1]
cut via2 62.0 [expr {[lindex $en_y 0] + 0.06}] [expr {[lindex $en_y 1] - 0.06}]

# ------------------------------------------------------------ mirror --------
# Mc sits in the cascode row above Mb, as M2 sits over the array. Mb's
# gate contacts, one at each end of the unit, come out on li stubs past the
# gate jumpers and meet on metal4. ref runs from there past Rb1's lower end
# to the divider in the band, and iref leaves Mc's drain on metal4 for Rls,
# then on metal2 for Cpin past the band's end. Cpin's metal3 plate takes
# vss from the control ring's tie to Cst.
set mc_x 50.0
set mc_s [expr {$mc_x - [param mc l] / 2.0 - 0.145}]
set mc_d [expr {$mc_x + [param mc l] / 2.0 + 0.145}]
place xmc nfet_01v8 $mc_x $casc_y [list w [param mc w] l [param mc l] nf 1 guard 0]
rect metal1 [expr {$mc_x - 0.3}] 41.43 [expr {$mc_x + 0.3}] 41.7

# drep from Mb's drain up to Mc's source
rect metal2 [expr {$mb_x - 0.3}] [lindex $d_rail 0] [expr {$mc_x + 0.05}] [lindex $d_rail 1]
rect metal2 [expr {$mc_x - 0.5}] [lindex $d_rail 1] [expr {$mc_x + 0.05}] 37.5
stripe_via $mc_s 36.7 37.5

# Mb's gates to ref, with metal1 over each contact for its minimum area
set gate_top [expr {$array_y + $unit_w / 2.0 + 0.19}]
set gate_low [expr {$array_y - $unit_w / 2.0 - 0.19}]
foreach {x y1 y2 via contact} [list [expr {$mb_x + 0.24}] $gate_top 35.5 35.2 $gate_top \
        [expr {$mb_x - 0.24}] 28.35 $gate_low 28.5 [expr {$gate_low - 0.17}]] {
    rect locali [expr {$x - 0.165}] $y1 [expr {$x + 0.165}] $y2
    rect mcon [expr {$x - 0.085}] $via [expr {$x + 0.085}] [expr {$via + 0.17}]
    rect metal1 [expr {$x - 0.38}] [expr {$contact - 0.03}] [expr {$x + 0.38}] [expr {$contact + 0.2}]
}
rect metal1 [expr {$mb_x - 0.5}] 28.35 [expr {$mb_x + 1.02}] 28.95
rect metal1 [expr {$mb_x}] 35.02 52.5 35.5
stack 1 4 [expr {$mb_x + 0.4}] 28.45 [expr {$mb_x + 0.9}] 28.85
stack 1 4 [expr {$mb_x + 0.4}] 35.08 [expr {$mb_x + 0.9}] 35.44
rect metal4 [expr {$mb_x + 0.34}] 28.39 [expr {$mb_x + 0.96}] 35.5

# ref round Rb1's upper end to its lower one, then to Rls and Rdiv
lassign [pad xrb1 0] x1 y1 x2 y2
rect metal1 52.2 34.2 52.5 35.5
rect metal1 52.2 34.2 [expr {$x1 + 0.1}] $y2
lassign $west(xrls) rx1 ry1 rx2 ry2
rect metal1 $x1 $ry1 [expr {$x1 + 0.4}] [expr {$y1 + 0.05}]
rect metal1 $x1 $ry1 [expr {$rx1 + 0.1}] $ry2
lassign $west(xrdiv) dx1 dy1 dx2 dy2
rect metal1 [expr {$dx1 - 1.0}] $dy1 [expr {$dx1 - 0.6}] $ry2
rect metal1 [expr {$dx1 - 1.0}] $dy1 [expr {$dx1 + 0.1}] $dy2

# mbs east along the switch row and down to Rdiv's output
lassign $out(xrdiv) x1 y1 x2 y2
rect metal2 [expr {$mb_x - 0.2}] [lindex $sw_s3 0] [expr {$dx1 - 1.4}] [lindex $sw_s3 1]
rect metal2 [expr {$dx1 - 2.0}] $y1 [expr {$dx1 - 1.4}] [lindex $sw_s3 1]
rect metal2 [expr {$dx1 - 2.0}] $y1 [expr {$x2 - 0.2}] $y2
rect via1 [expr {$x1 + 0.2}] [expr {$y1 + 0.1}] [expr {$x2 - 0.2}] [expr {$y2 - 0.1}]

# en down to Mc's lower gate contact
set x [expr {$mc_x + 0.95}]
rect metal1 [expr {$mc_x - 0.2}] 35.75 [expr {$x + 0.35}] 36.3
stack 1 4 [expr {$x - 0.25}] 35.82 [expr {$x + 0.25}] 36.22
stack 3 4 [expr {$x - 0.25}] [expr {[lindex $en_y 0] + 0.1}] [expr {$x + 0.25}] [expr {[lindex $en_y 1] - 0.1}]
rect metal4 [expr {$x - 0.31}] [expr {[lindex $en_y 0] + 0.04}] [expr {$x + 0.31}] 36.28

# iref from Mc's drain to Rls and Cpin
stripe_via $mc_d 38.3 39.3
rect metal2 [expr {$mc_x + 0.07}] 38.3 [expr {$x + 0.37}] 39.3
stack 2 4 [expr {$x - 0.19}] 38.4 [expr {$x + 0.25}] 39.2
lassign $out(xrls) x1 y1 x2 y2
rect metal4 [expr {$mc_x + 0.7}] 38.34 [expr {$x1 + 1.36}] 39.26
stack 1 4 [expr {$x1 + 0.5}] [expr {$y1 + 0.1}] [expr {$x1 + 1.3}] [expr {$y2 - 0.1}]
rect metal4 [expr {$x1 + 0.44}] [expr {$y1 + 0.04}] [expr {$x1 + 1.36}] 39.26
set cpin_x [expr {[lindex $out(xrst) 2] + 3.7}]
cap xcpin cpin $cpin_x 27.0 bottom
rect metal2 $x1 $y1 [expr {$cpin_x - 1.5}] $y2
stack 2 4 [expr {$cpin_x - 2.4}] [expr {$y1 + 0.1}] [expr {$cpin_x - 1.6}] [expr {$y2 - 0.1}]
rect metal4 [expr {$cpin_x - 2.46}] [expr {$y1 + 0.04}] [expr {[lindex [plate xcpin] 0] + 0.2}] [expr {$y2 - 0.04}]
set iref_x [expr {$x2 + 0.7}]
set iref_y [list $y1 $y2]

# ------------------------------------------------------------ switch block --
# Cb1's damping resistor and its switch sit right of Cb1 under Cst, which
# is aligned with the rows' right edge. The switch has a tap ring of its
# own.
set rdamp_x [expr {max([lindex [bottom xcb1] 2] + 3.2, $cst_x - 5.5)}]
set msw_x   [expr {$rdamp_x + 9.2}]
set msw_y   9.0
set msw_nf  [param msw nf]
set msw_w   [param msw w]

resistor xrdamp rdamp $rdamp_x [expr {$msw_y + 3.0}]
lassign [pad xrdamp 1 5.69] x1 y1 x2 y2
stack 1 3 [expr {$x1 + 0.2}] [expr {$y1 + 0.15}] [expr {$x2 - 0.2}] [expr {$y2 - 0.15}]
rect metal3 [expr {[lindex [bottom xcb1] 2] - 0.3}] [expr {$y1 + 0.09}] [expr {$x2 - 0.14}] [expr {$y2 - 0.09}]
lassign [pad xrdamp 0 5.69] x1 y1 x2 y2
set bbank [list [expr {$msw_y + 0.2}] [expr {$msw_y + 1.9}]]
set bvss  [list [expr {$msw_y - 1.9}] [expr {$msw_y - 0.2}]]
rect via1 [expr {$x1 + 0.15}] [expr {[lindex $bbank 0] + 0.1}] [expr {$x2 - 0.15}] [expr {[lindex $bbank 1] - 0.1}]

place xmsw nfet_01v8 $msw_x $msw_y [list w $msw_w l [param msw l] nf $msw_nf guard 0]
for {set k 0} {$k <= $msw_nf} {incr k} {
    stripe_via [stripe_x $msw_x $msw_nf $k] {*}[expr {$k % 2 ? $bbank : $bvss}]
}
set msw_reach [reach $msw_nf]
set msw_half [half $msw_nf]
gate_buses $msw_y $msw_w [expr {$msw_x - $msw_reach}] [expr {$msw_x + $msw_half}]
set jtop [expr {$msw_y + $msw_w / 2.0 + 2.0}]
set jx [expr {$msw_x - $msw_reach + 0.25}]
rect metal1 [expr {$jx - 0.25}] [expr {$msw_y - $msw_w / 2.0 - 0.86}] [expr {$jx + 0.25}] $jtop
stack 1 4 [expr {$jx - 0.19}] [expr {$jtop - 0.7}] [expr {$jx + 0.19}] [expr {$jtop - 0.06}]
rect metal2 [expr {$x1 + 0.1}] {*}[lindex $bbank 0] [expr {$msw_x + $msw_half}] [lindex $bbank 1]

set ring_b [list [expr {$jx - 1.6}] [expr {$msw_y - 4.4}] \
    [expr {$msw_x + $msw_half + 1.4}] [expr {$msw_y + 5.6}]]
tap_ring {*}$ring_b
set rx2 [lindex $ring_b 2]
rect metal2 [expr {[stripe_x $msw_x $msw_nf 0] - 0.2}] [lindex $bvss 0] [expr {$rx2 - 0.1}] [lindex $bvss 1]
ring_tie [expr {$rx2 - 0.45}] [expr {[lindex $bvss 0] + 0.1}] [expr {$rx2 - 0.15}] [expr {[lindex $bvss 1] - 0.1}]

# steer down from the Cst plate to the switch gate
rect metal4 [expr {$jx - 0.25}] [expr {$jtop - 0.76}] [expr {$jx + 0.25}] [expr {[lindex [plate xcst] 1] + 0.2}]

# hold resistor in two rows below the block, bank end under Rdamp, vss end
# back to the ring's lower left corner
set hold_l [expr {double([param rhold l]) / [param rhold split]}]
set x [expr {$rdamp_x - 0.85 + $hold_l / 2.0 + 2.05}]
resistor xrhold_a rhold $x -1.4 1
resistor xrhold_b rhold $x -3.5 1
lassign [pad xrhold_a 1] x1 y1 x2 y2
lassign [pad xrhold_b 1] bx1 by1 bx2 by2
rect metal1 [expr {$x2 - 0.8}] $by1 $x2 $y2
lassign [pad xrhold_a 0] x1 y1 x2 y2
rect metal2 [expr {$x1 + 0.1}] [expr {$y1 - 0.05}] [expr {$x1 + 1.9}] [lindex $bbank 1]
rect via1 [expr {$x1 + 0.2}] [expr {$y1 + 0.1}] [expr {$x1 + 1.8}] [expr {$y2 - 0.1}]
lassign [pad xrhold_b 0] x1 y1 x2 y2
lassign $ring_b rx1 ry1
rect metal1 $x1 [expr {$y1 - 0.8}] $x2 $y2
rect metal1 $x1 [expr {$y1 - 0.8}] [expr {$rx1 + 0.6}] [expr {$y1 - 0.2}]
rect metal1 $rx1 [expr {$y1 - 0.8}] [expr {$rx1 + 0.6}] [expr {$ry1 + 0.6}]
rect mcon [expr {$rx1 + 0.15}] [expr {$ry1 + 0.2}] [expr {$rx1 + 0.45}] [expr {$ry1 + 0.4}]

# block vss up to the Cst plate, which joins the vss sheet
set ry2 [lindex $ring_b 3]
set vx [expr {$msw_x + 0.5}]
rect metal1 [expr {$vx - 0.6}] [expr {$ry2 - 0.6}] [expr {$vx + 0.6}] $ry2
rect mcon [expr {$vx - 0.5}] [expr {$ry2 - 0.45}] [expr {$vx + 0.5}] [expr {$ry2 - 0.15}]
stack 1 3 [expr {$vx - 0.5}] [expr {$ry2 + 0.1}] [expr {$vx + 0.5}] [expr {$ry2 + 0.8}]
rect metal1 [expr {$vx - 0.56}] [expr {$ry2 - 0.1}] [expr {$vx + 0.56}] [expr {$ry2 + 0.86}]
rect metal3 [expr {$vx - 0.56}] [expr {$ry2 + 0.04}] [expr {$vx + 1.5}] [expr {[lindex [bottom xcst] 1] + 0.3}]
join_plates metal3 xcst xccas2

# ------------------------------------------------------------ labels --------
lassign [bottom xci1] x1 y1
lassign [bottom xco1] ox1 oy1
set labels [list \
    rfin  metal3 $x1 $y1 [expr {$x1 + 1}] [expr {$y1 + 1}] \
    s1    metal2 10 [lindex $s1_rail 0] 11 [lindex $s1_rail 1] \
    out   metal2 [expr {$m2_x - 1}] [lindex $top_rail 0] [expr {$m2_x + 1}] [lindex $top_rail 1] \
    rfout metal3 $ox1 $oy1 [expr {$ox1 + 1}] [expr {$oy1 + 1}] \
    en    metal2 [expr {$drain(en) - 1.2}] [lindex $en_track 0] [expr {$drain(en) - 0.4}] [lindex $en_track 1] \
    lp    metal2 [expr {$drain(lp) - 1.2}] [lindex $lp_track 0] [expr {$drain(lp) - 0.4}] [lindex $lp_track 1] \
    hg    metal2 [expr {$drain(hg) - 1.2}] [lindex $hg_track 0] [expr {$drain(hg) - 0.4}] [lindex $hg_track 1] \
    iref  metal2 $iref_x [lindex $iref_y 0] [expr {$iref_x + 1}] [lindex $iref_y 1] \
    vdd   metal2 [expr {$m4_x - 1}] [lindex $top_rail 0] [expr {$m4_x + 1}] [lindex $top_rail 1] \
    vss   metal2 10 [lindex $sw_vss 0] 11 [lindex $sw_vss 1] \
    g     metal1 10 $bus_bottom 11 [expr {$bus_bottom + 0.7}] \
    d     metal2 20 [lindex $d_rail 0] 21 [lindex $d_rail 1]]
foreach {net layer x1 y1 x2 y2} $labels {
    pin $net $layer $x1 $y1 $x2 $y2
}

# ------------------------------------------------------------ output --------
# The abstract hides everything but the ports. Magic's full rules follow
# for the log: the DRC style loads a CIF style of its own, so the GDS is
# written before it.
select top cell
gds write $out_dir/gamma_boost_core.gds
lef write $out_dir/gamma_boost_core.lef -hide

drc style drc(full)
drc check
drc catchup
puts "DRC errors: [drc list count total]"
foreach {why boxes} [drc listall why] {
    set places [lmap box [lrange $boxes 0 2] {lmap value $box {format %.2f [expr {$value / 200.0}]}}]
    puts "  $why: [llength $boxes] $places"
}
quit -noprompt
