#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# twotone.test  tcltest suite of the two-tone intercept code
# ----------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set testDir [file dirname [file normalize [info script]]]
set measDir [file join [file dirname $testDir] meas]

source [file join $measDir raw.tcl]
source [file join $measDir rf.tcl]
source [file join $measDir tone.tcl]
source [file join $measDir iip3.tcl]

# ----------------------------------------------------------------------------
# Scratch folder and helpers
# ----------------------------------------------------------------------------

set scratchRoot /tmp
if {[info exists env(TMPDIR)] && [file isdirectory $env(TMPDIR)]} {
    set scratchRoot $env(TMPDIR)
}
set scratch [file join $scratchRoot twotone-test-[pid]]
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

# ------------------------------------------------------------ records -------
set f1    2.449e9
set f2    2.451e9
set lower [expr {2 * $f1 - $f2}]
set upper [expr {2 * $f2 - $f1}]
set step  20e-12

# Output of a two-tone record from t = 0: a dc level, the two tones, the two
# third-order products, a fifth-order product (3 f1 - 2 f2) and the second
# harmonic of f1, each with its own phase. Amplitudes are tone1 tone2
# lower upper.
proc outputRecord {count amplitudes} {
    lassign $amplitudes tone1 tone2 product1 product2
    set pi2 [expr {2 * acos(-1)}]
    set fifth [expr {3 * $::f1 - 2 * $::f2}]
    set time {}
    set values {}
    for {set index 0} {$index < $count} {incr index} {
        set t [expr {$index * $::step}]
        lappend time $t
        lappend values [expr {0.6
            + $tone1 * sin($pi2 * $::f1 * $t + 0.3)
            + $tone2 * sin($pi2 * $::f2 * $t - 1.1)
            + $product1 * sin($pi2 * $::lower * $t + 2.0)
            + $product2 * sin($pi2 * $::upper * $t - 0.4)
            + 3e-5 * sin($pi2 * $fifth * $t + 0.9)
            + 0.01 * sin($pi2 * 2 * $::f1 * $t)}]
    }
    list $time $values
}

# Source of the same record: both tones at the open-circuit amplitude given.
proc sourceRecord {count amplitude} {
    set pi2 [expr {2 * acos(-1)}]
    set values {}
    for {set index 0} {$index < $count} {incr index} {
        set t [expr {$index * $::step}]
        lappend values [expr {$amplitude * (sin($pi2 * $::f1 * $t)
            + sin($pi2 * $::f2 * $t))}]
    }
    return $values
}

# binary transient raw file with time, v(src) and v(rfout), as ngspice writes
proc writeRaw {path time source output} {
    set count [llength $time]
    set header [join [list \
        "Title: two-tone case for twotone.test" \
        "Date: none" \
        "Plotname: Transient Analysis (linearized)" \
        "Flags: real" \
        "No. Variables: 3" \
        "No. Points: $count" \
        "Variables:" \
        "\t0\ttime\ttime" \
        "\t1\tv(src)\tvoltage" \
        "\t2\tv(rfout)\tvoltage" \
        "Binary:"] \n]
    set numbers {}
    foreach t $time s $source o $output {
        lappend numbers $t $s $o
    }
    writeBytes $path "$header\n[binary format q* $numbers]"
}

# dBm available from 50 ohm for an open-circuit amplitude
proc availableDbm {amplitude} {
    expr {10 * log10($amplitude * $amplitude / 400.0 / 1e-3)}
}

# post script run, returns exit status, stdout and stderr
proc runPost {script args} {
    set out [file join $::scratch post.out]
    set err [file join $::scratch post.err]
    set status 0
    if {[catch {
        exec [info nameofexecutable] [file join $::measDir $script] {*}$args \
            > $out 2> $err
    } message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error $message
        }
        set status [lindex $code 2]
    }
    list $status [readBytes $out] [readBytes $err]
}

# figures of a post script as a dict, checking the "name = number" form
proc figures {text} {
    set values {}
    foreach line [split [string trimright $text \n] \n] {
        if {![regexp {^([a-z0-9_]+) = (\S+)$} $line -> name value]
                || ![string is double -strict $value]} {
            error "bad figure line \"$line\""
        }
        dict set values $name $value
    }
    return $values
}

