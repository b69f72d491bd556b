#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# post_tran.tcl  gain, power and mode change from the transient bench
# ----------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here raw.tcl]
source [file join $here post.tcl]
source [file join $here rf.tcl]
source [file join $here tone.tcl]

set folder [::meas::run_folder post_tran $argv]

# ------------------------------------------------------------ timing --------
# Windows of exactly 245 periods at 2.45 GHz, placed from the record: the
# high-gain window ends 5 ns before the mode edge and the high-linearity
# window ends with the record. A second high-gain window 200 ns earlier
# checks that the bias has settled before anything is read.
set tone        2.45e9
set span        100e-9
set guard       5e-9
set checkOffset 200e-9
set settledBias 0.005
set stepWindow  20e-9
set settleBand  0.5

::meas::report post_tran {
    set plot [::meas::find_plot [::meas::read_raw [file join $folder tran.raw]] \
        "Transient Analysis (linearized)"]
    set time   [::meas::real_vector $plot time]
    set source [::meas::real_vector $plot v(src)]
    set rfout  [::meas::real_vector $plot v(rfout)]
    set hg     [::meas::real_vector $plot v(hg)]
    set supply [::meas::real_vector $plot v(vsrc)]

    # ngspice counts a source's current from its plus node through it, so
    # the supply delivers negative current and the 0 V sense sources read
    # positive.
    set supplyCurrent [lmap value [::meas::real_vector $plot i(vsup)] {expr {-$value}}]
    set coreCurrent   [::meas::real_vector $plot i(vild)]
    set refCurrent    [::meas::real_vector $plot i(viref)]

    set recordEnd [lindex $time end]
    set hlWindow [list [expr {$recordEnd - $span}] $recordEnd]
    set vddLevel [::meas::average $time $supply {*}$hlWindow]
    set edge [::meas::crossing $time $hg [expr {$vddLevel / 2.0}] fall 0]
    set hgWindow [list [expr {$edge - $guard - $span}] [expr {$edge - $guard}]]
    set checkWindow [lmap t $hgWindow {expr {$t - $checkOffset}}]

    # bias settled before the high-gain window
    foreach mode {hg hl} {
        set drawn($mode) [::meas::average $time $supplyCurrent {*}[set ${mode}Window]]
    }
    set early [::meas::average $time $supplyCurrent {*}$checkWindow]
    if {!(abs($drawn(hg) - $early) <= $settledBias * abs($drawn(hg)))} {
        error "supply current moves from $early A to $drawn(hg) A in the\
            $checkOffset s before the high-gain window, the bias has not settled"
    }

    # gain against half the open-circuit source amplitude
    foreach mode {hg hl} {
        lassign [set ${mode}Window] t1 t2
        set input [expr {[::meas::tone_amplitude $time $source $tone $t1 $t2] / 2.0}]
        set output($mode) [::meas::tone_amplitude $time $rfout $tone $t1 $t2]
        set gain($mode) [::meas::db20 [expr {$output($mode) / $input}]]
    }

    # power and mirror ratio in high gain
    lassign $hgWindow t1 t2
    set power [::meas::average_product $time $supply $supplyCurrent $t1 $t2]
    set core [::meas::average $time $coreCurrent $t1 $t2]
    set reference [::meas::average $time $refCurrent $t1 $t2]
    if {!($power > 0 && $core > 0 && $reference > 0)} {
        error "supply, core or reference current is not positive\
            ($power W, $core A, $reference A)"
    }

    # settling after the mode edge, in whole 49-period windows
    set settle [::meas::settle_time $time $rfout $tone $edge [lindex $hlWindow 1] \
        $output(hl) $settleBand $stepWindow]
    if {$settle eq ""} {
        error "high-linearity gain did not settle within $settleBand dB"
    }

    set figures [list \
        gain_hg_db      $gain(hg) \
        gain_hl_db      $gain(hl) \
        gain_step_db    [expr {$gain(hg) - $gain(hl)}] \
        power_hg_mw     [expr {$power * 1e3}] \
        supply_hg_ma    [expr {$drawn(hg) * 1e3}] \
        supply_hl_ma    [expr {$drawn(hl) * 1e3}] \
        core_over_iref  [expr {$core / $reference}] \
        core_ma         [expr {$core * 1e3}] \
        settle_hl_ns    [expr {$settle * 1e9}]]
}
