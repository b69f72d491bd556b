#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# post_diff_plots.tcl  datasheet curves from the differential plot bench
# ----------------------------------------------------------------------------

set prefix diff_
source [file join [file dirname [file normalize [info script]]] post_plots.tcl]
