#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# model.tcl  input pair model: fit, agreement and two-tone
# ----------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
foreach library {raw post rf tone iip3 fit netlist} {
    source [file join $root meas $library.tcl]
}

# ------------------------------------------------------------ options -------
# --terms plain drops the body terms and output conductances of both
# halves, to show what they are worth. --degree is the total degree of the
# fit to the pair's grid and --order the highest order handed to the model,
# so --order 3 gives back the cubic pair. --drain no leaves out the terms
# fitted from the grid in g and d. --levels and --hl-levels add
# two-tone runs at more input powers per tone, HG for the datasheet's curve.
# --datasheet yes adds the input P1dB of each mode in --p1db-modes and the LP
# two-tone.
# Another bench (bench/diff_model.tcl) sources this file for its procedures,
# so the options are read and the bench runs only when it is the script.
set options [dict create terms full degree 5 order 5 drain yes levels {} hl-levels {} \
    twotone yes datasheet no p1db-modes {hg hl lp}]
set standalone [expr {[file normalize [info script]] eq [file normalize $argv0]}]
if {$standalone} {
    set usage "usage: model.tcl ?--terms full|plain? ?--degree 5..7? ?--order 3..5? ?--drain yes|no?\
        ?--levels LIST? ?--hl-levels LIST? ?--twotone yes|no? ?--datasheet yes|no?\
        ?--p1db-modes LIST?"
    foreach {key value} $argv {
        switch -- $key {
            --terms      { dict set options terms $value }
            --degree     { dict set options degree $value }
            --order      { dict set options order $value }
            --drain      { dict set options drain $value }
            --levels     { dict set options levels $value }
            --hl-levels  { dict set options hl-levels $value }
            --twotone    { dict set options twotone $value }
            --datasheet  { dict set options datasheet $value }
            --p1db-modes { dict set options p1db-modes $value }
            default      { puts stderr $usage; exit 2 }
        }
    }
    if {[dict get $options terms] ni {full plain} || [dict get $options twotone] ni {yes no}
            || [dict get $options datasheet] ni {yes no} || [dict get $options drain] ni {yes no}
            || [dict get $options degree] ni {5 6 7} || [dict get $options order] ni {3 4 5}
            || ![llength [dict get $options p1db-modes]]
            || [llength [lsearch -all -inline -not -regexp [dict get $options p1db-modes] {^(hg|hl|lp)$}]]} {
        puts stderr $usage
        exit 2
    }
}

# ------------------------------------------------------------ constants -----
set coreName   gamma_boost_core
set frequency  2.45e9
set toneLow    2.449e9
set toneHigh   2.451e9
set window     {250e-9 1250e-9}
set toneWindow {260e-9 300e-9}
set smallLevel -40.0
set baseLevel  -30.0
set sourceOhms 50.0
set omega      [expr {2.0 * acos(-1) * $frequency}]

# Levels of the hg and lp pins in each mode. The two-tone runs HG and HL.
set modes    {hg hl lp}
set pinLevel {hg {1 0} hl {0 0} lp {1 1}}

# A half below this share of the pair's current is modelled by its
# capacitances alone (M3 in LP, with its source switch open).
set idleShare 0.01

# Grid size, which pair.sp must match: g and both sources over +-120 mV in
# 20 mV steps.
set gridSteps 13

# ------------------------------------------------------------ helpers -------
proc environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set; the bench runs under signoff"
    }
    return $::env($name)
}

proc write_file {path text} {
    set handle [open $path w]
    puts $handle $text
    close $handle
}