proc pick {values names} {
    lmap name $names {dict get $values $name}
}

# ------------------------------------------------------------ known cases ---
# Tones of 0.1 V and products of 0.1 and 0.2 mV at -30 dBm per tone give
# IIP3 = -30 + 10 log10(0.1 / 2e-4), from the larger product.
set base      -30.0
set knownIip3 [expr {-30.0 + 10 * log10(0.1 / 2e-4)}]

# 1.1 us at 20 ps, so a window of 0 to 1 us fits with room to spare
set count 55001
lassign [outputRecord $count {0.1 0.1 1e-4 2e-4}] time upperLarger
lassign [outputRecord $count {0.1 0.1 3e-4 1.5e-4}] time lowerLarger

# ----------------------------------------------------------------------------
# Intercept
# ----------------------------------------------------------------------------

test iip3-1.1 {intercept of a product 60 dB below the tone is 30 dB up} -body {
    list [::meas::intercept -30 0.1 1e-4] [::meas::intercept -25 0.2 2e-4]
} -match close -result {0.0 5.0}

test iip3-1.2 {intercept is half the tone to product ratio in dB} -body {
    ::meas::intercept -30 0.1 2e-4
} -match close -result [list tolerance 1e-9 [expr {-30 + 10 * log10(500.0)}]]

test iip3-1.3 {zero product amplitude fails} -body {
    ::meas::intercept -30 0.1 0.0
} -returnCodes error -result {product amplitude "0.0" is not positive}

test iip3-1.4 {negative tone amplitude fails} -body {
    ::meas::intercept -30 -0.1 1e-4
} -returnCodes error -result {tone amplitude "-0.1" is not positive}

test iip3-1.5 {input power that is not a number fails} -body {
    ::meas::intercept x 0.1 1e-4
} -returnCodes error -result {input power "x" is not a number}

# ----------------------------------------------------------------------------
# Two-tone record
# ----------------------------------------------------------------------------

test iip3-2.1 {amplitudes and intercept, upper product larger} -body {
    set result [::meas::two_tone $time $upperLarger $f1 $f2 0 1e-6 $base]
    pick $result {tone1 tone2 product1 product2 iip3_dbm}
} -match close -result [list tolerance 1e-8 0.1 0.1 1e-4 2e-4 $knownIip3]

test iip3-2.2 {same record with the tones given high first} -body {
    set result [::meas::two_tone $time $upperLarger $f2 $f1 0 1e-6 $base]
    pick $result {tone1 tone2 product1 product2 iip3_dbm}
} -match close -result [list tolerance 1e-8 0.1 0.1 2e-4 1e-4 $knownIip3]

test iip3-2.3 {lower product larger, tones low first} -body {
    set result [::meas::two_tone $time $lowerLarger $f1 $f2 0 1e-6 $base]
    pick $result {product1 product2 iip3_dbm}
} -match close -result [list tolerance 1e-8 3e-4 1.5e-4 [expr {-30 + 10 * log10(0.1 / 3e-4)}]]

test iip3-2.4 {lower product larger, tones high first} -body {
    set result [::meas::two_tone $time $lowerLarger $f2 $f1 0 1e-6 $base]
    pick $result {product1 product2 iip3_dbm}
} -match close -result [list tolerance 1e-8 1.5e-4 3e-4 [expr {-30 + 10 * log10(0.1 / 3e-4)}]]

test iip3-2.5 {unequal tones enter by their mean level in dB} -body {
    lassign [outputRecord $count {0.1 0.025 1e-4 2e-4}] time values
    dict get [::meas::two_tone $time $values $f1 $f2 0 1e-6 $base] iip3_dbm
} -match close -result [list tolerance 1e-6 [expr {-30 + 10 * log10(0.05 / 2e-4)}]]

test iip3-2.6 {window 50 ns later gives the same figures} -body {
    set result [::meas::two_tone $time $upperLarger $f1 $f2 50e-9 1050e-9 $base]
    pick $result {product1 product2 iip3_dbm}
} -match close -result [list tolerance 1e-8 1e-4 2e-4 $knownIip3]

test iip3-2.7 {absent lower product fails} -body {
    lassign [outputRecord $count {0.1 0.1 0.0 2e-4}] time values
    ::meas::two_tone $time $values $f1 $f2 0 1e-6 $base
} -returnCodes error -match glob -result {no third-order product at 2447000000.0 Hz*}

