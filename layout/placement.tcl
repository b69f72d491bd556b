# ----------------------------------------------------------------------------
# placement.tcl  drawing procedures shared by both cells' scripts
# ----------------------------------------------------------------------------

# ------------------------------------------------------------ sizes ---------
proc param {name key {default ""}} {
    global size
    if {$default ne "" && ![dict exists $size $name $key]} {return $default}
    return [dict get $size $name $key]
}

proc dbu {value} {return [expr {int(round($value * 200.0))}]}

# ------------------------------------------------------------ paint ---------
# A block drawn in another cell's coordinates is moved by (ox, oy).
set ox 0.0
set oy 0.0
proc setbox {x1 y1 x2 y2} {
    set x1 [expr {$x1 + $::ox}]
    set x2 [expr {$x2 + $::ox}]
    set y1 [expr {$y1 + $::oy}]
    set y2 [expr {$y2 + $::oy}]
    box values [dbu [expr {min($x1, $x2)}]] [dbu [expr {min($y1, $y2)}]] \
        [dbu [expr {max($x1, $x2)}]] [dbu [expr {max($y1, $y2)}]]
}

proc rect {layer x1 y1 x2 y2} {setbox $x1 $y1 $x2 $y2; paint $layer}
proc unpaint {layer x1 y1 x2 y2} {setbox $x1 $y1 $x2 $y2; erase $layer}

# Via cut centred on x, at the layer's minimum width
proc cut {layer x y1 y2} {
    set half [dict get {via1 0.13 via2 0.14} $layer]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# Metal from layer low to high over the box, with cuts inside it
proc stack {low high x1 y1 x2 y2} {
    set grow [expr {$high == 5 ? 0.15 : 0.06}]
    for {set level $low} {$level <= $high} {incr level} {
        set margin [expr {$level == $low || $level == $high ? $grow : 0.06}]
        rect metal$level [expr {$x1 - $margin}] [expr {$y1 - $margin}] \
            [expr {$x2 + $margin}] [expr {$y2 + $margin}]
    }
    for {set level $low} {$level < $high} {incr level} {
        rect via$level $x1 $y1 $x2 $y2
    }
}

# ------------------------------------------------------------ devices -----
# Generator cell centred on (x, y), turned a quarter clockwise or flipped
# east to west on request.
proc place {name device x y params {turn 0} {flip 0}} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$device $name {*}$params
    select cell $name
    if {$turn} {clockwise 90}
    if {$flip} {sideways}
    lassign [select bbox] x1 y1 x2 y2
    move e [expr {[dbu [expr {$x + $::ox}]] - ($x1 + $x2) / 2}]
    move n [expr {[dbu [expr {$y + $::oy}]] - ($y1 + $y2) / 2}]
    select clear
}

proc pin {net layer x1 y1 x2 y2} {
    global ports
    setbox $x1 $y1 $x2 $y2
    label $net c $layer
    set index [lsearch -exact $ports $net]
    if {$index < 0} return
    port make [expr {$index + 1}]
    if {$net eq "vdd"} {port use power}
    if {$net eq "vss"} {port use ground}
}

# MIM cell with its west edge at x and its top (or bottom) edge at y. The
# kit cell sets the plate 0.73 um west of the cell's centre and a metal4
# strip on the bottom plate at its east edge; flipped, both are mirrored.
proc cap {name key x y {edge top} {flip 0}} {
    global caps
    set w [param $key w]
    set l [param $key l]
    set cx [expr {$x + $w / 2.0 + 0.93}]
    set cy [expr {$edge eq "top" ? $y - $l / 2.0 - 0.2 : $y + $l / 2.0 + 0.2}]
    place $name cap_mim_m3_1 $cx $cy [list w $w l $l] 0 $flip
    set caps($name) [list $cx $cy $w $l $flip]
}

proc plate {name} {
    global caps
    lassign $caps($name) cx cy w l flip
    set west [expr {$flip ? -$w / 2.0 + 0.93 : -$w / 2.0 - 0.53}]
    set east [expr {$flip ? $w / 2.0 + 0.53 : $w / 2.0 - 0.93}]
    return [list [expr {$cx + $west}] [expr {$cy - $l / 2.0 + 0.2}] \
        [expr {$cx + $east}] [expr {$cy + $l / 2.0 - 0.2}]]
}
proc bottom {name} {
    global caps
    lassign $caps($name) cx cy w l
    return [list [expr {$cx - $w / 2.0 - 0.93}] [expr {$cy - $l / 2.0 - 0.2}] \
        [expr {$cx + $w / 2.0 + 0.93}] [expr {$cy + $l / 2.0 + 0.2}]]
}
proc centre {name} {lrange $::caps($name) 0 1}

# Metal4 from the top plate straight up or down to y
proc stub {name y} {
    lassign [plate $name] x1 y1 x2 y2
    if {$y > $y2} {
        rect metal4 $x1 [expr {$y2 - 0.2}] $x2 $y
    } else {
        rect metal4 $x1 $y $x2 [expr {$y1 + 0.2}]
    }
}

