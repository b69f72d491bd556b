#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# post_twotone.tcl  IIP3, product slopes and gain of both modes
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
    set figures {}

    foreach mode {hg hl} {
        foreach level {base raised} {
            set path [file join $folder twotone_${mode}_${level}.raw]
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
            set record($mode,$level) $result

            set floor 0.0
            foreach freq $emptyBins {
                set floor [expr {max($floor,
                    [::meas::tone_amplitude $time $output $freq $t1 $t2])}]
            }
            set floorDb($mode,$level) [expr {$floor > 0
                ? [::meas::db20 [expr {$floor / [dict get $result product]}]] : -400.0}]

            lappend figures \
                ${mode}_${level}_pin_dbm       $pin \
                ${mode}_${level}_tone1_mv      [expr {[dict get $result tone1] * 1e3}] \
                ${mode}_${level}_tone2_mv      [expr {[dict get $result tone2] * 1e3}] \
                ${mode}_${level}_im3_lower_mv  [expr {[dict get $result product1] * 1e3}] \
                ${mode}_${level}_im3_upper_mv  [expr {[dict get $result product2] * 1e3}] \
                ${mode}_${level}_iip3_dbm      [dict get $result iip3_dbm]

            # tone gain against half the open-circuit amplitude
            if {$level eq "base"} {
                set drive [expr {sqrt($drive1 * $drive2) / 2.0}]
                set gain($mode) [::meas::db20 [expr {[dict get $result tone] / $drive}]]
            }
        }
        lassign [::meas::product_slopes $record($mode,base) $record($mode,raised)] \
            slope($mode,lower) slope($mode,upper)
    }

    set iip3Hg [dict get $record(hg,base) iip3_dbm]
    set iip3Hl [dict get $record(hl,base) iip3_dbm]
    concat [list \
        iip3_hg_dbm          $iip3Hg \
        iip3_hl_dbm          $iip3Hl \
        iip3_step_db         [expr {$iip3Hl - $iip3Hg}] \
        gain_hg_db           $gain(hg) \
        gain_hl_db           $gain(hl) \
        im3_slope_hg_lower   $slope(hg,lower) \
        im3_slope_hg_upper   $slope(hg,upper) \
        im3_slope_hl_lower   $slope(hl,lower) \
        im3_slope_hl_upper   $slope(hl,upper) \
        floor_hg_db          [expr {max($floorDb(hg,base), $floorDb(hg,raised))}] \
        floor_hl_db          [expr {max($floorDb(hl,base), $floorDb(hl,raised))}]] \
        $figures
}
