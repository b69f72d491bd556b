# ----------------------------------------------------------------------------
# post.tcl  shared frame of the bench post scripts
# ----------------------------------------------------------------------------

namespace eval ::meas {}

# The run folder: an argument, else SIGNOFF_DIR (signoff runs a post script
# from the project root with the run folder there), else the current folder.
proc ::meas::run_folder {script arguments} {
    if {[llength $arguments] > 1} {
        puts stderr "usage: $script.tcl ?folder?"
        exit 2
    }
    if {[llength $arguments] == 1} {
        return [lindex $arguments 0]
    }
    if {[info exists ::env(SIGNOFF_DIR)]} {
        return $::env(SIGNOFF_DIR)
    }
    return .
}

# Runs body in the caller and prints the name and value pairs it returns.
# Any error prints nothing on standard output and exits 1.
proc ::meas::report {script body} {
    if {[catch {uplevel 1 $body} figures]} {
        puts stderr "$script: $figures"
        exit 1
    }
    foreach {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
}

# Corner temperature in kelvin, which signoff passes in SIGNOFF_TEMP
proc ::meas::corner_kelvin {} {
    if {![info exists ::env(SIGNOFF_TEMP)]
            || ![string is double -strict $::env(SIGNOFF_TEMP)]} {
        error "SIGNOFF_TEMP does not give the corner temperature"
    }
    expr {$::env(SIGNOFF_TEMP) + 273.15}
}
