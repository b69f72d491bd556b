# ----------------------------------------------------------------------------
# netlist.tcl  input pair split out of the extracted core
# ----------------------------------------------------------------------------

namespace eval ::meas {
    variable nfet sky130_fd_pr__nfet_01v8
}

# Lines of one subcircuit, continuation lines joined, comments dropped:
# a dict with the .subckt line (head) and the element lines (body).
proc ::meas::read_subckt {path name} {
    set handle [open $path r]
    set text [read $handle]
    close $handle

    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {![llength $lines]} {
                error "$path: a continuation line starts the file"
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
            continue
        }
        lappend lines $line
    }

    set head ""
    set body {}
    foreach line $lines {
        set words [split [regsub -all {\s+} $line " "] " "]
        set keyword [string tolower [lindex $words 0]]
        if {$head eq ""} {
            if {$keyword eq ".subckt" && [lindex $words 1] eq $name} {
                set head $line
            }
            continue
        }
        if {$keyword eq ".ends"} {
            return [dict create head $head body $body]
        }
        lappend body $line
    }
    if {$head eq ""} {
        error "$path: no subcircuit $name"
    }
    error "$path: subcircuit $name has no .ends"
}

# An nfet instance line as a dict (name, drain, gate, source, bulk and its
# parameters), or an empty dict for any other element.
proc ::meas::parse_nfet {line} {
    variable nfet
    set words [regexp -all -inline {\S+} $line]
    if {[string toupper [string index $line 0]] ne "X" || [lindex $words 5] ne $nfet} {
        return {}
    }
    set device [dict create name [lindex $words 0] drain [lindex $words 1] \
        gate [lindex $words 2] source [lindex $words 3] bulk [lindex $words 4]]
    set parameters [dict create]
    foreach word [lrange $words 6 end] {
        if {![regexp {^([A-Za-z_]\w*)=(\S+)$} $word -> key value]} {
            error "$line: cannot read \"$word\""
        }
        dict set parameters [string tolower $key] $value
    }
    foreach key {w l} {
        if {![dict exists $parameters $key]} {
            error "$line: no $key"
        }
    }
    dict set device parameters $parameters
    return $device
}

# The same device with drain and source swapped, with their areas and
# perimeters.
proc ::meas::flip_nfet {device} {
    set parameters [dict get $device parameters]
    foreach {drainKey sourceKey} {ad as pd ps} {
        set drainValue  [expr {[dict exists $parameters $drainKey]  ? [dict get $parameters $drainKey]  : 0}]
        set sourceValue [expr {[dict exists $parameters $sourceKey] ? [dict get $parameters $sourceKey] : 0}]
        dict set parameters $drainKey $sourceValue
        dict set parameters $sourceKey $drainValue
    }
    set drain [dict get $device drain]
    dict set device drain [dict get $device source]
    dict set device source $drain
    dict set device parameters $parameters
    return $device
}

proc ::meas::nfet_line {name drain gate source bulk parameters} {
    variable nfet
    set words [list $name $drain $gate $source $bulk $nfet]
    dict for {key value} $parameters {
        lappend words $key=$value
    }
    join $words " "
}

# Splits the core into its input pair and the rest. Every nfet with its gate
# on the net gate belongs to the pair. The result holds m1 and m3 (devices
# turned so that their source is the net that classed them), the drain and
# source nets of each half, and rest (the other element lines). One half may
# be empty.
#
# A device that touches ground or source3 is M3, else one that touches
# source1 is M1. M3 decides first because a correct M1 finger touches only
# source1 and d, so a device across s1 and vss (or s1 and s3) is a slip.
# Classed as M3, the model puts it on d beside M3 and the agreement row shows
# the slip, whichever diffusion the extraction wrote first.
proc ::meas::split_pair {subckt {gate g} {source1 s1} {source3 s3} {ground vss}} {
    set m1 {}
    set m3 {}
    set rest {}
    set drains  [dict create m1 {} m3 {}]
    set sources [dict create m1 {} m3 {}]
    foreach line [dict get $subckt body] {
        set device [parse_nfet $line]
        if {![dict size $device] || [dict get $device gate] ne $gate} {
            lappend rest $line
            continue
        }

        set half ""
        foreach {net name} [list $ground m3 $source3 m3 $source1 m1] {
            if {[dict get $device source] eq $net} {
                set half $name
            } elseif {[dict get $device drain] eq $net} {
                set device [flip_nfet $device]
                set half $name
            }
            if {$half ne ""} {
                break
            }
        }
        if {$half eq ""} {
            error "pair device [dict get $device name] has no source on $source1, $source3 or $ground"
        }

        lappend $half $device
        foreach {key terminal} {drains drain sources source} {
            set net [dict get $device $terminal]
            if {$net ni [dict get [set $key] $half]} {
                dict lappend $key $half $net
            }
        }
    }
    if {![llength $m1] && ![llength $m3]} {
        error "the core holds no device with its gate on $gate"
    }
    dict create m1 $m1 m3 $m3 drains $drains sources $sources rest $rest
}

