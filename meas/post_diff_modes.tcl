#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# post_diff_modes.tcl  wake-up of the differential cell
# ----------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here raw.tcl]
source [file join $here post.tcl]
source [file join $here rf.tcl]
source [file join $here tone.tcl]

set folder [::meas::run_folder post_diff_modes $argv]

# ------------------------------------------------------------ timing --------
# Windows of whole periods at 2.45 GHz. The final window ends with the
# record, and the settling scan uses 49-period windows.
set tone        2.45e9
set span        100e-9
set stepWindow  20e-9
set settleBand  0.5
set checkOffset 200e-9
set settledBias 0.005

::meas::report post_diff_modes {
    set plot [::meas::find_plot [::meas::read_raw [file join $folder diff_modes.raw]] \
        "Transient Analysis (linearized)"]
    set time   [::meas::real_vector $plot time]
    set source [::meas::real_vector $plot v(src)]
    set output [lmap plus [::meas::real_vector $plot v(rfoutp)] \
        minus [::meas::real_vector $plot v(rfoutn)] {expr {$plus - $minus}}]
    set enable [::meas::real_vector $plot v(ensrc)]
    set supply [::meas::real_vector $plot v(vsrc)]
    set supplyCurrent [lmap value [::meas::real_vector $plot i(vsup)] {expr {-$value}}]

    set recordEnd [lindex $time end]
    set hgWindow [list [expr {$recordEnd - $span}] $recordEnd]
    set vddLevel [::meas::average $time $supply {*}$hgWindow]
    set enEdge [::meas::crossing $time $enable [expr {$vddLevel / 2.0}] rise 0]

    # bias settled in the final window
    set drawn [::meas::average $time $supplyCurrent {*}$hgWindow]
    set early [::meas::average $time $supplyCurrent \
        {*}[lmap t $hgWindow {expr {$t - $checkOffset}}]]
    if {!(abs($drawn - $early) <= $settledBias * abs($drawn))} {
        error "supply current moves from $early A to $drawn A in the\
            $checkOffset s before the final window, the bias has not settled"
    }

    lassign $hgWindow t1 t2
    set input [expr {[::meas::tone_amplitude $time $source $tone $t1 $t2] / 2.0}]
    set final [::meas::tone_amplitude $time $output $tone $t1 $t2]
    set wake [::meas::settle_time $time $output $tone $enEdge $t2 \
        $final $settleBand $stepWindow]
    if {$wake eq ""} {
        error "high-gain tone did not settle within $settleBand dB after the en edge"
    }

    # The pin current is read through the 0 V source in series with it.
    set reference [::meas::average $time [::meas::real_vector $plot i(vsense)] $t1 $t2]
    set enCurrent [expr {-[::meas::average $time [::meas::real_vector $plot i(ven)] $t1 $t2]}]

    list \
        wake_up_ns   [expr {$wake * 1e9}] \
        gain_hg_db   [::meas::db20 [expr {$final / $input}]] \
        supply_hg_ma [expr {$drawn * 1e3}] \
        iref_ua      [expr {$reference * 1e6}] \
        en_hg_ua     [expr {$enCurrent * 1e6}]
}
