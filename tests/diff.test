#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# diff.test  tcltest suite of the differential cell's measurement code
# ----------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set testDir [file dirname [file normalize [info script]]]
set measDir [file join [file dirname $testDir] meas]
set cases   [file join $testDir cases]

source [file join $measDir raw.tcl]
source [file join $measDir rf.tcl]
source [file join $measDir tone.tcl]
source [file join $measDir diff.tcl]

# ----------------------------------------------------------------------------
# Scratch folder and helpers
# ----------------------------------------------------------------------------

set scratchRoot /tmp
if {[info exists env(TMPDIR)] && [file isdirectory $env(TMPDIR)]} {
    set scratchRoot $env(TMPDIR)
}
set scratch [file join $scratchRoot diff-test-[pid]]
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

# runs a post script on a folder, returns exit status, output and error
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

# figure lines of a post script's output, other lines skipped
proc figures {text} {
    set values {}
    foreach line [split [string trimright $text \n] \n] {
        if {[regexp {^([a-z0-9_]+) = (\S+)$} $line -> name value]} {
            lappend values $name $value
        }
    }
    return $values
}

# copy of a case folder, with one file removed or cut short
proc damaged {source name file how} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    file copy [file join $::cases $source] $folder
    set path [file join $folder $file]
    switch -exact -- $how {
        missing { file delete $path }
        cut {
            set content [readBytes $path]
            set channel [open $path wb]
            puts -nonewline $channel [string range $content 0 [expr {[string length $content] / 2}]]
            close $channel
        }
    }
    return $folder
}

# ----------------------------------------------------------------------------
# Difference and balance
# ----------------------------------------------------------------------------

test difference-1.1 {difference of complex and real traces} -body {
    concat {*}[::meas::difference {{1 2} 3.0} {{-1 1} {1 -1}}]
} -match close -result {2.0 1.0 2.0 1.0}

test difference-1.2 {traces of unequal length fail} -body {
    ::meas::difference {1 2 3} {1 2}
} -returnCodes error -result {traces of 3 and 2 values}

test imbalance-1.1 {equal and opposite outputs are balanced} -body {
    ::meas::imbalance {0.3 0.4} {-0.3 -0.4}
} -match close -result {0.0 0.0}

test imbalance-1.2 {amplitude ratio of 2 reads 6.02 dB in either order} -body {
    concat [::meas::imbalance 2.0 -1.0] [::meas::imbalance 1.0 -2.0]
} -match close -result {tolerance 1e-4 6.0206 0.0 6.0206 0.0}

test imbalance-1.3 {ten degrees off opposite, either side} -body {
    set pi [expr {acos(-1)}]
    set late [list [expr {cos(190 * $pi / 180)}] [expr {sin(190 * $pi / 180)}]]
    set early [list [expr {cos(170 * $pi / 180)}] [expr {sin(170 * $pi / 180)}]]
    concat [::meas::imbalance 1.0 $late] [::meas::imbalance 1.0 $early]
} -match close -result {tolerance 1e-9 0.0 10.0 0.0 10.0}

test imbalance-1.4 {outputs in phase are 180 degrees off} -body {
    ::meas::imbalance 1.0 1.0
} -match close -result {0.0 180.0}

test imbalance-1.5 {a zero output fails} -body {
    ::meas::imbalance 1.0 {0 0}
} -returnCodes error -result {an output is zero, no balance}

test imbalance-1.6 {a garbled value fails} -body {
    ::meas::imbalance 1.0 {a b}
} -returnCodes error -result {not a real or complex value: "a b"}

# ----------------------------------------------------------------------------
# Kick decay
# ----------------------------------------------------------------------------

# 1 ns samples from 0 to 300 ns, a 0.5 V level, a kick at 50 ns and a tail of
# 0.1 V that decays with 40 ns under a 10 ns ringing
set kickTime {}
set kickRinging {}
set kickFalling {}
for {set step 0} {$step <= 300} {incr step} {
    set t [expr {$step * 1e-9}]
    lappend kickTime $t
    set tail 0.0
    set envelope 0.0
    if {$step >= 50} {
        set envelope [expr {0.1 * exp(-($t - 50e-9) / 40e-9)}]
        set tail [expr {$envelope * cos(2 * acos(-1) * ($t - 50e-9) / 10e-9)}]
    }
    lappend kickRinging [expr {0.5 + $tail}]
    lappend kickFalling [expr {0.5 - $envelope}]
}