# Bottom plates side by side or one above the other, joined across the gap
proc join_plates {layer a b} {
    lassign [bottom $a] ax1 ay1 ax2 ay2
    lassign [bottom $b] bx1 by1 bx2 by2
    if {abs($ay1 - $by1) < 0.01} {
        rect $layer [expr {min($ax2, $bx2)}] [expr {max($ay1, $by1)}] \
            [expr {max($ax1, $bx1)}] [expr {min($ay2, $by2)}]
    } else {
        rect $layer [expr {max($ax1, $bx1)}] [expr {min($ay2, $by2)}] \
            [expr {min($ax2, $bx2)}] [expr {max($ay1, $by1)}]
    }
}

proc resistor {name key x y {turn 0}} {
    global resistors
    set l [expr {double([param $key l]) / [param $key split 1]}]
    place $name res_high_po_[param $key type] $x $y [list l $l guard 0] $turn
    set resistors($name) [list $x $y $l $turn]
}

# End pad of a resistor on metal1, widened for vias: end 0 is the south (or
# west) one.
proc pad {name end {width 0.8}} {
    global resistors
    lassign $resistors($name) x y l turn
    set sign [expr {$end ? 1 : -1}]
    set a [expr {$sign * ($l / 2.0 - 0.055)}]
    set b [expr {$sign * ($l / 2.0 + 2.05)}]
    set h [expr {$width / 2.0}]
    if {$turn} {
        set box [list [expr {$x + min($a, $b)}] [expr {$y - $h}] [expr {$x + max($a, $b)}] [expr {$y + $h}]]
    } else {
        set box [list [expr {$x - $h}] [expr {$y + min($a, $b)}] [expr {$x + $h}] [expr {$y + max($a, $b)}]]
    }
    rect metal1 {*}$box
    return $box
}

proc stripe_x {x nf k} {
    if {$nf == 1} {return [expr {$x + ($k == 0 ? -0.22 : 0.22)}]}
    return [expr {$x + ($k - $nf / 2.0) * 0.48}]
}
proc reach {nf} {return [expr {$nf * 0.24 + 0.94}]}
proc half {nf} {return [expr {$nf * 0.24 + 0.115}]}

proc stripe_via {x y1 y2} {
    rect metal1 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
    cut via1 $x [expr {$y1 + 0.05}] [expr {$y2 - 0.05}]
}

proc gate_buses {y w x1 x2} {
    set top [expr {$y + $w / 2.0 + 0.16}]
    set bottom [expr {$y - $w / 2.0 - 0.16}]
    rect metal1 $x1 $top $x2 [expr {$top + 0.7}]
    rect metal1 $x1 $bottom $x2 [expr {$bottom - 0.7}]
}

# Multi-finger device, even stripes on the lower rail and odd ones on the
# upper, gate buses over both contact rows and a side bar at each end
proc finger_row {name key x y lower upper {flip 0}} {
    set nf [param $key nf]
    set w  [param $key w]
    place $name nfet_01v8 $x $y [list w $w l [param $key l] nf $nf guard 0] 0 $flip
    for {set k 0} {$k <= $nf} {incr k} {
        stripe_via [stripe_x $x $nf $k] {*}[expr {$k % 2 ? $upper : $lower}]
    }
    set reach [reach $nf]
    gate_buses $y $w [expr {$x - $reach}] [expr {$x + $reach}]
    foreach end {-1 1} {
        rect metal1 [expr {$x + $end * ($reach - 0.5)}] [expr {$y - $w / 2.0 - 0.86}] \
            [expr {$x + $end * $reach}] [expr {$y + $w / 2.0 + 0.86}]
    }
}

proc tap_ring {x1 y1 x2 y2} {
    set w 0.6
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + $w}]  $x1 [expr {$y2 - $w}] $x2 $y2 \
            $x1 $y1 [expr {$x1 + $w}] $y2  [expr {$x2 - $w}] $y1 $x2 $y2] {
        rect psd $a $b $c $d
        rect locali $a $b $c $d
        rect psc [expr {$a + 0.215}] [expr {$b + 0.215}] [expr {$c - 0.215}] [expr {$d - 0.215}]
    }
}

proc ring_tie {x1 y1 x2 y2} {
    lassign [list [expr {min($x1, $x2)}] [expr {max($x1, $x2)}]] x1 x2
    rect metal1 [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]
    rect mcon $x1 $y1 $x2 $y2
    rect via1 [expr {$x1 - 0.045}] $y1 [expr {$x2 + 0.045}] $y2
}

# ------------------------------------------------------------ control row -
# Gate contact on top only, so sources drop straight onto the rail. The
# kit cell then sits 0.155 um above its diffusion's centre.
proc logic_fet {name key x} {
    global ctrl_y
    place $name nfet_01v8 $x [expr {$ctrl_y + 0.155}] [list w [param $key w] l [param $key l] nf 1 guard 0 botc 0]
}

proc to_rail {x y} {rect metal1 [expr {$x - 0.115}] [expr {$::rail_top - 0.05}] [expr {$x + 0.115}] $y}
proc track_via {x track} {cut via1 $x [expr {[lindex $track 0] + 0.07}] [expr {[lindex $track 1] - 0.07}]}
