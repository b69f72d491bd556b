#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# diff_model.tcl  pair model of each differential half
# ----------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench model.tcl]

# ------------------------------------------------------------ options -------
# --whole yes adds the model runs of the whole cell (both halves, balun and
# the full quad) beside those of the halves, for the comparison record.
set diffOptions [dict create whole no]
if {[file normalize [info script]] eq [file normalize $argv0]} {
    foreach {key value} $argv {
        switch -- $key {
            --whole { dict set diffOptions whole $value }
            default { puts stderr "usage: diff_model.tcl ?--whole yes|no?"; exit 2 }
        }
    }
    if {[dict get $diffOptions whole] ni {yes no}} {
        puts stderr "diff_model.tcl: --whole is yes or no"
        exit 2
    }
}

# ------------------------------------------------------------ constants -----
set cellName  gamma_boost_diff_core
set halfName  gamma_boost_diff_half
set halves    {p n}
set diffModes {hg hl}

# Each half of the 1:1 balun sees 25 ohm and half of the 50 ohm source's
# open-circuit voltage.
set halfOhms  25.0

namespace eval ::diff {
    # cell ports that both halves share
    variable hubs {en lp hg iref vdd vss}

    # nets of one half, by their single-ended names, and the suffix that
    # names them in the cell
    variable halfNets {rfin s1 out rfout g d}
}

# ------------------------------------------------------------ netlist -------
# Every subcircuit of a netlist file, as a dict of name and the head and
# body that ::meas::read_subckt gives.
proc ::diff::read_subckts {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set subckts [dict create]
    foreach {match name} [regexp -all -inline -line -nocase {^\s*\.subckt\s+(\S+)} $text] {
        dict set subckts $name [::meas::read_subckt $path $name]
    }
    return $subckts
}

# Nodes, model and node positions of one element line. X lines end their
# nodes at the word before the first parameter, which names the model or
# subcircuit. R, L and C lines have two nodes.
proc ::diff::element {line} {
    set words [regexp -all -inline {\S+} $line]
    switch -- [string toupper [string index $line 0]] {
        X {
            set last 0
            while {$last + 1 < [llength $words]
                    && [string first = [lindex $words [expr {$last + 1}]]] < 0} {
                incr last
            }
            if {$last < 2} {
                error "cannot read the nodes of \"$line\""
            }
            set positions {}
            for {set index 1} {$index < $last} {incr index} {
                lappend positions $index
            }
            set model [lindex $words $last]
        }
        R - L - C {
            if {[llength $words] < 4} {
                error "cannot read \"$line\""
            }
            set positions {1 2}
            set model [string toupper [string index $line 0]]
        }
        default { error "cannot read the nodes of \"$line\"" }
    }
    set nodes [lmap index $positions {lindex $words $index}]
    dict create words $words positions $positions nodes $nodes model $model
}

# The line with its nodes renamed by map; a node that map lacks keeps its
# name, or gets prefix and an underscore before it when prefix is given.
proc ::diff::rename_nodes {line map {prefix ""}} {
    set element [element $line]
    set words [dict get $element words]
    foreach index [dict get $element positions] {
        set node [lindex $words $index]
        if {[dict exists $map $node]} {
            lset words $index [dict get $map $node]
        } elseif {$prefix ne "" && $node ne "0"} {
            lset words $index ${prefix}_$node
        }
    }
    join $words " "
}

# One subcircuit with every instance of the file's own subcircuits expanded,
# as a dict of head and body. An inner net of instance xgmp is named xgmp_s3,
# as the extraction names a net that is not labelled in the top cell.
proc ::diff::flatten {subckts name} {
    if {![dict exists $subckts $name]} {
        error "no subcircuit $name"
    }
    set head [dict get $subckts $name head]
    dict create head $head body [Expand $subckts $name {} "" 0]
}

