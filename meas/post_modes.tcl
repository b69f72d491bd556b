#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# post_modes.tcl  wake-up, low-power settling and power
# ----------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here raw.tcl]
source [file join $here post.tcl]
source [file join $here rf.tcl]
source [file join $here tone.tcl]

set folder [::meas::run_folder post_modes $argv]

# ------------------------------------------------------------ timing --------
# Windows of whole periods at 2.45 GHz. The high-gain window ends 5 ns before
# the lp edge, the low-power window ends with the record, and the settling
# scan uses 49-period windows.
set tone        2.45e9
set span        100e-9
set guard       5e-9
set stepWindow  20e-9
set settleBand  0.5
set checkOffset 200e-9
set settledBias 0.005

::meas::report post_modes {
    set plot [::meas::find_plot [::meas::read_raw [file join $folder modes.raw]] \
        "Transient Analysis (linearized)"]
    set time   [::meas::real_vector $plot time]
    set source [::meas::real_vector $plot v(src)]
    set rfout  [::meas::real_vector $plot v(rfout)]
    set enable [::meas::real_vector $plot v(ensrc)]
    set low    [::meas::real_vector $plot v(lpsrc)]
    set supply [::meas::real_vector $plot v(vsrc)]
    set supplyCurrent [lmap value [::meas::real_vector $plot i(vsup)] {expr {-$value}}]

    set recordEnd [lindex $time end]
    set lpWindow [list [expr {$recordEnd - $span}] $recordEnd]
    set vddLevel [::meas::average $time $supply {*}$lpWindow]
    set enEdge [::meas::crossing $time $enable [expr {$vddLevel / 2.0}] rise 0]
    set lpEdge [::meas::crossing $time $low [expr {$vddLevel / 2.0}] rise $enEdge]
    set hgWindow [list [expr {$lpEdge - $guard - $span}] [expr {$lpEdge - $guard}]]

    # bias settled in both final windows
    foreach mode {hg lp} {
        set window [set ${mode}Window]
        set drawn($mode) [::meas::average $time $supplyCurrent {*}$window]
        set early [::meas::average $time $supplyCurrent \
            {*}[lmap t $window {expr {$t - $checkOffset}}]]
        if {!(abs($drawn($mode) - $early) <= $settledBias * abs($drawn($mode)))} {
            error "$mode supply current moves from $early A to $drawn($mode) A in the\
                $checkOffset s before its window, the bias has not settled"
        }
    }

    # tone gain against half the open-circuit source amplitude
    foreach mode {hg lp} {
        lassign [set ${mode}Window] t1 t2
        set input [expr {[::meas::tone_amplitude $time $source $tone $t1 $t2] / 2.0}]
        set output($mode) [::meas::tone_amplitude $time $rfout $tone $t1 $t2]
        set gain($mode) [::meas::db20 [expr {$output($mode) / $input}]]
    }

    # settling from each edge to its mode's final amplitude
    set wake [::meas::settle_time $time $rfout $tone $enEdge [lindex $hgWindow 1] \
        $output(hg) $settleBand $stepWindow]
    if {$wake eq ""} {
        error "high-gain tone did not settle within $settleBand dB after the en edge"
    }
    set settle [::meas::settle_time $time $rfout $tone $lpEdge [lindex $lpWindow 1] \
        $output(lp) $settleBand $stepWindow]
    if {$settle eq ""} {
        error "low-power tone did not settle within $settleBand dB after the lp edge"
    }

    # Supply, reference and the three pin drivers. The reference counts as
    # its pin current times the supply, whatever feeds the pin.
    set feeds {vsrc vsup vsrc vsense ensrc ven hgsrc vhg lpsrc vlp}
    foreach mode {hg lp} {
        set power($mode) [::meas::delivered_power $plot $time $feeds {*}[set ${mode}Window]]
        if {!($power($mode) > 0)} {
            error "$mode power $power($mode) W is not positive"
        }
    }
    set pinCurrent [lmap value [::meas::real_vector $plot i(vsense)] {expr {-$value}}]
    set reference [::meas::average $time $pinCurrent {*}$hgWindow]

    list \
        wake_up_ns     [expr {$wake * 1e9}] \
        settle_lp_ns   [expr {$settle * 1e9}] \
        gain_hg_db     $gain(hg) \
        gain_lp_db     $gain(lp) \
        power_hg_mw    [expr {$power(hg) * 1e3}] \
        power_lp_mw    [expr {$power(lp) * 1e3}] \
        supply_hg_ma   [expr {$drawn(hg) * 1e3}] \
        supply_lp_ma   [expr {$drawn(lp) * 1e3}] \
        iref_hg_ua     [expr {$reference * 1e6}]
}
