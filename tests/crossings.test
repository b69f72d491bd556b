#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# crossings.test  tcltest suite of the crossing-run record
# ----------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set testDir [file dirname [file normalize [info script]]]
set root    [file dirname $testDir]
set script  [file join $root meas crossings.tcl]
set cases   [file join $testDir cases]

source $script

# ----------------------------------------------------------------------------
# Scratch folder and helpers
# ----------------------------------------------------------------------------

set scratchRoot /tmp
if {[info exists env(TMPDIR)] && [file isdirectory $env(TMPDIR)]} {
    set scratchRoot $env(TMPDIR)
}
set scratch [file join $scratchRoot crossings-test-[pid]]
file delete -force $scratch
file mkdir $scratch

set benches {ac noise}
set corners {cold hot}
set config  [::crossings::read_config [file join $cases crossings_rows.toml] $root]

proc readText {path} {
    set channel [open $path r]
    set content [read $channel]
    close $channel
    return $content
}

proc writeText {path content} {
    set channel [open $path w]
    puts -nonewline $channel $content
    close $channel
    return $path
}

# A fresh log folder holding every case log and the run record. The script
# may edit one log's text before the runs are read.
proc logFolder {{log {}} {script {}}} {
    set folder [file join $::scratch logs]
    file delete -force $folder
    file mkdir $folder
    foreach bench $::benches {
        foreach corner $::corners {
            file copy [file join $::cases crossings_$bench.$corner.log] $folder
            file rename [file join $folder crossings_$bench.$corner.log] \
                [file join $folder $bench.$corner.log]
        }
    }
    file copy [file join $::cases crossings_run.txt] [file join $folder run.txt]
    if {$log ne ""} {
        set path [file join $folder $log]
        writeText $path [apply [list content $script] [readText $path]]
    }
    return $folder
}

proc runsOf {folder} {
    ::crossings::read_runs $folder $::benches $::corners
}

# script run on a folder, returns exit status and standard error
proc runScript {folder output} {
    set status 0
    set err [file join $::scratch script.err]
    if {[catch {
        exec [info nameofexecutable] $::script $folder \
            [file join $::cases crossings_rows.toml] $::benches $::corners \
            $output > [file join $::scratch script.out] 2> $err
    } message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error $message
        }
        set status [lindex $code 2]
    }
    list $status [string trim [readText $err]]
}

# ----------------------------------------------------------------------------
# Configuration
# ----------------------------------------------------------------------------

test config-1.1 {included rows and corners add up} -body {
    list [lsort [dict keys [dict get $config rows]]] \
        [lsort [dict keys [dict get $config corners]]]
} -result {{gain_hg gain_hg_mismatch gain_step nf_hg_tt s11_hl} {cold hot tt}}

test config-1.2 {a run without samples leaves the mismatch row out} -body {
    list [::crossings::bench_rows $config ac] [::crossings::bench_rows $config noise]
} -result {{gain_hg s11_hl gain_step} nf_hg_tt}

test config-1.3 {a missing include fails} -body {
    set path [writeText [file join $scratch lost.toml] \
        "include = \"tests/cases/crossings_absent.toml\"\n"]
    ::crossings::read_config $path $root
} -returnCodes error -match glob -result {missing configuration */crossings_absent.toml}

test config-1.4 {a row named in two files fails} -body {
    set path [writeText [file join $scratch twice.toml] [join {
        {include = "tests/cases/crossings_limits.toml"}
        {[[spec]]}
        {name = "gain_hg"}
        {figure = "ac.gain_hg_db"}
    } \n]]
    ::crossings::read_config $path $root
} -returnCodes error -match glob -result {*gain_hg is set twice}

# ----------------------------------------------------------------------------
# Logs
# ----------------------------------------------------------------------------

test log-1.1 {figures, verdicts and time of a met run} -body {
    set run [::crossings::read_log [file join $cases crossings_ac.cold.log] ac cold]
    list [dict get $run status] [dict get $run seconds] [dict get $run figures] \
        [dict get $run rows s11_hl]
} -result {0 1.5 {gain_hg_db 21.796 gain_hl_db 13.219 gain_step_db 8.5764 s11_hl_db -6.5084} {verdict met netlist schematic value -6.50842 unit dB limit {at most -6}}}