test iip3-2.8 {absent upper product fails with the tones high first} -body {
    lassign [outputRecord $count {0.1 0.1 1e-4 0.0}] time values
    ::meas::two_tone $time $values $f2 $f1 0 1e-6 $base
} -returnCodes error -match glob -result {no third-order product at 2453000000.0 Hz*}

test iip3-2.9 {window off the 1 MHz grid fails} -body {
    ::meas::two_tone $time $upperLarger $f1 $f2 0 1.0004e-6 $base
} -returnCodes error -match glob -result {window holds 2449.980 periods of 2.449e9 Hz}

test iip3-2.10 {equal tones fail} -body {
    ::meas::two_tone $time $upperLarger $f1 $f1 0 1e-6 $base
} -returnCodes error -match glob -result {tones * are not distinct*}

test iip3-2.11 {tones 0.5 MHz apart in a 1 us window fail} -body {
    ::meas::two_tone $time $upperLarger $f1 [expr {$f1 + 5e5}] 0 1e-6 $base
} -returnCodes error -match glob -result {tones * are not distinct*}

test iip3-2.12 {record shorter than the window fails} -body {
    ::meas::two_tone [lrange $time 0 25000] [lrange $upperLarger 0 25000] \
        $f1 $f2 0 1e-6 $base
} -returnCodes error -match glob -result {window * lies outside the record}

test iip3-2.13 {products below zero frequency fail} -body {
    ::meas::two_tone $time $upperLarger 1e6 3e6 0 1e-6 $base
} -returnCodes error -match glob -result {*below zero frequency}

test iip3-2.14 {record without tones fails} -body {
    ::meas::two_tone $time [lrepeat $count 0.6] $f1 $f2 0 1e-6 $base
} -returnCodes error -match glob -result {no tone at 2.449e9 Hz*}

# ----------------------------------------------------------------------------
# Slope between two levels
# ----------------------------------------------------------------------------

# 5 dB up: tones 5 dB up, products 15 dB up
set tone5    [expr {0.1 * 10 ** (5 / 20.0)}]
set product5 [expr {10 ** (15 / 20.0)}]
lassign [outputRecord $count [list $tone5 $tone5 [expr {1e-4 * $product5}] \
    [expr {2e-4 * $product5}]]] time raisedValues
set baseResult [::meas::two_tone $time $upperLarger $f1 $f2 0 1e-6 -30]
set raisedResult [::meas::two_tone $time $raisedValues $f1 $f2 0 1e-6 -25]

test iip3-3.1 {products 15 dB up for tones 5 dB up have a slope of 3} -body {
    ::meas::product_slopes $baseResult $raisedResult
} -match close -result {tolerance 1e-6 3.0 3.0}

test iip3-3.2 {slope is the same with the levels in either order} -body {
    ::meas::product_slopes $raisedResult $baseResult
} -match close -result {tolerance 1e-6 3.0 3.0}

test iip3-3.3 {intercept of a slope-3 pair is the same at both levels} -body {
    expr {[dict get $raisedResult iip3_dbm] - [dict get $baseResult iip3_dbm]}
} -match close -result {tolerance 1e-6 0.0}

test iip3-3.4 {two results at one level fail} -body {
    ::meas::product_slopes $baseResult $baseResult
} -returnCodes error -match glob -result {*too close for a slope}

test iip3-3.5 {results with different tones fail} -body {
    ::meas::product_slopes $baseResult [dict replace $raisedResult f1 $f2 f2 $f1]
} -returnCodes error -result {the two levels have different tones}

# ----------------------------------------------------------------------------
# Compression point
# ----------------------------------------------------------------------------

# Soft limiter of 20 dB gain whose output saturates near 3 V: its gain is
# 1 dB down where (10 a / 3)^4 = 10^0.2 - 1, at -11.6223 dBm.
proc limiterGains {levels} {
    incr ::limiterCalls
    lmap level $levels {
        set amplitude [expr {sqrt(10 ** ($level / 10.0))}]
        set output [expr {10.0 * $amplitude / (1.0 + (10.0 * $amplitude / 3.0) ** 4) ** 0.25}]
        expr {20.0 * log10($output / $amplitude)}
    }
}
set limiterPoint [expr {20.0 * log10((10 ** 0.2 - 1.0) ** 0.25 * 0.3)}]

