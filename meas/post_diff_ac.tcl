#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# post_diff_ac.tcl  gain, S11 and balance of the differential cell
# ----------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here raw.tcl]
source [file join $here post.tcl]
source [file join $here rf.tcl]
source [file join $here diff.tcl]

set folder [::meas::run_folder post_diff_ac $argv]

set centre  2.45e9
set bandLow 2.4e9
set bandTop 2.5e9
set z0      50.0

::meas::report post_diff_ac {
    foreach mode {hg hl lp} {
        set plots [::meas::read_raw [file join $folder diff_ac_$mode.raw]]
        set plot [::meas::find_plot $plots "AC Analysis"]
        set freqs [::meas::real_vector $plot frequency]
        set plus [::meas::vector $plot v(rfoutp)]
        set minus [::meas::vector $plot v(rfoutn)]
        set output [::meas::difference $plus $minus]
        set s11 [lmap vport [::meas::vector $plot v(port)] {
            ::meas::s11_from_port $vport
        }]

        # The source is 2 V open circuit behind 50 ohm, so the difference is
        # already the gain from half the open-circuit voltage.
        set gain($mode) [::meas::db20 [::meas::interp $freqs $output $centre]]
        set match($mode) [::meas::s11_worst_db $freqs $s11 $bandLow $bandTop]
        set zin [::meas::zin [::meas::interp $freqs $s11 $centre] $z0]
        set rezin($mode) [lindex $zin 0]
        set imzin($mode) [lindex $zin 1]
        set balance($mode) [::meas::imbalance [::meas::interp $freqs $plus $centre] \
            [::meas::interp $freqs $minus $centre]]

        # half p's own input, at its LG, against the grounded centre tap
        set half [::meas::cdiv [::meas::interp $freqs [::meas::vector $plot v(inp)] $centre] \
            [::meas::interp $freqs [::meas::vector $plot i(vinp)] $centre]]
        set rehalf($mode) [lindex $half 0]
    }

    list \
        gain_hg_db          $gain(hg) \
        gain_hl_db          $gain(hl) \
        gain_step_db        [expr {$gain(hg) - $gain(hl)}] \
        s11_hg_db           $match(hg) \
        s11_hl_db           $match(hl) \
        rezin_hg_ohm        $rezin(hg) \
        imzin_hg_ohm        $imzin(hg) \
        rezin_hl_ohm        $rezin(hl) \
        rezin_half_hg_ohm   $rehalf(hg) \
        rezin_half_hl_ohm   $rehalf(hl) \
        amp_imbalance_db    [lindex $balance(hg) 0] \
        phase_imbalance_deg [lindex $balance(hg) 1] \
        gain_lp_db          $gain(lp) \
        s11_lp_db           $match(lp)
}
