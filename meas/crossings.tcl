#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# crossings.tcl  figures and verdicts of the crossing runs
# ----------------------------------------------------------------------------

namespace eval ::crossings {
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

proc ::crossings::is_number {text} {
    variable number
    regexp $number $text
}

proc ::crossings::read_lines {path} {
    set channel [open $path r]
    set content [read $channel]
    close $channel
    set lines [split $content \n]
    if {[lindex $lines end] eq ""} {
        set lines [lrange $lines 0 end-1]
    }
    return $lines
}

# ----------------------------------------------------------------------------
# Configuration
# ----------------------------------------------------------------------------

# Only the keys that the table needs are read: the corners, and each row's
# figure, corners and samples. Other lines are left to signoff, which
# validates the whole file.
proc ::crossings::toml_value {text} {
    set text [string trim $text]
    if {[regexp {^"([^"\\]*)"\s*(#.*)?$} $text -> string]} {
        return $string
    }
    if {[regexp {^\[([^\]]*)\]\s*(#.*)?$} $text -> items]} {
        set values {}
        foreach item [split $items ,] {
            set item [string trim $item]
            if {$item eq ""} {
                continue
            }
            if {![regexp {^"([^"\\]*)"$} $item -> string]} {
                error "list item $item is not a plain string"
            }
            lappend values $string
        }
        return $values
    }
    if {[regexp {^([^#\s]+)\s*(#.*)?$} $text -> bare]
            && ([is_number $bare] || $bare in {true false})} {
        return $bare
    }
    error "value $text is not a string, number or list of strings"
}

proc ::crossings::read_config {path root {depth 0}} {
    if {$depth > 8} {
        error "includes nest deeper than 8 files at $path"
    }
    if {![file isfile $path]} {
        error "missing configuration $path"
    }

    set config [dict create file $path rows {} corners {} library {}]
    set section top
    set entry {}
    set lines [read_lines $path]
    lappend lines {[[end]]}
    set lineNumber 0
    foreach line $lines {
        incr lineNumber
        set line [string trim $line]
        if {[regexp {^\[\[?([A-Za-z_.]+)\]\]?\s*(#.*)?$} $line -> header]} {
            if {$section in {spec corner}} {
                if {![dict exists $entry name]} {
                    error "$path: a \[\[$section\]\] entry has no name"
                }
                set key [expr {$section eq "spec" ? "rows" : "corners"}]
                set name [dict get $entry name]
                if {[dict exists $config $key $name]} {
                    error "$path: $name is set twice"
                }
                dict set config $key $name $entry
            }
            set section $header
            set entry {}
            continue
        }
        if {![regexp {^([A-Za-z_]+)\s*=\s*(.*)$} $line -> key value]} {
            continue
        }

        set wanted [switch -exact -- $section {
            top     { list include }
            spec    { list name figure corners samples }
            corner  { list name process vdd temp res cap }
            library { list cells layout parasitics }
            default { list }
        }]
        if {$key ni $wanted} {
            continue
        }
        if {[catch {toml_value $value} parsed]} {
            error "$path line $lineNumber: $parsed"
        }
        if {$section eq "top"} {
            foreach included $parsed {
                set inner [read_config [file join $root $included] $root \
                        [expr {$depth + 1}]]
                foreach part {rows corners} {
                    dict for {name value} [dict get $inner $part] {
                        if {[dict exists $config $part $name]} {
                            error "$path: $name is set twice"
                        }
                        dict set config $part $name $value
                    }
                }
            }
        } elseif {$section eq "library"} {
            dict set config library $key $parsed
        } else {
            dict set entry $key $parsed
        }
    }
    return $config
}

# rows that a run of the bench at one corner prints, mismatch rows left out
proc ::crossings::bench_rows {config bench} {
    set rows {}
    dict for {name row} [dict get $config rows] {
        if {![dict exists $row figure]} {
            error "row $name has no figure"
        }
        if {[dict exists $row samples] && [dict get $row samples] > 0} {
            continue
        }
        if {[string match $bench.* [dict get $row figure]]} {
            lappend rows $name
        }
    }
    return $rows
}

# ----------------------------------------------------------------------------
# Logs
# ----------------------------------------------------------------------------

# A log holds the command line, the output of signoff sim and a status line,
# which the make target writes around it.
proc ::crossings::read_log {path bench corner} {
    if {![file isfile $path]} {
        error "missing log $path"
    }
    set lines [read_lines $path]
    if {[llength $lines] < 3} {
        error "$path: log is truncated"
    }

    set first [lindex $lines 0]
    if {![regexp {^command: (signoff sim \S+ (\S+) --corner (\S+) --samples 0)$} \
            $first -> command logBench logCorner]} {
        error "$path line 1: no command line: $first"
    }
    if {$logBench ne $bench || $logCorner ne $corner} {
        error "$path: log of $logBench at $logCorner, expected $bench at $corner"
    }
    set last [lindex $lines end]
    if {![regexp {^status: ([0-9]+) started: ([0-9.]+) ended: ([0-9.]+)$} \
            $last -> status started ended]
            || ![is_number $started] || ![is_number $ended]} {
        error "$path line [llength $lines]: no status line: $last"
    }

    set figures {}
    set rows {}
    set figureLines 0
    set footer {}
    set lineNumber 1
    foreach line [lrange $lines 1 end-1] {
        incr lineNumber
        set where "$path line $lineNumber"
        if {[string first "$bench $corner: " $line] == 0} {
            incr figureLines
            set text [string range $line [string length "$bench $corner: "] end]
            foreach pair [split $text ,] {
                set pair [string trim $pair]
                if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=(\S+)$} $pair -> name value]
                        || ![is_number $value]} {
                    error "$where: bench did not print figures: $text"
                }
                if {[dict exists $figures $name]} {
                    error "$where: figure $name is printed twice"
                }
                dict set figures $name $value
            }
        } elseif {[regexp {^row ([A-Za-z0-9_]+), (met|missed)(?: on the ([^:]+))?: (\S+)( [^ (]+)? \(([^)]+)\) at (\S+)$} \
                $line -> row verdict netlist value unit limit rowCorner]} {
            # signoff sim names no netlist when it runs the configured one
            if {$netlist eq ""} {
                set netlist "configured netlists"
            }
            if {![is_number $value]} {
                error "$where: row $row value $value is not a number"
            }
            if {$rowCorner ne $corner} {
                error "$where: row $row is judged at $rowCorner, not $corner"
            }
            if {[dict exists $rows $row]} {
                error "$where: row $row is judged twice"
            }
            dict set rows $row [dict create verdict $verdict netlist $netlist \
                    value $value unit [string trim $unit] limit $limit]
        } elseif {[regexp {^row ([A-Za-z0-9_]+), (.*)$} $line -> row rest]} {
            error "$where: row $row has no verdict: $rest"
        } elseif {[regexp {^Not a sign-off\. ([^;]+)} $line -> netlists]} {
            if {$footer ne ""} {
                error "$where: second closing line"
            }
            set footer $netlists
        } else {
            error "$where: line does not parse: $line"
        }
    }
    if {$figureLines != 1} {
        error "$path: $figureLines lines of figures, expected one"
    }
    if {$footer eq ""} {
        error "$path: signoff sim did not close its report"
    }

    # signoff sim exits 1 when a row is missed, and for nothing else here
    set missed 0
    dict for {row result} $rows {
        if {[dict get $result verdict] eq "missed"} {
            incr missed
        }
    }
    if {!($status == 0 && $missed == 0) && !($status == 1 && $missed > 0)} {
        error "$path: exit status $status with $missed rows missed"
    }

    dict create command $command status $status \
            seconds [expr {$ended - $started}] \
            figures $figures rows $rows netlists $footer
}

proc ::crossings::read_runs {folder benches corners} {
    set runs {}
    foreach bench $benches {
        foreach corner $corners {
            dict set runs $bench $corner \
                    [read_log [file join $folder $bench.$corner.log] $bench $corner]
        }
    }
    return $runs
}

proc ::crossings::read_info {path} {
    if {![file isfile $path]} {
        error "missing run record $path"
    }
    set info {}
    foreach line [read_lines $path] {
        if {![regexp {^(date|commit|started|ended|changed): ?(.*)$} $line -> key value]
                || ($key ne "changed" && [string trim $value] eq "")} {
            error "$path: line does not parse: $line"
        }
        dict set info $key [string trim $value]
    }
    foreach key {date commit changed started ended} {
        if {![dict exists $info $key]} {
            error "$path: no $key line"
        }
    }
    foreach key {started ended} {
        if {![is_number [dict get $info $key]]} {
            error "$path: $key is not a number"
        }
    }
    return $info
}

# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

proc ::crossings::table_line {cells} {
    return "| [join $cells { | }] |"
}

proc ::crossings::table_head {cells} {
    set rule [lmap cell $cells {string repeat - 3}]
    return "[table_line $cells]\n[table_line $rule]"
}

# A row bound to other corners (power_hg at tt) is judged by signoff sim all
# the same, so its verdict is kept and the row is marked.
proc ::crossings::row_scope {config row corners} {
    set row [dict get $config rows $row]
    if {![dict exists $row corners]} {
        return ""
    }
    set bound [dict get $row corners]
    foreach corner $corners {
        if {$corner in $bound} {
            return ""
        }
    }
    return " (at [join $bound {, }] only)"
}

# One line per figure and row that it bears on, a column per crossing.
# Every crossing must print the same figures and judge the same rows.
proc ::crossings::figure_table {config runs benches corners} {
    set lines [list [table_head [concat Figure Row Limit $corners]]]
    foreach bench $benches {
        set expected [bench_rows $config $bench]
        set names [dict keys [dict get $runs $bench [lindex $corners 0] figures]]
        foreach corner $corners {
            set run [dict get $runs $bench $corner]
            set printed [dict keys [dict get $run figures]]
            foreach name [concat $names $printed] {
                if {$name ni $printed || $name ni $names} {
                    error "$bench figure $name is not printed at every crossing"
                }
            }
            foreach row [dict keys [dict get $run rows]] {
                if {$row ni $expected} {
                    error "$bench at $corner judges row $row, which the configuration does not hold on $bench"
                }
            }
            foreach row $expected {
                if {![dict exists $run rows $row]} {
                    error "$bench at $corner gives no verdict on row $row"
                }
                set name [lindex [split [dict get $config rows $row figure] .] 1]
                if {![dict exists $run figures $name]} {
                    error "$bench at $corner does not print $name of row $row"
                }
                set printed [dict get $run figures $name]
                set judged [dict get $run rows $row value]
                if {abs($printed - $judged) > 1e-4 * max(abs($printed), abs($judged))} {
                    error "$bench at $corner: row $row judged $judged, figure $name printed $printed"
                }
            }
        }

        foreach name $names {
            set bearing [lmap row $expected {
                if {[dict get $config rows $row figure] ne "$bench.$name"} continue
                set row
            }]
            if {![llength $bearing]} {
                set cells [list $bench.$name none {}]
                foreach corner $corners {
                    lappend cells [dict get $runs $bench $corner figures $name]
                }
                lappend lines [table_line $cells]
                continue
            }
            foreach row $bearing {
                set limits {}
                set cells {}
                foreach corner $corners {
                    set result [dict get $runs $bench $corner rows $row]
                    set limit [dict get $result limit]
                    if {[dict get $result unit] ne ""} {
                        append limit " [dict get $result unit]"
                    }
                    if {$limit ni $limits} {
                        lappend limits $limit
                    }
                    lappend cells "[dict get $runs $bench $corner figures $name] [dict get $result verdict]"
                }
                set label $row[row_scope $config $row $corners]
                lappend lines [table_line [concat $bench.$name [list $label] \
                        [list [join $limits {; }]] $cells]]
            }
        }
    }
    join $lines \n
}

proc ::crossings::misses {config runs benches corners} {
    set found {}
    foreach bench $benches {
        foreach corner $corners {
            dict for {row result} [dict get $runs $bench $corner rows] {
                if {[dict get $result verdict] ne "missed"} {
                    continue
                }
                set unit [dict get $result unit]
                lappend found [list $corner $row[row_scope $config $row $corners] \
                        [dict get $config rows $row figure] \
                        [string trim "[dict get $result value] $unit"] \
                        [string trim "[dict get $result limit] $unit"]]
            }
        }
    }
    return $found
}

proc ::crossings::corner_table {config corners} {
    set lines [list [table_head {Crossing Process {vdd (V)} {temp (C)} {res, cap}}]]
    foreach corner $corners {
        if {![dict exists $config corners $corner]} {
            error "crossing $corner is not a corner of the configuration"
        }
        set entry [dict get $config corners $corner]
        set cells [list $corner]
        foreach key {process vdd temp} {
            if {![dict exists $entry $key]} {
                error "corner $corner has no $key"
            }
            lappend cells [dict get $entry $key]
        }
        set passives {}
        foreach key {res cap} {
            lappend passives [expr {[dict exists $entry $key] ? [dict get $entry $key] : "typical"}]
        }
        lappend cells [join [lsort -unique $passives] {, }]
        lappend lines [table_line $cells]
    }
    join $lines \n
}

proc ::crossings::run_table {runs benches corners} {
    set lines [list [table_head {Command Exit {Time (s)}}]]
    foreach bench $benches {
        foreach corner $corners {
            set run [dict get $runs $bench $corner]
            lappend lines [table_line [list "`[dict get $run command]`" \
                    [dict get $run status] [format %.1f [dict get $run seconds]]]]
        }
    }
    join $lines \n
}

# ----------------------------------------------------------------------------
# Document
# ----------------------------------------------------------------------------

proc ::crossings::prose_list {items} {
    if {[llength $items] < 2} {
        return [join $items]
    }
    return "[join [lrange $items 0 end-1] {, }] and [lindex $items end]"
}

proc ::crossings::tree_changes {changed} {
    if {![llength $changed]} {
        return "with no change in ip/, bench/, meas/ or sweeps/ beside it"
    }
    set files [lmap file $changed {set file "`$file`"}]
    return "with these files changed or added beside it: [join $files {, }]"
}

# what the configured netlists are, from the configuration's library
proc ::crossings::drawn_note {config} {
    set library [dict get $config library]
    if {![dict exists $library layout] || ![dict exists $library parasitics]} {
        return ""
    }
    return " The configuration lists [prose_list [dict get $library cells]] with\
            its layout, so the configured netlist is that layout as signoff\
            extracts it (parasitics \"[dict get $library parasitics]\")."
}

proc ::crossings::document {config runs info benches corners} {
    set netlists {}
    set rowNetlists {}
    set runSeconds 0.0
    foreach bench $benches {
        foreach corner $corners {
            set run [dict get $runs $bench $corner]
            if {[dict get $run netlists] ni $netlists} {
                lappend netlists [dict get $run netlists]
            }
            dict for {row result} [dict get $run rows] {
                if {[dict get $result netlist] ni $rowNetlists} {
                    lappend rowNetlists [dict get $result netlist]
                }
            }
            set runSeconds [expr {$runSeconds + [dict get $run seconds]}]
        }
    }
    set wall [expr {[dict get $info ended] - [dict get $info started]}]
    set figureTable [figure_table $config $runs $benches $corners]
    set found [misses $config $runs $benches $corners]
    set scoped [regexp {\(at [^)]* only\)} $figureTable]

    set text {}
    lappend text "<!-- Generated by meas/crossings.tcl from the logs of make crossings. Do not edit. -->"
    lappend text "# gamma-boost at the range crossings" ""
    lappend text "The benches [prose_list $benches] ran once at each crossing\
            of the specification's supply, temperature, process and passive\
            ranges. The crossings lie outside the corners that CI runs and are\
            kept in `[dict get $config file]`. The runs were made by\
            `make crossings`, which started on [dict get $info date], on commit\
            [dict get $info commit] [tree_changes [dict get $info changed]]." ""
    lappend text "## 1. Crossings" ""
    lappend text "The table gives the corner of each crossing." ""
    lappend text [corner_table $config $corners] ""
    lappend text "## 2. Figures" ""
    lappend text "Every figure is given as its bench printed it, with the verdict of\
            `signoff sim` on each row that it bears on. Mismatch rows are not run\
            here. The netlists were, as signoff sim named them: [join $netlists {; }].\
            Each verdict was made on the [join $rowNetlists { and }].[drawn_note $config]" ""
    lappend text $figureTable ""
    if {$scoped} {
        lappend text "A row marked with its corners is bound by the specification to\
                those corners alone. signoff sim judges it at every corner that it\
                runs, so its verdict here is for information." ""
    }
    lappend text "## 3. Misses" ""
    if {![llength $found]} {
        lappend text "Every row was met at every crossing." ""
    } else {
        lappend text "The table lists every row missed at a crossing." ""
        lappend text [table_head {Crossing Row Figure Value Limit}]
        foreach miss $found {
            lappend text [table_line $miss]
        }
        lappend text ""
    }
    lappend text "## 4. Runs" ""
    lappend text "Each run was one command below, at most two at once. Exit status 1\
            means that a row was missed." ""
    lappend text [run_table $runs $benches $corners] ""
    lappend text [format "The runs took %.0f s of wall time, %.0f s summed over the runs." \
            $wall $runSeconds]
    join $text \n
}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

proc ::crossings::main {arguments} {
    if {[llength $arguments] != 5} {
        puts stderr "usage: crossings.tcl LOGS CONFIG BENCHES CORNERS OUTPUT"
        exit 2
    }
    lassign $arguments folder configPath benches corners output
    set root [file dirname [file dirname [file normalize [info script]]]]

    if {[catch {
        if {![llength $benches] || ![llength $corners]} {
            error "no benches or no crossings given"
        }
        set config [read_config $configPath $root]
        set runs [read_runs $folder $benches $corners]
        set info [read_info [file join $folder run.txt]]
        set text [document $config $runs $info $benches $corners]
    } message]} {
        puts stderr "crossings.tcl: $message"
        exit 1
    }

    # A failed run leaves the previous record in place, never a part of one.
    set partial $output.partial
    set channel [open $partial w]
    puts $channel $text
    close $channel
    file rename -force $partial $output
    puts "crossings.tcl: wrote $output"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    ::crossings::main $argv
}
