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
    concat [::meas::stability_figures $folder diff_stab $bandLow $bandTop] \
        [::meas::isolation_figures $folder diff_stab $centre]
}