test kick-1.1 {ringing tail read 200 ns after the kick} -body {
    ::meas::kick_decay $kickTime $kickRinging 50e-9 200e-9 10e-9
} -match close -result [list tolerance 1e-9 [expr {exp(-5.0)}] 0.1]

test kick-1.2 {a tail below the level counts by its magnitude} -body {
    ::meas::kick_decay $kickTime $kickFalling 50e-9 100e-9 10e-9
} -match close -result [list tolerance 1e-9 [expr {exp(-2.5)}] 0.1]

test kick-1.3 {a flat record has no response} -body {
    ::meas::kick_decay $kickTime [lrepeat 301 0.5] 50e-9 200e-9 10e-9
} -returnCodes error -result {no response to the kick}

test kick-1.4 {a delay within one window fails} -body {
    ::meas::kick_decay $kickTime $kickRinging 50e-9 5e-9 10e-9
} -returnCodes error -result {delay 5e-9 is not longer than the window 10e-9}

test kick-1.5 {a read past the record fails} -body {
    ::meas::kick_decay $kickTime $kickRinging 50e-9 260e-9 10e-9
} -returnCodes error -match glob -result {window * lies outside the record}

# ----------------------------------------------------------------------------
# Decay time
# ----------------------------------------------------------------------------

set decayTime {}
set decayValues {}
for {set step 0} {$step <= 100} {incr step} {
    lappend decayTime [expr {$step * 1e-9}]
    lappend decayValues [expr {-2e-6 * exp(-$step / 25.0)}]
}

test decay-1.1 {time constant of a negative tail} -body {
    ::meas::decay_time $decayTime $decayValues 10e-9 40e-9 5e-9
} -match close -result {tolerance 1e-15 25e-9}

test decay-1.2 {windows in the wrong order fail} -body {
    ::meas::decay_time $decayTime $decayValues 40e-9 10e-9 5e-9
} -returnCodes error -result {second window at 10e-9 does not follow the first at 40e-9}

test decay-1.3 {a rising record fails} -body {
    ::meas::decay_time $decayTime [lreverse $decayValues] 10e-9 40e-9 5e-9
} -returnCodes error -match glob -result {no decay from *}

# ----------------------------------------------------------------------------
# Noise shares
# ----------------------------------------------------------------------------

set shares {
    {onoise_r.xbal.rpri 0.10} {onoise_r.xbal.rsa 0.03} {onoise_r.xbal.rsb 0.02}
    {onoise_r.xinp.xlg.rloss 0.07} {onoise_r.xinn.xlg.rloss 0.05}
    {onoise_r.xinp.xlp.rloss 0.01}
}

test shares-1.1 {balun and LG groups sum their own generators} -body {
    ::meas::group_shares $shares {balun {^onoise_r\.xbal\.} lg {^onoise_r\.xin[pn]\.xlg\.}}
} -match close -result {balun 0.15 lg 0.12}

test shares-1.2 {a group that matches nothing fails} -body {
    ::meas::group_shares $shares {balun {^onoise_r\.xbalun\.}}
} -returnCodes error -result {no noise generator matches group balun (^onoise_r\.xbalun\.)}

# ----------------------------------------------------------------------------
# Post scripts
# ----------------------------------------------------------------------------

test post-1.1 {post_diff_ac figures of the held values} -body {
    lassign [runPost post_diff_ac.tcl [file join $cases diff_ac]] status out err
    set gainHg [expr {20 * log10(hypot(5 - 4 * cos(190 * acos(-1) / 180),
        -4 * sin(190 * acos(-1) / 180)))}]
    set expected [list \
        gain_hg_db          $gainHg \
        gain_hl_db          [expr {20 * log10(2.0)}] \
        gain_step_db        [expr {$gainHg - 20 * log10(2.0)}] \
        s11_hg_db           [expr {20 * log10(1.0 / 3)}] \
        s11_hl_db           [expr {20 * log10(1.0 / 3)}] \
        rezin_hg_ohm        100.0 \
        imzin_hg_ohm        0.0 \
        rezin_hl_ohm        25.0 \
        rezin_half_hg_ohm   20.0 \
        rezin_half_hl_ohm   30.0 \
        amp_imbalance_db    [expr {20 * log10(5.0 / 4)}] \
        phase_imbalance_deg 10.0 \
        gain_lp_db          [expr {20 * log10(4.0)}] \
        s11_lp_db           [expr {20 * log10(1.0 / 9)}]]
    list $status $err [closeMatch [concat tolerance 1e-4 $expected] [figures $out]]
} -result {0 {} 1}

