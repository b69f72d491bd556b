#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# wiring.tcl  extracted wiring capacitance per net
# ----------------------------------------------------------------------------

# A capacitor between two signal nets counts on both, so the net rows add up
# to more than the total, which counts each capacitor once. The MIM devices
# are X lines and are not wiring.

if {[llength $argv] < 1 || [llength $argv] > 2} {
    puts stderr "usage: wiring.tcl netlist ?cell?"
    exit 2
}
lassign $argv path cell

source [file join [file dirname [file normalize [info script]]] netlist.tcl]

array set scale {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}

proc farads {text} {
    global scale
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?[a-z]*$} \
            $text -> number suffix]} {
        error "capacitor value \"$text\" is not a number"
    }
    if {$suffix eq ""} {
        return [expr {double($number)}]
    }
    expr {$number * $scale([string tolower $suffix])}
}

proc summarize {path cell} {
    set channel [open $path r]
    set content [read $channel]
    close $channel

    # cells of the file, and the one to read
    set cells [regexp -all -inline -line -nocase {^\s*\.subckt\s+(\S+)} $content]
    set cells [lmap {line name} $cells {set name}]
    if {![llength $cells]} {
        error "$path: no subcircuit"
    }
    if {$cell eq ""} {
        if {[llength $cells] != 1} {
            error "$path: [llength $cells] subcircuits ([join $cells {, }]), name one"
        }
        set cell [lindex $cells 0]
    }
    set lines [lmap line [dict get [::meas::read_subckt $path $cell] body] {
        regexp -all -inline {\S+} $line
    }]

    # parasitic capacitors
    set nets [dict create]
    set total 0.0
    set count 0
    foreach words $lines {
        if {![string match -nocase c* [lindex $words 0]]} {
            continue
        }
        if {[llength $words] < 4} {
            error "$path: capacitor line \"[join $words]\" has no value"
        }
        lassign $words name first second value
        regsub -nocase {^c=} $value {} value
        set value [farads $value]
        foreach net [lsort -unique [list $first $second]] {
            if {![dict exists $nets $net]} {
                dict set nets $net 0.0
            }
            dict set nets $net [expr {[dict get $nets $net] + $value}]
        }
        set total [expr {$total + $value}]
        incr count
    }
    if {!$count} {
        error "$path: subcircuit $cell holds no parasitic capacitor"
    }
    list $cell $count $nets $total
}

if {[catch {summarize $path $cell} result]} {
    puts stderr "wiring: $result"
    exit 1
}
lassign $result cell count nets total

puts "$cell, $count parasitic capacitors in $path"
puts [format "%-16s %10s" net fF]
foreach {net value} [lsort -real -decreasing -stride 2 -index 1 $nets] {
    puts [format "%-16s %10.2f" $net [expr {$value * 1e15}]]
}
puts [format "%-16s %10.2f" total [expr {$total * 1e15}]]
