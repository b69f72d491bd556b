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
        lassign [::meas::noise_figure_shares $plot $sourceVector $partPattern $kelvin $mode] \
            figure shares
        lappend figures nf_${mode}_db $figure
    }
    set figures
}
