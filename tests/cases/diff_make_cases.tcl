#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# diff_make_cases.tcl  raw files of diff.test with closed-form values
# ----------------------------------------------------------------------------

set cases [file dirname [file normalize [info script]]]

# ------------------------------------------------------------ writer --------
# ngspice's binary raw layout, which meas/raw.tcl reads: a text header, then
# each point's values as little-endian doubles, real and imaginary parts
# side by side when the plot is complex.
proc writeRaw {path plotname names points {complex 0}} {
    set flags [expr {$complex ? "complex" : "real"}]
    set header "Title: diff.test case\nDate: none\nPlotname: $plotname\nFlags: $flags\n"
    append header "No. Variables: [llength $names]\nNo. Points: [llength $points]\nVariables:\n"
    set index 0
    foreach name $names {
        append header "\t$index\t$name\tvoltage\n"
        incr index
    }
    append header "Binary:\n"

    set numbers {}
    foreach point $points {
        foreach value $point {
            if {$complex} {
                lassign [concat $value 0.0] real imaginary
                lappend numbers $real $imaginary
            } else {
                lappend numbers $value
            }
        }
    }
    set channel [open $path wb]
    puts -nonewline $channel $header
    puts -nonewline $channel [binary format q* $numbers]
    close $channel
}

# ------------------------------------------------------------ diff_ac -------
# Each mode holds its values over the band. The port voltage gives a real
# input resistance (100, 25 and 40 ohm), and in high gain rfoutn is 4 at
# 190 degrees against rfoutp's 5, so the balance is 1.938 dB and 10 degrees.
# Half p's input is 20 + j40 ohm in high gain and 30 ohm in high linearity.
set folder [file join $cases diff_ac]
file mkdir $folder
set pi [expr {acos(-1)}]
set minus [list [expr {4 * cos(190 * $pi / 180)}] [expr {4 * sin(190 * $pi / 180)}]]
foreach mode {hg hl lp} port {1.3333333333333333 0.6666666666666667 0.8888888888888888} \
        plus {5.0 1.0 2.0} negative [list $minus -1.0 -2.0] \
        input {0.5 0.3 0.5} current {{0.005 -0.01} 0.01 0.01} {
    set points {}
    foreach freq {2.4e9 2.45e9 2.5e9} {
        lappend points [list $freq $port $plus $negative $input $current]
    }
    writeRaw [file join $folder diff_ac_$mode.raw] "AC Analysis" \
        {frequency v(port) v(rfoutp) v(rfoutn) v(inp) i(vinp)} $points 1
}

# ------------------------------------------------------------ diff_cm -------
# The tap ramps from 9 to 11 ns, so the kick is at 10 ns. The common mode of
# rfout decays with 100 ns and that of out with 50 ns from 0.2 V above a
# 0.9 V level, under a differential part that must cancel.
set folder [file join $cases diff_cm]
file mkdir $folder
set points {}
for {set step 0} {$step <= 215} {incr step} {
    set t [expr {$step * 1e-9}]
    set tap [expr {$step <= 9 ? 0.0 : ($step >= 11 ? 0.0 : 0.05 * ($step - 9))}]
    if {$step == 11} {
        set tap 0.1
    }
    if {$step >= 12} {
        set tap 0.0
    }
    set differential [expr {0.3 * sin(2 * $pi * 0.13e9 * $t)}]
    set slow 0.0
    set fast 0.0
    if {$step >= 10} {
        set slow [expr {0.2 * exp(-($t - 10e-9) / 100e-9)}]
        set fast [expr {0.2 * exp(-($t - 10e-9) / 50e-9)}]
    }
    lappend points [list $t $tap \
        [expr {0.9 + $slow + $differential}] [expr {0.9 + $slow - $differential}] \
        [expr {0.9 + $fast - $differential}] [expr {0.9 + $fast + $differential}]]
}
writeRaw [file join $folder diff_cm.raw] "Transient Analysis (linearized)" \
    {time v(tap) v(rfoutp) v(rfoutn) v(outp) v(outn)} $points

# ------------------------------------------------------------ diff_off ------
# en falls from 1.8 V at 300 ns to 0 at 320 ns, so the edge is at 310 ns.
# With the reference on, the pin current decays with tau from 240 uA to a
# floor. Each case has its own supply current, the largest in the case with
# the reference off, lp high and hg low, so a worst pick in either order of
# the cases is seen. The folder slow holds the same cases with a 300 ns tail.
proc offCase {path tau supply floor} {
    set points {}
    for {set step 0} {$step <= 300} {incr step} {
        set t [expr {$step * 10e-9}]
        set en [expr {$step <= 30 ? 1.8 : ($step == 31 ? 0.9 : 0.0)}]
        set pin 240e-6
        if {$step > 31} {
            set pin [expr {$floor + 100e-6 * exp(-($t - 310e-9) / $tau)}]
        }
        lappend points [list $t [expr {-$supply}] $pin $en]
    }
    writeRaw $path "Transient Analysis (linearized)" {time i(vsup) i(vsense) v(en)} $points
}

foreach {folder tau} [list diff_off 150e-9 diff_off_slow 300e-9] {
    file mkdir [file join $cases $folder]
    foreach ref {1 0} {
        foreach lp {0 1} {
            foreach hg {0 1} {
                set supply [expr {(1 + $lp + 2 * $hg + 4 * $ref) * 1e-9}]
                if {!$ref && $lp && !$hg} {
                    set supply 20e-9
                }
                set floor [expr {$ref ? (1 + $lp + $hg) * 1e-9 : 0.0}]
                set caseTau [expr {$ref ? $tau : 1e-9}]
                offCase [file join $cases $folder diff_off_${ref}_${lp}_${hg}.raw] \
                    $caseTau $supply $floor
            }
        }
    }
}
