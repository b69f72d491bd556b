#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# post_diff_stab.tcl  K, |D| and mu of the differential two-port
# ----------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here raw.tcl]
source [file join $here post.tcl]
source [file join $here rf.tcl]

set folder [::meas::run_folder post_diff_stab $argv]

set bandLow 0.1e9
set bandTop 10e9

# A deck's own write names the vectors s_1_1, a batch run with -r names
# them v(S_1_1), so both are looked up.
proc sparameter {plot name} {
    if {[lsearch -exact -nocase [dict get $plot names] $name] >= 0} {
        return [::meas::vector $plot $name]
    }
    ::meas::vector $plot v($name)
}

::meas::report post_diff_stab {
    set figures {}
    foreach mode {hg hl lp} {
        set plots [::meas::read_raw [file join $folder diff_stab_$mode.raw]]
        set plot [::meas::find_plot $plots "SP Analysis"]
        set freqs [::meas::real_vector $plot frequency]
        set traces {}
        foreach name {S_1_1 S_1_2 S_2_1 S_2_2} {
            lappend traces [sparameter $plot $name]
        }
        set stability($mode) [::meas::rollett $freqs {*}$traces $bandLow $bandTop]
    }

    foreach mode {hg hl lp} {
        lappend figures k_${mode}_min [dict get $stability($mode) kmin]
    }
    foreach mode {hg hl lp} {
        lappend figures k_${mode}_fmin_ghz \
            [expr {[dict get $stability($mode) fmin] / 1e9}]
    }
    foreach mode {hg hl lp} {
        lappend figures delta_${mode}_max [dict get $stability($mode) deltamax]
    }
    foreach mode {hg hl lp} {
        lappend figures mu_${mode}_min [dict get $stability($mode) mumin]
    }
    set figures
}