proc ::diff::Expand {subckts name map prefix depth} {
    if {$depth > 20} {
        error "subcircuit $name nests too deep"
    }
    set lines {}
    foreach line [dict get $subckts $name body] {
        set element [element $line]
        set model [dict get $element model]
        if {[string toupper [string index $line 0]] ne "X" || ![dict exists $subckts $model]} {
            set renamed [rename_nodes $line $map $prefix]
            if {$prefix ne ""} {
                set words [regexp -all -inline {\S+} $renamed]
                set renamed [join [lreplace $words 0 0 "[lindex $words 0]_$prefix"] " "]
            }
            lappend lines $renamed
            continue
        }

        set words [dict get $element words]
        if {[llength $words] > [llength [dict get $element nodes]] + 2} {
            error "$line: instance parameters are not read"
        }
        set childHead [regexp -all -inline {\S+} [dict get $subckts $model head]]
        set ports [lrange $childHead 2 end]
        if {[lsearch -glob $ports *=*] >= 0} {
            error "subcircuit $model has parameters, which are not read"
        }
        set nodes [dict get $element nodes]
        if {[llength $ports] != [llength $nodes]} {
            error "$line: [llength $nodes] nodes for the [llength $ports] ports of $model"
        }
        set instance [lindex $words 0]
        set childPrefix [expr {$prefix eq "" ? $instance : "${prefix}_$instance"}]
        set childMap [dict create]
        foreach port $ports node $nodes {
            if {[dict exists $map $node]} {
                set node [dict get $map $node]
            } elseif {$prefix ne "" && $node ne "0"} {
                set node ${prefix}_$node
            }
            dict set childMap $port $node
        }
        lappend lines {*}[Expand $subckts $model $childMap $childPrefix [expr {$depth + 1}]]
    }
    return $lines
}

# Nets that conduct into each other through one element: drain and source
# of a transistor, both ends of a resistor, inductor or kit capacitor.
# Gates and bodies do not, nor do the extraction's wiring capacitances (C
# lines), which are only couplings.
proc ::diff::conduction {line} {
    set element [element $line]
    set nodes [dict get $element nodes]
    set model [string tolower [dict get $element model]]
    switch -glob -- $model {
        *fet*  { list [lindex $nodes 0] [lindex $nodes 2] }
        *res*  -
        *cap*  -
        r - l  { lrange $nodes 0 1 }
        c      { list }
        default { error "cannot class \"$line\"" }
    }
}

# Owner of every net that belongs to one half: a dict of net and p or n.
# Both halves are searched at once from their own nets, through conducting
# elements and never into a shared port. A net that both reach at the same
# step (the bias net between the two Rb2) is shared and stops the search,
# so the mirror and the feeds stay shared.
proc ::diff::owners {cell} {
    variable hubs
    variable halfNets
    set nets [::meas::subckt_nets [dict get $cell head] [dict get $cell body]]

    set neighbours [dict create]
    foreach line [dict get $cell body] {
        set pair [conduction $line]
        if {[llength $pair] == 2} {
            lassign $pair a b
            dict lappend neighbours $a $b
            dict lappend neighbours $b $a
        }
    }

    set owner [dict create]
    foreach half {p n} {
        set frontier($half) {}
        foreach net $halfNets {
            if {"$net$half" ni $nets} {
                error "the cell has no net $net$half"
            }
            dict set owner $net$half $half
            lappend frontier($half) $net$half
        }
    }
    while {[llength $frontier(p)] || [llength $frontier(n)]} {
        foreach half {p n} {
            set next($half) {}
            foreach net $frontier($half) {
                if {![dict exists $neighbours $net]} {
                    continue
                }
                foreach other [dict get $neighbours $net] {
                    if {$other in $hubs || $other eq "0" || [dict exists $owner $other]
                            || $other in $next($half)} {
                        continue
                    }
                    lappend next($half) $other
                }
            }
        }
        foreach half {p n} {
            set frontier($half) {}
        }
        foreach half {p n} other {n p} {
            foreach net $next($half) {
                if {$net in $next($other)} {
                    dict set owner $net shared
                } else {
                    dict set owner $net $half
                    lappend frontier($half) $net
                }
            }
        }
    }
    dict filter $owner value {[pn]}
}

