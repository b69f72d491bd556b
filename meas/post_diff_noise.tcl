#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# post_diff_noise.tcl  noise figure of the differential cell and its shares
# ----------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here raw.tcl]
source [file join $here post.tcl]
source [file join $here rf.tcl]
source [file join $here diff.tcl]

set folder [::meas::run_folder post_diff_noise $argv]

set sourceVector onoise_rs
set partPattern {(\.(id|igb|igd|igs|rbdb|rbpb|rbpd|rbps|rbsb|rd|rg|rs|1overf)|_1overf|_thermal)$}

# bench parts whose shares are figures of their own
set groups {
    balun {^onoise_r\.xbal\.}
    lg    {^onoise_r\.xin[pn]\.xlg\.}
}

::meas::report post_diff_noise {
    set kelvin [::meas::corner_kelvin]
    set figures {}
    foreach mode {hg lp} file {diff_noise.raw diff_noise_lp.raw} {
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
        if {abs($sum / $total ** 2 - 1.0) > 0.02} {
            error "$mode generator totals add to [format %.4f [expr {$sum / $total ** 2}]] of\
                the output noise power"
        }

        puts "$mode share of F - 1, largest first"
        foreach item [lrange [lsort -real -decreasing -index 1 $shares] 0 11] {
            puts [format "  %-64s %8.4f" {*}$item]
        }
        lappend figures nf_${mode}_db $figure
        foreach {group share} [::meas::group_shares $shares $groups] {
            lappend figures share_${group}_${mode} $share
        }
    }
    set figures
}
