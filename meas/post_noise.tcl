#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# post_noise.tcl  noise figure and each generator's share
# ----------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here raw.tcl]
source [file join $here post.tcl]
source [file join $here rf.tcl]

set folder [::meas::run_folder post_noise $argv]

# source resistor of the deck, at the corner temperature
set sourceVector onoise_rs

# Device totals only. ngspice also writes each device's parts (channel,
# flicker, gate and body resistances), which are already in the total.
set partPattern {(\.(id|igb|igd|igs|rbdb|rbpb|rbpd|rbps|rbsb|rd|rg|rs|1overf)|_1overf|_thermal)$}

::meas::report post_noise {
    set kelvin [::meas::corner_kelvin]
    set figures {}
    foreach mode {hg lp lp_en_low} file {noise.raw noise_lp.raw noise_lp_weak.raw} {
        set plot [::meas::find_plot [::meas::read_raw [file join $folder $file]] \
            "Noise Spectral Density Curves"]
        set total [lindex [::meas::real_vector $plot onoise_spectrum] 0]
        set source [lindex [::meas::real_vector $plot $sourceVector] 0]
        set figure [::meas::noise_figure_db $total $source $kelvin]
        set sourcePower [::meas::source_noise_power $source $kelvin]

        # share of each generator in F - 1
        set shares {}
        set sum [expr {$source ** 2}]
        foreach name [dict get $plot names] {
            if {![string match onoise* $name] || $name in [list onoise_spectrum $sourceVector]
                    || [regexp $partPattern $name]} {
                continue
            }
            set density [lindex [::meas::real_vector $plot $name] 0]
            set sum [expr {$sum + $density ** 2}]
            lappend shares [list $name [expr {$density ** 2 / $sourcePower}]]
        }

        # the totals must add up, or a part was counted twice or missed
        if {abs($sum / $total ** 2 - 1.0) > 0.02} {
            error "$mode generator totals add to [format %.4f [expr {$sum / $total ** 2}]] of\
                the output noise power"
        }

        puts "$mode share of F - 1, largest first"
        foreach item [lrange [lsort -real -decreasing -index 1 $shares] 0 11] {
            puts [format "  %-64s %8.4f" {*}$item]
        }
        lappend figures nf_${mode}_db $figure
    }
    set figures
}
