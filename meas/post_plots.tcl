#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# post_plots.tcl  datasheet curves from the plot bench
# ----------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here raw.tcl]
source [file join $here post.tcl]
source [file join $here rf.tcl]
source [file join $here diff.tcl]

# The differential bench's post script sets prefix to diff_ and sources
# this one. Its files and curves carry the prefix, and its output is
# rfoutp less rfoutn.
if {![info exists prefix]} {
    set prefix ""
}
set script [expr {$prefix eq "" ? "post_plots" : "post_${prefix}plots"}]
set folder [::meas::run_folder $script $argv]

set centre     2.45e9
set bandLow    2.4e9
set bandTop    2.5e9
set matchLow   2e9
set matchTop   3e9
set stableLow  0.1e9
set stableTop  10e9

proc readPlot {folder name plotname} {
    ::meas::find_plot [::meas::read_raw [file join $folder $name]] $plotname
}

# points of a trace from f1 to f2, as frequency (GHz) and value pairs
proc curve {freqs values {f1 0} {f2 Inf}} {
    set rows {}
    foreach f $freqs value $values {
        if {$f >= $f1 * (1 - 1e-9) && $f <= $f2 * (1 + 1e-9)} {
            lappend rows [expr {$f / 1e9}] $value
        }
    }
    if {![llength $rows]} {
        error "no sweep point between $f1 and $f2 Hz"
    }
    return $rows
}

proc outputVector {plot} {
    if {$::prefix eq ""} {
        return [::meas::vector $plot v(rfout)]
    }
    ::meas::difference [::meas::vector $plot v(rfoutp)] [::meas::vector $plot v(rfoutn)]
}

proc writeCurve {folder name source unit rows} {
    set channel [open [file join $folder $name.dat] w]
    puts $channel "# $name, frequency (GHz) and $unit"
    puts $channel "# written by meas/$::script.tcl from $source"
    foreach {f value} $rows {
        puts $channel [format "%.6g %.6g" $f $value]
    }
    close $channel
}

::meas::report $script {
    set curves {}

    # gain and S11
    foreach mode {hg hl} {
        set plot [readPlot $folder ${prefix}ac_$mode.raw "AC Analysis"]
        set freqs [::meas::real_vector $plot frequency]
        set rfout [outputVector $plot]
        set s11 [lmap vport [::meas::vector $plot v(port)] {
            ::meas::s11_from_port $vport
        }]

        set gain [lmap value $rfout { ::meas::db20 $value }]
        set match [lmap value $s11 { ::meas::db20 $value }]
        lappend curves ${prefix}gain_$mode [list ${prefix}ac_$mode.raw "gain (dB)" [curve $freqs $gain]]
        lappend curves ${prefix}s11_$mode [list ${prefix}ac_$mode.raw "S11 (dB)" \
            [curve $freqs $match $matchLow $matchTop]]

        set centreGain($mode) [::meas::db20 [::meas::interp $freqs $rfout $centre]]
        set worstMatch($mode) [::meas::s11_worst_db $freqs $s11 $bandLow $bandTop]
    }

    # noise figure
    set plot [readPlot $folder ${prefix}noise_hg.raw "Noise Spectral Density Curves"]
    set freqs [::meas::real_vector $plot frequency]
    set kelvin [::meas::corner_kelvin]
    set figure [lmap total [::meas::real_vector $plot onoise_spectrum] \
            source [::meas::real_vector $plot onoise_rs] {
        ::meas::noise_figure_db $total $source $kelvin
    }]
    lappend curves ${prefix}nf_hg [list ${prefix}noise_hg.raw "noise figure (dB)" [curve $freqs $figure]]
    set centreNoise [::meas::interp $freqs $figure $centre]

    # Rollett K
    foreach mode {hg hl} {
        set plot [readPlot $folder ${prefix}stab_$mode.raw "SP Analysis"]
        set freqs [::meas::real_vector $plot frequency]
        set traces [lmap name {S_1_1 S_1_2 S_2_1 S_2_2} { ::meas::vector $plot $name }]
        set k [lmap f $freqs a [lindex $traces 0] b [lindex $traces 1] \
                c [lindex $traces 2] d [lindex $traces 3] {
            dict get [::meas::rollett_point $f $a $b $c $d] k
        }]
        lappend curves ${prefix}k_$mode [list ${prefix}stab_$mode.raw "Rollett K" \
            [curve $freqs $k $stableLow $stableTop]]
        set leastK($mode) [dict get [::meas::rollett $freqs {*}$traces \
            $stableLow $stableTop] kmin]
    }

    # S21 into 50 ohm at the centre, the gain that the reference paper uses
    set plot [readPlot $folder ${prefix}stab_centre_hg.raw "SP Analysis"]
    set s21 [::meas::db20 [::meas::interp [::meas::real_vector $plot frequency] \
        [::meas::vector $plot S_2_1] $centre]]

    # Files are written only once every curve is read, so a failed run
    # leaves none behind.
    foreach {name entry} $curves {
        writeCurve $folder $name {*}$entry
    }

    list \
        gain_hg_db $centreGain(hg) \
        gain_hl_db $centreGain(hl) \
        s11_hg_db  $worstMatch(hg) \
        s11_hl_db  $worstMatch(hl) \
        nf_hg_db   $centreNoise \
        k_hg_min   $leastK(hg) \
        k_hl_min   $leastK(hl) \
        s21_hg_db  $s21
}
