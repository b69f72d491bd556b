# ----------------------------------------------------------------------------
# diff.tcl  differential output, balance and common-mode decay
# ----------------------------------------------------------------------------

namespace eval ::meas {}

# ----------------------------------------------------------------------------
# Differential traces
# ----------------------------------------------------------------------------

proc ::meas::difference {plus minus} {
    if {[llength $plus] != [llength $minus]} {
        error "traces of [llength $plus] and [llength $minus] values"
    }
    lmap a $plus b $minus {csub $a $b}
}

# Amplitude imbalance in dB and phase imbalance in degrees from 180 of two
# complex outputs that should be equal and opposite. Both are magnitudes.
proc ::meas::imbalance {plus minus} {
    if {[cabs $minus] == 0.0 || [cabs $plus] == 0.0} {
        error "an output is zero, no balance"
    }
    lassign [cdiv $plus $minus] real imaginary
    set amplitude [expr {abs(20.0 * log10(hypot($real, $imaginary)))}]
    set degrees [expr {atan2($imaginary, $real) * 180.0 / acos(-1)}]
    list $amplitude [expr {180.0 - abs($degrees)}]
}

# ----------------------------------------------------------------------------
# Common-mode kick
# ----------------------------------------------------------------------------

# Envelope of values about its level before the kick: the largest deviation
# in each window of the given length. Returns the envelope delay after the
# kick over its largest value after the kick, and that largest value. The
# level is the mean of the window that ends at the kick.
proc ::meas::kick_decay {time values kick delay window} {
    if {!($delay > $window)} {
        error "delay $delay is not longer than the window $window"
    }
    set level [average $time $values [expr {$kick - $window}] $kick]

    set peak 0.0
    set late ""
    for {set t1 $kick} {$t1 + $window <= $kick + $delay + $window * 0.5} \
            {set t1 [expr {$t1 + $window}]} {
        set envelope [Deviation $time $values $level $t1 [expr {$t1 + $window}]]
        set peak [expr {max($peak, $envelope)}]
    }
    set late [Deviation $time $values $level [expr {$kick + $delay}] \
        [expr {$kick + $delay + $window}]]
    if {!($peak > 0.0)} {
        error "no response to the kick"
    }
    list [expr {$late / $peak}] $peak
}

proc ::meas::Deviation {time values level t1 t2} {
    lassign [window $time $t1 $t2] first last
    set largest 0.0
    for {set index $first} {$index <= $last} {incr index} {
        set largest [expr {max($largest, abs([lindex $values $index] - $level))}]
    }
    return $largest
}

# ----------------------------------------------------------------------------
# Noise shares
# ----------------------------------------------------------------------------

# Sum of the shares whose generator name matches each group's pattern, from
# a list of name and share pairs. A group that matches nothing is an error,
# since a renamed bench part would otherwise read as noiseless.
proc ::meas::group_shares {shares groups} {
    set sums {}
    foreach {group pattern} $groups {
        set sum 0.0
        set found 0
        foreach item $shares {
            lassign $item name share
            if {[regexp -nocase -- $pattern $name]} {
                set sum [expr {$sum + $share}]
                incr found
            }
        }
        if {!$found} {
            error "no noise generator matches group $group ($pattern)"
        }
        lappend sums $group $sum
    }
    return $sums
}

# ----------------------------------------------------------------------------
# Decay
# ----------------------------------------------------------------------------

# Time constant of an exponential tail from its averages over two windows of
# the given span that start at t1 and t2. A tail that does not fall toward
# zero between them is an error.
proc ::meas::decay_time {time values t1 t2 span} {
    if {!($t2 > $t1)} {
        error "second window at $t2 does not follow the first at $t1"
    }
    set first [average $time $values $t1 [expr {$t1 + $span}]]
    set second [average $time $values $t2 [expr {$t2 + $span}]]
    if {!($first * $second > 0 && abs($second) < abs($first))} {
        error "no decay from $first to $second"
    }
    expr {($t2 - $t1) / log($first / $second)}
}
