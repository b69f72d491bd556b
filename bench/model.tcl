#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# model.tcl  input pair model: fit, agreement and two-tone
# ----------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
foreach library {raw post rf tone iip3 fit netlist} {
    source [file join $root meas $library.tcl]
}

# ------------------------------------------------------------ options -------
# --terms plain drops M1's body terms and both output conductances, to show
# what they are worth. --levels adds high-gain two-tone runs at more input
# powers per tone for the datasheet's curve.
set options [dict create terms full levels {} twotone yes]
foreach {key value} $argv {
    switch -- $key {
        --terms   { dict set options terms $value }
        --levels  { dict set options levels $value }
        --twotone { dict set options twotone $value }
        default   { puts stderr "usage: model.tcl ?--terms full|plain? ?--levels LIST? ?--twotone yes|no?"; exit 2 }
    }
}
if {[dict get $options terms] ni {full plain} || [dict get $options twotone] ni {yes no}} {
    puts stderr "model.tcl: --terms is full or plain, --twotone is yes or no"
    exit 2
}

# ------------------------------------------------------------ constants -----
set coreName   gamma_boost_core
set frequency  2.45e9
set toneLow    2.449e9
set toneHigh   2.451e9
set window     {250e-9 1250e-9}
set baseLevel  -30.0
set sourceOhms 50.0
set omega      [expr {2.0 * acos(-1) * $frequency}]

# Sweep sizes, which pair.sp must match: g and s1 over +-120 mV in 20 mV
# steps, d over +-50 mV in 10 mV steps.
set gridSteps 13
set drainSteps 11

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