# SPICE number with an optional scale suffix
proc ::diff::spice_number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 mil 25.4e-6 m 1e-3 u 1e-6 n 1e-9 p 1e-12
        f 1e-15 a 1e-18}
    if {![regexp -nocase {^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(t|g|meg|k|mil|m|u|n|p|f|a)?[a-z]*$} \
            $text -> number suffix]} {
        error "\"$text\" is not a number"
    }
    if {$suffix eq ""} {
        return [expr {double($number)}]
    }
    expr {$number * [dict get $scales [string tolower $suffix]]}
}

# One half of the flat cell as a single-ended core: the half's own elements
# with its nets under the single-ended names (gp as g, s1p as s1 and so
# on), and every shared element. The other half's elements go. A wiring
# capacitance between the two halves sees twice the half's swing in the
# differential mode, so it becomes twice its value from the half's net to
# vss.
proc ::diff::half_subckt {cell half name} {
    variable halfNets
    variable hubs
    set owner [owners $cell]
    set other [expr {$half eq "p" ? "n" : "p"}]
    set nets [::meas::subckt_nets [dict get $cell head] [dict get $cell body]]
    set map [dict create]
    foreach net $halfNets {
        if {$net in $nets} {
            error "the cell already has a net $net"
        }
        dict set map $net$half $net
    }

    set body {}
    foreach line [dict get $cell body] {
        set element [element $line]
        set sides [lsort -unique [lmap node [dict get $element nodes] {
            expr {[dict exists $owner $node] ? [dict get $owner $node] : "shared"}}]]
        if {$other ni $sides} {
            lappend body [rename_nodes $line $map]
            continue
        }
        if {$half ni $sides} {
            continue
        }
        if {[dict get $element model] ne "C"} {
            error "\"$line\" joins both halves"
        }
        set words [dict get $element words]
        set own [lindex $words 1]
        if {[dict get $owner $own] ne $half} {
            set own [lindex $words 2]
        }
        if {[dict exists $map $own]} {
            set own [dict get $map $own]
        }
        lappend body [format "%s %s vss %.6g" [lindex $words 0] $own \
            [expr {2.0 * [spice_number [lindex $words 3]]}]]
    }
    dict create head ".subckt $name rfin s1 out rfout [join $hubs { }]" body $body
}

# Element count of each half, to show a cell whose halves differ
proc ::diff::half_counts {cell} {
    set owner [owners $cell]
    set counts [dict create p 0 n 0]
    foreach line [dict get $cell body] {
        set sides {}
        foreach node [dict get [element $line] nodes] {
            if {[dict exists $owner $node]} {
                lappend sides [dict get $owner $node]
            }
        }
        foreach half [lsort -unique $sides] {
            dict incr counts $half
        }
    }
    return $counts
}

proc ::diff::subckt_text {subckt comment} {
    set name [lindex [regexp -all -inline {\S+} [dict get $subckt head]] 1]
    join [list "* $comment" [dict get $subckt head] {*}[dict get $subckt body] ".ends $name"] \n
}

# ------------------------------------------------------------ measures ------
# Intercept of a half referred to the 50 ohm side of the 1:1 balun. Each half
# takes half of the power available there, so a half's figure is 3.01 dB
# below the cell's.
proc ::diff::balanced_dbm {halfDbm} {
    if {![string is double -strict $halfDbm] || $halfDbm != $halfDbm
            || abs($halfDbm) == Inf} {
        error "intercept \"$halfDbm\" is not a number"
    }
    expr {$halfDbm + 10.0 * log10(2.0)}
}

# ------------------------------------------------------------ whole cell ----
# The flat cell with both pairs replaced by the model, each half on its own
# card (gb_pair_model_p and gb_pair_model_n).
proc ::diff::whole_model_core {cell} {
    set rest $cell
    set lines {}
    foreach half {p n} {
        set source3 [::meas::find_source3 $cell xgm${half}_s3 g$half d$half s1$half vss]
        set split [::meas::split_pair $rest g$half s1$half $source3 vss]
        check_pair_nets $split d$half s1$half $source3
        dict set rest body [dict get $split rest]
        lappend lines "npair$half d$half g$half s1$half $source3 vss gb_pair_model_$half"
    }
    set merged [::meas::merge_fingers [dict get $rest body] keep]
    dict create head [dict get $cell head] body [concat $merged $lines]
}

