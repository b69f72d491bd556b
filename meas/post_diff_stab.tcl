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

::meas::report post_diff_stab {
    ::meas::stability_figures $folder diff_stab $bandLow $bandTop
}