# One ngspice run of a deck in bench/model in its own folder, with the
# setup lines written beside it. Returns the log.
proc run_deck {folder deck setup {osdi ""}} {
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
    set failed [catch {exec ngspice -b $deck -o run.log 2>@1} message]
    cd $here
    set log [read_file [file join $folder run.log]]
    if {$failed} {
        error "ngspice failed on $folder/$deck: $message"
    }
    foreach line [split $log \n] {
        if {[regexp -nocase {^\s*error\b|simulation interrupted|timestep too small} $line]} {
            error "ngspice on $folder/$deck: $line"
        }
    }
    return $log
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

proc setup_lines {header netlist parameters {nodes {}}} {
    set lines [list "* setup.spice  written by bench/model.tcl" \
        ".include $header" ".include $netlist"]
    dict for {node value} $nodes {
        lappend lines ".nodeset v($node)=$value"
    }
    if {[dict exists $parameters network]} {
        lappend lines ".include [file join $::root bench lib gb_network.spice]"
        dict unset parameters network
    }
    dict for {name value} $parameters {
        lappend lines ".param $name = $value"
    }
    return $lines
}

# Node voltages of an operating point as a dict, without device-internal
# nodes and with only those core nets that the model's core keeps.
proc node_voltages {path coreNets} {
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
    if {![dict exists $result xdut.d] || ![dict exists $result xdut.g]} {
        error "$path: no operating point of g and d"
    }
    return $result
}

# IIP3 and output levels of one two-tone record.
proc two_tone_record {path} {
    lassign $::window t1 t2
    set plot [::meas::find_plot [::meas::read_raw $path] "Transient Analysis (linearized)"]
    set time   [::meas::real_vector $plot time]
    set input  [::meas::real_vector $plot v(src)]
    set output [::meas::real_vector $plot v(rfout)]
    if {[catch {::meas::source_power $time $input $::toneLow $::toneHigh \
            $t1 $t2 $::sourceOhms} power]} {
        error "$path: $power"
    }
    set pin [lindex $power 0]
    set result [::meas::two_tone $time $output $::toneLow $::toneHigh $t1 $t2 $pin]
    dict set result pin_dbm $pin
    return $result
}

::meas::report model {
    set folder  [file normalize [environment SIGNOFF_DIR]]
    set header  [file normalize [environment SIGNOFF_HEADER]]
    set netlist [file normalize [environment SIGNOFF_NETLIST]]
    set figures {}

    # ------------------------------------------------------------ model -----
    set osdi [file join $folder gb_gm.osdi]
    if {[catch {exec openvaf [file join $root model gb_gm.va] -o $osdi 2>@1} message]} {
        error "openvaf: $message"
    }

    # ------------------------------------------------------------ split -----
    set core  [::meas::read_subckt $netlist $coreName]
    set split [::meas::split_pair $core]
    set pairPath [file join $folder pair.spice]
    write_file $pairPath [join [list \
        "* pair.spice  M1 and M3 of the extracted core, written by bench/model.tcl" \
        [::meas::pair_subckt gb_pair_m1 [dict get $split m1]] \
        [::meas::pair_subckt gb_pair_m3 [dict get $split m3]]] \n]

    # ------------------------------------------------------------ transistors
    foreach mode {hg hl} level {1 0} {
        set log [run_deck [file join $folder transistor_$mode] gain.sp \
            [setup_lines $header $netlist [dict create network 1 mode_hg $level]]]
        lassign [printed $log {op_g op_s1 op_d gain_db}] \
            opG($mode) opS($mode) opD($mode) transistorGain($mode)
    }

    # ------------------------------------------------------------ sweeps ----
    set log [run_deck [file join $folder pair] pair.sp \
        [setup_lines $header $pairPath [dict create \
            vg0 $opG(hg) vs0 $opS(hg) vd0 $opD(hg)]]]
    set names {y1_gg y1_sg y1_dg y3_gg y3_dg y1_gs y1_ss y1_ds
        y1_gd y1_sd y1_dd y3_gd y3_dd g1_dg g3_dg}
    set admittance [dict create]
    foreach name $names value [printed $log $names] {
        dict set admittance $name $value
    }
    set dcRows [::meas::read_table [file join $folder pair pair_dc.txt] 5 \
        [expr {$gridSteps * $gridSteps}]]
    set drainRows [::meas::read_table [file join $folder pair pair_gds.txt] 4 $drainSteps]

    # ------------------------------------------------------------ fit -------
    # M1 in vgs and vbs from the grid with d held. There vds moves with s1
    # exactly as vbs does, so the fitted body slope holds gds as well.
    set vgsOp [expr {$opG(hg) - $opS(hg)}]
    set vList {}; set uList {}; set wList {}; set i1List {}; set i3List {}
    foreach row $dcRows {
        lassign $row scale vg vs i1 i3
        lappend vList  [expr {$vg - $vs - $vgsOp}]
        lappend uList  [expr {$opS(hg) - $vs}]
        lappend wList  [expr {$vg - $opG(hg)}]
        lappend i1List $i1
        lappend i3List $i3
    }
    set m1 [::meas::derivatives2 $vList $uList $i1List 5]
    set m3 [::meas::derivatives $wList $i3List 5]

    set xList {}; set d1List {}; set d3List {}
    foreach row $drainRows {
        lassign $row scale vd i1 i3
        lappend xList [expr {$vd - $opD(hg)}]
        lappend d1List $i1
        lappend d3List $i3
    }
    set gds1 [lindex [::meas::derivatives $xList $d1List 2] 1]
    set gds3 [lindex [::meas::derivatives $xList $d3List 2] 1]

    set coefficients [dict create \
        vg0 $opG(hg) vs0 $opS(hg) vd0 $opD(hg) \
        i0_m1    [dict get $m1 {0 0}] \
        gm_m1    [dict get $m1 {1 0}] \
        gm2_m1   [dict get $m1 {2 0}] \
        gm3_m1   [dict get $m1 {3 0}] \
        gmb_m1   [expr {[dict get $m1 {0 1}] - $gds1}] \
        gmb2_m1  [dict get $m1 {0 2}] \
        gmb3_m1  [dict get $m1 {0 3}] \
        gmx_m1   [dict get $m1 {1 1}] \
        gmx21_m1 [dict get $m1 {2 1}] \
        gmx12_m1 [dict get $m1 {1 2}] \
        gds_m1   $gds1 \
        i0_m3    [lindex $m3 0] \
        gm_m3    [lindex $m3 1] \
        gm2_m3   [lindex $m3 2] \
        gm3_m3   [lindex $m3 3] \
        gds_m3   $gds3]

    if {[dict get $options terms] eq "plain"} {
        foreach name {gmb_m1 gmb2_m1 gmb3_m1 gmx_m1 gmx21_m1 gmx12_m1 gds_m1 gds_m3} {
            dict set coefficients $name 0.0
        }
    }

    # Capacitances from the imaginary admittances, each branch read from the
    # row of its first terminal.
    dict with admittance {
        set cgs1 [expr {-$y1_gs / $omega}]
        set cgd1 [expr {-$y1_gd / $omega}]
        set cgb1 [expr {$y1_gg / $omega - $cgs1 - $cgd1}]
        set cds1 [expr {-$y1_sd / $omega}]
        set csb1 [expr {$y1_ss / $omega + $y1_sg / $omega - $cds1}]
        set cdb1 [expr {($y1_dd + $y1_dg + $y1_ds) / $omega}]
        set cgd3 [expr {-$y3_gd / $omega}]
        set cgb3 [expr {$y3_gg / $omega - $cgd3}]
        set cdb3 [expr {($y3_dd + $y3_dg) / $omega}]
    }
    foreach {name value} [list cgs_m1 $cgs1 cgd_m1 $cgd1 cgd_m3 $cgd3 \
            csb_m1 $csb1 cds_m1 $cds1 cgs_m3 [expr {$cgb1 + $cgb3}] \
            cdb [expr {$cdb1 + $cdb3}]] {
        # A coupling a thousand times below Cgs can read just below zero,
        # because the kit's charge model is not reciprocal.
        if {$value < 0 && $value > -1e-15} {
            set value 0.0
        }
        if {$value < 0} {
            error "capacitance $name reads [format %.3g $value] F"
        }
        dict set coefficients $name $value
    }

    # ------------------------------------------------------------ model core -
    # The model stands in for the pair with both halves on one drain, the net
    # d. The other devices are the extracted ones, with their fingers merged.
    set drain d
    dict for {half nets} [dict get $split drains] {
        foreach net $nets {
            if {$net ne $drain} {
                puts stderr "model: [string toupper $half] devices drain on $net, modelled on $drain"
            }
        }
    }
    set rest [::meas::merge_fingers [dict get $split rest]]
    set lines [list "* model_core.spice  extracted core with the pair model, written by bench/model.tcl" \
        [dict get $core head]]
    lappend lines {*}$rest
    lappend lines "npair $drain g s1 vss gb_pair_model" ".ends $coreName"
    set card ".model gb_pair_model gb_gm"
    dict for {name value} $coefficients {
        append card "\n+ $name=[format %.9g $value]"
    }
    lappend lines $card
    set modelPath [file join $folder model_core.spice]
    write_file $modelPath [join $lines \n]

    # ------------------------------------------------------------ agreement -
    # A cubic has more than one operating point, and source stepping does not
    # scale its I0, so the model's runs start Newton from the transistors'
    # own node voltages.
    set modelNets [::meas::subckt_nets [dict get $core head] $rest]
    foreach mode {hg hl} {
        set guess($mode) [node_voltages \
            [file join $folder transistor_$mode op.raw] $modelNets]
    }

    foreach mode {hg hl} level {1 0} {
        set log [run_deck [file join $folder model_$mode] gain.sp \
            [setup_lines $header $modelPath [dict create network 1 mode_hg $level] \
                 $guess($mode)] $osdi]
        lassign [printed $log {op_d gain_db}] modelD($mode) modelGain($mode)
        lappend figures gain_${mode}_transistor_db $transistorGain($mode) \
            gain_${mode}_model_db $modelGain($mode) \
            gain_err_${mode}_db [::meas::gain_error $modelGain($mode) $transistorGain($mode)]
    }
    lappend figures \
        gm_m1_ms     [expr {1e3 * [dict get $coefficients gm_m1]}] \
        gm_m3_ms     [expr {1e3 * [dict get $coefficients gm_m3]}] \
        gmb_m1_ms    [expr {1e3 * [dict get $coefficients gmb_m1]}] \
        gds_m1_ms    [expr {1e3 * [dict get $coefficients gds_m1]}] \
        id_m1_ma     [expr {1e3 * [dict get $coefficients i0_m1]}] \
        id_m3_ma     [expr {1e3 * [dict get $coefficients i0_m3]}] \
        cgs_m1_ff    [expr {1e15 * $cgs1}] \
        csb_m1_ff    [expr {1e15 * $csb1}] \
        op_d_error_mv [expr {1e3 * abs($modelD(hg) - $opD(hg))}]

    # ------------------------------------------------------------ two-tone --
    if {[dict get $options twotone] eq "yes"} {
        foreach mode {hg hl} level {1 0} {
            set run [file join $folder twotone_$mode]
            set started [clock milliseconds]
            run_deck $run twotone.sp [setup_lines $header $modelPath \
                [dict create network 1 mode_hg $level tone_dbm $baseLevel] \
                $guess($mode)] $osdi
            set record($mode) [two_tone_record [file join $run twotone.raw]]
            set timing($mode) [expr {([clock milliseconds] - $started) / 1000.0}]
        }
        set iip3Hg [dict get $record(hg) iip3_dbm]
        set iip3Hl [dict get $record(hl) iip3_dbm]
        lappend figures iip3_hg_dbm $iip3Hg iip3_hl_dbm $iip3Hl \
            iip3_step_db [expr {$iip3Hl - $iip3Hg}]
        write_file [file join $folder timing.txt] \
            "twotone_hg_s $timing(hg)\ntwotone_hl_s $timing(hl)"
    }

    # High-gain curve at more levels beside the base level, for the
    # datasheet. The intercept in the header is that of the base level.
    if {[llength [dict get $options levels]]} {
        if {[dict get $options twotone] ne "yes"} {
            error "--levels needs the base two-tone runs"
        }
        set curve [list $record(hg)]
        foreach level [dict get $options levels] {
            set run [file join $folder twotone_hg_level_$level]
            run_deck $run twotone.sp [setup_lines $header $modelPath \
                [dict create network 1 mode_hg 1 tone_dbm $level] \
                $guess(hg)] $osdi
            lappend curve [two_tone_record [file join $run twotone.raw]]
        }
        set rows {}
        foreach result $curve {
            lappend rows [format "%.3f %.4f %.4f" [dict get $result pin_dbm] \
                [::meas::db20 [dict get $result tone]] \
                [::meas::db20 [dict get $result product]]]
        }
        set rows [linsert [lsort -real -index 0 $rows] 0 "# iip3_dbm [format %.3f $iip3Hg]"]
        write_file [file join $folder twotone_hg.dat] [join $rows \n]
    }

    set figures
}
