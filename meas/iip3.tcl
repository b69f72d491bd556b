# ----------------------------------------------------------------------------
# iip3.tcl  third-order intercept from two-tone records
# ----------------------------------------------------------------------------

namespace eval ::meas {

    # A product more than 140 dB below the tones, or a tone as far below
    # the record's peak, is taken as absent. A record made by an ideal source
    # leaves more than that after the DFT.
    variable absentProduct 1e-7
}

# ----------------------------------------------------------------------------
# Intercept
# ----------------------------------------------------------------------------

# Input-referred intercept in dBm from the available input power of one tone,
# and the output amplitudes of the tone and of the product.
proc ::meas::intercept {pin_dbm tone product} {
    if {![string is double -strict $pin_dbm]} {
        error "input power \"$pin_dbm\" is not a number"
    }
    foreach {name value} [list tone $tone product $product] {
        if {![string is double -strict $value] || !($value > 0)} {
            error "$name amplitude \"$value\" is not positive"
        }
    }
    expr {$pin_dbm + 10.0 * log10($tone / $product)}
}

# ----------------------------------------------------------------------------
# Two-tone record
# ----------------------------------------------------------------------------

# Output amplitudes of both tones and of both third-order products, the
# tones' mean level in dB (tone), the larger product (product), and the
# intercept between those two. product1 is 2 f1 - f2 and product2 is 2 f2 - f1, in
# whichever order the tones are given.
proc ::meas::two_tone {time values f1 f2 t1 t2 pin_dbm} {
    variable absentProduct

    foreach freq [list $f1 $f2] {
        if {![string is double -strict $freq] || !($freq > 0)} {
            error "tone frequency \"$freq\" is not positive"
        }
    }

    # the four frequencies must fall on distinct bins of the window
    set span [expr {$t2 - $t1}]
    set p1 [expr {2.0 * $f1 - $f2}]
    set p2 [expr {2.0 * $f2 - $f1}]
    if {abs($f2 - $f1) * $span < 0.99} {
        error "tones $f1 and $f2 Hz are not distinct in a window of $span s"
    }
    if {!($p1 > 0 && $p2 > 0)} {
        error "third-order products of $f1 and $f2 Hz lie below zero frequency"
    }

    set tone1    [tone_amplitude $time $values $f1 $t1 $t2]
    set tone2    [tone_amplitude $time $values $f2 $t1 $t2]
    set product1 [tone_amplitude $time $values $p1 $t1 $t2]
    set product2 [tone_amplitude $time $values $p2 $t1 $t2]

    # tones far below the record's own peak are taken as absent
    lassign [window $time $t1 $t2] first last
    set peak 0.0
    foreach value [lrange $values $first $last] {
        set peak [expr {max($peak, abs($value))}]
    }
    foreach {freq value} [list $f1 $tone1 $f2 $tone2] {
        if {!($value > $absentProduct * $peak)} {
            error "no tone at $freq Hz ([format %.3g $value] against a peak of\
                [format %.3g $peak])"
        }
    }
    set tone [expr {sqrt($tone1 * $tone2)}]
    foreach {name value freq} [list product1 $product1 $p1 product2 $product2 $p2] {
        if {!($value > $absentProduct * $tone)} {
            error "no third-order product at $freq Hz\
                ([format %.3g $value] against tones of [format %.3g $tone])"
        }
    }

    set worst [expr {max($product1, $product2)}]
    dict create \
        f1       $f1 \
        f2       $f2 \
        pin_dbm  $pin_dbm \
        tone1    $tone1 \
        tone2    $tone2 \
        product1 $product1 \
        product2 $product2 \
        tone     $tone \
        product  $worst \
        iip3_dbm [intercept $pin_dbm $tone $worst]
}

