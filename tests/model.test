#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# model.test  tcltest suite of the model fit and netlist code
# ----------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set testDir [file dirname [file normalize [info script]]]
set measDir [file join [file dirname $testDir] meas]
set cases   [file join $testDir cases model]

source [file join $measDir fit.tcl]
source [file join $measDir netlist.tcl]

# ----------------------------------------------------------------------------
# Scratch folder and helpers
# ----------------------------------------------------------------------------

set scratchRoot /tmp
if {[info exists env(TMPDIR)] && [file isdirectory $env(TMPDIR)]} {
    set scratchRoot $env(TMPDIR)
}
set scratch [file join $scratchRoot model-test-[pid]]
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

# numeric lists equal within 1e-6 of each expected value
proc relativeMatch {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach e $expected a $actual {
        if {![string is double -strict $a] || abs($e - $a) > 1e-6 * abs($e)} {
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

proc writeBytes {path content} {
    set channel [open $path wb]
    puts -nonewline $channel $content
    close $channel
    return $path
}

# copy of a case file, passed through a command that alters its text
proc derive {source name script} {
    set content [readBytes [file join $::cases $source]]
    set content [apply [list content $script] $content]
    writeBytes [file join $::scratch $name] $content
}

proc factorial {n} {
    set product 1.0
    for {set k 2} {$k <= $n} {incr k} {
        set product [expr {$product * $k}]
    }
    return $product
}

# Taylor series of one variable from its derivatives at 0
proc taylor {derivatives v} {
    set sum 0.0
    set k 0
    foreach value $derivatives {
        set sum [expr {$sum + $value * $v ** $k / [factorial $k]}]
        incr k
    }
    return $sum
}

# Taylor series of two variables from a dict of partial derivatives at
# (0, 0), keyed by the orders {i j} in v and in u
proc taylor2 {derivatives v u} {
    set sum 0.0
    dict for {order value} $derivatives {
        lassign $order i j
        set sum [expr {$sum + $value * $v ** $i * $u ** $j
            / ([factorial $i] * [factorial $j])}]
    }
    return $sum
}

# count points from start in steps
proc points {start step count} {
    set values {}
    for {set k 0} {$k < $count} {incr k} {
        lappend values [expr {$start + $k * $step}]
    }
    return $values
}

proc dictValues {result keys} {
    lmap key $keys {dict get $result $key}
}

proc names {lines} {
    lmap line $lines {lindex $line 0}
}

proc deviceNames {devices} {
    lmap device $devices {dict get $device name}
}

# half of a split that holds the named device, or the error of the split
proc halfOf {subckt name {source3 xgm_s3}} {
    if {[catch {::meas::split_pair $subckt g s1 $source3 vss} split]} {
        return "error: $split"
    }
    foreach half {m1 m3} {
        if {$name in [deviceNames [dict get $split $half]]} {
            return $half
        }
    }
    return rest
}

set nfet sky130_fd_pr__nfet_01v8
set header ".subckt gamma_boost_core rfin s1 out rfout en lp hg iref vdd vss"

# ----------------------------------------------------------------------------
# Gain agreement
# ----------------------------------------------------------------------------

# The transistor gain is 20 dB throughout. Each result is the error and
# whether it breaks the 1 dB limit.

test gain-1.1 {model 1.5 dB low, model first} -body {
    set error [::meas::gain_error 18.5 20.0]
    list $error [expr {$error > 1.0}]
} -match close -result {tolerance 1e-9 1.5 1}

test gain-1.2 {model 1.5 dB low, transistor first} -body {
    set error [::meas::gain_error 20.0 18.5]
    list $error [expr {$error > 1.0}]
} -match close -result {tolerance 1e-9 1.5 1}

test gain-1.3 {model 1.5 dB high, model first} -body {
    set error [::meas::gain_error 21.5 20.0]
    list $error [expr {$error > 1.0}]
} -match close -result {tolerance 1e-9 1.5 1}

test gain-1.4 {model 1.5 dB high, transistor first} -body {
    set error [::meas::gain_error 20.0 21.5]
    list $error [expr {$error > 1.0}]
} -match close -result {tolerance 1e-9 1.5 1}

test gain-1.5 {model 0.3 dB high passes the limit} -body {
    set error [::meas::gain_error 20.3 20.0]
    list $error [expr {$error > 1.0}]
} -match close -result {tolerance 1e-9 0.3 0}

test gain-1.6 {model gain with its unit attached fails} -body {
    ::meas::gain_error 18.5dB 20.0
} -returnCodes error -result {gain "18.5dB" is not a number}

test gain-1.7 {NaN as the transistor gain fails} -body {
    ::meas::gain_error 20.0 nan
} -returnCodes error -result {gain "nan" is not a number}

# ----------------------------------------------------------------------------
# Fits in one variable
# ----------------------------------------------------------------------------

# i0, gm, gm' and gm'' of the cubics
set centred {2e-3 25e-3 0.13 -0.3}
set offset  {4.5e-3 31e-3 -0.21 0.55}

test poly-1.1 {cubic over +-0.12 V gives i0, gm, gm' and gm''} -body {
    set vs [points -0.12 0.02 13]
    set is [lmap v $vs {taylor $centred $v}]
    lrange [::meas::derivatives $vs $is 5] 0 3
} -match relative -result $centred

test poly-1.2 {fourth and fifth derivatives of a cubic fit are zero} -body {
    set vs [points -0.12 0.02 13]
    set is [lmap v $vs {taylor $centred $v}]
    lassign [lrange [::meas::derivatives $vs $is 5] 4 5] fourth fifth
    expr {abs($fourth) < 1e-6 && abs($fifth) < 1e-6}
} -result 1

test poly-1.3 {cubic sampled from -0.04 to 0.2 V, derivatives at 0} -body {
    set vs [points -0.04 0.02 13]
    set is [lmap v $vs {taylor $offset $v}]
    lrange [::meas::derivatives $vs $is 5] 0 3
} -match relative -result $offset

test poly-1.4 {degree 3 of the cubic returns four values} -body {
    set vs [points -0.12 0.02 13]
    set is [lmap v $vs {taylor $centred $v}]
    ::meas::derivatives $vs $is 3
} -match relative -result $centred

test poly-1.5 {four points for six coefficients fail} -body {
    ::meas::derivatives {-0.1 0.0 0.1 0.2} {1.0 2.0 3.0 4.0} 5
} -returnCodes error -result {4 points cannot fit 6 coefficients}

test poly-1.6 {every point at zero fails} -body {
    ::meas::derivatives {0 0 0 0 0 0 0} {1 2 3 4 5 6 7} 5
} -returnCodes error -result {every point sits at the operating point}

# Twelve points but only three bias values, as a sweep that repeats its
# points would give. Three values cannot fix six coefficients.
test poly-1.7 {three distinct points for six coefficients fail} -body {
    set vs {}
    set is {}
    foreach v {-0.12 0.05 0.12} {
        foreach repeat {1 2 3 4} {
            lappend vs $v
            lappend is [taylor $centred $v]
        }
    }
    ::meas::derivatives $vs $is 5
} -returnCodes error -match glob -result *

# ----------------------------------------------------------------------------
# Fits in two variables
# ----------------------------------------------------------------------------

set orders {{0 0} {1 0} {0 1} {2 0} {1 1} {0 2} {3 0} {2 1} {1 2} {0 3}}
set surface [dict create \
    {0 0}  3e-3  {1 0}  30e-3  {0 1}  4e-3 \
    {2 0}  0.15  {1 1} -0.05   {0 2}  0.02 \
    {3 0} -0.4   {2 1}  0.09   {1 2} -0.03  {0 3}  0.011]

# v and u on a grid, z from the surface
proc grid {vs us} {
    set xs {}
    set ys {}
    set zs {}
    foreach v $vs {
        foreach u $us {
            lappend xs $v
            lappend ys $u
            lappend zs [taylor2 $::surface $v $u]
        }
    }
    list $xs $ys $zs
}

test poly-2.1 {cubic surface on a 13 x 13 grid gives its ten derivatives} -body {
    lassign [grid [points -0.12 0.02 13] [points -0.12 0.02 13]] xs ys zs
    dictValues [::meas::derivatives2 $xs $ys $zs 5] $orders
} -match relative -result [dictValues $surface $orders]

test poly-2.2 {{2 1} is the v^2 u term and {1 2} the v u^2 term} -body {
    lassign [grid [points -0.12 0.02 13] [points -0.12 0.02 13]] xs ys zs
    dictValues [::meas::derivatives2 $xs $ys $zs 5] {{2 1} {1 2}}
} -match relative -result {0.09 -0.03}

test poly-2.3 {u over +-0.05 V and v over +-0.12 V} -body {
    lassign [grid [points -0.12 0.02 13] [points -0.05 0.01 11]] xs ys zs
    dictValues [::meas::derivatives2 $xs $ys $zs 5] $orders
} -match relative -result [dictValues $surface $orders]

test poly-2.4 {degree 5 gives 21 orders, those above 3 near zero} -body {
    lassign [grid [points -0.12 0.02 13] [points -0.12 0.02 13]] xs ys zs
    set result [::meas::derivatives2 $xs $ys $zs 5]
    set largest 0.0
    dict for {order value} $result {
        if {[tcl::mathop::+ {*}$order] > 3} {
            set largest [expr {max($largest, abs($value))}]
        }
    }
    list [dict size $result] [expr {$largest < 1e-6}]
} -result {21 1}

test poly-2.5 {u held at zero fails} -body {
    set vs [points -0.12 0.02 13]
    ::meas::derivatives2 $vs [lrepeat 13 0.0] [lmap v $vs {taylor $centred $v}] 2
} -returnCodes error -result {every point sits at the operating point}

# The value and first derivatives known, as the bench takes them from the
# operating point and the AC real parts.
set known [dict create {0 0} 3e-3 {1 0} 30e-3 {0 1} 4e-3]

test poly-2.6 {value and slopes fixed, the other orders fitted} -body {
    lassign [grid [points -0.12 0.02 13] [points -0.12 0.02 13]] xs ys zs
    dictValues [::meas::derivatives2 $xs $ys $zs 5 $known] $orders
} -match relative -result [dictValues $surface $orders]

# gm given 10 % high comes back as given and is not fitted again
test poly-2.7 {fixed derivative returned as given} -body {
    lassign [grid [points -0.12 0.02 13] [points -0.12 0.02 13]] xs ys zs
    set result [::meas::derivatives2 $xs $ys $zs 3 [dict create {1 0} 33e-3]]
    list [dict size $result] [dict get $result {1 0}]
} -match close -result {tolerance 1e-15 10 33e-3}

test poly-2.8 {fixed order above the degree fails} -body {
    lassign [grid [points -0.12 0.02 13] [points -0.12 0.02 13]] xs ys zs
    ::meas::derivatives2 $xs $ys $zs 3 [dict create {4 0} 1.0]
} -returnCodes error -result {order "4 0" is not one of degree 3}

test poly-2.9 {fixed derivative with its unit attached fails} -body {
    lassign [grid [points -0.12 0.02 13] [points -0.12 0.02 13]] xs ys zs
    ::meas::derivatives2 $xs $ys $zs 5 [dict create {1 0} 30mS]
} -returnCodes error -result {fixed derivative 1 0 "30mS" is not a number}

# ----------------------------------------------------------------------------
# Idle halves
# ----------------------------------------------------------------------------

# M3 with its switch open carries a few hundred pA beside 2.4 mA in M1.

test idle-1.1 {M3 near zero is idle} -body {
    ::meas::idle_halves {m1 2.4e-3 m3 3e-10}
} -result m3

test idle-1.2 {M1 near zero is idle, the halves the other way round} -body {
    ::meas::idle_halves {m1 3e-10 m3 2.4e-3}
} -result m1

test idle-1.3 {both halves carrying current, none idle} -body {
    ::meas::idle_halves {m1 2.4e-3 m3 2.6e-3}
} -result {}

test idle-1.4 {just below and just above 1 % of the pair} -body {
    list [::meas::idle_halves {m1 1e-3 m3 1.0e-5}] [::meas::idle_halves {m1 1e-3 m3 1.2e-5}]
} -result {m3 {}}

test idle-1.5 {small negative leakage counts by its magnitude} -body {
    ::meas::idle_halves {m1 2.4e-3 m3 -2e-10}
} -result m3

test idle-1.6 {pair with no current fails} -body {
    ::meas::idle_halves {m1 0 m3 0.0}
} -returnCodes error -result {the pair carries no current}

test idle-1.7 {current with its unit attached fails} -body {
    ::meas::idle_halves {m1 2.4mA m3 3e-10}
} -returnCodes error -result {m1 current "2.4mA" is not a number}

test idle-1.8 {NaN current fails} -body {
    ::meas::idle_halves {m1 2.4e-3 m3 nan}
} -returnCodes error -result {m3 current "nan" is not a number}

# ----------------------------------------------------------------------------
# Least squares
# ----------------------------------------------------------------------------

test solve-1.1 {four equations in three unknowns, consistent} -body {
    ::meas::least_squares {{1 2 0} {0 1 -1} {3 0 1} {1 1 1}} {0 -1.5 6.5 1.5}
} -match close -result {tolerance 1e-12 2.0 -1.0 0.5}

test solve-1.2 {straight line through four scattered points} -body {
    ::meas::least_squares {{1 0} {1 1} {1 2} {1 3}} {0 1 1 3}
} -match close -result {tolerance 1e-12 -0.1 0.9}

test solve-1.3 {three rows against two targets fail} -body {
    ::meas::least_squares {{1 0} {0 1} {1 1}} {1 2}
} -returnCodes error -result {3 rows against 2 targets}

test solve-1.4 {row of the wrong length fails} -body {
    ::meas::least_squares {{1 0} {0 1} {1}} {1 2 3}
} -returnCodes error -result {a row holds 1 values, not 2}

test solve-1.5 {second column twice the first fails} -body {
    ::meas::least_squares {{1 2} {2 4} {3 6}} {1 2 3}
} -returnCodes error -result {the fit is singular at coefficient 1}

# The second column is three times the first, as decimals, so rounding
# leaves a pivot near 1e-17 instead of zero.
test solve-1.6 {singular system in decimal values fails} -body {
    ::meas::least_squares {{0.1 0.3} {0.2 0.6} {0.7 2.1}} {1 2 3}
} -returnCodes error -match glob -result *

# The third column leaves the sum of the first two by 1e-12, which rounding
# alone cannot tell from a dependent column.
test solve-1.7 {nearly dependent column fails} -body {
    ::meas::least_squares {{1 0 1} {0 1 1} {1 1 2.000000000001} {2 1 3}} {1 2 3 4}
} -returnCodes error -result {the fit is singular at coefficient 2}

test solve-1.8 {column of zeros first fails at coefficient 0} -body {
    ::meas::least_squares {{0 1} {0 2} {0 3}} {1 2 3}
} -returnCodes error -result {the fit is singular at coefficient 0}

test solve-1.9 {columns of very different size fit} -body {
    ::meas::least_squares {{1 0} {1 1e-3} {1 2e-3} {1 3e-3}} {0 1e-3 2e-3 3e-3}
} -match close -result {tolerance 1e-12 0.0 1.0}

# ----------------------------------------------------------------------------
# Sweep tables
# ----------------------------------------------------------------------------

test table-1.1 {good table, five points of four columns} -body {
    set rows [::meas::read_table [file join $cases sweep_good.txt] 4 5]
    list [llength $rows] {*}[lindex $rows 0] [lindex $rows end end]
} -match close -result {tolerance 1e-15 5 -0.02 0.845 3.6989e-03 1.435e-03 1.464e-03}

test table-1.2 {good table asked for three columns fails} -body {
    ::meas::read_table [file join $cases sweep_good.txt] 3 5
} -returnCodes error -match glob -result {*sweep_good.txt:1: 4 values where 3 are expected}

test table-2.1 {missing point fails} -body {
    ::meas::read_table [file join $cases sweep_missing_point.txt] 4 5
} -returnCodes error -match glob -result {*: 4 points where 5 are expected}

test table-2.2 {row with a missing value fails} -body {
    ::meas::read_table [file join $cases sweep_missing_value.txt] 4 5
} -returnCodes error -match glob -result {*sweep_missing_value.txt:3: 3 values where 4 are expected}

test table-2.3 {garbled number fails} -body {
    ::meas::read_table [file join $cases sweep_garbled.txt] 4 5
} -returnCodes error -match glob -result {*sweep_garbled.txt:3: "1.2.3e-3" is not a finite number}

test table-2.4 {nan fails} -body {
    ::meas::read_table [file join $cases sweep_nan.txt] 4 5
} -returnCodes error -match glob -result {*sweep_nan.txt:3: "nan" is not a finite number}

test table-2.5 {inf fails} -body {
    ::meas::read_table [file join $cases sweep_inf.txt] 4 5
} -returnCodes error -match glob -result {*sweep_inf.txt:3: "inf" is not a finite number}

test table-2.6 {extra point fails} -body {
    ::meas::read_table [file join $cases sweep_extra_point.txt] 4 5
} -returnCodes error -match glob -result {*: 6 points where 5 are expected}

test table-2.7 {empty file fails} -body {
    ::meas::read_table [file join $cases sweep_empty.txt] 4 5
} -returnCodes error -match glob -result {*: 0 points where 5 are expected}

# ----------------------------------------------------------------------------
# Extracted subcircuit
# ----------------------------------------------------------------------------

# An error here is kept as the value, so that the tests below fail on it
# instead of the suite stopping.
catch {::meas::read_subckt [file join $cases core_small.spice] gamma_boost_core} core

test subckt-1.1 {head and element names of the core} -body {
    list [dict get $core head] [names [dict get $core body]]
} -result [list $header {X0 X1 X2 X3 X4 X5 X6 X7 X8 X9 X17 X19 X20 X21 X34 X35 X36 X37 X40 X41 C0 C1 C2 C3}]

test subckt-1.2 {continuation line joined to its device} -body {
    set line [lsearch -inline -index 0 [dict get $core body] X21]
    regexp -all -inline {\S+} $line
} -result [list X21 s1 g d vss $nfet ad=1.24 pd=8.62 as=0.66 ps=4.33 w=4 l=0.15]

test subckt-1.3 {missing subcircuit fails} -body {
    ::meas::read_subckt [file join $cases core_small.spice] gb_other
} -returnCodes error -match glob -result {*core_small.spice: no subcircuit gb_other}

test subckt-1.4 {subcircuit without .ends fails} -body {
    ::meas::read_subckt [derive core_small.spice core_open.spice {
        string map {.ends\n ""} $content
    }] gamma_boost_core
} -returnCodes error -match glob -result {*: subcircuit gamma_boost_core has no .ends}

# ----------------------------------------------------------------------------
# Input pair split
# ----------------------------------------------------------------------------

catch {::meas::split_pair $core g s1 xgm_s3 vss} split

test split-1.1 {three M1 and two M3 devices} -body {
    list [deviceNames [dict get $split m1]] [deviceNames [dict get $split m3]]
} -result {{X6 X19 X21} {X4 X5}}

test split-1.2 {sources on s1 in M1 and on s3 in M3} -body {
    list [lsort -unique [lmap device [dict get $split m1] {dict get $device source}]] \
        [lsort -unique [lmap device [dict get $split m3] {dict get $device source}]]
} -result {s1 xgm_s3}

test split-1.3 {flipped M3 device has its areas turned round} -body {
    set device [lsearch -inline -index 1 [dict get $split m3] X5]
    set parameters [dict get $device parameters]
    list [dict get $device drain] [dict get $device source] \
        [dict get $parameters ad] [dict get $parameters as] \
        [dict get $parameters pd] [dict get $parameters ps]
} -result {d xgm_s3 0.66 1.24 4.33 8.62}

test split-1.4 {flipped M1 device has its areas turned round} -body {
    set device [lsearch -inline -index 1 [dict get $split m1] X6]
    set parameters [dict get $device parameters]
    list [dict get $device drain] [dict get $device source] \
        [dict get $parameters ad] [dict get $parameters as]
} -result {d s1 0.66 1.24}

test split-1.5 {drain and source nets of each half} -body {
    list [dict get $split drains] [dict get $split sources]
} -result {{m1 d m3 d} {m1 s1 m3 xgm_s3}}

test split-1.6 {rest holds the switch, every other element and no pair device} -body {
    names [dict get $split rest]
} -result {X0 X1 X2 X3 X7 X8 X9 X17 X20 X34 X35 X36 X37 X40 X41 C0 C1 C2 C3}

test split-1.7 {core without M3 gives an empty M3 half} -body {
    set alone [::meas::split_pair [dict create head $header body [list \
        "X6 s1 g d vss $nfet ad=1.24 pd=8.62 as=0.66 ps=4.33 w=4 l=0.15" \
        "X19 d g s1 vss $nfet ad=0.66 pd=4.33 as=1.24 ps=8.62 w=4 l=0.15" \
        "C0 g vss 1.2e-14"]] g s1 xgm_s3 vss]
    list [llength [dict get $alone m1]] [llength [dict get $alone m3]] [dict get $alone drains]
} -result {2 0 {m1 d m3 {}}}

test split-1.7.1 {core without any gate device fails} -body {
    ::meas::split_pair [dict create head $header body [list \
        "X1 d xcasc_vcas out vss $nfet w=4 l=0.15" "C0 g vss 1.2e-14"]]
} -returnCodes error -result {the core holds no device with its gate on g}

test split-1.8 {gate device with no diffusion on s1, s3 or vss fails} -body {
    ::meas::split_pair [dict create head $header body [list \
        "X4 d g xgm_s3 vss $nfet ad=0.66 pd=4.33 as=1.24 ps=8.62 w=4 l=0.15" \
        "X8 d g out vss $nfet ad=0.66 pd=4.33 as=1.24 ps=8.62 w=4 l=0.15" \
        "X19 d g s1 vss $nfet ad=0.66 pd=4.33 as=1.24 ps=8.62 w=4 l=0.15"]] g s1 xgm_s3 vss
} -returnCodes error -result {pair device X8 has no source on s1, xgm_s3 or vss}

test split-1.9 {unreadable parameter word fails} -body {
    ::meas::split_pair [dict create head $header body [list \
        "X4 d g xgm_s3 vss $nfet ad=0.66 pd 4.33 w=4 l=0.15" \
        "X19 d g s1 vss $nfet ad=0.66 pd=4.33 as=1.24 ps=8.62 w=4 l=0.15"]]
} -returnCodes error -match glob -result {*cannot read "pd"}

# Magic writes either diffusion first, so a device across s1 and vss must
# be classed the same whichever way round its line reads, and M3 is the half
# that shows the slip in the model.
test split-1.10 {device between s1 and vss lands in M3 either way round} -body {
    set halves {}
    foreach line [list "X7 s1 g vss vss $nfet w=4 l=0.15" "X7 vss g s1 vss $nfet w=4 l=0.15"] {
        lappend halves [halfOf [dict create head $header body [list \
            "X4 d g xgm_s3 vss $nfet w=4 l=0.15" \
            "X19 d g s1 vss $nfet w=4 l=0.15" $line]] X7]
    }
    set halves
} -result {m3 m3}

# M3's drain on s1 with its source on s3, the planted slip on the new array
test split-1.11 {device between s1 and s3 lands in M3 with its drain on s1} -body {
    set result {}
    foreach line [list "X7 s1 g xgm_s3 vss $nfet w=4 l=0.15" "X7 xgm_s3 g s1 vss $nfet w=4 l=0.15"] {
        set slipped [::meas::split_pair [dict create head $header body [list \
            "X19 d g s1 vss $nfet w=4 l=0.15" $line]] g s1 xgm_s3 vss]
        lappend result [deviceNames [dict get $slipped m3]] [dict get $slipped drains m3]
    }
    set result
} -result {X7 s1 X7 s1}

test split-1.12 {device between s3 and vss is M3 with its source on vss} -body {
    set result {}
    foreach line [list "X7 xgm_s3 g vss vss $nfet w=4 l=0.15" "X7 vss g xgm_s3 vss $nfet w=4 l=0.15"] {
        set slipped [::meas::split_pair [dict create head $header body [list \
            "X19 d g s1 vss $nfet w=4 l=0.15" $line]] g s1 xgm_s3 vss]
        lappend result [dict get $slipped sources m3] [dict get $slipped drains m3]
    }
    set result
} -result {vss xgm_s3 vss xgm_s3}

# A core drawn before the switch has M3 on vss and no s3 net at all.
test split-1.13 {M3 on vss in a core without s3} -body {
    set early [::meas::split_pair [dict create head $header body [list \
        "X4 d g vss vss $nfet w=4 l=0.15" "X5 vss g d vss $nfet w=4 l=0.15" \
        "X19 d g s1 vss $nfet w=4 l=0.15"]]]
    list [deviceNames [dict get $early m3]] [dict get $early sources]
} -result {{X4 X5} {m1 s1 m3 vss}}

# ----------------------------------------------------------------------------
# Net names
# ----------------------------------------------------------------------------

set coreNets {rfin s1 out rfout en lp hg iref vdd vss g d xgm_s3 xcb_lpcap boost}

test net-1.1 {net labelled in the top cell} -body {
    ::meas::find_net [linsert $coreNets end s3] s3
} -result s3

test net-1.2 {net named by its block} -body {
    ::meas::find_net $coreNets s3
} -result xgm_s3

test net-1.3 {net found in the core case} -body {
    ::meas::find_net [::meas::subckt_nets [dict get $core head] [dict get $core body]] s3
} -result xgm_s3

test net-1.4 {missing net fails} -body {
    ::meas::find_net {rfin s1 g d xgms3 xgm_s33} s3
} -returnCodes error -result {no net s3}

test net-1.5 {two blocks with a net of that name fail} -body {
    ::meas::find_net {g d xgm_s3 xcb_s3} s3
} -returnCodes error -result {more than one net s3: xgm_s3, xcb_s3}

# The core case with s3 unlabelled, as an extraction that does not match
# the schematic names it
proc positional {body} {
    dict create head $::header body [lmap line $body {string map {xgm_s3 net_7_455_23_88} $line}]
}

test net-2.1 {M3 source found by name} -body {
    ::meas::find_source3 $core
} -result xgm_s3

test net-2.2 {M3 source found by the pair's nets when it has no name} -body {
    ::meas::find_source3 [positional [dict get $core body]]
} -result net_7_455_23_88

test net-2.3 {M3 source found under the planted slip of its drain on s1} -body {
    ::meas::find_source3 [positional [list \
        "X4 s1 g xgm_s3 vss $nfet w=4 l=0.15" "X5 xgm_s3 g s1 vss $nfet w=4 l=0.15" \
        "X19 d g s1 vss $nfet w=4 l=0.15" "X7 xgm_s3 boost vss vss $nfet w=4 l=0.15"]]
} -result net_7_455_23_88

test net-2.4 {pair only on d, s1 and vss fails} -body {
    ::meas::find_source3 [dict create head $header body [list \
        "X4 d g vss vss $nfet w=4 l=0.15" "X19 d g s1 vss $nfet w=4 l=0.15"]]
} -returnCodes error -result {no net s3, and no pair device off d, s1 and vss}

test net-2.5 {pair on two unnamed nets fails} -body {
    ::meas::find_source3 [dict create head $header body [list \
        "X4 d g net_7_455_23_88 vss $nfet w=4 l=0.15" \
        "X5 net_9_120_4_5 g d vss $nfet w=4 l=0.15" \
        "X19 d g s1 vss $nfet w=4 l=0.15"]]
} -returnCodes error -result {no net s3, and pair devices on net_7_455_23_88, net_9_120_4_5}

# ----------------------------------------------------------------------------
# Finger merge and nets
# ----------------------------------------------------------------------------

catch {::meas::merge_fingers [dict get $split rest]} merged

test merge-1.1 {cascode fingers become one device with mean areas} -body {
    lsearch -inline -index 0 $merged X1
} -result "X1 d xcasc_vcas out vss $nfet w=4 l=0.15 ad=0.853333 as=0.66 pd=5.76 ps=4.33 m=3"

test merge-1.2 {switch fingers written either way round become one device} -body {
    lsearch -inline -index 0 $merged X7
} -result "X7 vss boost xgm_s3 vss $nfet w=4 l=0.15 ad=0.6 as=0.58 pd=4.46 ps=4.29 m=2"

test merge-1.3 {single devices keep m=1, turned with drain first by name} -body {
    list [lsearch -inline -index 0 $merged X2] [lsearch -inline -index 0 $merged X36]
} -result [list \
    "X2 d steer vdd vss $nfet w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33 m=1" \
    "X36 iref en xbias_ref vss $nfet w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1"]

test merge-1.4 {dummy dropped, other lines first and unchanged} -body {
    set others [lsearch -all -inline -not [dict get $split rest] "* $nfet *"]
    list [names $merged] [expr {[lrange $merged 0 end-6] eq $others}]
} -result {{X0 X9 X34 X37 X40 C0 C1 C2 C3 X1 X2 X7 X35 X36 X41} 1}

test merge-1.5 {finger that already has a multiplier fails} -body {
    ::meas::merge_fingers [list "X1 d xcasc_vcas out vss $nfet w=4 l=0.15 m=2"]
} -returnCodes error -result {X1: already has a multiplier}

test nets-1.1 {ports then internal nets of the merged core} -body {
    ::meas::subckt_nets [dict get $core head] $merged
} -result {rfin s1 out rfout en lp hg iref vdd vss g xbias_bias xcb_lpcap d xcasc_vcas xgm_s3 steer boost xbias_ref}

test nets-1.2 {element of an unknown kind fails} -body {
    ::meas::subckt_nets $header [list "V1 vdd vss 1.8"]
} -returnCodes error -result {cannot read the nets of "V1 vdd vss 1.8"}

# ----------------------------------------------------------------------------
# Summary
# ----------------------------------------------------------------------------

set failed $::tcltest::numTests(Failed)
cleanupTests
file delete -force $scratch
exit [expr {$failed > 0}]
