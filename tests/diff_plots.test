#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# diff_plots.test  tcltest suite of the differential plot post
# ----------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set testDir [file dirname [file normalize [info script]]]
set measDir [file join [file dirname $testDir] meas]
set cases   [file join $testDir cases]

set scratchRoot /tmp
if {[info exists env(TMPDIR)] && [file isdirectory $env(TMPDIR)]} {
    set scratchRoot $env(TMPDIR)
}
set scratch [file join $scratchRoot diff-plots-test-[pid]]
file delete -force $scratch
file mkdir $scratch

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

proc closeMatch {expected actual} {
    set tolerance [lindex $expected 1]
    set expected [lrange $expected 2 end]
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach e $expected a $actual {
        if {[string is double -strict $e]} {
            if {![string is double -strict $a] || abs($e - $a) > $tolerance} {
                return 0
            }
        } elseif {$e ne $a} {
            return 0
        }
    }
    return 1
}

proc readBytes {path} {
    set channel [open $path rb]
    set content [read $channel]
    close $channel
    return $content
}

proc runPost {folder} {
    set out [file join $::scratch post.out]
    set err [file join $::scratch post.err]
    set status 0
    if {[catch {
        exec [info nameofexecutable] [file join $::measDir post_diff_plots.tcl] $folder \
            > $out 2> $err
    } message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error $message
        }
        set status [lindex $code 2]
    }
    list $status [readBytes $out] [readBytes $err]
}

proc figures {text} {
    set values {}
    foreach line [split [string trimright $text \n] \n] {
        if {[regexp {^([a-z0-9_]+) = (\S+)$} $line -> name value]} {
            lappend values $name $value
        }
    }
    return $values
}

# The differential ac cases hold their values over the sweep, the noise case
# is the single-ended one, and the S-parameter cases are the resistive
# networks of the single-ended suite (T of 50 ohm arms, T pad for S21).
proc plotCase {name {leave ""}} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    foreach {source target} {
        diff_ac/diff_ac_hg.raw diff_ac_hg.raw
        diff_ac/diff_ac_hl.raw diff_ac_hl.raw
        noise/noise.raw        diff_noise_hg.raw
        stab/stab_hg.raw       diff_stab_hg.raw
        stab/stab_hg.raw       diff_stab_hl.raw
        stab/stab_iso_hl.raw   diff_stab_centre_hg.raw
    } {
        if {$target ne $leave} {
            file copy -force [file join $::cases $source] [file join $folder $target]
        }
    }
    return $folder
}

# ----------------------------------------------------------------------------
# Post script
# ----------------------------------------------------------------------------

test diff-plots-1.1 {figures and curves of the case files} -setup {
    set ::env(SIGNOFF_TEMP) 125
} -body {
    set folder [plotCase plots]
    lassign [runPost $folder] status out err
    set hot [expr {398.15 / 290.0}]
    set gainHg [expr {20 * log10(hypot(5 - 4 * cos(190 * acos(-1) / 180),
        -4 * sin(190 * acos(-1) / 180)))}]
    set expected [list \
        gain_hg_db $gainHg \
        gain_hl_db [expr {20 * log10(2.0)}] \
        s11_hg_db  [expr {20 * log10(1.0 / 3)}] \
        s11_hl_db  [expr {20 * log10(1.0 / 3)}] \
        nf_hg_db   [expr {10 * log10(1 + $hot * 250 / 800)}] \
        k_hg_min   7.0 \
        k_hl_min   7.0 \
        s21_hg_db  [expr {20 * log10(0.5)}]]
    set rows {}
    foreach curve {diff_gain_hg diff_gain_hl diff_s11_hg diff_s11_hl diff_nf_hg diff_k_hg diff_k_hl} {
        set lines [split [string trim [readBytes [file join $folder $curve.dat]]] \n]
        lappend rows [expr {[llength [lsearch -all -inline -not -glob $lines #*]] > 0}]
    }
    list $status $err [closeMatch [concat tolerance 1e-4 $expected] [figures $out]] $rows
} -cleanup {
    unset -nocomplain ::env(SIGNOFF_TEMP)
} -result {0 {} 1 {1 1 1 1 1 1 1}}

test diff-plots-1.2 {a missing S21 file fails and writes no curve} -setup {
    set ::env(SIGNOFF_TEMP) 27
} -body {
    set folder [plotCase plots_nos21 diff_stab_centre_hg.raw]
    lassign [runPost $folder] status out err
    list [expr {$status != 0}] $out [string match {post_diff_plots: *diff_stab_centre_hg.raw*} $err] \
        [glob -nocomplain -directory $folder *.dat]
} -cleanup {
    unset -nocomplain ::env(SIGNOFF_TEMP)
} -result {1 {} 1 {}}

test diff-plots-1.3 {a missing high-linearity ac file fails} -setup {
    set ::env(SIGNOFF_TEMP) 27
} -body {
    set folder [plotCase plots_nohl diff_ac_hl.raw]
    lassign [runPost $folder] status out err
    list [expr {$status != 0}] $out [string match {post_diff_plots: *diff_ac_hl.raw*} $err]
} -cleanup {
    unset -nocomplain ::env(SIGNOFF_TEMP)
} -result {1 {} 1}

set failed $::tcltest::numTests(Failed)
cleanupTests
file delete -force $scratch
exit [expr {$failed > 0}]