test log-1.14 {a verdict that names no netlist is on the configured netlists} -body {
    set run [::crossings::read_log [file join $cases crossings_ac.drawn.log] ac cold]
    list [dict get $run status] [dict get $run rows gain_step]
} -result {0 {verdict met netlist {configured netlists} value 7.32858 unit dB limit {at least 6, at most 10}}}

test config-1.5 {a drawn cell names its extraction in the record} -body {
    set path [file join $scratch drawn.toml]
    writeText $path [string map {
        {schematic = "ip/{cell}.spice"}
        {layout = "build/layout/{cell}.gds"
parasitics = "c"}
    } [readText [file join $cases crossings_rows.toml]]]
    list [::crossings::drawn_note $config] \
        [::crossings::drawn_note [::crossings::read_config $path $root]]
} -result {{} { The configuration lists gb_gm and gb_casc with its layout, so the configured netlist is that layout as signoff extracts it (parasitics "c").}}

test log-1.2 {a missed row is read as missed} -body {
    set run [::crossings::read_log [file join $cases crossings_ac.hot.log] ac hot]
    list [dict get $run status] [dict get $run rows s11_hl verdict] \
        [dict get $run rows gain_hg verdict]
} -result {1 missed met}

test log-1.3 {a missing log fails} -body {
    ::crossings::read_log [file join $scratch ac.warm.log] ac warm
} -returnCodes error -match glob -result {missing log *ac.warm.log}

test log-1.4 {a garbled row line fails} -body {
    runsOf [logFolder ac.cold.log {
        string map {"row s11_hl, met on the schematic: -6.50842 dB (at most -6)"
                    "row s11_hl, met on the schem -6.50842 dB (at most"} $content
    }]
} -returnCodes error -match glob -result {*ac.cold.log line 4: row s11_hl has no verdict*}

test log-1.5 {a stray line fails} -body {
    runsOf [logFolder noise.hot.log {
        string map {"row nf_hg_tt" "nf_hg_db = 2.98693\nrow nf_hg_tt"} $content
    }]
} -returnCodes error -match glob -result {*noise.hot.log line 3: line does not parse: nf_hg_db = 2.98693}

test log-1.6 {a bench that errored fails} -body {
    runsOf [logFolder ac.hot.log {
        regsub {ac hot: [^\n]*} $content {ac hot: ngspice: Error: unknown subckt: xdut, Simulation interrupted due to error!}
    }]
} -returnCodes error -match glob -result {*ac.hot.log line 2: bench did not print figures*}

test log-1.7 {a figure printed as nan fails} -body {
    runsOf [logFolder noise.cold.log {
        string map {nf_hg_db=2.6028 nf_hg_db=nan} $content
    }]
} -returnCodes error -match glob -result {*noise.cold.log line 2: bench did not print figures*}

test log-1.8 {a row that signoff could not measure fails} -body {
    runsOf [logFolder ac.cold.log {
        regsub {row gain_step, [^\n]*} $content {row gain_step, not measured: 1 of 1 runs gave no value: at cold, no line 'gain_step_db = number' was printed}
    }]
} -returnCodes error -match glob -result {*ac.cold.log line 5: row gain_step has no verdict: not measured*}

test log-1.9 {a log cut before its status line fails} -body {
    runsOf [logFolder ac.hot.log {
        regsub {\nstatus: [^\n]*\n$} $content "\n"
    }]
} -returnCodes error -match glob -result {*ac.hot.log line 6: no status line*}

test log-1.10 {a log without the closing line of signoff sim fails} -body {
    runsOf [logFolder noise.cold.log {
        regsub {Not a sign-off[^\n]*\n} $content {}
    }]
} -returnCodes error -match glob -result {*noise.cold.log: signoff sim did not close its report}

test log-1.11 {exit status 1 with every row met fails} -body {
    runsOf [logFolder ac.cold.log {
        string map {"status: 0" "status: 1"} $content
    }]
} -returnCodes error -match glob -result {*ac.cold.log: exit status 1 with 0 rows missed}

test log-1.12 {exit status 0 with a row missed fails} -body {
    runsOf [logFolder ac.hot.log {
        string map {"status: 1" "status: 0"} $content
    }]
} -returnCodes error -match glob -result {*ac.hot.log: exit status 0 with 1 rows missed}

