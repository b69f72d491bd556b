#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# diff_model.test  tcltest suite of the differential model bench's netlist code
# ----------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set testDir  [file dirname [file normalize [info script]]]
set benchDir [file join [file dirname $testDir] bench]
set cases    [file join $testDir cases]

# Sourced, the bench defines its procedures and returns before its runs.
source [file join $benchDir diff_model.tcl]

# ----------------------------------------------------------------------------
# Scratch folder and helpers
# ----------------------------------------------------------------------------

set scratchRoot /tmp
if {[info exists env(TMPDIR)] && [file isdirectory $env(TMPDIR)]} {
    set scratchRoot $env(TMPDIR)
}
set scratch [file join $scratchRoot diff-model-test-[pid]]
file delete -force $scratch
file mkdir $scratch

# numeric lists equal within 1e-6, or within the tolerance given first
proc closeMatch {expected actual} {
    set tolerance 1e-6
    if {[lindex $expected 0] eq "tolerance"} {
        set tolerance [lindex $expected 1]
        set expected [lrange $expected 2 end]
    }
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
customMatch close closeMatch

# numeric lists equal within 1e-9 of each expected value
proc relativeMatch {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach e $expected a $actual {
        if {![string is double -strict $a] || abs($e - $a) > 1e-9 * abs($e)} {
            return 0
        }
    }
    return 1
}
customMatch relative relativeMatch

proc readBytes {path} {
    set channel [open $path rb]
    set content [read $channel]
    close $channel
    return $content
}

# one subcircuit of a case file, flattened
proc flatCase {file name} {
    ::diff::flatten [::diff::read_subckts [file join $::cases $file]] $name
}

# Runs the bench as a script with the sign-off environment removed, so it
# stops before any simulation. Returns exit status, output and error.
proc runBench {args} {
    set out [file join $::scratch bench.out]
    set err [file join $::scratch bench.err]
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    set status 0
    try {
        if {[catch {
            exec [info nameofexecutable] [file join $::benchDir diff_model.tcl] {*}$args \
                > $out 2> $err
        } message options]} {
            set code [dict get $options -errorcode]
            if {[lindex $code 0] ne "CHILDSTATUS"} {
                error $message
            }
            set status [lindex $code 2]
        }
    } finally {
        array set ::env $saved
    }
    list $status [readBytes $out] [string trim [readBytes $err]]
}

set nfet sky130_fd_pr__nfet_01v8
set res  sky130_fd_pr__res_high_po_0p35
set mim  sky130_fd_pr__cap_mim_m3_1

# ----------------------------------------------------------------------------
# Netlist reading
# ----------------------------------------------------------------------------

test read-1.1 {every subcircuit is found, .SUBCKT in capitals too} -body {
    dict keys [::diff::read_subckts [file join $cases diff_model_blocks.spice]]
} -result {leaf pair top with_parameters sized uses_sized short_instance loop}

test read-1.2 {continuation lines are joined and comments dropped} -body {
    set subckts [::diff::read_subckts [file join $cases diff_model_blocks.spice]]
    lmap line [dict get $subckts leaf body] {join [regexp -all -inline {\S+} $line]}
} -result [list "xr1 a mid vss $res l=2" "cw mid 0 0.5f" "xm1 b mid vss vss $nfet l=0.15 w=1"]

test read-1.3 {a file without subcircuits gives none} -body {
    set path [file join $scratch comments.spice]
    set channel [open $path w]
    puts $channel "* only a comment\n.param x = 1"
    close $channel
    dict size [::diff::read_subckts $path]
} -result 0

test read-1.4 {a missing file fails} -body {
    ::diff::read_subckts [file join $cases diff_model_none.spice]
} -returnCodes error -match glob -result {couldn't open *diff_model_none.spice*}

# ----------------------------------------------------------------------------
# Element parsing
# ----------------------------------------------------------------------------

test element-1.1 {kit device: nodes up to the model, then parameters} -body {
    set element [::diff::element "X7 outp vcas dp vss $nfet w=4 l=0.18"]
    list [dict get $element nodes] [dict get $element positions] [dict get $element model]
} -result [list {outp vcas dp vss} {1 2 3 4} $nfet]

test element-1.2 {block instance without parameters ends in its subcircuit} -body {
    set element [::diff::element "xgmp dp gp s1p boost vss gm"]
    list [dict get $element nodes] [dict get $element model]
} -result {{dp gp s1p boost vss} gm}

test element-1.3 {R, L and C lines have two nodes, lower case too} -body {
    lmap line {{R1 a b 1k} {l2 c d 1n} {cw0 e f 0.5f}} {
        set element [::diff::element $line]
        list [dict get $element nodes] [dict get $element model]
    }
} -result {{{a b} R} {{c d} L} {{e f} C}}

test element-1.4 {one-node block instance} -body {
    dict get [::diff::element "xtie a tie"] nodes
} -result a

test element-1.5 {C line without a value fails} -body {
    ::diff::element "C1 a b"
} -returnCodes error -result {cannot read "C1 a b"}

test element-1.6 {X line with no node fails} -body {
    ::diff::element "x1 model w=1"
} -returnCodes error -result {cannot read the nodes of "x1 model w=1"}

test element-1.7 {MOSFET and source lines are not read} -body {
    list [catch {::diff::element "M1 d g s b nfet w=1"} first] $first \
        [catch {::diff::element "V1 a 0 1"} second] $second
} -result {1 {cannot read the nodes of "M1 d g s b nfet w=1"} 1 {cannot read the nodes of "V1 a 0 1"}}

test conduction-1.1 {drain and source of a transistor, both ends of R, L and kit parts} -body {
    lmap line [list "X1 d g s b $nfet w=1 l=0.15" "X2 a b vss $res l=2" \
            "X3 a b $mim w=10 l=10" "R4 a b 1k" "L5 a b 1n" "C6 a b 1f"] {
        ::diff::conduction $line
    }
} -result {{d s} {a b} {a b} {a b} {a b} {}}

test conduction-1.2 {an element of another class fails} -body {
    ::diff::conduction "X1 a b sky130_fd_pr__diode_pw2nd_05v5 area=1"
} -returnCodes error -result {cannot class "X1 a b sky130_fd_pr__diode_pw2nd_05v5 area=1"}

# ----------------------------------------------------------------------------
# Renaming
# ----------------------------------------------------------------------------

test rename-1.1 {mapped nodes renamed, others kept, parameters untouched} -body {
    ::diff::rename_nodes "X1  dp gp   s1p vss $nfet w=4 l=0.15" {dp d gp g s1p s1}
} -result "X1 d g s1 vss $nfet w=4 l=0.15"

test rename-1.2 {with a prefix, unmapped nodes take it and node 0 does not} -body {
    ::diff::rename_nodes "X1 a mid 0 vss $nfet w=4 l=0.15" {a in vss vss} xb1
} -result "X1 in xb1_mid 0 vss $nfet w=4 l=0.15"

test rename-1.3 {a value that looks like a net is not renamed} -body {
    ::diff::rename_nodes "R1 a b a" {a x}
} -result {R1 x b a}

# ----------------------------------------------------------------------------
# Flattening
# ----------------------------------------------------------------------------

test flatten-1.1 {nested blocks: inner nets and elements named by their instances} -body {
    dict get [flatCase diff_model_blocks.spice top] body
} -result [list \
    "xr1_xp_xl1 in xp_xl1_mid vss $res l=2" \
    "cw_xp_xl1 xp_xl1_mid 0 0.5f" \
    "xm1_xp_xl1 out xp_xl1_mid vss vss $nfet l=0.15 w=1" \
    "l1_xp out vss 1n" \
    "xr1_xl2 out xl2_mid vss $res l=2" \
    "cw_xl2 xl2_mid 0 0.5f" \
    "xm1_xl2 in xl2_mid vss vss $nfet l=0.15 w=1"]

test flatten-1.2 {the head is the cell's own} -body {
    dict get [flatCase diff_model_blocks.spice top] head
} -result {.subckt top in out vss}

test flatten-1.3 {instance parameters fail} -body {
    flatCase diff_model_blocks.spice with_parameters
} -returnCodes error -result {xl in in vss leaf scale=2: instance parameters are not read}

test flatten-1.4 {a block with parameters in its head fails} -body {
    flatCase diff_model_blocks.spice uses_sized
} -returnCodes error -result {subcircuit sized has parameters, which are not read}

test flatten-1.5 {too few nodes for the block's ports fails} -body {
    flatCase diff_model_blocks.spice short_instance
} -returnCodes error -result {xl in vss leaf: 2 nodes for the 3 ports of leaf}

test flatten-1.6 {a block that holds itself fails} -body {
    flatCase diff_model_blocks.spice loop
} -returnCodes error -result {subcircuit loop nests too deep}

test flatten-1.7 {an unknown cell fails} -body {
    flatCase diff_model_blocks.spice absent
} -returnCodes error -result {no subcircuit absent}

test flatten-1.8 {a flat cell comes back as it was read} -body {
    set path [file join $cases diff_model_cell.spice]
    set flat [flatCase diff_model_cell.spice cell]
    set read [::meas::read_subckt $path cell]
    expr {[dict get $flat head] eq [dict get $read head]
        && [llength [dict get $flat body]] == [llength [dict get $read body]]
        && [lmap line [dict get $flat body] {lindex $line 0}]
           eq [lmap line [dict get $read body] {lindex $line 0}]}
} -result 1

test flatten-1.9 {schematic blocks give M3's source the extraction's name} -body {
    set cell [flatCase diff_model_schematic.spice cell]
    set nets [::meas::subckt_nets [dict get $cell head] [dict get $cell body]]
    list [::meas::find_net $nets xgmp_s3] [::meas::find_net $nets xgmn_s3] \
        [expr {"bias" in $nets}]
} -result {xgmp_s3 xgmn_s3 1}

# ----------------------------------------------------------------------------
# Owners of the nets
# ----------------------------------------------------------------------------

test owners-1.1 {each half's nets, M3's source included} -body {
    set owner [::diff::owners [flatCase diff_model_cell.spice cell]]
    list [lsort [dict keys [dict filter $owner value p]]] \
        [lsort [dict keys [dict filter $owner value n]]]
} -result {{dp gp outp rfinp rfoutp s1p xgmp_s3} {dn gn outn rfinn rfoutn s1n xgmn_s3}}

test owners-1.2 {the bias net between the two Rb2 and the gate nets stay shared} -body {
    set owner [::diff::owners [flatCase diff_model_cell.spice cell]]
    lmap net {xbias_bias vcas boost en vss} {dict exists $owner $net}
} -result {0 0 0 0 0}

test owners-1.3 {element count of each half} -body {
    ::diff::half_counts [flatCase diff_model_cell.spice cell]
} -result {p 10 n 11}

test owners-1.4 {a cell without one of a half's nets fails} -body {
    ::diff::owners [flatCase diff_model_faults.spice no_gate]
} -returnCodes error -result {the cell has no net gn}

# ----------------------------------------------------------------------------
# Half circuit
# ----------------------------------------------------------------------------

test half-1.1 {the half's ports carry the single-ended names} -body {
    dict get [::diff::half_subckt [flatCase diff_model_cell.spice cell] p gamma_boost_diff_half] head
} -result {.subckt gamma_boost_diff_half rfin s1 out rfout en lp hg iref vdd vss}

test half-1.2 {half p: own and shared elements, couplings to n at twice to vss} -body {
    dict get [::diff::half_subckt [flatCase diff_model_cell.spice cell] p half] body
} -result [list \
    "xrb1 iref xbias_bias vss $res l=1" \
    "xcb xbias_bias vss $mim w=10 l=10" \
    "xrb2p xbias_bias g vss $res l=6" \
    "xrcas en vcas vss $res l=1" \
    "xmbo boost lp vss vss $nfet w=1 l=0.15" \
    "xcip g rfin $mim w=20 l=20" \
    "X1 d g s1 vss $nfet w=4 l=0.15 ad=0.6 as=0.6 pd=4.3 ps=4.3" \
    "X3 d g xgmp_s3 vss $nfet w=4 l=0.15 ad=0.6 as=0.6 pd=4.3 ps=4.3" \
    "X5 xgmp_s3 boost vss vss $nfet w=4 l=0.15 ad=0.6 as=0.6 pd=4.3 ps=4.3" \
    "X7 out vcas d vss $nfet w=4 l=0.18 ad=0.6 as=0.6 pd=4.3 ps=4.3" \
    "xcop out rfout $mim w=20 l=20" \
    "Cw0 g vss 6e-15" \
    "Cw1 d vss 5e-16" \
    "Cw3 g vcas 1e-15" \
    "Cw5 xbias_bias boost 4e-15"]

test half-1.3 {half n: own nets found in either node position} -body {
    dict get [::diff::half_subckt [flatCase diff_model_cell.spice cell] n half] body
} -result [list \
    "xrb1 iref xbias_bias vss $res l=1" \
    "xcb xbias_bias vss $mim w=10 l=10" \
    "xrb2n g xbias_bias vss $res l=6" \
    "xrcas en vcas vss $res l=1" \
    "xmbo boost lp vss vss $nfet w=1 l=0.15" \
    "xcin rfin g $mim w=20 l=20" \
    "X2 s1 g d vss $nfet w=4 l=0.15 ad=0.6 as=0.6 pd=4.3 ps=4.3" \
    "X4 xgmn_s3 g d vss $nfet w=4 l=0.15 ad=0.6 as=0.6 pd=4.3 ps=4.3" \
    "X6 vss boost xgmn_s3 vss $nfet w=4 l=0.15 ad=0.6 as=0.6 pd=4.3 ps=4.3" \
    "X8 d vcas out vss $nfet w=4 l=0.18 ad=0.6 as=0.6 pd=4.3 ps=4.3" \
    "xcon out rfout $mim w=20 l=20" \
    "Cw0 g vss 6e-15" \
    "Cw1 d vss 5e-16" \
    "Cw2 g vss 2e-15" \
    "Cw4 vcas d 1e-15" \
    "Cw5 xbias_bias boost 4e-15"]

test half-1.4 {halves of a cell drawn from blocks differ only in their names} -body {
    set cell [flatCase diff_model_schematic.spice cell]
    set texts {}
    foreach half {p n} {
        set body [dict get [::diff::half_subckt $cell $half half] body]
        lappend texts [string map [list xgm$half xgm rb2$half rb2 ci$half ci co$half co \
            m4$half m4] [join $body \n]]
    }
    expr {[lindex $texts 0] eq [lindex $texts 1]}
} -result 1

test half-1.5 {the half splits into the pair as the single-ended bench splits it} -body {
    set half [::diff::half_subckt [flatCase diff_model_cell.spice cell] p half]
    set source3 [::meas::find_source3 $half]
    set split [::meas::split_pair $half g s1 $source3 vss]
    list $source3 [lmap device [dict get $split m1] {dict get $device name}] \
        [lmap device [dict get $split m3] {dict get $device name}] \
        [dict get $split drains] [dict get $split sources]
} -result {xgmp_s3 X1 X3 {m1 d m3 d} {m1 s1 m3 xgmp_s3}}

test half-1.6 {half n's pair is found with its devices turned} -body {
    set half [::diff::half_subckt [flatCase diff_model_cell.spice cell] n half]
    set split [::meas::split_pair $half g s1 [::meas::find_source3 $half] vss]
    list [dict get $split drains] [dict get $split sources]
} -result {{m1 d m3 d} {m1 s1 m3 xgmn_s3}}

test half-1.7 {an element other than a wiring capacitance across the halves fails} -body {
    ::diff::half_subckt [flatCase diff_model_faults.spice joined] p half
} -returnCodes error -result "\"xrj gp gn vss $res l=6\" joins both halves"

test half-1.8 {a net with a single-ended name fails} -body {
    ::diff::half_subckt [flatCase diff_model_faults.spice named_g] p half
} -returnCodes error -result {the cell already has a net g}

test half-1.9 {halves that reach the bias net at different steps fail, not split wrong} -body {
    ::diff::half_subckt [flatCase diff_model_faults.spice uneven] n half
} -returnCodes error -result "\"xrb2b mid bias vss $res l=3\" joins both halves"

test half-1.10 {the half's text is a complete subcircuit} -body {
    set half [::diff::half_subckt [flatCase diff_model_cell.spice cell] p gamma_boost_diff_half]
    set lines [split [::diff::subckt_text $half "half p"] \n]
    list [lindex $lines 0] [lindex $lines 1] [llength $lines] [lindex $lines end]
} -result {{* half p} {.subckt gamma_boost_diff_half rfin s1 out rfout en lp hg iref vdd vss} 18 {.ends gamma_boost_diff_half}}

# ----------------------------------------------------------------------------
# Whole cell on the model
# ----------------------------------------------------------------------------

test whole-1.1 {both pairs become model instances on their own cards} -body {
    lrange [dict get [::diff::whole_model_core [flatCase diff_model_cell.spice cell]] body] end-1 end
} -result {{npairp dp gp s1p xgmp_s3 vss gb_pair_model_p} {npairn dn gn s1n xgmn_s3 vss gb_pair_model_n}}

test whole-1.2 {no transistor with its gate on gp or gn stays} -body {
    set body [dict get [::diff::whole_model_core [flatCase diff_model_cell.spice cell]] body]
    set left {}
    foreach line $body {
        set device [::meas::parse_nfet $line]
        if {[dict size $device] && [dict get $device gate] in {gp gn}} {
            lappend left [dict get $device name]
        }
    }
    list $left [llength $body]
} -result {{} 22}

test whole-1.3 {the head stays the cell's, so the cell benches instantiate it} -body {
    dict get [::diff::whole_model_core [flatCase diff_model_cell.spice cell]] head
} -result {.subckt cell rfinp rfinn s1p s1n outp outn rfoutp rfoutn en lp hg iref vdd vss}

test whole-1.4 {an unlabelled M3 source of half n is found from its devices} -body {
    lindex [dict get [::diff::whole_model_core [flatCase diff_model_faults.spice unlabelled]] body] end
} -result {npairn dn gn s1n a_120_44# vss gb_pair_model_n}

# ----------------------------------------------------------------------------
# Numbers
# ----------------------------------------------------------------------------

test number-1.1 {plain, exponent and scaled values} -body {
    lmap text {3e-15 0.5f 2.5F .5p 1k 1meg 1MEG 4.7uF 2n -1e-3} {::diff::spice_number $text}
} -match relative -result {3e-15 0.5e-15 2.5e-15 0.5e-12 1e3 1e6 1e6 4.7e-6 2e-9 -1e-3}

test number-1.2 {atto and mil scale as SPICE reads them} -body {
    lmap text {3a 2mil} {::diff::spice_number $text}
} -match relative -result {3e-18 50.8e-6}

test number-1.3 {a value that is not a number fails} -body {
    lmap text {{} f1 {1 f} {c}} {catch {::diff::spice_number $text}}
} -result {1 1 1 1}

test balanced-1.1 {a half's intercept is 10 log 2 below the cell's} -body {
    ::diff::balanced_dbm -1.5
} -match close -result [list tolerance 1e-12 [expr {-1.5 + 10 * log10(2)}]]

test balanced-1.2 {an intercept that is not a finite number fails} -body {
    lmap value {NaN Inf -Inf 1e400 abc {}} {catch {::diff::balanced_dbm $value}}
} -result {1 1 1 1 1 1}

# ----------------------------------------------------------------------------
# Operating point guess of the whole cell
# ----------------------------------------------------------------------------

test op-1.1 {cell nets that the model keeps, bench nets, no device nodes} -body {
    node_voltages [file join $cases diff_model op_ascii.raw] {dp gp dn gn xgmp_s3} {dp gp dn gn}
} -match close -result {xdut.dp 0.81 xdut.gp 0.72 xdut.dn 0.815 xdut.gn 0.725 xdut.xgmp_s3 0.01 rfinp 0.0}

test op-1.2 {a missing net of the whole cell fails} -body {
    node_voltages [file join $cases diff_model op_ascii.raw] {dp gp dn gn} {dp gp dn gn xgmn_s3}
} -returnCodes error -match glob -result {*op_ascii.raw: no operating point of *xgmn_s3}

# ----------------------------------------------------------------------------
# Options
# ----------------------------------------------------------------------------

test options-1.1 {an unknown option stops with the usage} -body {
    runBench --halves yes
} -result {2 {} {usage: diff_model.tcl ?--whole yes|no?}}

test options-1.2 {--whole takes yes or no only} -body {
    runBench --whole maybe
} -result {2 {} {diff_model.tcl: --whole is yes or no}}

test options-1.3 {--whole without a value is refused} -body {
    runBench --whole
} -result {2 {} {diff_model.tcl: --whole is yes or no}}

test options-1.4 {outside sign-off the bench fails before any run} -body {
    runBench --whole yes
} -result {1 {} {diff_model: SIGNOFF_DIR is not set; the bench runs under signoff}}

test options-1.5 {sourced, the bench keeps its default and prints nothing} -body {
    dict get $diffOptions whole
} -result no

# ----------------------------------------------------------------------------
# Summary
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# Pair terms
# ----------------------------------------------------------------------------

# Quintic current of one half about vg0 = 0.85 V and vs0 = 0.01 V, given as
# derivatives by their orders in v and u (or v and y for the drain grid).
set quintic [dict create \
    {0 0} 2.4e-3 {1 0} 24e-3  {0 1} 5.3e-3 \
    {2 0} 0.13   {1 1} 0.028  {0 2} 0.015 \
    {3 0} -0.49  {2 1} 0.089  {1 2} -0.12  {0 3} 0.084 \
    {4 0} -5.2   {3 1} 1.1    {2 2} -0.7   {1 3} 0.4   {0 4} 0.3 \
    {5 0} 170.0  {4 1} -12.0  {3 2} 6.0    {2 3} -3.0  {1 4} 2.0  {0 5} -1.5]

proc quinticCurrent {v u} {
    set current 0.0
    dict for {order value} $::quintic {
        lassign $order i j
        set current [expr {$current + $value * $v ** $i * $u ** $j
            / ([::meas::Factorial $i] * [::meas::Factorial $j])}]
    }
    return $current
}

# Rows as pair.sp writes them, g and one other terminal stepped by 20 mV
proc gridRows {vg0 other0 sourceGrid} {
    set rows {}
    for {set outer -6} {$outer <= 6} {incr outer} {
        for {set inner -6} {$inner <= 6} {incr inner} {
            set step [expr {0.02 * $inner}]
            set shift [expr {0.02 * $outer}]
            if {$sourceGrid} {
                set current [quinticCurrent [expr {$step - $shift}] [expr {-$shift}]]
            } else {
                set current [quinticCurrent $step $shift]
            }
            lappend rows [list $step [expr {$vg0 + $step}] [expr {$other0 + $shift}] \
                [expr {$other0 + $shift}] $current $current]
        }
    }
    return $rows
}

test terms-1.1 {source grid: every order to the fifth under its name} -body {
    set terms [fit_half [gridRows 0.85 0.01 1] 2 4 0.85 0.01 2.4e-3 24e-3 3.9e-3 1.4e-3]
    lmap name {gm2 gm3 gm4 gm5 gmb2 gmb5 gmx gmx21 gmx12 gmx31 gmx22 gmx13 gmx41 gmx32 gmx23 gmx14} {
        dict get $terms $name
    }
} -match close -result {tolerance 1e-6 0.13 -0.49 -5.2 170.0 0.015 -1.5 0.028 0.089 -0.12
    1.1 -0.7 0.4 -12.0 6.0 -3.0 2.0}

test terms-1.2 {source grid: the body slope is split into gmb and gds as given} -body {
    set terms [fit_half [gridRows 0.85 0.01 1] 2 4 0.85 0.01 2.4e-3 24e-3 3.9e-3 1.4e-3]
    lmap name {i0 gm gmb gds} {dict get $terms $name}
} -match relative -result {2.4e-3 24e-3 3.9e-3 1.4e-3}

test terms-1.3 {source grid fitted at degree 7 gives the same orders} -body {
    set terms [fit_half [gridRows 0.85 0.01 1] 2 4 0.85 0.01 2.4e-3 24e-3 3.9e-3 1.4e-3 7]
    lmap name {gm3 gm5 gmx21 gmx14} {dict get $terms $name}
} -match close -result {tolerance 1e-5 -0.49 170.0 0.089 2.0}

test terms-2.1 {drain grid: the v-y terms to the third order} -body {
    set terms [fit_drain [gridRows 0.85 0.7 0] 2 4 0.85 0.7 2.4e-3 24e-3 5.3e-3]
    lmap name {gmd gmd21 gmd12 gds2 gds3} {dict get $terms $name}
} -match close -result {tolerance 1e-6 0.028 0.089 -0.12 0.015 0.084}

test terms-2.2 {every drain term takes its share out of a body term} -body {
    lsort [dict values $drainShares]
} -result {gmb2 gmb3 gmx gmx12 gmx21}

# Runs the single-ended bench as a script, as runBench runs this one
proc runModelBench {args} {
    set status 0
    if {[catch {
        exec [info nameofexecutable] [file join $::benchDir model.tcl] {*}$args
    } message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error $message
        }
        set status [lindex $code 2]
    }
    list $status [string match "usage: model.tcl*" $message]
}

test options-1.1 {a fit degree the model cannot take fails with the usage} -body {
    list [runModelBench --degree 4] [runModelBench --order 6] [runModelBench --drain maybe] \
        [runModelBench --datasheet 1]
} -result {{2 1} {2 1} {2 1} {2 1}}


set failed $::tcltest::numTests(Failed)
cleanupTests
file delete -force $scratch
exit [expr {$failed > 0}]
