# ----------------------------------------------------------------------------
# tone.tcl  tone amplitude and averages from transient records
# ----------------------------------------------------------------------------

namespace eval ::meas {}

# ----------------------------------------------------------------------------
# Window
# ----------------------------------------------------------------------------

# Sample indices for t1 <= t < t2 on a uniform time scale. A record that is
# not uniform (not linearized) or does not cover the window is an error.
proc ::meas::window {time t1 t2} {
    set count [llength $time]
    if {$count < 3} {
        error "time scale has only $count points"
    }
    if {!($t2 > $t1)} {
        error "empty window $t1 to $t2"
    }
    set start [lindex $time 0]
    set step [expr {([lindex $time end] - $start) / ($count - 1)}]
    if {!($step > 0)} {
        error "time scale does not increase"
    }
    if {$t1 < $start - 0.5 * $step || $t2 > [lindex $time end] + 0.5 * $step} {
        error "window $t1 to $t2 lies outside the record"
    }
    set first [expr {int(round(($t1 - $start) / $step))}]
    set last [expr {int(round(($t2 - $start) / $step)) - 1}]

    # three samples of the record, and every sample of the window, since one
    # out of step biases the tone
    set indices [list 1 [expr {$count / 2}] [expr {$count - 1}]]
    for {set index $first} {$index <= $last} {incr index} {
        lappend indices $index
    }
    foreach index $indices {
        set expected [expr {$start + $index * $step}]
        if {abs([lindex $time $index] - $expected) > 1e-3 * $step} {
            error "time scale is not uniform near sample $index"
        }
    }
    return [list $first $last $step]
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

# Peak amplitude of the component at freq, by a single-bin DFT. The window
# must hold a whole number of periods, or leakage from the other tones and
# the dc level would bias the result.
proc ::meas::tone_amplitude {time values freq t1 t2} {
    lassign [window $time $t1 $t2] first last step
    set periods [expr {($last - $first + 1) * $step * $freq}]
    if {$periods < 2 || abs($periods - round($periods)) > 0.01} {
        error "window holds [format %.3f $periods] periods of $freq Hz"
    }
    set omega [expr {2.0 * acos(-1) * $freq}]
    set real 0.0
    set imaginary 0.0
    for {set index $first} {$index <= $last} {incr index} {
        set value [lindex $values $index]
        set phase [expr {$omega * [lindex $time $index]}]
        set real [expr {$real + $value * cos($phase)}]
        set imaginary [expr {$imaginary + $value * sin($phase)}]
    }
    return [expr {2.0 * hypot($real, $imaginary) / ($last - $first + 1)}]
}

proc ::meas::average {time values t1 t2} {
    lassign [window $time $t1 $t2] first last
    set sum 0.0
    for {set index $first} {$index <= $last} {incr index} {
        set sum [expr {$sum + [lindex $values $index]}]
    }
    return [expr {$sum / ($last - $first + 1)}]
}

# Average of the product of two records, such as supply voltage and current.
proc ::meas::average_product {time first_values second_values t1 t2} {
    lassign [window $time $t1 $t2] first last
    set sum 0.0
    for {set index $first} {$index <= $last} {incr index} {
        set sum [expr {$sum + [lindex $first_values $index] * [lindex $second_values $index]}]
    }
    return [expr {$sum / ($last - $first + 1)}]
}

# Time from edge until the tone amplitude of successive windows stays within
# band dB of final up to stop, counted to the end of the first window of
# that run; empty if the last window is still outside the band.
proc ::meas::settle_time {time values tone edge stop final band window} {
    set settled {}
    for {set t1 $edge} {$t1 + $window <= $stop} {set t1 [expr {$t1 + $window}]} {
        set t2 [expr {$t1 + $window}]
        set amplitude [tone_amplitude $time $values $tone $t1 $t2]
        if {abs(20.0 * log10($amplitude / $final)) > $band} {
            set settled {}
        } elseif {$settled eq ""} {
            set settled $t2
        }
    }
    if {$settled eq ""} {
        return {}
    }
    expr {$settled - $edge}
}

# First time after t0 at which values crosses level in the given direction
# (rise or fall), by linear interpolation.
proc ::meas::crossing {time values level direction t0} {
    set previous {}
    foreach t $time value $values {
        if {$t >= $t0 && $previous ne ""} {
            lassign $previous tp vp
            set rising [expr {$vp < $level && $value >= $level}]
            set falling [expr {$vp > $level && $value <= $level}]
            if {($direction eq "rise" && $rising) || ($direction eq "fall" && $falling)} {
                set crossing [expr {$tp + ($level - $vp) * ($t - $tp) / ($value - $vp)}]

                # the sample pair can straddle t0
                if {$crossing >= $t0} {
                    return $crossing
                }
            }
        }
        set previous [list $t $value]
    }
    error "no $direction crossing of $level after $t0"
}

# Average power that the sources of node and source pairs deliver, each as
# its node voltage times the current it delivers. ngspice counts a source's
# current from its plus node through it, so a source that delivers reads
# negative.
proc ::meas::delivered_power {plot time pairs t1 t2} {
    set total 0.0
    foreach {node source} $pairs {
        set voltage [real_vector $plot v($node)]
        set current [lmap value [real_vector $plot i($source)] {expr {-$value}}]
        set total [expr {$total + [average_product $time $voltage $current $t1 $t2]}]
    }
    return $total
}
