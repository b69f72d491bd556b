#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# post_twotone.tcl  IIP3 and gain of one two-tone case
# ----------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here raw.tcl]
source [file join $here post.tcl]
source [file join $here rf.tcl]
source [file join $here tone.tcl]
source [file join $here iip3.tcl]

set folder [::meas::run_folder post_twotone $argv]

# ------------------------------------------------------------ timing --------
# Tones and window must agree with bench/twotone.sp. The 1 us window puts
# every tone, product and empty bin on a whole 1 MHz bin.
set lowTone  2.449e9
set highTone 2.451e9
set window   {250e-9 1250e-9}
set source   50.0

# Bins between the tones and the products hold no intermodulation product of
# any order, so what they show is the numerical and settling floor.
set emptyBins {2.448e9 2.450e9 2.452e9}

::meas::report post_twotone {
    lassign $window t1 t2

    # the mode comes from the run's own parameter, which signoff passes
    if {![info exists ::env(SIGNOFF_MODE_HG)]
            || $::env(SIGNOFF_MODE_HG) ni {0 1 0.0 1.0}} {
        error "SIGNOFF_MODE_HG does not give the mode of the run"
    }
    set modeHg [expr {int($::env(SIGNOFF_MODE_HG))}]

    set path [file join $folder twotone.raw]
    set plot [::meas::find_plot [::meas::read_raw $path] \
        "Transient Analysis (linearized)"]
    set time   [::meas::real_vector $plot time]
    set input  [::meas::real_vector $plot v(src)]
    set output [::meas::real_vector $plot v(rfout)]

    # input power of each tone from the source record itself
    if {[catch {::meas::source_power $time $input $lowTone $highTone \
            $t1 $t2 $source} power]} {
        error "$path: $power"
    }
    lassign $power pin drive1 drive2
    set result [::meas::two_tone $time $output $lowTone $highTone $t1 $t2 $pin]

    set floor 0.0
    foreach freq $emptyBins {
        set floor [expr {max($floor,
            [::meas::tone_amplitude $time $output $freq $t1 $t2])}]
    }

    # tone gain against half the open-circuit amplitude
    set drive [expr {sqrt($drive1 * $drive2) / 2.0}]
    list \
        mode_hg      $modeHg \
        pin_dbm      $pin \
        tone1_mv     [expr {[dict get $result tone1] * 1e3}] \
        tone2_mv     [expr {[dict get $result tone2] * 1e3}] \
        im3_lower_mv [expr {[dict get $result product1] * 1e3}] \
        im3_upper_mv [expr {[dict get $result product2] * 1e3}] \
        iip3_dbm     [dict get $result iip3_dbm] \
        gain_db      [::meas::db20 [expr {[dict get $result tone] / $drive}]] \
        floor_db     [expr {$floor > 0
            ? [::meas::db20 [expr {$floor / [dict get $result product]}]] : -400.0}]
}
