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
set centre  2.45e9

# |S12| at the centre is printed for the datasheet, where LO leakage at the
# mixer input reaches the antenna. No row judges it.
::meas::report post_stab {
    concat [::meas::stability_figures $folder stab $bandLow $bandTop] \
        [::meas::isolation_figures $folder stab $centre]
}
