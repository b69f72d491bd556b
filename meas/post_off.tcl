#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# post_off.tcl  power-down currents of the supply and reference pins
# ----------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here raw.tcl]
source [file join $here post.tcl]
source [file join $here tone.tcl]

set folder [::meas::run_folder post_off $argv]

# Last 400 ns of each case, checked against the 400 ns before it, so that a
# charging tail of the bias network is not read as leakage.
set span      400e-9
set settledBy 0.05
set floor     1e-9

# average of a source's delivered current over the last span of the record
proc settled_current {plot time source label} {
    global span settledBy floor
    set current [lmap value [::meas::real_vector $plot i($source)] {expr {-$value}}]
    set end [lindex $time end]
    set late [::meas::average $time $current [expr {$end - $span}] $end]
    set early [::meas::average $time $current [expr {$end - 2 * $span}] [expr {$end - $span}]]
    if {abs($late - $early) > max($floor, $settledBy * abs($late))} {
        error "$label: $source current moves from $early A to $late A over the\
            last [expr {2 * $span}] s, it has not settled"
    }
    return $late
}

::meas::report post_off {
    set worst [dict create vdd {} ref {}]
    set lines {}
    foreach ref {1 0} {
        foreach lp {0 1} {
            foreach hg {0 1} {
                set name off_${ref}_${lp}_${hg}
                set plot [::meas::find_plot \
                    [::meas::read_raw [file join $folder $name.raw]] "Transient Analysis (linearized)"]
                set time [::meas::real_vector $plot time]

                set supply [settled_current $plot $time vsup $name]
                set reference [settled_current $plot $time vsense $name]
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

    # every control pin open, reference on, printed beside the rows
    set plot [::meas::find_plot \
        [::meas::read_raw [file join $folder off_open.raw]] "Transient Analysis (linearized)"]
    set time [::meas::real_vector $plot time]
    set open [settled_current $plot $time vsup off_open]
    lappend lines [format "pins open, reference on: vdd %.4g uA" [expr {$open * 1e6}]]

    puts [join $lines \n]
    list \
        off_vdd_ua [expr {1e6 * [tcl::mathfunc::max {*}[dict get $worst vdd]]}] \
        off_ref_ua [expr {1e6 * [tcl::mathfunc::max {*}[dict get $worst ref]]}] \
        off_open_ua [expr {1e6 * abs($open)}]
}