test p1db-1.1 {limiter 1 dB point within 0.01 dB} -body {
    expr {[::meas::compression_point limiterGains 20.0] - $limiterPoint}
} -match close -result {tolerance 0.01 0.0}

test p1db-1.2 {two levels a call, seven calls from -24 dBm in 2 dB steps} -body {
    set ::limiterCalls 0
    ::meas::compression_point limiterGains 20.0
    set ::limiterCalls
} -result 7

test p1db-1.3 {a start level already compressed fails} -body {
    ::meas::compression_point limiterGains 20.0 -5.0
} -returnCodes error -result {the gain at -5.0 dBm is already 1 dB below its small-signal value}

test p1db-1.4 {no compression up to the stop level fails} -body {
    ::meas::compression_point {apply {{levels} {lmap level $levels {expr {20.0}}}}} 20.0
} -returnCodes error -result {the gain has not fallen 1 dB by 10.0 dBm}

test p1db-1.5 {a gain that is not a number fails} -body {
    ::meas::compression_point {apply {{levels} {lmap level $levels {set gain nan}}}} 20.0
} -returnCodes error -result {gain "nan" at -24.0 dBm is not a number}

test p1db-1.6 {a small-signal gain with its unit fails} -body {
    ::meas::compression_point limiterGains 20dB
} -returnCodes error -result {small-signal gain "20dB" is not a number}

test p1db-1.7 {gain that rises before it falls, 1 dB under the small-signal value} -body {
    set point [::meas::compression_point {apply {{levels} {
        lmap level $levels {expr {20.0 + 0.3 * exp(-((($level + 15.0) / 4.0) ** 2))
            - ($level > -10.0 ? 0.25 * ($level + 10.0) : 0.0)}}
    }}} 20.0]
    expr {$point - (-6.0)}
} -match close -result {tolerance 0.01 0.0}

# ----------------------------------------------------------------------------
# Post script
# ----------------------------------------------------------------------------

# One run folder per case, each with a raw file of 1.25 us at 20 ps. High
# gain has a gain of 10 and the products of the known case. High linearity
# has a gain of 4, products of 8 and 4 uV, and a lower product that rises
# 12.5 dB for the 5 dB step.
set postCount 62501
set drive [expr {0.02}]
set raise [expr {10 ** (5 / 20.0)}]
set cases [list \
    hg_base   [list $drive 0.1 1e-4 2e-4] \
    hg_raised [list [expr {$drive * $raise}] [expr {0.1 * $raise}] \
        [expr {1e-4 * $raise ** 3}] [expr {2e-4 * $raise ** 3}]] \
    hl_base   [list $drive 0.04 8e-6 4e-6] \
    hl_raised [list [expr {$drive * $raise}] [expr {0.04 * $raise}] \
        [expr {8e-6 * $raise ** 2.5}] [expr {4e-6 * $raise ** 3}]]]
foreach {name values} $cases {
    lassign $values amplitude tone product1 product2
    lassign [outputRecord $postCount [list $tone $tone $product1 $product2]] \
        postTime output
    file mkdir [file join $scratch $name]
    writeRaw [file join $scratch $name twotone.raw] $postTime \
        [sourceRecord $postCount $amplitude] $output
}

# post script of one case folder with the mode that signoff passes
proc runCase {folder mode} {
    set ::env(SIGNOFF_MODE_HG) $mode
    set result [runPost post_twotone.tcl $folder]
    unset ::env(SIGNOFF_MODE_HG)
    return $result
}

test iip3-4.1 {post_twotone figures of the high-gain base case} -body {
    lassign [runCase [file join $scratch hg_base] 1.0] status out err
    list $status $err [closeMatch [list tolerance 1e-4 1 -30.0 $knownIip3 20.0] \
        [pick [figures $out] {mode_hg pin_dbm iip3_dbm gain_db}]]
} -result {0 {} 1}

test iip3-4.2 {post_twotone amplitudes in mV} -body {
    lassign [runCase [file join $scratch hl_base] 0.0] status out err
    pick [figures $out] {mode_hg tone1_mv tone2_mv im3_lower_mv im3_upper_mv}
} -match close -result {tolerance 1e-6 0 40.0 40.0 0.008 0.004}

