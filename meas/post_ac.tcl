#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# post_ac.tcl  gain, S11 and Re Zin from the AC benches
# ----------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here raw.tcl]
source [file join $here post.tcl]
source [file join $here rf.tcl]

set folder [::meas::run_folder post_ac $argv]

set centre  2.45e9
set bandLow 2.4e9
set bandTop 2.5e9
set z0      50.0

::meas::report post_ac {
    foreach mode {hg hl pin lp weak_hg weak_hl weak_lp} {
        set plots [::meas::read_raw [file join $folder ac_$mode.raw]]
        set plot [::meas::find_plot $plots "AC Analysis"]
        set freqs [::meas::real_vector $plot frequency]
        set rfout [::meas::vector $plot v(rfout)]
        set s11 [lmap vport [::meas::vector $plot v(port)] {
            ::meas::s11_from_port $vport
        }]

        # The source is 2 V open circuit behind 50 ohm, so v(rfout) is
        # already the gain from half the open-circuit voltage.
        set gain($mode) [::meas::db20 [::meas::interp $freqs $rfout $centre]]
        set match($mode) [::meas::s11_worst_db $freqs $s11 $bandLow $bandTop]
        set zin [::meas::zin [::meas::interp $freqs $s11 $centre] $z0]
        set rezin($mode) [lindex $zin 0]
    }

    set figures [list \
        gain_hg_db   $gain(hg) \
        gain_hl_db   $gain(hl) \
        gain_step_db [expr {$gain(hg) - $gain(hl)}] \
        gain_pin_db  $gain(pin) \
        gain_step_pin_db [expr {$gain(pin) - $gain(hl)}] \
        s11_hg_db    $match(hg) \
        s11_hl_db    $match(hl) \
        rezin_hg_ohm $rezin(hg) \
        rezin_hl_ohm $rezin(hl) \
        gain_lp_db   $gain(lp) \
        s11_lp_db    $match(lp) \
        rezin_lp_ohm $rezin(lp) \
        gain_en_low_db  $gain(weak_hg) \
        step_en_low_db  [expr {$gain(weak_hg) - $gain(weak_hl)}] \
        s11_en_low_hg_db $match(weak_hg) \
        s11_en_low_hl_db $match(weak_hl) \
        gain_en_low_lp_db $gain(weak_lp) \
        s11_en_low_lp_db $match(weak_lp)]
}
