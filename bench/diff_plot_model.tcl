#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# diff_plot_model.tcl  half p two-tone of the model at more levels
# ----------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here diff_model.tcl]

set levels {-40 -35 -25 -20}
set half   p

# ------------------------------------------------------------ base bench ----
# The model bench runs first, whole, and its figures pass through. Its half
# folders then hold the fitted model and the two-tone setup of each half.
if {[catch {exec tclsh [file join $here diff_model.tcl] >@ stdout 2>@ stderr} message]} {
    puts stderr "diff_plot_model: $message"
    exit 1
}

::meas::report diff_plot_model {
    set folder [file normalize [environment SIGNOFF_DIR]]
    set base [file join $folder half_$half twotone_hg]
    set setup [split [string trimright [read_file [file join $base setup.spice]] \n] \n]
    if {[llength [lsearch -all -regexp $setup {^\.param tone_dbm = }]] != 1} {
        error "$base/setup.spice does not hold one tone_dbm line"
    }
    if {![regexp -line {^osdi (.+)$} [read_file [file join $base .spiceinit]] -> osdi]} {
        error "$base/.spiceinit names no model library"
    }

    # Two decks at a time, as the model bench runs them.
    set records [list [two_tone_record [file join $base twotone.raw] $halfOhms]]
    for {set first 0} {$first < [llength $levels]} {incr first 2} {
        set runs {}
        foreach level [lrange $levels $first [expr {$first + 1}]] {
            set lines [lmap line $setup {
                if {[string match ".param tone_dbm = *" $line]} {
                    set line ".param tone_dbm = $level"
                }
                set line
            }]
            lappend runs [list [file join $folder half_$half twotone_hg_level_$level] \
                diff_twotone.sp $lines $osdi]
        }
        run_decks $runs
        foreach run $runs {
            lappend records [two_tone_record [file join [lindex $run 0] twotone.raw] $halfOhms]
        }
    }

    # Power per tone and intercept are referred to the 50 ohm side of the
    # balun, as the rows give them. The intercept is that of the base level.
    set rows {}
    foreach record $records {
        lappend rows [format "%.3f %.4f %.4f" \
            [::diff::balanced_dbm [dict get $record pin_dbm]] \
            [::meas::db20 [dict get $record tone]] \
            [::meas::db20 [dict get $record product]]]
    }
    set iip3 [::diff::balanced_dbm [dict get [lindex $records 0] iip3_dbm]]
    set rows [linsert [lsort -real -index 0 $rows] 0 "# iip3_dbm [format %.3f $iip3]"]
    write_file [file join $folder diff_twotone_hg.dat] [join $rows \n]

    list iip3_hg_${half}_curve_dbm $iip3
}