proc read_file {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# ngspice runs of decks in bench/model at once, each in its own folder with
# its setup lines written beside it. Each run is a list of folder, deck,
# setup lines and the compiled model, if any. Returns the log and the wall
# time in seconds of each run, in the order given.
proc run_decks {runs} {
    global decksRunning
    set started [clock milliseconds]
    set channels {}
    foreach run $runs {
        lassign $run folder deck setup osdi
        file delete -force $folder
        file mkdir $folder
        set init [list "set ngbehavior=hsa" "set ng_nomodcheck"]
        if {$osdi ne ""} {
            lappend init "osdi $osdi"
        }
        write_file [file join $folder .spiceinit] [join $init \n]
        write_file [file join $folder setup.spice] [join $setup \n]
        file copy [file join $::root bench model $deck] [file join $folder $deck]

        set here [pwd]
        cd $folder
        set channel [open "|ngspice -b $deck 2>@1" r]
        cd $here
        set ::deckLog($channel) ""
        fconfigure $channel -blocking 0
        fileevent $channel readable [list deck_output $channel]
        lappend channels $channel
    }
    set decksRunning [llength $channels]
    while {$decksRunning > 0} {
        vwait decksRunning
    }

    set results {}
    foreach run $runs channel $channels {
        lassign $run folder deck
        set log $::deckLog($channel)
        write_file [file join $folder run.log] $log
        if {$::deckStatus($channel)} {
            error "ngspice failed on $folder/$deck: $::deckMessage($channel)"
        }
        foreach line [split $log \n] {
            if {[regexp -nocase {^\s*error\b|simulation interrupted|timestep too small} $line]} {
                error "ngspice on $folder/$deck: $line"
            }
        }
        lappend results [list $log [expr {($::deckEnded($channel) - $started) / 1000.0}]]
    }
    return $results
}

# The log comes through the pipe, so its end is the end of the run.
proc deck_output {channel} {
    append ::deckLog($channel) [read $channel]
    if {![eof $channel]} {
        return
    }
    fileevent $channel readable {}
    set ::deckEnded($channel) [clock milliseconds]
    fconfigure $channel -blocking 1
    set ::deckStatus($channel) [catch {close $channel} ::deckMessage($channel)]
    incr ::decksRunning -1
}

# One run, as above. Returns the log.
proc run_deck {folder deck setup {osdi ""}} {
    lindex [run_decks [list [list $folder $deck $setup $osdi]]] 0 0
}

# Values that a deck printed as "name = value".
proc printed {log names} {
    set values [dict create]
    foreach line [split $log \n] {
        if {[regexp {^(\w+) = (\S+)$} [string trim $line] -> name value]} {
            dict set values $name $value
        }
    }
    set result {}
    foreach name $names {
        if {![dict exists $values $name]} {
            error "the run printed no $name"
        }
        set value [dict get $values $name]
        if {![string is double -strict $value] || $value != $value} {
            error "$name = \"$value\" is not a number"
        }
        lappend result $value
    }
    return $result
}

proc setup_lines {header netlists parameters {nodes {}}} {
    set lines [list "* setup.spice  written by bench/model.tcl" ".include $header"]
    foreach netlist $netlists {
        lappend lines ".include $netlist"
    }
    dict for {node value} $nodes {
        lappend lines ".nodeset v($node)=$value"
    }
    # network 1 is the single-ended network, else a list of files
    if {[dict exists $parameters network]} {
        foreach path [dict get $parameters network] {
            if {$path eq "1"} {
                set path [file join $::root bench lib gb_network.spice]
            }
            lappend lines ".include $path"
        }
        dict unset parameters network
    }
    dict for {name value} $parameters {
        lappend lines ".param $name = $value"
    }
    return $lines
}

# Node voltages of an operating point as a dict, without device-internal
# nodes and with only those core nets that the model's core keeps. The nets
# in required must be there.
proc node_voltages {path coreNets {required {g d}}} {
    set plot [::meas::find_plot [::meas::read_raw $path] "Operating Point"]
    set result [dict create]
    foreach name [dict get $plot names] {
        if {![regexp {^v\(([^()#]+)\)$} $name -> node]} {
            continue
        }
        if {[regexp {^xdut\.(.+)$} $node -> net] && $net ni $coreNets} {
            continue
        }
        dict set result $node [lindex [::meas::real_vector $plot $name] 0]
    }
    foreach net $required {
        if {![dict exists $result xdut.$net]} {
            error "$path: no operating point of [join $required { and }]"
        }
    }
    return $result
}

# IIP3 and output levels of one two-tone record, its source behind ohms
# (by default the 50 ohm source).
proc two_tone_record {path {ohms ""}} {
    if {$ohms eq ""} {
        set ohms $::sourceOhms
    }
    lassign $::window t1 t2
    set plot [::meas::find_plot [::meas::read_raw $path] "Transient Analysis (linearized)"]
    set time   [::meas::real_vector $plot time]
    set input  [::meas::real_vector $plot v(src)]
    set output [::meas::real_vector $plot v(rfout)]
    if {[catch {::meas::source_power $time $input $::toneLow $::toneHigh \
            $t1 $t2 $ohms} power]} {
        error "$path: $power"
    }
    set pin [lindex $power 0]
    set result [::meas::two_tone $time $output $::toneLow $::toneHigh $t1 $t2 $pin]
    dict set result pin_dbm $pin
    return $result
}

# Parameters of the gain and two-tone decks in one mode.
proc mode_parameters {mode {extra {}}} {
    lassign [dict get $::pinLevel $mode] hg lp
    dict merge [dict create network 1 mode_hg $hg mode_lp $lp] $extra
}

# Names of the model's terms by their orders in v and u
set termNames [dict create \
    {1 0} gm    {2 0} gm2   {3 0} gm3   {4 0} gm4   {5 0} gm5 \
    {0 1} gmb   {0 2} gmb2  {0 3} gmb3  {0 4} gmb4  {0 5} gmb5 \
    {1 1} gmx   {2 1} gmx21 {1 2} gmx12 \
    {3 1} gmx31 {2 2} gmx22 {1 3} gmx13 \
    {4 1} gmx41 {3 2} gmx32 {2 3} gmx23 {1 4} gmx14]

# Polynomial terms of one half. Its current and first derivatives are the
# device's own at the point (op and AC real parts), so the model's gain
# rests on them, and the grid with d held gives the higher orders. On the
# grid vds moves with the source exactly as vbs does, so the body slope
# there is gmb + gds. A fit of higher degree than the model's fifth order
# keeps its extra orders out of those that the model takes.
proc fit_half {rows sourceColumn currentColumn vg0 vs0 i0 gm gmb gds {degree 5}} {
    set vList {}; set uList {}; set iList {}
    foreach row $rows {
        set vg [lindex $row 1]
        set vs [lindex $row $sourceColumn]
        lappend vList [expr {($vg - $vs) - ($vg0 - $vs0)}]
        lappend uList [expr {$vs0 - $vs}]
        lappend iList [lindex $row $currentColumn]
    }
    set fit [::meas::derivatives2 $vList $uList $iList $degree \
        [dict create {0 0} $i0 {1 0} $gm {0 1} [expr {$gmb + $gds}]]]
    set terms [dict create i0 $i0]
    dict for {order name} $::termNames {
        dict set terms $name [dict get $fit $order]
    }
    dict set terms gm $gm
    dict set terms gmb $gmb
    dict set terms gds $gds
}

# Drain terms of one half from the grid in g and d with the sources held,
# in v and y (the vds deviation), with i0, gm and gds the device's own.
# The grid with d held saw y = u, so the bench takes each of these terms
# out of the u term of the same orders.
set drainNames [dict create {1 1} gmd {2 1} gmd21 {1 2} gmd12 {0 2} gds2 {0 3} gds3]
set drainShares [dict create gmd gmx gmd21 gmx21 gmd12 gmx12 gds2 gmb2 gds3 gmb3]

proc fit_drain {rows drainColumn currentColumn vg0 vd0 i0 gm gds {degree 5}} {
    set vList {}; set yList {}; set iList {}
    foreach row $rows {
        lappend vList [expr {[lindex $row 1] - $vg0}]
        lappend yList [expr {[lindex $row $drainColumn] - $vd0}]
        lappend iList [lindex $row $currentColumn]
    }
    set fit [::meas::derivatives2 $vList $yList $iList $degree \
        [dict create {0 0} $i0 {1 0} $gm {0 1} $gds]]
    set terms {}
    dict for {order name} $::drainNames {
        dict set terms $name [dict get $fit $order]
    }
    return $terms
}

# Run of the pair's sweeps about one mode's operating point, for run_decks
proc pair_run {folder header pairPath mode op} {
    list [file join $folder pair_$mode] pair.sp \
        [setup_lines $header [list $pairPath] [dict create \
            vg0 [dict get $op g] vs1_0 [dict get $op s1] \
            vs3_0 [dict get $op s3] vd0 [dict get $op d]]]
}

# The model's coefficients from the log of those sweeps. Returns the
# coefficients and the drain currents read at the point.
proc fit_mode {folder mode op log} {
    set names {i1_op i3_op}
    foreach half {1 3} {
        foreach name {gg sg dg gs ss ds gd sd dd} {
            lappend names y${half}_$name
        }
        lappend names g${half}_dg g${half}_ds g${half}_dd
    }
    set printedValues [dict create]
    foreach name $names value [printed $log $names] {
        dict set printedValues $name $value
    }
    set currents [dict create m1 [dict get $printedValues i1_op] \
        m3 [dict get $printedValues i3_op]]
    set dcRows [::meas::read_table [file join $folder pair_$mode pair_dc.txt] 6 \
        [expr {$::gridSteps * $::gridSteps}]]
    set drainRows [::meas::read_table [file join $folder pair_$mode pair_dc_d.txt] 6 \
        [expr {$::gridSteps * $::gridSteps}]]

    # A half that carries almost nothing has higher orders that are the
    # residual of a fit to an exponential, and slopes of a fraction of a
    # microsiemens, some of the wrong sign. With M3's switch open those terms
    # alone would set s3, so such a half keeps its capacitances and drops
    # its current.
    set idle [::meas::idle_halves $currents $::idleShare]
    set coefficients [dict create vg0 [dict get $op g] vs1_0 [dict get $op s1] \
        vs3_0 [dict get $op s3] vd0 [dict get $op d]]
    foreach half {m1 m3} index {1 3} sourceColumn {2 3} currentColumn {4 5} {
        # gm from the gate column, gds from the drain's, and the source
        # column holds -(gm + gmb + gds)
        set gm  [dict get $printedValues g${index}_dg]
        set gds [dict get $printedValues g${index}_dd]
        set gmb [expr {-[dict get $printedValues g${index}_ds] - $gm - $gds}]
        set terms [fit_half $dcRows $sourceColumn $currentColumn [dict get $op g] \
            [dict get $op [expr {$half eq "m1" ? "s1" : "s3"}]] \
            [dict get $currents $half] $gm $gmb $gds [dict get $::options degree]]
        set drain [fit_drain $drainRows [expr {$index == 1 ? 2 : 3}] $currentColumn \
            [dict get $op g] [dict get $op d] [dict get $currents $half] $gm $gds \
            [dict get $::options degree]]
        dict for {name value} $drain {
            if {[dict get $::options drain] eq "no"} {
                set value 0.0
            }
            set shared [dict get $::drainShares $name]
            dict set terms $shared [expr {[dict get $terms $shared] - $value}]
            dict set terms $name $value
        }
        dict for {name value} $terms {
            if {$half in $idle} {
                set value 0.0
            }
            dict set coefficients ${name}_$half $value
        }
    }

    dict for {order name} $::termNames {
        lassign $order i j
        foreach half {m1 m3} {
            if {$i + $j > [dict get $::options order]
                    || ($j > 0 && [dict get $::options terms] eq "plain")} {
                dict set coefficients ${name}_$half 0.0
            }
        }
    }
    if {[dict get $::options terms] eq "plain"} {
        foreach half {m1 m3} {
            foreach name [concat gds [dict values $::drainNames]] {
                dict set coefficients ${name}_$half 0.0
            }
        }
    }

    # Capacitance matrix of each half, y_xy being the current at x for a
    # volt at y. The kit's charge model is not reciprocal. In saturation the
    # drain's entry for the source is about +30 fF, where a capacitor gives a
    # negative one, and the source's entry for the drain is near zero.
    foreach half {1 3} {
        foreach name {gg gs gd sg ss sd dg ds dd} {
            dict set coefficients c${half}_$name \
                [expr {[dict get $printedValues y${half}_$name] / $::omega}]
        }
        foreach terminal {g s d} {
            set value [dict get $coefficients c${half}_$terminal$terminal]
            if {!($value > 0)} {
                error "$mode: M$half's own capacitance at $terminal reads [format %.3g $value] F"
            }
        }
    }
    dict create coefficients $coefficients currents $currents idle $idle
}

# ------------------------------------------------------------ steps ---------
# Each step takes a list of cores, each a dict made by core_job, and runs one
# ngspice for each core at once: the single-ended bench has one core, the
# differential bench one for each half. Results go into the core's dict
# under the mode.
proc core_job {folder header netlist name osdi {settings {}}} {
    dict merge [dict create folder $folder header $header netlist $netlist \
        name $name osdi $osdi network 1 gainDeck gain.sp twotoneDeck twotone.sp toneDeck tone.sp \
        ohms $::sourceOhms multiplied fail] $settings
}

proc compile_model {folder} {
    set osdi [file join $folder gb_gm.osdi]
    if {[catch {exec openvaf [file join $::root model gb_gm.va] -o $osdi 2>@1} message]} {
        error "openvaf: $message"
    }
    return $osdi
}

# Messages for pair devices off the nets that the model puts them on
proc check_pair_nets {split drain source1 source3} {
    foreach {key half expected} [list drains m1 $drain drains m3 $drain \
            sources m1 $source1 sources m3 $source3] {
        foreach net [dict get $split $key $half] {
            if {$net ne $expected} {
                set terminal [string range $key 0 end-1]
                puts stderr "model: [string toupper $half] devices $terminal on $net, modelled on $expected"
            }
        }
    }
}

# Split of the core into the pair (pair.spice) and the model's core
# (model_core.spice). The model stands in for the pair with both halves on
# one drain, the net d, and each on its own source. The other devices are
# the extracted ones, with their fingers merged. Each mode's card is written
# beside it.
proc prepare_core {job} {
    set folder [dict get $job folder]
    set name [dict get $job name]
    set core [::meas::read_subckt [dict get $job netlist] $name]
    set source3 [::meas::find_source3 $core]
    set split [::meas::split_pair $core g s1 $source3 vss]
    set pairPath [file join $folder pair.spice]
    write_file $pairPath [join [list \
        "* pair.spice  M1 and M3 of the extracted core, written by bench/model.tcl" \
        [::meas::pair_subckt gb_pair_m1 [dict get $split m1]] \
        [::meas::pair_subckt gb_pair_m3 [dict get $split m3]]] \n]

    set drain d
    check_pair_nets $split $drain s1 $source3
    set rest [::meas::merge_fingers [dict get $split rest] [dict get $job multiplied]]
    set lines [list "* model_core.spice  extracted core with the pair model, written by bench/model.tcl" \
        [dict get $core head]]
    lappend lines {*}$rest
    lappend lines "npair $drain g s1 $source3 vss gb_pair_model" ".ends $name"
    set modelPath [file join $folder model_core.spice]
    write_file $modelPath [join $lines \n]
    dict merge $job [dict create source3 $source3 pairPath $pairPath \
        modelPath $modelPath modelNets [::meas::subckt_nets [dict get $core head] $rest]]
}

# A cubic has more than one operating point, and source stepping does not
# scale its I0, so the model's runs start Newton from the transistors' own
# node voltages.
proc run_transistors {coresName mode} {
    upvar 1 $coresName cores
    set runs {}
    foreach job $cores {
        lappend runs [list [file join [dict get $job folder] transistor_$mode] \
            [dict get $job gainDeck] \
            [setup_lines [dict get $job header] [list [dict get $job netlist]] \
                [mode_parameters $mode [dict create network [dict get $job network]]]]]
    }
    set updated {}
    foreach job $cores result [run_decks $runs] {
        lassign [printed [lindex $result 0] {op_g op_s1 op_d gain_db}] g s1 d gain
        set guess [node_voltages [file join [dict get $job folder] transistor_$mode op.raw] \
            [dict get $job modelNets]]
        set source3 [dict get $job source3]
        if {![dict exists $guess xdut.$source3]} {
            error "transistor_$mode: no operating point of $source3"
        }
        dict set job $mode transistorGain $gain
        dict set job $mode guess $guess
        dict set job $mode op [dict create g $g s1 $s1 d $d s3 [dict get $guess xdut.$source3]]
        lappend updated $job
    }
    set cores $updated
}

proc run_fits {coresName mode} {
    upvar 1 $coresName cores
    set runs {}
    foreach job $cores {
        lappend runs [pair_run [dict get $job folder] [dict get $job header] \
            [dict get $job pairPath] $mode [dict get $job $mode op]]
    }
    set updated {}
    foreach job $cores result [run_decks $runs] {
        set fit [fit_mode [dict get $job folder] $mode [dict get $job $mode op] [lindex $result 0]]
        set card ".model gb_pair_model gb_gm"
        dict for {name value} [dict get $fit coefficients] {
            append card "\n+ $name=[format %.9g $value]"
        }
        set cardPath [file join [dict get $job folder] card_$mode.spice]
        write_file $cardPath "* card_$mode.spice  pair model fitted in $mode\n$card"
        dict set job $mode fit $fit
        dict set job $mode cardPath $cardPath
        lappend updated $job
    }
    set cores $updated
}

proc run_agreement {coresName mode} {
    upvar 1 $coresName cores
    set runs {}
    foreach job $cores {
        lappend runs [list [file join [dict get $job folder] model_$mode] \
            [dict get $job gainDeck] \
            [setup_lines [dict get $job header] \
                [list [dict get $job modelPath] [dict get $job $mode cardPath]] \
                [mode_parameters $mode [dict create network [dict get $job network]]] \
                [dict get $job $mode guess]] \
            [dict get $job osdi]]
    }
    set updated {}
    foreach job $cores result [run_decks $runs] {
        lassign [printed [lindex $result 0] {op_d gain_db}] modelD modelGain
        dict set job $mode modelD $modelD
        dict set job $mode modelGain $modelGain
        dict set job $mode gainError \
            [::meas::gain_error $modelGain [dict get $job $mode transistorGain]]
        lappend updated $job
    }
    set cores $updated
}

# One run of the model's deck under deckKey (twotoneDeck or toneDeck) in
# one mode at one input level per tone, for run_decks
proc model_run {job mode level name deckKey} {
    list [file join [dict get $job folder] $name] [dict get $job $deckKey] \
        [setup_lines [dict get $job header] \
            [list [dict get $job modelPath] [dict get $job $mode cardPath]] \
            [mode_parameters $mode [dict create network [dict get $job network] \
                tone_dbm $level]] \
            [dict get $job $mode guess]] \
        [dict get $job osdi]
}

# Two-tone runs on the model, each a list of core, mode, input level of a
# tone and folder name, two at a time with one ngspice each. Returns the
# record and the wall time of each run, in the order given.
proc run_two_tones {twoTones} {
    set results {}
    for {set first 0} {$first < [llength $twoTones]} {incr first 2} {
        set batch [lrange $twoTones $first [expr {$first + 1}]]
        set runs {}
        foreach item $batch {
            lassign $item job mode level name
            lappend runs [model_run $job $mode $level $name twotoneDeck]
        }
        foreach item $batch run $runs result [run_decks $runs] {
            set record [two_tone_record [file join [lindex $run 0] twotone.raw] \
                [dict get [lindex $item 0] ohms]]
            lappend results [list $record [lindex $result 1]]
        }
    }
    return $results
}

# Tone gain in dB of one single-tone record, against half the source's
# open-circuit amplitude.
proc tone_gain {path} {
    lassign $::toneWindow t1 t2
    set plot [::meas::find_plot [::meas::read_raw $path] "Transient Analysis (linearized)"]
    set time [::meas::real_vector $plot time]
    set drive [::meas::tone_amplitude $time [::meas::real_vector $plot v(src)] \
        $::frequency $t1 $t2]
    set output [::meas::tone_amplitude $time [::meas::real_vector $plot v(rfout)] \
        $::frequency $t1 $t2]
    ::meas::db20 [expr {2.0 * $output / $drive}]
}

# Tone gains of one core at a list of {mode level} cases, two at a time
# with one ngspice each, in the order given.
proc run_tones {job cases} {
    set gains {}
    for {set first 0} {$first < [llength $cases]} {incr first 2} {
        set runs {}
        foreach item [lrange $cases $first [expr {$first + 1}]] {
            lassign $item mode level
            lappend runs [model_run $job $mode $level \
                tone_${mode}_[format %.3f $level] toneDeck]
        }
        foreach run $runs result [run_decks $runs] {
            set path [file join [lindex $run 0] tone.raw]
            lappend gains [tone_gain $path]
            file delete $path
        }
    }
    return $gains
}

# Gains of one mode at a list of levels, for ::meas::compression_point
proc mode_tones {job mode levels} {
    run_tones $job [lmap level $levels {list $mode $level}]
}

# ------------------------------------------------------------ bench ---------
if {!$standalone} {
    return
}

::meas::report model {
    set folder  [file normalize [environment SIGNOFF_DIR]]
    set header  [file normalize [environment SIGNOFF_HEADER]]
    set netlist [file normalize [environment SIGNOFF_NETLIST]]
    set figures {}

    set osdi [compile_model $folder]
    set cores [list [prepare_core [core_job $folder $header $netlist $coreName $osdi]]]

    # ------------------------------------------------------------ runs ------
    foreach mode $modes {
        run_transistors cores $mode
    }
    foreach mode $modes {
        run_fits cores $mode
    }
    foreach mode $modes {
        run_agreement cores $mode
    }
    set core [lindex $cores 0]

    # ------------------------------------------------------------ agreement -
    foreach mode $modes {
        lappend figures gain_${mode}_transistor_db [dict get $core $mode transistorGain] \
            gain_${mode}_model_db [dict get $core $mode modelGain] \
            gain_err_${mode}_db [dict get $core $mode gainError]
    }

    # Fit terms of HG under their first names, the other modes' with the
    # mode in the name. Currents are those read at each mode's point.
    set hg [dict get $core hg fit coefficients]
    lappend figures \
        gm_m1_ms      [expr {1e3 * [dict get $hg gm_m1]}] \
        gm_m3_ms      [expr {1e3 * [dict get $hg gm_m3]}] \
        gmb_m1_ms     [expr {1e3 * [dict get $hg gmb_m1]}] \
        gmb_m3_ms     [expr {1e3 * [dict get $hg gmb_m3]}] \
        gds_m1_ms     [expr {1e3 * [dict get $hg gds_m1]}] \
        id_m1_ma      [expr {1e3 * [dict get $core hg fit currents m1]}] \
        id_m3_ma      [expr {1e3 * [dict get $core hg fit currents m3]}] \
        cgs_m1_ff     [expr {-1e15 * [dict get $hg c1_gs]}] \
        csb_m1_ff     [expr {1e15 * ([dict get $hg c1_ss] + [dict get $hg c1_sg] + [dict get $hg c1_sd])}] \
        op_d_error_mv [expr {1e3 * abs([dict get $core hg modelD] - [dict get $core hg op d])}]
    foreach mode {hl lp} {
        set terms [dict get $core $mode fit coefficients]
        lappend figures \
            gm_m1_${mode}_ms      [expr {1e3 * [dict get $terms gm_m1]}] \
            gm_m3_${mode}_ms      [expr {1e3 * [dict get $terms gm_m3]}] \
            id_m1_${mode}_ma      [expr {1e3 * [dict get $core $mode fit currents m1]}] \
            cgs_m3_${mode}_ff     [expr {-1e15 * [dict get $terms c3_gs]}] \
            op_d_error_${mode}_mv [expr {1e3 * abs([dict get $core $mode modelD] - [dict get $core $mode op d])}]
    }
    lappend figures \
        id_m3_hl_ma [expr {1e3 * [dict get $core hl fit currents m3]}] \
        id_m3_lp_ua [expr {1e6 * [dict get $core lp fit currents m3]}]
    foreach mode $modes {
        if {[llength [dict get $core $mode fit idle]]} {
            puts stderr "model: $mode: [string toupper [join [dict get $core $mode fit idle] {, }]] modelled by capacitances alone"
        }
    }

    # ------------------------------------------------------------ two-tone --
    # HG and HL run at once, one ngspice each, to halve the bench's wall
    # time. The time of each is its own run's.
    if {[dict get $options twotone] eq "yes"} {
        set results [run_two_tones [list [list $core hg $baseLevel twotone_hg] \
            [list $core hl $baseLevel twotone_hl]]]
        foreach mode {hg hl} result $results {
            lassign $result record($mode) timing($mode)
        }
        set iip3Hg [dict get $record(hg) iip3_dbm]
        set iip3Hl [dict get $record(hl) iip3_dbm]
        lappend figures iip3_hg_dbm $iip3Hg iip3_hl_dbm $iip3Hl \
            iip3_step_db [expr {$iip3Hl - $iip3Hg}]
        write_file [file join $folder timing.txt] \
            "twotone_hg_s $timing(hg)\ntwotone_hl_s $timing(hl)"
    }

    # Curves at more levels beside the base level, HG for the datasheet. The
    # intercept in each file's header is that of the base level, and each
    # extra level prints its own under a name such as iip3_hg_m25_dbm.
    set twoTones {}
    foreach mode {hg hl} key {levels hl-levels} {
        foreach level [dict get $options $key] {
            if {[dict get $options twotone] ne "yes"} {
                error "--$key needs the base two-tone runs"
            }
            lappend twoTones [list $core $mode $level twotone_${mode}_level_$level]
        }
    }
    foreach mode {hg hl} {
        if {[info exists record($mode)]} {
            set curve($mode) [list $record($mode)]
        }
    }
    foreach item $twoTones result [run_two_tones $twoTones] {
        lassign $item job mode level
        lappend curve($mode) [lindex $result 0]
        lappend figures iip3_${mode}_[string map {- m . p} $level]_dbm \
            [dict get [lindex $result 0] iip3_dbm]
    }
    foreach mode {hg hl} key {levels hl-levels} {
        if {![llength [dict get $options $key]]} {
            continue
        }
        set rows {}
        foreach result $curve($mode) {
            lappend rows [format "%.3f %.4f %.4f" [dict get $result pin_dbm] \
                [::meas::db20 [dict get $result tone]] \
                [::meas::db20 [dict get $result product]]]
        }
        set rows [linsert [lsort -real -index 0 $rows] 0 \
            "# iip3_dbm [format %.3f [dict get $record($mode) iip3_dbm]]"]
        write_file [file join $folder twotone_$mode.dat] [join $rows \n]
    }

    # ------------------------------------------------------------ datasheet -
    # Input P1dB against the tone gain at the small level, and the LP
    # two-tone beside those of HG and HL. The search stops at 0 dBm, because
    # the polynomial runs far outside its grid there (HL failed to converge
    # at +2 dBm).
    if {[dict get $options datasheet] eq "yes"} {
        set lpRecord [lindex [run_two_tones [list [list $core lp $baseLevel twotone_lp]]] 0 0]
        lappend figures iip3_lp_dbm [dict get $lpRecord iip3_dbm]
        set p1dbModes [dict get $options p1db-modes]
        set small [run_tones $core [lmap mode $p1dbModes {list $mode $smallLevel}]]
        foreach mode $p1dbModes gain $small {
            lappend figures tone_gain_${mode}_db $gain \
                p1db_${mode}_dbm [::meas::compression_point [list mode_tones $core $mode] \
                    $gain -24.0 2.0 0.0]
        }
    }

    set figures
}