# The net of a subcircuit called name: the net itself, or the one net that a
# block instance owns under that name (xgm_s3 for s3), as the extraction
# names a net that is not labelled in the top cell.
proc ::meas::find_net {nets name} {
    if {$name in $nets} {
        return $name
    }
    set found [lsearch -all -inline -glob $nets "x*_$name"]
    switch -- [llength $found] {
        0       { error "no net $name" }
        1       { return [lindex $found 0] }
        default { error "more than one net $name: [join $found {, }]" }
    }
}

# M3's source net: the net called name (as find_net reads it), or else the
# one net besides drain, source1 and ground that a pair device touches. The
# extraction names an unlabelled net by its position when the layout does
# not match the schematic, as under a planted layout fault.
proc ::meas::find_source3 {subckt {name s3} {gate g} {drain d} {source1 s1} {ground vss}} {
    set nets [subckt_nets [dict get $subckt head] [dict get $subckt body]]
    if {![catch {find_net $nets $name} net]} {
        return $net
    }
    set others {}
    foreach line [dict get $subckt body] {
        set device [parse_nfet $line]
        if {![dict size $device] || [dict get $device gate] ne $gate} {
            continue
        }
        foreach terminal {drain source} {
            set net [dict get $device $terminal]
            if {$net ni [list $drain $source1 $ground] && $net ni $others} {
                lappend others $net
            }
        }
    }
    switch -- [llength $others] {
        0       { error "no net $name, and no pair device off $drain, $source1 and $ground" }
        1       { return [lindex $others 0] }
        default { error "no net $name, and pair devices on [join $others {, }]" }
    }
}

# One subcircuit of pair devices with ports d, g, s and b.
proc ::meas::pair_subckt {name devices} {
    set lines [list ".subckt $name d g s b"]
    foreach device $devices {
        lappend lines [nfet_line [dict get $device name] d g s b \
            [dict get $device parameters]]
    }
    lappend lines ".ends $name"
    join $lines \n
}

# Element lines with parallel nfet fingers merged into one instance with m=N
# and their mean areas and perimeters, so a simulation evaluates one device
# for each group. Devices with every terminal on one net are dropped. A
# device that already has m or nf fails, or with multiplied "keep" (a
# schematic, whose devices carry nf) stays as it is.
proc ::meas::merge_fingers {lines {multiplied fail}} {
    set merged {}
    set order {}
    foreach line $lines {
        set device [parse_nfet $line]
        if {![dict size $device]} {
            lappend merged $line
            continue
        }
        set nets [list [dict get $device drain] [dict get $device gate] \
            [dict get $device source] [dict get $device bulk]]
        if {[llength [lsort -unique $nets]] == 1} {
            continue
        }
        if {[string compare [dict get $device drain] [dict get $device source]] > 0} {
            set device [flip_nfet $device]
        }
        set parameters [dict get $device parameters]
        if {[dict exists $parameters m] || [dict exists $parameters nf]
                && [dict get $parameters nf] != 1} {
            if {$multiplied eq "keep"} {
                lappend merged $line
                continue
            }
            error "[dict get $device name]: already has a multiplier"
        }
        set key [list [dict get $device drain] [dict get $device gate] \
            [dict get $device source] [dict get $device bulk] \
            [dict get $parameters w] [dict get $parameters l]]
        if {![info exists group($key)]} {
            lappend order $key
            set group($key) {}
        }
        lappend group($key) $device
    }

    foreach key $order {
        set devices $group($key)
        set count [llength $devices]
        lassign $key drain gate source bulk width length
        set parameters [dict create w $width l $length]
        foreach area {ad as pd ps} {
            set sum 0.0
            foreach device $devices {
                set values [dict get $device parameters]
                if {[dict exists $values $area]} {
                    set sum [expr {$sum + [dict get $values $area]}]
                }
            }
            dict set parameters $area [format %.6g [expr {$sum / $count}]]
        }
        dict set parameters m $count
        lappend merged [nfet_line [dict get [lindex $devices 0] name] \
            $drain $gate $source $bulk $parameters]
    }
    return $merged
}

# Every net named in a subcircuit's ports and element lines. Elements are
# read by their kind: two nodes for R, C and L, four for an nfet or a model
# instance, and the words before the first parameter for X lines.
proc ::meas::subckt_nets {head lines} {
    set nets [lrange [regexp -all -inline {\S+} $head] 2 end]
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        switch -glob -- [string toupper [string index $line 0]] {
            R - C - L { set nodes [lrange $words 1 2] }
            N         { set nodes [lrange $words 1 end-1] }
            X {
                set nodes {}
                foreach word [lrange $words 1 end] {
                    if {[string first = $word] >= 0} {
                        break
                    }
                    lappend nodes $word
                }
                set nodes [lrange $nodes 0 end-1]
            }
            default { error "cannot read the nets of \"$line\"" }
        }
        foreach node $nodes {
            if {$node ni $nets} {
                lappend nets $node
            }
        }
    }
    return $nets
}