test iip3-4.3 {empty bins of a synthetic case are far below the products} -body {
    lassign [runCase [file join $scratch hl_raised] 0] status out err
    expr {[dict get [figures $out] floor_db] < -150}
} -result 1

test iip3-4.4 {post_twotone with a truncated raw file fails} -body {
    set folder [file join $scratch post_short]
    file copy -force [file join $scratch hl_raised] $folder
    set path [file join $folder twotone.raw]
    writeBytes $path [string range [readBytes $path] 0 end-64]
    lassign [runCase $folder 0] status out err
    list [expr {$status != 0}] $out [string match {post_twotone: *Binary section holds*} $err]
} -result {1 {} 1}

test iip3-4.5 {post_twotone without its raw file fails} -body {
    set folder [file join $scratch post_empty]
    file mkdir $folder
    lassign [runCase $folder 1] status out err
    list [expr {$status != 0}] $out [string match {post_twotone: *twotone.raw*} $err]
} -result {1 {} 1}

test iip3-4.6 {post_twotone with a product absent fails} -body {
    set folder [file join $scratch post_absent]
    file mkdir $folder
    lassign [outputRecord $postCount {0.04 0.04 8e-6 0.0}] postTime output
    writeRaw [file join $folder twotone.raw] $postTime \
        [sourceRecord $postCount $drive] $output
    lassign [runCase $folder 0] status out err
    list [expr {$status != 0}] $out [string match {post_twotone: no third-order product at 2453000000.0 Hz*} $err]
} -result {1 {} 1}

test iip3-4.7 {post_twotone with a record too short for the window fails} -body {
    set folder [file join $scratch post_brief]
    file mkdir $folder
    set short 50001
    lassign [outputRecord $short {0.1 0.1 1e-4 2e-4}] postTime output
    writeRaw [file join $folder twotone.raw] $postTime \
        [sourceRecord $short $drive] $output
    lassign [runCase $folder 1] status out err
    list [expr {$status != 0}] $out [string match {post_twotone: *lies outside the record*} $err]
} -result {1 {} 1}

test iip3-4.8 {post_twotone without the mode of the run fails} -body {
    lassign [runPost post_twotone.tcl [file join $scratch hg_base]] status out err
    list [expr {$status != 0}] $out [string match {post_twotone: SIGNOFF_MODE_HG*} $err]
} -result {1 {} 1}

# ----------------------------------------------------------------------------
# Record of both corners
# ----------------------------------------------------------------------------

# Run folders as signoff names them, with the post logs of the synthetic
# cases, command files 600 s apart, and a model run of each corner.
set recordFolder [file join $scratch record]
foreach corner {tt ff_cold} {
    foreach {mode modeHg} {hg 1 hl 0} {
        foreach {level name} {-30 base -25 raised} {
            set folder [file join $recordFolder twotone \
                ${corner}_mode_hg_$modeHg.0_tone_dbm_$level.0]
            file mkdir $folder
            lassign [runCase [file join $scratch ${mode}_$name] $modeHg] status out err
            writeBytes [file join $folder post.log] $out
            writeBytes [file join $folder run.log.cmd] "ngspice"
            writeBytes [file join $folder post.log.cmd] "tclsh"
            file mtime [file join $folder run.log.cmd] 1000000000
            file mtime [file join $folder post.log.cmd] 1000000600
        }
    }
    set folder [file join $recordFolder model $corner]
    file mkdir $folder
    writeBytes [file join $folder command.log] [join [list "iip3_hg_dbm = 2.5" \
        "iip3_hl_dbm = 7.0" "iip3_step_db = 4.5" "gain_err_hg_db = 0.01" \
        "gain_err_hl_db = 0.1" "gain_err_lp_db = 0.2" "iip3_hg_m25_dbm = 3.5" \
        "iip3_hl_m25_dbm = 6.5"] \n]
    writeBytes [file join $folder timing.txt] "twotone_hg_s 60.0\ntwotone_hl_s 40.0"
}

proc runRecord {args} {
    runPost iip3_record.tcl [file join $::recordFolder twotone] \
        [file join $::recordFolder model] {*}$args
}

