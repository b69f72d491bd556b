#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# post_diff_tran.tcl  tone gain and power of the differential cell
# ----------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here raw.tcl]
source [file join $here post.tcl]
source [file join $here rf.tcl]
source [file join $here tone.tcl]

set folder [::meas::run_folder post_diff_tran $argv]

# ------------------------------------------------------------ timing --------
# A window of exactly 245 periods at 2.45 GHz that ends with the record, and
# the same window 200 ns earlier to check that the bias has settled.
set tone        2.45e9
set span        100e-9
set checkOffset 200e-9
set settledBias 0.005

::meas::report post_diff_tran {
    set plot [::meas::find_plot [::meas::read_raw [file join $folder diff_tran.raw]] \
        "Transient Analysis (linearized)"]
    set time   [::meas::real_vector $plot time]
    set source [::meas::real_vector $plot v(src)]
    set output [lmap plus [::meas::real_vector $plot v(rfoutp)] \
        minus [::meas::real_vector $plot v(rfoutn)] {expr {$plus - $minus}}]
    set supply [::meas::real_vector $plot v(vsrc)]
    set supplyCurrent [lmap value [::meas::real_vector $plot i(vsup)] {expr {-$value}}]

    set recordEnd [lindex $time end]
    set window [list [expr {$recordEnd - $span}] $recordEnd]
    set checkWindow [lmap t $window {expr {$t - $checkOffset}}]
    lassign $window t1 t2

    # bias settled before the window
    set drawn [::meas::average $time $supplyCurrent $t1 $t2]
    set early [::meas::average $time $supplyCurrent {*}$checkWindow]
    if {!(abs($drawn - $early) <= $settledBias * abs($drawn))} {
        error "supply current moves from $early A to $drawn A in the\
            $checkOffset s before the window, the bias has not settled"
    }

    # gain against half the open-circuit source amplitude
    set input [expr {[::meas::tone_amplitude $time $source $tone $t1 $t2] / 2.0}]
    set gain [::meas::db20 [expr {[::meas::tone_amplitude $time $output $tone $t1 $t2] / $input}]]

    # Power lines: the supply, the reference as pin current times vdd, en
    # and the two mode pins' drivers.
    set core [::meas::average_product $time $supply $supplyCurrent $t1 $t2]
    set pin [::meas::average $time [::meas::real_vector $plot i(vsense)] $t1 $t2]
    set vddLevel [::meas::average $time $supply $t1 $t2]
    set reference [expr {$pin * $vddLevel}]
    set enable [::meas::delivered_power $plot $time {ensrc ven} $t1 $t2]
    set pins [::meas::delivered_power $plot $time {hgsrc vhg lpsrc vlp} $t1 $t2]
    set power [expr {$core + $reference + $enable + $pins}]
    if {!($core > 0 && $pin > 0)} {
        error "supply power $core W or pin current $pin A is not positive"
    }

    set halfP [::meas::average $time [::meas::real_vector $plot i(vldp)] $t1 $t2]
    set halfN [::meas::average $time [::meas::real_vector $plot i(vldn)] $t1 $t2]

    list \
        gain_hg_db      $gain \
        power_hg_mw     [expr {$power * 1e3}] \
        power_core_mw   [expr {$core * 1e3}] \
        power_ref_mw    [expr {$reference * 1e3}] \
        power_en_mw     [expr {$enable * 1e3}] \
        power_pins_mw   [expr {$pins * 1e3}] \
        half_p_ma       [expr {$halfP * 1e3}] \
        half_n_ma       [expr {$halfN * 1e3}] \
        iref_ua         [expr {$pin * 1e6}] \
        core_over_iref  [expr {($halfP + $halfN) / $pin}]
}
