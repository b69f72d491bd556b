#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# post_diff_off.tcl  power-down currents of the differential cell
# ----------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here raw.tcl]
source [file join $here post.tcl]
source [file join $here tone.tcl]
source [file join $here diff.tcl]

set folder [::meas::run_folder post_diff_off $argv]

# ------------------------------------------------------------ timing --------
# The currents are read over the last 200 ns of each case. The bias time
# constant is taken from the reference-pin tail with the reference left on,
# between windows 100 ns and 300 ns after the en edge, and the reading must
# start at least ten time constants after the edge.
set span       200e-9
set tailFirst  100e-9
set tailSecond 300e-9
set tailSpan   50e-9
set leastTaus  10

::meas::report post_diff_off {
    set worst [dict create vdd {} ref {}]
    set taus {}
    set lines {}
    foreach ref {1 0} {
        foreach lp {0 1} {
            foreach hg {0 1} {
                set name diff_off_${ref}_${lp}_${hg}
                set plot [::meas::find_plot \
                    [::meas::read_raw [file join $folder $name.raw]] "Transient Analysis (linearized)"]
                set time [::meas::real_vector $plot time]
                set enable [::meas::real_vector $plot v(en)]
                set end [lindex $time end]
                set window [list [expr {$end - $span}] $end]
                set high [lindex [lsort -real $enable] end]
                set edge [::meas::crossing $time $enable [expr {$high / 2.0}] fall 0]

                # The supply delivers negative current in ngspice's sense, and
                # vsense reads the current into the pin as positive.
                set pinCurrent [::meas::real_vector $plot i(vsense)]
                set supply [expr {-[::meas::average $time \
                    [::meas::real_vector $plot i(vsup)] {*}$window]}]
                set reference [::meas::average $time $pinCurrent {*}$window]
                if {$ref} {
                    lappend taus [::meas::decay_time $time $pinCurrent \
                        [expr {$edge + $tailFirst}] [expr {$edge + $tailSecond}] $tailSpan]
                }
                lappend lines [format "reference %s, lp %s, hg %s: vdd %.4g uA, iref %.4g uA" \
                    [expr {$ref ? "on" : "off"}] $lp $hg [expr {$supply * 1e6}] \
                    [expr {$reference * 1e6}]]

                dict lappend worst vdd [expr {abs($supply)}]
                if {$ref} {
                    dict lappend worst ref [expr {abs($reference)}]
                }
            }
        }
    }

    set tau [tcl::mathfunc::max {*}$taus]
    set delay [expr {[lindex $window 0] - $edge}]
    if {$delay < $leastTaus * $tau} {
        error [format "currents read %.0f ns after en falls, under %d bias time\
            constants of %.0f ns" [expr {$delay * 1e9}] $leastTaus [expr {$tau * 1e9}]]
    }

    puts [join $lines \n]
    list \
        off_vdd_ua [expr {1e6 * [tcl::mathfunc::max {*}[dict get $worst vdd]]}] \
        off_ref_ua [expr {1e6 * [tcl::mathfunc::max {*}[dict get $worst ref]]}] \
        off_tau_ns [expr {$tau * 1e9}] \
        off_read_taus [expr {$delay / $tau}]
}