test record-1.1 {record gives slopes, agreement and speed ratio} -body {
    lassign [runRecord tt,ff_cold] status out err
    set hl [expr {-30 + 10 * log10(0.04 / 8e-6)}]
    list $status $err \
        [regexp {slopes ff_cold hl: lower=2.500 upper=3.000} $out] \
        [regexp [format {agreement tt hg -30: model less transistor %.3f dB} \
            [expr {2.5 - $knownIip3}]] $out] \
        [regexp [format {transistor tt step_db=%.3f} [expr {$hl - $knownIip3}]] $out] \
        [regexp {speed_ratio: 12.0 } $out] \
        [regexp {model ff_cold hg -25: iip3_dbm=3.5\n} $out]
} -result {0 {} 1 1 1 1 1}

test record-1.5 {a model run without the raised level fails} -body {
    set path [file join $recordFolder model tt command.log]
    set saved [readBytes $path]
    writeBytes $path [regsub -line {^iip3_hl_m25_dbm = .*$} $saved {}]
    lassign [runRecord tt] status out err
    writeBytes $path $saved
    list [expr {$status != 0}] $out [string match {iip3_record: *prints no iip3_hl_m25_dbm*} $err]
} -result {1 {} 1}

test record-1.2 {a corner without runs fails} -body {
    lassign [runRecord tt,ss_hot] status out err
    list [expr {$status != 0}] $out [string match {iip3_record: 0 run folders match ss_hot_mode_hg_1*} $err]
} -result {1 {} 1}

test record-1.3 {a case whose post log lost its intercept fails} -body {
    set path [file join $recordFolder twotone ff_cold_mode_hg_0.0_tone_dbm_-25.0 post.log]
    set saved [readBytes $path]
    writeBytes $path [regsub -line {^iip3_dbm = .*$} $saved {}]
    lassign [runRecord tt,ff_cold] status out err
    writeBytes $path $saved
    list [expr {$status != 0}] $out [string match {iip3_record: *post.log prints no iip3_dbm*} $err]
} -result {1 {} 1}

test record-1.4 {a run without its start time fails} -body {
    set path [file join $recordFolder twotone tt_mode_hg_1.0_tone_dbm_-30.0 run.log.cmd]
    file rename $path $path.saved
    lassign [runRecord tt] status out err
    file rename $path.saved $path
    list [expr {$status != 0}] $out [string match {iip3_record: no *run.log.cmd to time the run*} $err]
} -result {1 {} 1}

# ----------------------------------------------------------------------------
# Source power
# ----------------------------------------------------------------------------

# -30 dBm from 50 ohm is an open-circuit amplitude of 20 mV per tone.
test source-1.1 {20 mV tones behind 50 ohm are -30 dBm each} -body {
    lindex [::meas::source_power $time [sourceRecord $count 0.02] $f1 $f2 0 1e-6 50.0] 0
} -match close -result {-30.0}

test source-1.2 {twice the amplitude is 6 dB more, and 200 ohm is 6 dB less} -body {
    set record [sourceRecord $count 0.04]
    list [lindex [::meas::source_power $time $record $f1 $f2 0 1e-6 50.0] 0] \
        [lindex [::meas::source_power $time $record $f1 $f2 0 1e-6 200.0] 0]
} -match close -result [list [expr {-30 + 20 * log10(2)}] [expr {-30 + 20 * log10(2) - 10 * log10(4)}]]

test source-1.3 {tones 0.1 dB apart fail} -body {
    set record {}
    foreach t $time value [sourceRecord $count 0.02] {
        lappend record [expr {$value + 0.02 * (10 ** (0.1 / 20) - 1)
            * sin(2 * acos(-1) * $f2 * $t)}]
    }
    ::meas::source_power $time $record $f1 $f2 0 1e-6 50.0
} -returnCodes error -match glob -result {source tones differ (*)}

test source-1.4 {a missing tone fails} -body {
    set record {}
    foreach t $time {
        lappend record [expr {0.02 * sin(2 * acos(-1) * $f1 * $t)}]
    }
    ::meas::source_power $time $record $f1 $f2 0 1e-6 50.0
} -returnCodes error -match glob -result {*}

# ----------------------------------------------------------------------------
# Summary
# ----------------------------------------------------------------------------

set failed $::tcltest::numTests(Failed)
cleanupTests
file delete -force $scratch
exit [expr {$failed > 0}]
