#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# post_off.tcl  power-down currents of the supply and reference pins
# ----------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here raw.tcl]
source [file join $here post.tcl]
source [file join $here tone.tcl]

set folder [::meas::run_folder post_off $argv]

# last 200 ns of each 2 us case, long after the supply ramp
set window {1.8e-6 2.0e-6}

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

                # Both sources deliver negative current in ngspice's sense.
                set supply [expr {-[::meas::average $time \
                    [::meas::real_vector $plot i(vsup)] {*}$window]}]
                set reference [expr {-[::meas::average $time \
                    [::meas::real_vector $plot i(vref)] {*}$window]}]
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
    puts [join $lines \n]
    list \
        off_vdd_ua [expr {1e6 * [tcl::mathfunc::max {*}[dict get $worst vdd]]}] \
        off_ref_ua [expr {1e6 * [tcl::mathfunc::max {*}[dict get $worst ref]]}]
}
