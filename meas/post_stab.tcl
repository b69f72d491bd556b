#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# post_stab.tcl  Rollett K, |D| and mu from the S-parameter benches
# ----------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here raw.tcl]
source [file join $here post.tcl]
source [file join $here rf.tcl]

set folder [::meas::run_folder post_stab $argv]

set bandLow 0.1e9
set bandTop 10e9

::meas::report post_stab {
    ::meas::stability_figures $folder stab $bandLow $bandTop
}
