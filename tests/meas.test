#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# meas.test  tcltest suite of the measurement code
# ----------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set testDir [file dirname [file normalize [info script]]]
set measDir [file join [file dirname $testDir] meas]
set cases   [file join $testDir cases]

source [file join $measDir raw.tcl]
source [file join $measDir rf.tcl]
source [file join $measDir worst.tcl]
source [file join $measDir tone.tcl]

# ----------------------------------------------------------------------------
# Scratch folder and helpers
# ----------------------------------------------------------------------------

set scratchRoot /tmp
if {[info exists env(TMPDIR)] && [file isdirectory $env(TMPDIR)]} {
    set scratchRoot $env(TMPDIR)
}
set scratch [file join $scratchRoot meas-test-[pid]]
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

# copy of a case file, passed through a command that alters its bytes
proc derive {source name script} {
    deriveFrom $::cases $source $name $script
}

proc deriveFrom {folder source name script} {
    set content [readBytes [file join $folder $source]]
    set content [apply [list content $script] $content]
    writeBytes [file join $::scratch $name] $content
}

proc firstPlot {path} {
    lindex [::meas::read_raw $path] 0
}

proc c* {a b} {
    ::meas::cmul $a $b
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

# script run with SIGNOFF_DIR set to folder, or unset for "", then restored
proc withSignoffDir {folder script} {
    set saved [array get ::env SIGNOFF_DIR]
    if {$folder eq ""} {
        unset -nocomplain ::env(SIGNOFF_DIR)
    } else {
        set ::env(SIGNOFF_DIR) $folder
    }
    try {
        uplevel 1 $script
    } finally {
        unset -nocomplain ::env(SIGNOFF_DIR)
        array set ::env $saved
    }
}

# figure values in printed order, checking the "name = number" form
proc figures {text} {
    set values {}
    foreach line [split [string trimright $text \n] \n] {
        if {![regexp {^([a-z0-9_]+) = (\S+)$} $line -> name value]
                || ![string is double -strict $value]} {
            error "bad figure line \"$line\""
        }
        lappend values $name $value
    }
    return $values
}

# closed form of the series RLC port loads in cases/ac_case.cir
proc portLoad {resistance f} {
    set omega [expr {2 * acos(-1) * $f}]
    set reactance [expr {$omega * 5e-9 - 1.0 / ($omega * 8.4399153388036457e-13)}]
    ::meas::cdiv [list [expr {$resistance - 50.0}] $reactance] \
        [list [expr {$resistance + 50.0}] $reactance]
}

proc worstS11 {resistance} {
    expr {max([::meas::db20 [portLoad $resistance 2.4e9]],
              [::meas::db20 [portLoad $resistance 2.5e9]])}
}

# 0.25 V dc, 0.3 V at 2.45 GHz and 0.1 V at 4.9 GHz, uniform from 0
proc toneRecord {step count} {
    set pi [expr {acos(-1)}]
    set time {}
    set values {}
    for {set index 0} {$index < $count} {incr index} {
        set t [expr {$index * $step}]
        lappend time $t
        lappend values [expr {0.25 + 0.3 * sin(2 * $pi * 2.45e9 * $t + 0.7)
            + 0.1 * sin(2 * $pi * 4.9e9 * $t - 1.2)}]
    }
    list $time $values
}

# Closed form of settle_hl_ns for the gain 4 + 6 exp(-t/tau) of
# cases/tran_case.cir. The tone amplitude of a 20 ns window is the window
# mean of the gain.
proc settleTime {tau} {
    set window 20e-9
    set band [expr {10 ** (0.5 / 20.0)}]
    set settled {}
    for {set count 1} {500.5e-9 + $count * $window <= 1000e-9} {incr count} {
        set mean [expr {$tau / $window * (exp(-($count - 1) * $window / $tau)
            - exp(-$count * $window / $tau))}]
        if {(4.0 + 6.0 * $mean) / 4.0 > $band} {
            set settled {}
        } elseif {$settled eq ""} {
            set settled [expr {$count * $window * 1e9}]
        }
    }
    return $settled
}

# v(rfout) of a binary tran.raw with a 30 % envelope swing at 10 MHz after
# the mode edge
proc ringRecord {content} {
    regexp {No. Variables: (\d+)} $content -> width
    regexp {\n\t(\d+)\tv\(rfout\)\t} $content -> column
    set start [expr {[string first "Binary:\n" $content] + 8}]
    binary scan $content @${start}q* numbers
    set pi [expr {acos(-1)}]
    for {set base 0} {$base < [llength $numbers]} {incr base $width} {
        set t [lindex $numbers $base]
        if {$t > 500.5e-9} {
            set index [expr {$base + $column}]
            lset numbers $index [expr {[lindex $numbers $index]
                * (1.0 + 0.3 * sin(2 * $pi * 1e7 * ($t - 500.5e-9)))}]
        }
    }
    string replace $content $start end [binary format q* $numbers]
}

# share blocks of each mode and the figure lines of post_noise
proc noiseReport {text} {
    set shares {}
    set mode {}
    set figureLines {}
    foreach line [split [string trimright $text \n] \n] {
        if {[regexp {^(\w+) share of F - 1, largest first$} $line -> mode]} {
            dict set shares $mode {}
        } elseif {[regexp {^  (\S+) +(\S+)$} $line -> name value] && $mode ne ""} {
            dict lappend shares $mode $name $value
        } elseif {[regexp { = } $line]} {
            lappend figureLines $line
        } else {
            error "bad line \"$line\""
        }
    }
    list $shares [figures [join $figureLines \n]]
}

# F - 1 of the divider case at the deck temperature: 50 ohm source, rin to
# ground, a gain of 10 and a 100/100 ohm output divider
proc dividerExcess {rin hot} {
    set source [expr {(5.0 * $rin / (50 + $rin)) ** 2 * 50}]
    set input  [expr {(5.0 * 50 / (50 + $rin)) ** 2 * $rin}]
    expr {$hot * ($input + 50) / $source}
}

# ----------------------------------------------------------------------------
# Raw reader, good files
# ----------------------------------------------------------------------------

test raw-1.1 {binary AC plot header and sizes} -body {
    set plots [::meas::read_raw [file join $cases rc_ac_bin.raw]]
    set plot [lindex $plots 0]
    list [llength $plots] [dict get $plot plotname] [dict get $plot complex] \
        [dict get $plot names] [llength [::meas::vector $plot v(out)]]
} -result {1 {AC Analysis} 1 {frequency v(out) v(in)} 41}

test raw-1.2 {ascii AC plot header and sizes} -body {
    set plot [firstPlot [file join $cases rc_ac_asc.raw]]
    list [dict get $plot plotname] [dict get $plot complex] \
        [dict get $plot names] [llength [::meas::vector $plot v(out)]] \
        [string match *rc_lowpass.cir [dict get $plot title]]
} -result {{AC Analysis} 1 {frequency v(out) v(in)} 41 1}

test raw-1.3 {binary and ascii files hold the same values} -body {
    set binary [firstPlot [file join $cases rc_ac_bin.raw]]
    set ascii [firstPlot [file join $cases rc_ac_asc.raw]]
    set largest 0.0
    foreach name [dict get $binary names] {
        foreach b [::meas::vector $binary $name] a [::meas::vector $ascii $name] {
            set error [::meas::cabs [::meas::csub $b $a]]
            set largest [expr {max($largest, $error / max(1e-30, [::meas::cabs $b]))}]
        }
    }
    expr {$largest < 1e-14}
} -result 1

test raw-1.4 {RC low-pass matches 1/(1 + j f/fc) with fc = 1 kHz} -body {
    set plot [firstPlot [file join $cases rc_ac_bin.raw]]
    set largest 0.0
    foreach f [::meas::real_vector $plot frequency] v [::meas::vector $plot v(out)] {
        set expected [::meas::cdiv 1.0 [list 1.0 [expr {$f / 1e3}]]]
        set largest [expr {max($largest, [::meas::cabs [::meas::csub $v $expected]])}]
    }
    expr {$largest < 1e-9}
} -result 1

test raw-1.5 {RC low-pass is -3.0103 dB and -45 degrees at 1 kHz} -body {
    set plot [firstPlot [file join $cases rc_ac_asc.raw]]
    set v [::meas::interp [::meas::real_vector $plot frequency] \
        [::meas::vector $plot v(out)] 1e3]
    list [::meas::db20 $v] [expr {atan2([lindex $v 1], [lindex $v 0]) * 180 / acos(-1)}]
} -match close -result {tolerance 1e-4 -3.0103 -45.0}

test raw-1.6 {two plots in one binary file, real then complex} -body {
    set plots [::meas::read_raw [file join $cases rc_two_bin.raw]]
    lassign $plots dc ac
    list [llength $plots] [dict get $dc plotname] [dict get $dc complex] \
        [dict get $dc names] [::meas::vector $dc v(out)] \
        [dict get $ac plotname] [dict get $ac complex] \
        [llength [::meas::vector $ac v(out)]]
} -result {2 {DC transfer characteristic} 0 {v(v-sweep) v(out) v(in)} {0.0 0.25 0.5 0.75 1.0} {AC Analysis} 1 41}

test raw-1.7 {two plots in one ascii file, real then complex} -body {
    set plots [::meas::read_raw [file join $cases rc_two_asc.raw]]
    lassign $plots dc ac
    list [llength $plots] [dict get $dc complex] [::meas::vector $dc v(out)] \
        [dict get $ac complex] [lindex [::meas::vector $ac v(in)] end]
} -result {2 0 {0.0 0.25 0.5 0.75 1.0} 1 {1.0 0.0}}

test raw-1.8 {S-parameter vectors of a deck write} -body {
    dict get [firstPlot [file join $cases stab stab_hg.raw]] names
} -result {frequency s_1_1 s_1_2 s_2_1 s_2_2}

test raw-1.9 {S-parameter vectors of a batch rawfile} -body {
    set names [dict get [firstPlot [file join $cases stab stab_hl.raw]] names]
    lsearch -all -inline -glob $names v(S_*
} -result {v(S_1_1) v(S_1_2) v(S_2_1) v(S_2_2)}

test raw-1.10 {vector lookup ignores case as ngspice does} -body {
    set plot [firstPlot [file join $cases stab stab_hg.raw]]
    expr {[::meas::vector $plot S_2_1] eq [::meas::vector $plot s_2_1]}
} -result 1

test raw-1.11 {missing vector names the vector} -body {
    ::meas::vector [firstPlot [file join $cases rc_ac_bin.raw]] v(rfout)
} -returnCodes error -match glob -result {vector "v(rfout)" not found*}

test raw-1.12 {batch rawfile frequency reads as real} -body {
    set freqs [::meas::real_vector [firstPlot [file join $cases stab stab_hl.raw]] frequency]
    list [llength $freqs] [lindex $freqs 0] [lindex $freqs end]
} -match close -result {tolerance 1e-3 21 1e7 1e11}

test raw-1.13 {real vector of a complex trace fails} -body {
    ::meas::real_vector [firstPlot [file join $cases rc_ac_bin.raw]] v(out)
} -returnCodes error -match glob -result {*nonzero imaginary part*}

test raw-1.14 {plot lookup by name} -body {
    set plots [::meas::read_raw [file join $cases rc_two_bin.raw]]
    dict get [::meas::find_plot $plots "AC Analysis"] names
} -result {frequency v(out) v(in)}

test raw-1.15 {plot lookup fails when the plot is absent} -body {
    set plots [::meas::read_raw [file join $cases rc_two_bin.raw]]
    ::meas::find_plot $plots "SP Analysis"
} -returnCodes error -result {expected one "SP Analysis" plot, found 0}

# ----------------------------------------------------------------------------
# Raw reader, broken files
# ----------------------------------------------------------------------------

test raw-2.1 {missing file fails} -body {
    ::meas::read_raw [file join $scratch no_such.raw]
} -returnCodes error -match glob -result {*no such file*}

test raw-2.2 {empty file fails} -body {
    ::meas::read_raw [writeBytes [file join $scratch empty.raw] ""]
} -returnCodes error -match glob -result {*no plot*}

test raw-2.3 {binary file short of its last 8 bytes fails} -body {
    ::meas::read_raw [derive rc_ac_bin.raw short_bin.raw {
        string range $content 0 end-8
    }]
} -returnCodes error -match glob -result {*Binary section holds*}

test raw-2.4 {binary file cut inside the header fails} -body {
    ::meas::read_raw [derive rc_ac_bin.raw header_bin.raw {
        string range $content 0 [string first \nVariables: $content]+13
    }]
} -returnCodes error -match glob -result {*Variables section ends*}

test raw-2.5 {binary file cut before the Binary line fails} -body {
    ::meas::read_raw [derive rc_ac_bin.raw nodata_bin.raw {
        string range $content 0 [string first Binary: $content]-1
    }]
} -returnCodes error -match glob -result {*without a Values or Binary section*}

test raw-2.6 {binary file declaring one point more fails} -body {
    ::meas::read_raw [derive rc_ac_bin.raw points_bin.raw {
        string map {"No. Points: 41" "No. Points: 42"} $content
    }]
} -returnCodes error -match glob -result {*Binary section holds*}

test raw-2.7 {binary second plot cut short fails, no partial result} -body {
    ::meas::read_raw [derive rc_two_bin.raw two_short_bin.raw {
        string range $content 0 end-100
    }]
} -returnCodes error -match glob -result {*Binary section holds*}

test raw-2.8 {binary value that is not a number fails} -body {
    ::meas::read_raw [derive rc_ac_bin.raw nan_bin.raw {
        set start [expr {[string first Binary:\n $content] + 8 + 16}]
        string replace $content $start $start+7 [binary format w 0x7ff8000000000000]
    }]
} -returnCodes error -match glob -result {*not a finite number}

test raw-2.9 {ascii file without its last point fails} -body {
    ::meas::read_raw [derive rc_ac_asc.raw short_asc.raw {
        string range $content 0 [string last "\n 40\t" $content]
    }]
} -returnCodes error -match glob -result {*Values section ends after 40 of 41 points}

test raw-2.10 {ascii file cut inside its last value fails} -body {
    ::meas::read_raw [derive rc_ac_asc.raw cut_asc.raw {
        string range $content 0 end-10
    }]
} -returnCodes error -match glob -result {*Values section ends inside point 40 of 41}

test raw-2.11 {ascii file declaring one point more fails} -body {
    ::meas::read_raw [derive rc_ac_asc.raw points_asc.raw {
        string map {"No. Points: 41" "No. Points: 42"} $content
    }]
} -returnCodes error -match glob -result {*Values section ends after 41 of 42 points}

test raw-2.12 {ascii file declaring one point less fails} -body {
    ::meas::read_raw [derive rc_ac_asc.raw fewer_asc.raw {
        string map {"No. Points: 41" "No. Points: 40"} $content
    }]
} -returnCodes error -match glob -result {*bad header line "40*}

test raw-2.13 {ascii first plot cut short before a second plot fails} -body {
    ::meas::read_raw [derive rc_two_asc.raw two_short_asc.raw {
        set second [string first "\nTitle:" $content]
        set cut [string last "\n 4\t" $content $second]
        string replace $content $cut $second-1
    }]
} -returnCodes error -match glob -result {*Values section ends after 4 of 5 points}

test raw-2.14 {garbled ascii value fails} -body {
    ::meas::read_raw [derive rc_ac_asc.raw garbled_asc.raw {
        regsub {\n\t[-0-9.e+]+,} $content "\n\t0.9x6e-01," content
        return $content
    }]
} -returnCodes error -match glob -result {*bad value line "?0.9x6e-01,*}

test raw-2.15 {ascii nan value fails} -body {
    ::meas::read_raw [derive rc_ac_asc.raw nan_asc.raw {
        regsub {\n\t[-0-9.e+]+,} $content "\n\tnan," content
        return $content
    }]
} -returnCodes error -match glob -result {*bad value line*}

test raw-2.16 {real value in a complex plot fails} -body {
    ::meas::read_raw [derive rc_ac_asc.raw real_asc.raw {
        regsub {\n\t([-0-9.e+]+),[-0-9.e+]+\n} $content "\n\t\\1\n" content
        return $content
    }]
} -returnCodes error -match glob -result {*bad value line*}

test raw-2.17 {unknown flag fails} -body {
    ::meas::read_raw [derive rc_ac_bin.raw flag_bin.raw {
        string map {"Flags: complex" "Flags: complex forward"} $content
    }]
} -returnCodes error -match glob -result {*unknown flag "forward"}

test raw-2.18 {unpadded flag fails} -body {
    ::meas::read_raw [derive rc_ac_asc.raw unpadded_asc.raw {
        string map {"Flags: complex" "Flags: complex unpadded"} $content
    }]
} -returnCodes error -match glob -result {*unpadded*not supported}

test raw-2.19 {unknown header line fails} -body {
    ::meas::read_raw [derive rc_ac_asc.raw header_asc.raw {
        string map {"Flags:" "Sweep: log\nFlags:"} $content
    }]
} -returnCodes error -match glob -result {*unknown header line "Sweep: log"}

test raw-2.20 {bad variable count fails} -body {
    ::meas::read_raw [derive rc_ac_asc.raw count_asc.raw {
        string map {"No. Variables: 3" "No. Variables: three"} $content
    }]
} -returnCodes error -match glob -result {*bad "no. variables" value*}

test raw-2.21 {variable line out of order fails} -body {
    ::meas::read_raw [derive rc_ac_asc.raw order_asc.raw {
        string map {"\t1\tv(out)" "\t2\tv(out)"} $content
    }]
} -returnCodes error -match glob -result {*bad variable line*expected variable 1}

test raw-2.22 {bytes after the last binary plot fail} -body {
    ::meas::read_raw [derive rc_ac_bin.raw tail_bin.raw {
        return "$content\x01\x02garbage\n"
    }]
} -returnCodes error -match glob -result {*bad header line*}

test raw-2.23 {point index out of step fails} -body {
    ::meas::read_raw [derive rc_ac_asc.raw index_asc.raw {
        string map {"\n 7\t" "\n 8\t"} $content
    }]
} -returnCodes error -match glob -result {*bad value line " 8*at point 7}

# ----------------------------------------------------------------------------
# Complex helpers
# ----------------------------------------------------------------------------

test rf-1.1 {dB of complex and real values} -body {
    list [::meas::db20 {0.6 0.8}] [::meas::db20 0.1] [::meas::db20 -2.0] \
        [::meas::db20 {0.0 -10.0}]
} -match close -result {tolerance 1e-4 0.0 -20.0 6.0206 20.0}

test rf-1.2 {dB of zero fails} -body {
    ::meas::db20 {0 0}
} -returnCodes error -result {magnitude is zero, no dB value}

test rf-1.3 {complex arithmetic} -body {
    concat [c* {1 2} {3 -4}] [::meas::cdiv {11 2} {3 -4}] \
        [::meas::cadd 1 {0 1}] [::meas::csub {1 1} 3]
} -match close -result {11.0 2.0 1.0 2.0 1.0 1.0 -2.0 1.0}

test rf-1.4 {interpolation of real values} -body {
    list [::meas::interp {1 2 4} {10 20 0} 3] [::meas::interp {1 2 4} {10 20 0} 1] \
        [::meas::interp {1 2 4} {10 20 0} 4] [::meas::interp {1 2 4} {10 20 0} 1.5]
} -match close -result {10.0 10.0 0.0 15.0}

test rf-1.5 {interpolation of complex values} -body {
    ::meas::interp {1 2 4} {{1 0} {0 1} {0 -1}} 3
} -match close -result {0.0 0.0}

test rf-1.6 {interpolation at a sweep end off by rounding} -body {
    list [::meas::interp {1e8 9.999999999e9} {1.0 2.0} 1e10] \
        [::meas::interp {1.0000000000000002e8 1e10} {1.0 2.0} 1e8]
} -match close -result {2.0 1.0}

test rf-1.7 {interpolation outside the sweep fails} -body {
    ::meas::interp {1 2 4} {10 20 0} 4.5
} -returnCodes error -match glob -result {*outside the sweep*}

test rf-1.8 {interpolation over falling frequencies fails} -body {
    ::meas::interp {1 3 2} {10 20 0} 1.5
} -returnCodes error -match glob -result {frequencies do not rise*}

test rf-1.9 {interpolation with unequal lengths fails} -body {
    ::meas::interp {1 2 3} {10 20} 1.5
} -returnCodes error -match glob -result {trace has 2 values for 3 frequencies}

# ----------------------------------------------------------------------------
# Port figures
# ----------------------------------------------------------------------------

test rf-2.1 {100-ohm load gives S11 = 1/3 and Zin = 100 ohm} -body {
    set s11 [::meas::s11_from_port [expr {2.0 * 100 / 150}]]
    concat $s11 [::meas::db20 $s11] [::meas::zin $s11 50.0]
} -match close -result {tolerance 1e-4 0.33333 0.0 -9.5424 100.0 0.0}

test rf-2.2 {25-ohm load gives S11 = -1/3 and Zin = 25 ohm} -body {
    set s11 [::meas::s11_from_port [expr {2.0 * 25 / 75}]]
    concat $s11 [::meas::zin $s11 50.0]
} -match close -result {tolerance 1e-9 -0.333333333333 0.0 25.0 0.0}

test rf-2.3 {reactive load gives Zin back} -body {
    set z {30.0 -20.0}
    set vport [::meas::cdiv [c* 2.0 $z] [::meas::cadd $z 50.0]]
    ::meas::zin [::meas::s11_from_port $vport] 50.0
} -match close -result {30.0 -20.0}

test rf-2.4 {worst S11 of a flat 100-ohm trace with edges between points} -body {
    set freqs {2.3e9 2.38e9 2.43e9 2.47e9 2.55e9}
    set s11 [lrepeat 5 {0.333333333333333 0.0}]
    ::meas::s11_worst_db $freqs $s11 2.4e9 2.5e9
} -match close -result {tolerance 1e-6 -9.5424251}

test rf-2.5 {worst S11 takes interpolated band edges} -body {
    set freqs {2.3e9 2.45e9 2.6e9}
    set s11 {{0.8 0.0} {0.1 0.0} {0.5 0.0}}
    ::meas::s11_worst_db $freqs $s11 2.4e9 2.5e9
} -match close -result {tolerance 1e-6 -9.5424251}

test rf-2.6 {worst S11 of the series RLC case matches the closed form} -body {
    set plot [firstPlot [file join $cases ac ac_hg.raw]]
    set s11 [lmap v [::meas::vector $plot v(port)] {::meas::s11_from_port $v}]
    expr {[::meas::s11_worst_db [::meas::real_vector $plot frequency] $s11 \
        2.4e9 2.5e9] - [worstS11 100.0]}
} -match close -result 0.0

test rf-2.7 {S11 taken as v(port) + 1 fails as above 0 dB} -body {
    set plot [firstPlot [file join $cases ac ac_hg.raw]]
    set s11 [lmap v [::meas::vector $plot v(port)] {::meas::cadd $v 1.0}]
    ::meas::s11_worst_db [::meas::real_vector $plot frequency] $s11 2.4e9 2.5e9
} -returnCodes error -match glob -result {|S11| is +* dB at * Hz, above 0 dB*}

test rf-2.8 {S11 above 0 dB at one point inside the band fails} -body {
    ::meas::s11_worst_db {1 2 3 4} {0.1 0.1 {0.9 -0.5} 0.1} 1.5 3.5
} -returnCodes error -match glob -result {|S11| is +0.25 dB at 3 Hz*}

test rf-2.9 {S11 above 0 dB outside the band is ignored} -body {
    ::meas::s11_worst_db {1 2 3 4 5} {1.5 0.1 0.1 0.1 1.5} 2 4
} -match close -result {-20.0}

test rf-2.10 {worst S11 over a band without sweep points fails} -body {
    ::meas::s11_worst_db {1 2 3 4} {0.1 0.1 0.1 0.1} 2.2 2.8
} -returnCodes error -result {no sweep point between 2.2 and 2.8 Hz}

test rf-2.11 {worst S11 over a band past the sweep fails} -body {
    ::meas::s11_worst_db {1 2 3 4} {0.1 0.1 0.1 0.1} 2 5
} -returnCodes error -match glob -result {5 Hz is outside the sweep*}

test rf-2.12 {Zin of total reflection S11 = 1 fails} -body {
    ::meas::zin {1.0 0.0} 50.0
} -returnCodes error -result {complex division by zero}

# ----------------------------------------------------------------------------
# Stability
# ----------------------------------------------------------------------------

# A 50-ohm T has S11 = S21 = 1/4, D = 0, K = 7 and mu = 3. A matched 6 dB
# pad has S11 = 0, S21 = 1/2, |D| = 1/4, K = 17/8 and mu = 4.
test rf-3.1 {Rollett K of a 50-ohm T and a 6 dB pad} -body {
    set freqs {1e9 2e9 3e9}
    set s11 {0.25 0.0 0.25}
    set s21 {0.25 0.5 0.25}
    set all [::meas::rollett $freqs $s11 $s21 $s21 $s11 1e9 3e9]
    set low [::meas::rollett $freqs $s11 $s21 $s21 $s11 1e9 1.5e9]
    concat [dict values $all] [dict values $low]
} -match close -result {2.125 2e9 0.25 3.0 7.0 1e9 0.0 3.0}

test rf-3.2 {Rollett K of a potentially unstable device} -body {
    set result [::meas::rollett {1e9} {{0.9 0.0}} {{0.1 0.0}} {{3.0 0.0}} \
        {{0.8 0.0}} 0.5e9 2e9]
    dict values $result
} -match close -result {tolerance 1e-9 -0.456 1e9 0.42 0.263157894737}

test rf-3.3 {Rollett K ties go to the lowest frequency} -body {
    set s11 [lrepeat 3 0.25]
    dict get [::meas::rollett {1e9 2e9 3e9} $s11 $s11 $s11 $s11 1e9 3e9] fmin
} -result 1e9

test rf-3.4 {Rollett K with zero S12 S21 fails} -body {
    ::meas::rollett {1 2} {0.1 0.1} {0.0 0.0} {2.0 2.0} {0.1 0.1} 1 2
} -returnCodes error -match glob -result {|S12 S21| is zero at 1 Hz*}

test rf-3.5 {Rollett K over an empty band fails} -body {
    ::meas::rollett {1 2} {0.1 0.1} {0.1 0.1} {2.0 2.0} {0.1 0.1} 3 4
} -returnCodes error -result {no sweep point between 3 and 4 Hz}

# With S11 = 0.5j, S12 = 0.1, S21 = 2 and S22 = 0.3j, D = -0.35 and
# |S22 - D conj(S11)| = 0.125, so mu = 0.75 / 0.325. Without the conjugate
# the same sum reads 0.475 and mu 1.111.
test rf-3.7 {mu factor takes the conjugate of S11} -body {
    dict get [::meas::rollett {1e9} {{0.0 0.5}} {{0.1 0.0}} {{2.0 0.0}} \
        {{0.0 0.3}} 0.5e9 2e9] mumin
} -match close -result {tolerance 1e-9 2.307692307692}

# The pad's 10 pH shunt arm leaves S11 at 0.0016 at 10 GHz, which moves its
# least mu from 4 to 3.981 there (closed form from the pad's ABCD matrix).
test rf-3.6 {Rollett K of the ngspice T network and pad} -body {
    set result {}
    foreach name {stab_hg.raw stab_hl.raw} {
        set plot [firstPlot [file join $cases stab $name]]
        set traces {}
        foreach sparameter {S_1_1 S_1_2 S_2_1 S_2_2} {
            if {$name eq "stab_hl.raw"} {
                set sparameter v($sparameter)
            }
            lappend traces [::meas::vector $plot $sparameter]
        }
        set stability [::meas::rollett [::meas::real_vector $plot frequency] \
            {*}$traces 0.1e9 10e9]
        lappend result {*}[dict values $stability]
    }
    set result
} -match close -result {tolerance 1e-3 7.0 1e8 0.0 3.0 2.125 1e10 0.25 3.981}

# ----------------------------------------------------------------------------
# Worst corner
# ----------------------------------------------------------------------------

set gains {{tt 12.4} {ss_hot 11.2} {ff_cold 13.9}}
set noise {{tt 3.6} {ss_hot 4.3} {ff_cold 3.1}}

test worst-1.1 {least gain is worst} -body {
    ::meas::worst $gains min
} -result {ss_hot 11.2}

test worst-1.2 {least gain is worst in reversed order} -body {
    ::meas::worst [lreverse $gains] min
} -result {ss_hot 11.2}

test worst-1.3 {most noise is worst} -body {
    ::meas::worst $noise max
} -result {ss_hot 4.3}

test worst-1.4 {most noise is worst in reversed order} -body {
    ::meas::worst [lreverse $noise] max
} -result {ss_hot 4.3}

test worst-1.5 {ties go to the first corner name in any order} -body {
    list [::meas::worst {{tt 5} {ff_cold 5.0} {ss_hot 6}} min] \
        [::meas::worst {{ss_hot 6} {ff_cold 5.0} {tt 5}} min] \
        [::meas::worst {{tt 6} {ss_hot 5} {ff_cold 6.0}} max] \
        [::meas::worst {{ff_cold 6.0} {ss_hot 5} {tt 6}} max]
} -result {{ff_cold 5.0} {ff_cold 5.0} {ff_cold 6.0} {ff_cold 6.0}}

test worst-1.6 {empty list fails} -body {
    ::meas::worst {} min
} -returnCodes error -result {no corner values}

test worst-1.7 {non-numeric value fails} -body {
    ::meas::worst {{tt 12.4} {ss_hot failed}} min
} -returnCodes error -result {corner "ss_hot" value "failed" is not a finite number}

test worst-1.8 {NaN value fails} -body {
    ::meas::worst {{tt 12.4} {ss_hot NaN}} max
} -returnCodes error -result {corner "ss_hot" value "NaN" is not a finite number}

test worst-1.9 {unknown sense fails} -body {
    ::meas::worst $gains least
} -returnCodes error -result {sense "least" is neither min nor max}

test worst-1.10 {malformed pair fails} -body {
    ::meas::worst {{tt 12.4} {ss_hot}} min
} -returnCodes error -result {"ss_hot" is not a corner and value pair}

# ----------------------------------------------------------------------------
# Tone and averages
# ----------------------------------------------------------------------------

lassign [toneRecord 5e-12 24001] toneTime toneValues

test tone-1.1 {2.45 GHz amplitude beside dc and 4.9 GHz over 245 periods} -body {
    expr {[::meas::tone_amplitude $toneTime $toneValues 2.45e9 10e-9 110e-9] / 0.3}
} -match close -result {tolerance 1e-6 1.0}

test tone-1.2 {4.9 GHz amplitude over 98 periods} -body {
    ::meas::tone_amplitude $toneTime $toneValues 4.9e9 50e-9 70e-9
} -match close -result {tolerance 1e-7 0.1}

test tone-1.3 {dc level over a whole number of periods} -body {
    ::meas::average $toneTime $toneValues 10e-9 110e-9
} -match close -result {tolerance 1e-9 0.25}

test tone-1.4 {window of 245.49 periods fails} -body {
    ::meas::tone_amplitude $toneTime $toneValues 2.45e9 10e-9 110.2e-9
} -returnCodes error -result {window holds 245.490 periods of 2.45e9 Hz}

test tone-1.5 {window of less than two periods fails} -body {
    ::meas::tone_amplitude $toneTime $toneValues 2.45e9 10e-9 [expr {10e-9 + 1 / 2.45e9}]
} -returnCodes error -match glob -result {window holds 1.00? periods of 2.45e9 Hz}

test tone-1.6 {time scale of an unlinearized record fails} -body {
    set time {}
    set t 0.0
    for {set index 0} {$index < 24001} {incr index} {
        lappend time $t
        set t [expr {$t + ($index % 2 ? 6e-12 : 4e-12)}]
    }
    ::meas::tone_amplitude $time $toneValues 2.45e9 10e-9 110e-9
} -returnCodes error -match glob -result {time scale is not uniform near sample *}

test tone-1.7 {time scale with one sample out of step inside the window fails} -body {
    set time [lreplace $toneTime 5000 5000 [expr {5000 * 5e-12 + 2.5e-12}]]
    ::meas::tone_amplitude $time $toneValues 2.45e9 10e-9 110e-9
} -returnCodes error -match glob -result {time scale is not uniform near sample 5000}

test tone-1.8 {window past the end of the record fails} -body {
    ::meas::tone_amplitude $toneTime $toneValues 2.45e9 50e-9 150e-9
} -returnCodes error -result {window 50e-9 to 150e-9 lies outside the record}

test tone-1.9 {window before the start of the record fails} -body {
    ::meas::average $toneTime $toneValues -20e-9 80e-9
} -returnCodes error -match glob -result {window -20e-9 to 80e-9 lies outside*}

test tone-1.10 {reversed window fails} -body {
    ::meas::average $toneTime $toneValues 80e-9 20e-9
} -returnCodes error -result {empty window 80e-9 to 20e-9}

# ramp 3 - 2k in 1 ns steps, the mean of k^2 over samples 10 to 29 is 413.5
set rampTime   {}
set rampRising {}
set rampValues {}
for {set index 0} {$index <= 100} {incr index} {
    lappend rampTime   [expr {$index * 1e-9}]
    lappend rampRising [expr {double($index)}]
    lappend rampValues [expr {3.0 - 2.0 * $index}]
}

test tone-2.1 {average of a falling ramp over samples 10 to 29} -body {
    ::meas::average $rampTime $rampValues 10e-9 30e-9
} -match close -result {-36.0}

test tone-2.2 {average of the product of two ramps} -body {
    ::meas::average_product $rampTime $rampRising $rampValues 10e-9 30e-9
} -match close -result {-768.5}

test tone-2.3 {window edges between samples round to the nearest sample} -body {
    ::meas::average $rampTime $rampRising 9.6e-9 30.4e-9
} -match close -result {19.5}

set edgeTime   {0 1e-9 2e-9 3e-9 4e-9 5e-9 6e-9 7e-9 8e-9 9e-9 10e-9}
set edgeValues {0.0 0.25 0.5 0.75 1.0 1.0 1.0 0.5 0.0 0.0 0.0}

test tone-3.1 {rise and fall crossings of a known ramp} -body {
    list [::meas::crossing $edgeTime $edgeValues 0.6 rise 0] \
        [::meas::crossing $edgeTime $edgeValues 0.6 fall 0]
} -match close -result {tolerance 1e-18 2.4e-9 6.8e-9}

test tone-3.2 {fall crossing after a later start time} -body {
    ::meas::crossing $edgeTime $edgeValues 0.25 fall 7e-9
} -match close -result {tolerance 1e-18 7.5e-9}

test tone-3.3 {crossing just before the start time is not taken} -body {
    ::meas::crossing $edgeTime $edgeValues 0.6 rise 2.5e-9
} -returnCodes error -result {no rise crossing of 0.6 after 2.5e-9}

test tone-3.4 {level never reached fails} -body {
    ::meas::crossing $edgeTime $edgeValues 1.5 rise 0
} -returnCodes error -result {no rise crossing of 1.5 after 0}

test tone-3.5 {no fall crossing after the last edge fails} -body {
    ::meas::crossing $edgeTime $edgeValues 0.6 fall 8e-9
} -returnCodes error -result {no fall crossing of 0.6 after 8e-9}

# ----------------------------------------------------------------------------
# Post scripts
# ----------------------------------------------------------------------------

test post-1.1 {post_ac figures of the series RLC case} -body {
    lassign [runPost post_ac.tcl [file join $cases ac]] status out err
    set values [figures $out]
    set expected [list \
        gain_hg_db   [expr {20 * log10(16.0 / 3)}] \
        gain_hl_db   [expr {20 * log10(2.0 / 3)}] \
        gain_step_db [expr {20 * log10(8.0)}] \
        gain_pin_db  [expr {20 * log10(8.0 / 3)}] \
        gain_step_pin_db [expr {20 * log10(4.0)}] \
        s11_hg_db    [worstS11 100.0] \
        s11_hl_db    [worstS11 25.0] \
        rezin_hg_ohm 100.0 \
        rezin_hl_ohm 25.0 \
        gain_lp_db   [expr {20 * log10(20.0 / 9)}] \
        s11_lp_db    [worstS11 40.0] \
        rezin_lp_ohm 40.0]
    list $status $err [closeMatch [concat tolerance 1e-4 $expected] $values]
} -result {0 {} 1}

test post-1.2 {post_ac reads the current folder without an argument} -body {
    set here [pwd]
    cd [file join $cases ac]
    try {
        withSignoffDir "" {
            lassign [runPost post_ac.tcl] status out err
        }
    } finally {
        cd $here
    }
    list $status [dict get [figures $out] rezin_hl_ohm]
} -result {0 25}

test post-1.3 {post_stab figures of the T network and pad} -body {
    lassign [runPost post_stab.tcl [file join $cases stab]] status out err
    set values [figures $out]
    set expected {
        k_hg_min      7.0
        k_hl_min      2.125
        k_lp_min      7.0
        k_hg_fmin_ghz 0.1
        k_hl_fmin_ghz 10.0
        k_lp_fmin_ghz 0.1
        delta_hg_max  0.0
        delta_hl_max  0.25
        delta_lp_max  0.0
        mu_hg_min     3.0
        mu_hl_min     3.981
        mu_lp_min     3.0
    }
    list $status $err [closeMatch [concat tolerance 1e-3 $expected] $values]
} -result {0 {} 1}

test post-1.4 {post_ac on a folder without raw files fails} -body {
    file mkdir [file join $scratch empty]
    lassign [runPost post_ac.tcl [file join $scratch empty]] status out err
    list [expr {$status != 0}] $out [string match {post_ac: *ac_hg.raw*} $err]
} -result {1 {} 1}

test post-1.5 {post_stab on a folder that is absent fails} -body {
    lassign [runPost post_stab.tcl [file join $scratch absent]] status out err
    list [expr {$status != 0}] $out [string match {post_stab: *stab_hg.raw*} $err]
} -result {1 {} 1}

test post-1.6 {post_ac with a truncated high-linearity file fails} -body {
    set folder [file join $scratch ac_short]
    file mkdir $folder
    file copy -force [file join $cases ac ac_hg.raw] $folder
    writeBytes [file join $folder ac_hl.raw] \
        [string range [readBytes [file join $cases ac ac_hl.raw]] 0 end-200]
    lassign [runPost post_ac.tcl $folder] status out err
    list [expr {$status != 0}] $out [string match {post_ac: *ac_hl.raw*} $err]
} -result {1 {} 1}

test post-1.7 {post_stab with a missing high-linearity file fails} -body {
    set folder [file join $scratch stab_half]
    file mkdir $folder
    file copy -force [file join $cases stab stab_hg.raw] $folder
    lassign [runPost post_stab.tcl $folder] status out err
    list [expr {$status != 0}] $out [string match {post_stab: *stab_hl.raw*} $err]
} -result {1 {} 1}

test post-1.8 {post_ac with a band outside the sweep fails} -body {
    set folder [file join $scratch ac_narrow]
    file mkdir $folder
    file copy -force [file join $cases ac ac_hg.raw] $folder
    derive ac/ac_hl.raw ac_narrow/ac_hl.raw {
        set keep [string first "\n 25\t" $content]
        string map {"No. Points: 61" "No. Points: 25"} \
            [string range $content 0 $keep]
    }
    lassign [runPost post_ac.tcl $folder] status out err
    list [expr {$status != 0}] $out [string match {post_ac: *outside the sweep*} $err]
} -result {1 {} 1}

test post-1.9 {post_stab with too many arguments fails} -body {
    lassign [runPost post_stab.tcl a b] status out err
    list $status $out [string match usage:* $err]
} -result {2 {} 1}

# The tone case is 1 us at 5 ps, 13 MB, so its record is made here from
# cases/tran_case.cir instead of being kept with the other cases.
set tranFolder [file join $scratch tran]
file mkdir $tranFolder
file copy [file join $cases tran_case.cir] $tranFolder
exec sh -c "cd '$tranFolder' && ngspice -b tran_case.cir > tran_case.log 2>&1"
if {![file exists [file join $tranFolder tran.raw]]} {
    error "ngspice wrote no tran.raw for cases/tran_case.cir"
}

test post-2.1 {post_tran figures of the ideal tone case} -body {
    lassign [runPost post_tran.tcl $tranFolder] status out err
    set values [figures $out]
    set expected [list \
        gain_hg_db     20.0 \
        gain_hl_db     [expr {20 * log10(4.0)}] \
        gain_step_db   [expr {20 * log10(2.5)}] \
        power_hg_mw    [expr {1.8 * (6.0 + 0.12)}] \
        supply_hg_ma   6.12 \
        supply_hl_ma   3.12 \
        core_over_iref 50.0 \
        core_ma        6.0 \
        settle_hl_ns   [settleTime 20e-9]]
    list $status $err [closeMatch [concat tolerance 1e-4 $expected] $values]
} -result {0 {} 1}

test post-2.2 {closed form settling of the tone case is four windows} -body {
    settleTime 20e-9
} -match close -result {80.0}

test post-2.3 {post_tran on a folder without tran.raw fails} -body {
    lassign [runPost post_tran.tcl [file join $cases noise]] status out err
    list [expr {$status != 0}] $out [string match {post_tran: *tran.raw*} $err]
} -result {1 {} 1}

test post-2.4 {post_tran with a truncated tran.raw fails} -body {
    file mkdir [file join $scratch tran_short]
    deriveFrom $tranFolder tran.raw tran_short/tran.raw {
        string range $content 0 end-64
    }
    lassign [runPost post_tran.tcl [file join $scratch tran_short]] status out err
    list [expr {$status != 0}] $out [string match {post_tran: *Binary section holds*} $err]
} -result {1 {} 1}

test post-2.5 {post_tran with a ringing high-linearity gain fails} -body {
    file mkdir [file join $scratch tran_ring]
    deriveFrom $tranFolder tran.raw tran_ring/tran.raw {
        ringRecord $content
    }
    lassign [runPost post_tran.tcl [file join $scratch tran_ring]] status out err
    list [expr {$status != 0}] $out $err
} -result {1 {} {post_tran: high-linearity gain did not settle within 0.5 dB
}}

# The drift case adds 0.2 mA decaying with 300 ns to the core current, so
# the supply current still moves by 0.7 % between the check window (195.5 to
# 295.5 ns) and the high-gain window (395.5 to 495.5 ns).
set driftFolder [file join $scratch tran_drift]
file mkdir $driftFolder
set driftDeck [string map {
    "bild   ldtop    0        i = 3m + 3m * v(hg) / 1.8"
    "bild   ldtop    0        i = 3m + 3m * v(hg) / 1.8 + 0.2m * exp(-time / 300n)"
} [readBytes [file join $cases tran_case.cir]]]
if {[string first "exp(-time / 300n)" $driftDeck] < 0} {
    error "the drift case could not be derived from cases/tran_case.cir"
}
writeBytes [file join $driftFolder tran_drift.cir] $driftDeck
exec sh -c "cd '$driftFolder' && ngspice -b tran_drift.cir > tran_drift.log 2>&1"

test post-2.6 {post_tran on a bias still drifting before the mode edge fails} -body {
    lassign [runPost post_tran.tcl $driftFolder] status out err
    list [expr {$status != 0}] $out [string match {post_tran: *the bias has not settled*} $err]
} -result {1 {} 1}

# The divider case runs at 125 C, which post_noise takes from SIGNOFF_TEMP.
# F - 1 = (398.15 K / 290 K) (200 + 25 + 25) / 800 for cases/noise_case.cir
set ::env(SIGNOFF_TEMP) 125

test post-3.1 {post_noise figure and shares of the divider case} -body {
    lassign [runPost post_noise.tcl [file join $cases noise]] status out err
    lassign [noiseReport $out] shares values
    set hot [expr {398.15 / 290.0}]
    set hg [dict get $shares hg]
    set lp [dict get $shares lp]
    list $status $err [llength $hg] [lindex $hg 0] \
        [closeMatch [list tolerance 1e-4 [expr {$hot * 200 / 800}]] [lindex $hg 1]] \
        [llength $lp] [lindex $lp 0] \
        [closeMatch [list tolerance 1e-4 [expr {$hot * 0.5}]] [lindex $lp 1]] \
        [closeMatch [list tolerance 1e-4 \
            nf_hg_db [expr {10 * log10(1 + [dividerExcess 200.0 $hot])}] \
            nf_lp_db [expr {10 * log10(1 + [dividerExcess 100.0 $hot])}]] $values]
} -result {0 {} 6 onoise_rin 1 6 onoise_rin 1 1}

test post-3.2 {post_noise reads SIGNOFF_DIR without an argument} -body {
    set here [pwd]
    cd $scratch
    try {
        withSignoffDir [file join $cases noise] {
            lassign [runPost post_noise.tcl] status out err
        }
    } finally {
        cd $here
    }
    list $status [lindex [noiseReport $out] 1 0] [lindex [noiseReport $out] 1 2]
} -result {0 nf_hg_db nf_lp_db}

test post-3.3 {post_noise on a file without onoise_rs fails} -body {
    file mkdir [file join $scratch noise_nors]
    derive noise/noise.raw noise_nors/noise.raw {
        string map [list \tonoise_rs\t \tonoise_rx\t] $content
    }
    lassign [runPost post_noise.tcl [file join $scratch noise_nors]] status out err
    list [expr {$status != 0}] $out [string match {post_noise: vector "onoise_rs" not found*} $err]
} -result {1 {} 1}

test post-3.4 {post_noise with a truncated noise.raw fails} -body {
    file mkdir [file join $scratch noise_short]
    derive noise/noise.raw noise_short/noise.raw {
        string range $content 0 end-8
    }
    lassign [runPost post_noise.tcl [file join $scratch noise_short]] status out err
    list [expr {$status != 0}] $out [string match {post_noise: *Binary section holds*} $err]
} -result {1 {} 1}

test post-3.5 {post_noise without the corner temperature fails} -body {
    unset ::env(SIGNOFF_TEMP)
    lassign [runPost post_noise.tcl [file join $cases noise]] status out err
    list [expr {$status != 0}] $out [string match {post_noise: SIGNOFF_TEMP*} $err]
} -result {1 {} 1}

test post-3.6 {post_noise scales the source term by the temperature given} -body {
    set ::env(SIGNOFF_TEMP) 16.85
    lassign [runPost post_noise.tcl [file join $cases noise]] status out err
    lassign [noiseReport $out] shares values
    closeMatch [list tolerance 1e-4 \
        nf_hg_db [expr {10 * log10(1 + [dividerExcess 200.0 1.0])}] \
        nf_lp_db [expr {10 * log10(1 + [dividerExcess 100.0 1.0])}]] $values
} -cleanup {
    unset -nocomplain ::env(SIGNOFF_TEMP)
} -result 1

# The plot bench's files, made of the case files: the series RLC case for
# both modes, the T network for both S-parameter files and the divider for
# the noise, which is a single point at 2.45 GHz.
proc plotCase {name {leave {}}} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    foreach {source target} {
        ac/ac_hg.raw      ac_hg.raw
        ac/ac_hl.raw      ac_hl.raw
        stab/stab_hg.raw  stab_hg.raw
        stab/stab_hg.raw  stab_hl.raw
        noise/noise.raw   noise_hg.raw
    } {
        if {$target ne $leave} {
            file copy -force [file join $::cases $source] [file join $folder $target]
        }
    }
    return $folder
}

test post-4.1 {post_plots figures and curves of the case files} -setup {
    set ::env(SIGNOFF_TEMP) 125
} -body {
    set folder [plotCase plots]
    lassign [runPost post_plots.tcl $folder] status out err
    set hot [expr {398.15 / 290.0}]
    set expected [list \
        gain_hg_db [expr {20 * log10(16.0 / 3)}] \
        gain_hl_db [expr {20 * log10(2.0 / 3)}] \
        s11_hg_db  [worstS11 100.0] \
        s11_hl_db  [worstS11 25.0] \
        nf_hg_db   [expr {10 * log10(1 + $hot * 250 / 800)}] \
        k_hg_min   7.0 \
        k_hl_min   7.0]
    set rows {}
    foreach curve {gain_hg gain_hl s11_hg s11_hl nf_hg k_hg k_hl} {
        set lines [split [string trim [readBytes [file join $folder $curve.dat]]] \n]
        lappend rows [llength [lsearch -all -inline -not -glob $lines #*]]
    }
    list $status $err [closeMatch [concat tolerance 1e-4 $expected] [figures $out]] $rows
} -cleanup {
    unset -nocomplain ::env(SIGNOFF_TEMP)
} -result {0 {} 1 {61 61 61 61 1 11 11}}

test post-4.2 {post_plots without the noise file fails and writes no curve} -setup {
    set ::env(SIGNOFF_TEMP) 27
} -body {
    set folder [plotCase plots_nonoise noise_hg.raw]
    lassign [runPost post_plots.tcl $folder] status out err
    list [expr {$status != 0}] $out [string match {post_plots: *noise_hg.raw*} $err] \
        [glob -nocomplain -directory $folder *.dat]
} -cleanup {
    unset -nocomplain ::env(SIGNOFF_TEMP)
} -result {1 {} 1 {}}

test post-4.3 {post_plots on a noise file without onoise_rs fails} -setup {
    set ::env(SIGNOFF_TEMP) 27
} -body {
    set folder [plotCase plots_nors]
    deriveFrom $folder noise_hg.raw plots_nors/noise_hg.raw {
        string map [list \tonoise_rs\t \tonoise_rx\t] $content
    }
    lassign [runPost post_plots.tcl $folder] status out err
    list [expr {$status != 0}] $out [string match {post_plots: vector "onoise_rs" not found*} $err]
} -cleanup {
    unset -nocomplain ::env(SIGNOFF_TEMP)
} -result {1 {} 1}

# ----------------------------------------------------------------------------
# Summary
# ----------------------------------------------------------------------------

set failed $::tcltest::numTests(Failed)
cleanupTests
file delete -force $scratch
exit [expr {$failed > 0}]
