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
set centre  2.45e9

# |S12| at the centre is printed for the datasheet, where LO leakage at the
# mixer input reaches the antenna. No row judges it.
::meas::report post_diff_stab {
    set figures [::meas::stability_figures $folder diff_stab $bandLow $bandTop]
    foreach mode {hg hl lp} {
        set plots [::meas::read_raw [file join $folder diff_stab_iso_$mode.raw]]
        set plot [::meas::find_plot $plots "SP Analysis"]
        set s12 [::meas::interp [::meas::real_vector $plot frequency] \
            [::meas::Sparameter $plot S_1_2] $centre]
        lappend figures s12_${mode}_db [::meas::db20 $s12]
    }
    set figures
}