# Available power of one tone in dBm from the source record: the mean of the
# two tones' open-circuit amplitudes behind a source resistance, as a list
# {pin_dbm amplitude1 amplitude2}. Tones more than 0.01 dB apart fail,
# because the intercept assumes equal tones.
proc ::meas::source_power {time input f1 f2 t1 t2 ohms} {
    set drive1 [tone_amplitude $time $input $f1 $t1 $t2]
    set drive2 [tone_amplitude $time $input $f2 $t1 $t2]
    if {!($drive1 > 0 && $drive2 > 0)} {
        error "source tones $drive1 and $drive2 V are not positive"
    }
    if {abs(20.0 * log10($drive1 / $drive2)) > 0.01} {
        error "source tones differ ($drive1 and $drive2 V)"
    }
    set amplitude [expr {sqrt($drive1 * $drive2)}]
    list [expr {10.0 * log10($amplitude * $amplitude / (8.0 * $ohms) / 1e-3)}] \
        $drive1 $drive2
}

# Slope in dB/dB of each product against the input tone power between two
# two_tone results at different levels, as a list {product1 product2}.
proc ::meas::product_slopes {first second} {
    foreach key {f1 f2} {
        if {[dict get $first $key] != [dict get $second $key]} {
            error "the two levels have different tones"
        }
    }
    set step [expr {[dict get $second pin_dbm] - [dict get $first pin_dbm]}]
    if {abs($step) < 0.1} {
        error "levels [dict get $first pin_dbm] and [dict get $second pin_dbm] dBm\
            are too close for a slope"
    }
    set slopes {}
    foreach key {product1 product2} {
        set low [dict get $first $key]
        set high [dict get $second $key]
        if {!($low > 0 && $high > 0)} {
            error "$key amplitudes $low and $high are not positive"
        }
        lappend slopes [expr {20.0 * log10($high / $low) / $step}]
    }
    return $slopes
}

# ----------------------------------------------------------------------------
# Compression
# ----------------------------------------------------------------------------

# Input level in dBm at which the tone gain has fallen 1 dB below small (dB).
# measure is a command prefix that takes a list of two levels and returns
# their gains in dB, so that a bench can run both at once. Levels rise from
# start in steps until one falls below the mark, then the bracket is cut in
# thirds down to resolution and the crossing is interpolated in it.
proc ::meas::compression_point {measure small {start -24.0} {step 2.0} {stop 10.0} {resolution 0.1}} {
    if {![string is double -strict $small] || $small != $small} {
        error "small-signal gain \"$small\" is not a number"
    }
    set mark [expr {$small - 1.0}]
    set below {}
    set above {}

    # bracket
    for {set level $start} {![llength $above]} {set level [expr {$level + 2.0 * $step}]} {
        if {$level > $stop} {
            error "the gain has not fallen 1 dB by $stop dBm"
        }
        CompressionStep $measure [list $level [expr {$level + $step}]] $mark below above
    }
    if {![llength $below]} {
        error "the gain at $start dBm is already 1 dB below its small-signal value"
    }

    # narrowing
    while {[lindex $above 0] - [lindex $below 0] > $resolution} {
        set low [lindex $below 0]
        set third [expr {([lindex $above 0] - $low) / 3.0}]
        CompressionStep $measure [list [expr {$low + $third}] [expr {$low + 2.0 * $third}]] \
            $mark below above
    }

    lassign $below level1 gain1
    lassign $above level2 gain2
    expr {$level1 + ($gain1 - $mark) * ($level2 - $level1) / ($gain1 - $gain2)}
}

# Gains of rising levels against the mark. The last level at or above it
# goes to below and the first under it to above, as {level gain}.
proc ::meas::CompressionStep {measure levels mark belowName aboveName} {
    upvar 1 $belowName below $aboveName above
    set gains [{*}$measure $levels]
    if {[llength $gains] != [llength $levels]} {
        error "[llength $gains] gains for [llength $levels] levels"
    }
    foreach level $levels gain $gains {
        if {![string is double -strict $gain] || $gain != $gain} {
            error "gain \"$gain\" at $level dBm is not a number"
        }
        if {$gain < $mark} {
            set above [list $level $gain]
            return
        }
        set below [list $level $gain]
    }
}
