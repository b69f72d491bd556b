#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# post_diff_cm.tcl  common-mode decay after an in-phase kick
# ----------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here raw.tcl]
source [file join $here post.tcl]
source [file join $here tone.tcl]
source [file join $here diff.tcl]

set folder [::meas::run_folder post_diff_cm $argv]

# envelope read 200 ns after the kick, in 2 ns windows
set delay  200e-9
set window 2e-9

::meas::report post_diff_cm {
    set plot [::meas::find_plot [::meas::read_raw [file join $folder diff_cm.raw]] \
        "Transient Analysis (linearized)"]
    set time [::meas::real_vector $plot time]
    set tap  [::meas::real_vector $plot v(tap)]
    set kick [::meas::crossing $time $tap [expr {[lindex [lsort -real $tap] end] / 2.0}] rise 0]

    set figures {}
    foreach {node plus minus} {rfout v(rfoutp) v(rfoutn) out v(outp) v(outn)} {
        set common [lmap a [::meas::real_vector $plot $plus] \
            b [::meas::real_vector $plot $minus] {expr {($a + $b) / 2.0}}]
        lassign [::meas::kick_decay $time $common $kick $delay $window] ratio peak
        lappend figures cm_decay_$node $ratio cm_peak_${node}_mv [expr {$peak * 1e3}]
    }
    set figures
}
