#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# fom.test  tcltest suite of the figure of merit
# ----------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set testDir [file dirname [file normalize [info script]]]
set measDir [file join [file dirname $testDir] meas]

source [file join $measDir fom.tcl]

set scratchRoot /tmp
if {[info exists env(TMPDIR)] && [file isdirectory $env(TMPDIR)]} {
    set scratchRoot $env(TMPDIR)
}
set scratch [file join $scratchRoot fom-test-[pid]]
file delete -force $scratch
file mkdir $scratch

proc writeLog {name text} {
    set path [file join $::scratch $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# ----------------------------------------------------------------------------
# Equation 24
# ----------------------------------------------------------------------------

# The paper's table gives 7.46 GHz for its LNA and 5.39 GHz for the
# conventional cascode from the figures typed in below.
test fom-1.1 {the reference paper's LNA} -body {
    format %.2f [::meas::fom_ghz 15.55 0.84 2.42 3.2 2.45]
} -result 7.46

test fom-1.2 {the reference paper's conventional cascode} -body {
    format %.2f [::meas::fom_ghz 13 0.84 2.48 3.2 2.45]
} -result 5.39

test fom-1.3 {6 dB more gain doubles the figure, double power halves it} -body {
    set base [::meas::fom_ghz 10 0 3 5 2.45]
    list [format %.4f [expr {[::meas::fom_ghz 16.0206 0 3 5 2.45] / $base}]] \
        [format %.4f [expr {[::meas::fom_ghz 10 0 3 10 2.45] / $base}]]
} -result {2.0000 0.5000}

test fom-1.4 {a zero noise figure fails} -body {
    ::meas::fom_ghz 10 0 0 5 2.45
} -returnCodes error -match glob -result {noise figure 0 dB*}

test fom-1.5 {a figure that is no number fails} -body {
    ::meas::fom_ghz 10 nan? 3 5 2.45
} -returnCodes error -result {"nan?" is not a number}

# ----------------------------------------------------------------------------
# Figures from bench logs
# ----------------------------------------------------------------------------

test fom-2.1 {a figure is read from its line} -body {
    set path [writeLog one.log "gain_hg_db = 21.1174\nnf_hg_db = 2.89577\n"]
    list [::meas::log_figure $path gain_hg_db] [::meas::log_figure $path nf_hg_db]
} -result {21.1174 2.89577}

test fom-2.2 {a name printed twice fails} -body {
    set path [writeLog twice.log "iip3_hg_dbm = 2.49\niip3_hg_dbm = 2.51\n"]
    ::meas::log_figure $path iip3_hg_dbm
} -returnCodes error -match glob -result {*holds 2 lines of iip3_hg_dbm, not one}

test fom-2.3 {a missing name fails} -body {
    set path [writeLog missing.log "gain_hl_db = 13.17\n"]
    ::meas::log_figure $path gain_hg_db
} -returnCodes error -match glob -result {*holds 0 lines of gain_hg_db, not one}

test fom-2.4 {a garbled value fails} -body {
    set path [writeLog garbled.log "power_hg_mw = 9.1x\n"]
    ::meas::log_figure $path power_hg_mw
} -returnCodes error -match glob -result {*power_hg_mw is "9.1x"}

test fom-2.5 {a missing log fails} -body {
    ::meas::log_figure [file join $scratch absent.log] gain_hg_db
} -returnCodes error -match glob -result {couldn't open*}

set failed $::tcltest::numTests(Failed)
cleanupTests
file delete -force $scratch
exit [expr {$failed > 0}]