test post-1.2 {post_diff_ac with a missing high-linearity file fails} -body {
    set folder [damaged diff_ac ac_missing diff_ac_hl.raw missing]
    lassign [runPost post_diff_ac.tcl $folder] status out err
    list [expr {$status != 0}] $out [string match {post_diff_ac: *diff_ac_hl.raw*} $err]
} -result {1 {} 1}

test post-1.3 {post_diff_ac with a cut low-power file fails} -body {
    set folder [damaged diff_ac ac_cut diff_ac_lp.raw cut]
    lassign [runPost post_diff_ac.tcl $folder] status out err
    list [expr {$status != 0}] $out [string match {post_diff_ac: *diff_ac_lp.raw*} $err]
} -result {1 {} 1}

test post-2.1 {post_diff_cm reads the common mode, not the difference} -body {
    lassign [runPost post_diff_cm.tcl [file join $cases diff_cm]] status out err
    list $status $err [closeMatch [list tolerance 1e-5 \
        cm_decay_rfout [expr {exp(-2.0)}] cm_peak_rfout_mv 200.0 \
        cm_decay_out [expr {exp(-4.0)}] cm_peak_out_mv 200.0] [figures $out]]
} -result {0 {} 1}

test post-2.2 {post_diff_cm without its file fails} -body {
    set folder [damaged diff_cm cm_missing diff_cm.raw missing]
    lassign [runPost post_diff_cm.tcl $folder] status out err
    list [expr {$status != 0}] $out [string match {post_diff_cm: *diff_cm.raw*} $err]
} -result {1 {} 1}

test post-3.1 {post_diff_off worst cases and time constant} -body {
    lassign [runPost post_diff_off.tcl [file join $cases diff_off]] status out err
    set values [figures $out]
    list $status $err \
        [closeMatch {tolerance 1e-4 off_vdd_ua 0.02 off_ref_ua 0.003} [lrange $values 0 3]] \
        [closeMatch {tolerance 0.05 off_tau_ns 150.0 off_read_taus 16.6} [lrange $values 4 end]]
} -result {0 {} 1 1}

test post-3.2 {post_diff_off read under ten time constants fails} -body {
    lassign [runPost post_diff_off.tcl [file join $cases diff_off_slow]] status out err
    list [expr {$status != 0}] $out [string match {post_diff_off: *under 10 bias time constants*} $err]
} -result {1 {} 1}

test post-3.3 {post_diff_off with one case missing fails} -body {
    set folder [damaged diff_off off_missing diff_off_0_1_0.raw missing]
    lassign [runPost post_diff_off.tcl $folder] status out err
    list [expr {$status != 0}] $out [string match {post_diff_off: *diff_off_0_1_0.raw*} $err]
} -result {1 {} 1}

test post-4.1 {post_diff_noise on a bench without a balun fails} -body {
    set folder [file join $scratch noise_single]
    file delete -force $folder
    file mkdir $folder
    file copy [file join $cases noise noise.raw] [file join $folder diff_noise.raw]
    file copy [file join $cases noise noise_lp.raw] [file join $folder diff_noise_lp.raw]
    set saved [array get ::env SIGNOFF_TEMP]
    set ::env(SIGNOFF_TEMP) 27
    try {
        lassign [runPost post_diff_noise.tcl $folder] status out err
    } finally {
        unset -nocomplain ::env(SIGNOFF_TEMP)
        array set ::env $saved
    }
    list [expr {$status != 0}] [string match {*no noise generator matches group balun*} $err]
} -result {1 1}

set failed $::tcltest::numTests(Failed)
cleanupTests
file delete -force $scratch
exit [expr {$failed > 0}]