test log-1.13 {a log of another crossing fails} -body {
    runsOf [logFolder noise.hot.log {
        string map {"--corner hot" "--corner cold"} $content
    }]
} -returnCodes error -match glob -result {*noise.hot.log: log of noise at cold, expected noise at hot}

# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

test table-1.1 {known figures give the expected table} -body {
    ::crossings::figure_table $config [runsOf [logFolder]] $benches $corners
} -result [join {
    {| Figure | Row | Limit | cold | hot |}
    {| --- | --- | --- | --- | --- |}
    {| ac.gain_hg_db | gain_hg | at least 11 dB | 21.796 met | 23.251 met |}
    {| ac.gain_hl_db | none |  | 13.219 | 13.992 |}
    {| ac.gain_step_db | gain_step | at least 6, at most 10 dB | 8.5764 met | 9.2596 met |}
    {| ac.s11_hl_db | s11_hl | at most -6 dB | -6.5084 met | -5.7692 missed |}
    {| noise.nf_hg_db | nf_hg_tt (at tt only) | at most 5 dB | 2.6028 met | 2.9869 met |}
} \n]

test table-1.2 {the missed row is listed with its figure and limit} -body {
    ::crossings::misses $config [runsOf [logFolder]] $benches $corners
} -result {{hot s11_hl ac.s11_hl_db {-5.76917 dB} {at most -6 dB}}}

test table-1.3 {a figure missing at one crossing fails} -body {
    set runs [runsOf [logFolder ac.hot.log {
        string map {", gain_hl_db=13.992" ""} $content
    }]]
    ::crossings::figure_table $config $runs $benches $corners
} -returnCodes error -result {ac figure gain_hl_db is not printed at every crossing}

test table-1.4 {a row without its figure fails} -body {
    set runs [runsOf [logFolder ac.cold.log {
        string map {", gain_step_db=8.5764" ""} $content
    }]]
    ::crossings::figure_table $config $runs $benches $corners
} -returnCodes error -result {ac at cold does not print gain_step_db of row gain_step}

test table-1.5 {a verdict on another value than the figure fails} -body {
    set runs [runsOf [logFolder ac.cold.log {
        string map {gain_hg_db=21.796 gain_hg_db=12.796} $content
    }]]
    ::crossings::figure_table $config $runs $benches $corners
} -returnCodes error -result {ac at cold: row gain_hg judged 21.7963, figure gain_hg_db printed 12.796}

test table-1.6 {a row that the run left out fails} -body {
    set runs [runsOf [logFolder ac.hot.log {
        regsub {row gain_step, [^\n]*\n} $content {}
    }]]
    ::crossings::figure_table $config $runs $benches $corners
} -returnCodes error -result {ac at hot gives no verdict on row gain_step}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

test main-1.1 {the record names the miss and the run times} -body {
    set output [file join $scratch record.md]
    file delete -force $output
    set result [runScript [logFolder] $output]
    set text [readText $output]
    list $result [regexp {\| hot \| s11_hl \| ac.s11_hl_db \| -5.76917 dB \| at most -6 dB \|} $text] \
        [regexp {The runs took 3 s of wall time, 4 s summed over the runs.} $text] \
        [regexp {^<!-- Generated by meas/crossings.tcl} $text]
} -result {{0 {}} 1 1 1}

test main-1.2 {a missing log fails and leaves no record} -body {
    set output [file join $scratch record.md]
    file delete -force $output
    set folder [logFolder]
    file delete [file join $folder noise.cold.log]
    list [runScript $folder $output] [file exists $output]
} -match glob -result {{1 {crossings.tcl: missing log *noise.cold.log}} 0}

test main-1.3 {a failed run keeps the previous record} -body {
    set output [writeText [file join $scratch record.md] "previous\n"]
    set folder [logFolder ac.cold.log {
        string map {"ac cold: " "ac cold: gain_hg_db=, "} $content
    }]
    list [lindex [runScript $folder $output] 0] [readText $output]
} -result {1 {previous
}}

test main-1.4 {a run record without its end time fails} -body {
    set output [file join $scratch record.md]
    file delete -force $output
    set folder [logFolder run.txt {
        regsub {ended: [^\n]*\n} $content {}
    }]
    runScript $folder $output
} -match glob -result {1 {crossings.tcl: *run.txt: no ended line}}

set failed $::tcltest::numTests(Failed)
cleanupTests
file delete -force $scratch
exit [expr {$failed > 0}]