proc run_whole {folder header flatPath modelPath modelNets cores osdi} {
    set whole [dict create folder $folder header $header modelPath $modelPath osdi $osdi \
        network [dict get [lindex $cores 0] network] gainDeck diff_cell_gain.sp \
        twotoneDeck diff_cell_twotone.sp ohms $::sourceOhms]

    # cards of both halves in one file per mode
    foreach mode $::diffModes {
        set cards {}
        foreach job $cores half $::halves {
            lappend cards [string map [list "gb_pair_model " "gb_pair_model_$half "] \
                [read_file [dict get $job $mode cardPath]]]
        }
        set cardPath [file join $folder card_$mode.spice]
        write_file $cardPath [join $cards \n]
        dict set whole $mode cardPath $cardPath
    }

    # transistors, both modes at once
    set runs {}
    foreach mode $::diffModes {
        lappend runs [list [file join $folder transistor_$mode] diff_cell_gain.sp \
            [setup_lines $header [list $flatPath] \
                [mode_parameters $mode [dict create network [dict get $whole network]]]]]
    }
    foreach mode $::diffModes result [run_decks $runs] {
        lassign [printed [lindex $result 0] {op_d gain_db}] d gain
        dict set whole $mode transistorGain $gain
        dict set whole $mode guess [node_voltages [file join $folder transistor_$mode op.raw] \
            $modelNets {dp gp dn gn}]
    }

    set cores [list $whole]
    foreach mode $::diffModes {
        run_agreement cores $mode
    }
    set whole [lindex $cores 0]
    set twoTones {}
    foreach mode $::diffModes {
        lappend twoTones [list $whole $mode $::baseLevel twotone_$mode]
    }
    foreach mode $::diffModes result [run_two_tones $twoTones] {
        dict set whole $mode record [lindex $result 0]
        dict set whole $mode seconds [lindex $result 1]
    }
    return $whole
}

# ------------------------------------------------------------ bench ---------
if {[file normalize [info script]] ne [file normalize $argv0]} {
    return
}

