#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# fom.tcl  figure of merit of the reference paper
# ----------------------------------------------------------------------------

namespace eval ::meas {}

# Equation 24 of "An improved cascode common-source LNA with inductive source
# degeneration for RF applications". The power gain enters as 10^(G/20), as
# the paper writes it, so the figure compares with the paper's table.
proc ::meas::fom_ghz {gainDb iip3Dbm nfDb pdcMw f0Ghz} {
    foreach value [list $gainDb $iip3Dbm $nfDb $pdcMw $f0Ghz] {
        if {![string is double -strict $value]} {
            error "\"$value\" is not a number"
        }
    }
    if {$nfDb <= 0 || $pdcMw <= 0 || $f0Ghz <= 0} {
        error "noise figure $nfDb dB, power $pdcMw mW and f0 $f0Ghz GHz must be positive"
    }
    expr {10.0 ** ($gainDb / 20.0) * 10.0 ** ($iip3Dbm / 10.0) * $f0Ghz
        / ((10.0 ** ($nfDb / 10.0) - 1.0) * $pdcMw)}
}

# The value of "name = value" in a bench log. The name must appear once.
proc ::meas::log_figure {path name} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set values [regexp -all -inline -line "^[regsub -all {\W} $name {\\&}] = (\\S+)\$" $text]
    if {[llength $values] != 2} {
        error "$path holds [expr {[llength $values] / 2}] lines of $name, not one"
    }
    set value [lindex $values 1]
    if {![string is double -strict $value]} {
        error "$path: $name is \"$value\""
    }
    return $value
}

# ------------------------------------------------------------ command -------
if {[file normalize [info script]] ne [file normalize $argv0]} {
    return
}

set usage "usage: fom.tcl LABEL gain=LOG:NAME s21=LOG:NAME iip3=LOG:NAME nf=LOG:NAME pdc=LOG:NAME"
if {[llength $argv] != 6} {
    puts stderr $usage
    exit 2
}
set f0Ghz 2.45

if {[catch {
    set label [lindex $argv 0]
    foreach argument [lrange $argv 1 end] {
        if {![regexp {^(gain|s21|iip3|nf|pdc)=(.+):([A-Za-z0-9_]+)$} $argument -> key path name]} {
            error "\"$argument\" is not KEY=LOG:NAME\n$usage"
        }
        set figure($key) [::meas::log_figure $path $name]
    }
    foreach key {gain s21 iip3 nf pdc} {
        if {![info exists figure($key)]} {
            error "no $key figure\n$usage"
        }
    }
    set fom [::meas::fom_ghz $figure(gain) $figure(iip3) $figure(nf) $figure(pdc) $f0Ghz]
    set fomS21 [::meas::fom_ghz $figure(s21) $figure(iip3) $figure(nf) $figure(pdc) $f0Ghz]
} message]} {
    puts stderr "fom: $message"
    exit 1
}

puts [format "%-10s gain %.2f dB, S21 %.2f dB, IIP3 %.2f dBm, NF %.2f dB, PDC %.2f mW, FoM %.3f GHz (gain), %.3f GHz (S21)" \
    $label $figure(gain) $figure(s21) $figure(iip3) $figure(nf) $figure(pdc) $fom $fomS21]
