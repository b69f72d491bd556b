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
        lassign [::meas::noise_figure_shares $plot $sourceVector $partPattern $kelvin $mode] \
            figure shares
        lappend figures nf_${mode}_db $figure
        foreach {group share} [::meas::group_shares $shares $groups] {
            lappend figures share_${group}_${mode} $share
        }
    }
    set figures
}