::meas::report diff_model {
    set started [clock milliseconds]
    set folder  [file normalize [environment SIGNOFF_DIR]]
    set header  [file normalize [environment SIGNOFF_HEADER]]
    set netlist [file normalize [environment SIGNOFF_NETLIST]]
    set network [list [file join $root bench lib gb_network.spice] \
        [file join $root bench lib gb_diff_network.spice]]
    set osdi [compile_model $folder]

    # ------------------------------------------------------------ halves ----
    # The schematic comes as blocks and the extraction flat, so both are
    # flattened alike.
    set cell [::diff::flatten [::diff::read_subckts $netlist] $cellName]
    set flatPath [file join $folder cell_flat.spice]
    write_file $flatPath [::diff::subckt_text $cell "cell_flat.spice  $cellName flattened, written by bench/diff_model.tcl"]
    set counts [::diff::half_counts $cell]
    if {[dict get $counts p] != [dict get $counts n]} {
        puts stderr "diff_model: the halves hold [dict get $counts p] and [dict get $counts n] elements"
    }

    set cores {}
    foreach half $halves {
        set halfFolder [file join $folder half_$half]
        file mkdir $halfFolder
        set halfPath [file join $halfFolder half.spice]
        write_file $halfPath [::diff::subckt_text [::diff::half_subckt $cell $half $halfName] \
            "half.spice  half $half of $cellName, written by bench/diff_model.tcl"]
        lappend cores [prepare_core [core_job $halfFolder $header $halfPath $halfName $osdi \
            [dict create network $network gainDeck diff_gain.sp \
                twotoneDeck diff_twotone.sp ohms $halfOhms multiplied keep]]]
    }

    # ------------------------------------------------------------ runs ------
    foreach mode $diffModes {
        run_transistors cores $mode
    }
    foreach mode $diffModes {
        run_fits cores $mode
    }
    foreach mode $diffModes {
        run_agreement cores $mode
    }

    # The tones are given at the 50 ohm side, and the half deck drives half
    # of that source's voltage behind 25 ohm.
    set twoTones {}
    set labels {}
    foreach mode $diffModes {
        foreach job $cores half $halves {
            lappend twoTones [list $job $mode $baseLevel twotone_$mode]
            lappend labels $mode,$half
        }
    }
    foreach label $labels result [run_two_tones $twoTones] {
        lassign [split $label ,] mode half
        set iip3($mode,$half) [::diff::balanced_dbm [dict get [lindex $result 0] iip3_dbm]]
        set seconds($mode,$half) [lindex $result 1]
    }

    # ------------------------------------------------------------ figures ---
    # Rows judge every value under a name, so the names without the half
    # carry one value for each half, p first.
    set figures {}
    foreach mode $diffModes {
        foreach job $cores {
            lappend figures gain_err_${mode}_db [dict get $job $mode gainError]
        }
    }
    foreach mode $diffModes {
        foreach half $halves {
            lappend figures iip3_${mode}_dbm $iip3($mode,$half)
        }
    }
    foreach half $halves {
        lappend figures iip3_step_db [expr {$iip3(hl,$half) - $iip3(hg,$half)}]
    }
    foreach job $cores half $halves {
        foreach mode $diffModes {
            set fit [dict get $job $mode fit]
            lappend figures \
                gain_${mode}_${half}_transistor_db [dict get $job $mode transistorGain] \
                gain_${mode}_${half}_model_db      [dict get $job $mode modelGain] \
                iip3_${mode}_${half}_dbm           $iip3($mode,$half) \
                id_m1_${mode}_${half}_ma           [expr {1e3 * [dict get $fit currents m1]}] \
                id_m3_${mode}_${half}_ma           [expr {1e3 * [dict get $fit currents m3]}] \
                gm_m1_${mode}_${half}_ms           [expr {1e3 * [dict get $fit coefficients gm_m1]}] \
                gm_m3_${mode}_${half}_ms           [expr {1e3 * [dict get $fit coefficients gm_m3]}] \
                op_d_error_${mode}_${half}_mv      [expr {1e3 * abs([dict get $job $mode modelD] - [dict get $job $mode op d])}]
        }
    }

    set timing {}
    foreach mode $diffModes {
        foreach half $halves {
            lappend timing "twotone_${mode}_${half}_s $seconds($mode,$half)"
        }
    }

    # ------------------------------------------------------------ whole -----
    if {[dict get $diffOptions whole] eq "yes"} {
        set wholeFolder [file join $folder whole]
        file mkdir $wholeFolder
        set modelCore [::diff::whole_model_core $cell]
        set modelPath [file join $wholeFolder model_core.spice]
        write_file $modelPath [::diff::subckt_text $modelCore \
            "model_core.spice  $cellName with the pair model in both halves, written by bench/diff_model.tcl"]
        set whole [run_whole $wholeFolder $header $flatPath $modelPath \
            [::meas::subckt_nets [dict get $modelCore head] [dict get $modelCore body]] $cores $osdi]
        foreach mode $diffModes {
            lappend figures \
                gain_${mode}_whole_transistor_db [dict get $whole $mode transistorGain] \
                gain_${mode}_whole_model_db      [dict get $whole $mode modelGain] \
                gain_err_${mode}_whole_db        [dict get $whole $mode gainError] \
                iip3_${mode}_whole_dbm           [dict get $whole $mode record iip3_dbm]
            lappend timing "twotone_${mode}_whole_s [dict get $whole $mode seconds]"
        }
    }

    lappend timing "bench_s [expr {([clock milliseconds] - $started) / 1000.0}]"
    write_file [file join $folder timing.txt] [join $timing \n]
    set figures
}
