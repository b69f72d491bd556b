#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# iip3_record.tcl  transistor and model two-tone figures side by side
# ----------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here iip3.tcl]

if {[llength $argv] != 3} {
    puts stderr "usage: iip3_record.tcl TWOTONE_FOLDER MODEL_FOLDER CORNERS"
    exit 2
}
lassign $argv twotoneFolder modelFolder corners
set corners [split $corners ,]

# Levels per tone that make iip3-transistor runs, and the tones of the bench
set levels {-30 -25}
set modes  {hg 1 hl 0}
set lowTone  2.449e9
set highTone 2.451e9

# ------------------------------------------------------------ reading -------
proc read_text {path} {
    if {![file readable $path]} {
        error "no $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# name = value lines of a log, each value a finite number
proc figures {path} {
    set values [dict create]
    foreach line [split [read_text $path] \n] {
        if {[regexp {^\s*(\w+) = (\S+)\s*$} $line -> name value]} {
            if {![string is double -strict $value] || $value != $value} {
                error "$path: $name = \"$value\" is not a number"
            }
            dict set values $name $value
        }
    }
    return $values
}

proc figure {values path name} {
    if {![dict exists $values $name]} {
        error "$path prints no $name"
    }
    dict get $values $name
}

# Wall time of the ngspice run, from signoff's command files in the run
# folder: the run's is written as it starts, the post script's as it ends.
proc elapsed {folder} {
    foreach name {run.log.cmd post.log.cmd} {
        if {![file exists [file join $folder $name]]} {
            error "no [file join $folder $name] to time the run"
        }
    }
    set seconds [expr {[file mtime [file join $folder post.log.cmd]]
        - [file mtime [file join $folder run.log.cmd]]}]
    if {$seconds <= 0} {
        error "$folder: the run took no time"
    }
    return $seconds
}

# The run folder of one case, named by signoff from the corner and the
# parameters that the run sets. Exactly one must match.
proc case_folder {corner modeHg level} {
    set pattern [format {%s_mode_hg_%s*_tone_dbm_%s*} $corner $modeHg $level]
    set found [glob -nocomplain -type d -directory $::twotoneFolder $pattern]
    if {[llength $found] != 1} {
        error "[llength $found] run folders match $pattern in $::twotoneFolder"
    }
    lindex $found 0
}

# ------------------------------------------------------------ record --------
if {[catch {
    set lines {}
    set transistorTimes {}
    set modelTimes {}
    foreach corner $corners {
        foreach {mode modeHg} $modes {
            foreach level $levels {
                set folder [case_folder $corner $modeHg $level]
                set post [file join $folder post.log]
                set values [figures $post]
                if {[figure $values $post mode_hg] != $modeHg} {
                    error "$post: mode_hg is not $modeHg"
                }
                set seconds [elapsed $folder]
                lappend transistorTimes $seconds
                set line "transistor $corner $mode $level:"
                foreach name {pin_dbm iip3_dbm gain_db tone1_mv tone2_mv
                        im3_lower_mv im3_upper_mv floor_db} {
                    append line " $name=[format %.5g [figure $values $post $name]]"
                }
                lappend lines "$line elapsed_s=[format %.0f $seconds]"
                set case($corner,$mode,$level) [dict create f1 $lowTone f2 $highTone \
                    pin_dbm [figure $values $post pin_dbm] \
                    product1 [figure $values $post im3_lower_mv] \
                    product2 [figure $values $post im3_upper_mv] \
                    iip3_dbm [figure $values $post iip3_dbm]]
            }
            lassign [::meas::product_slopes $case($corner,$mode,-30) $case($corner,$mode,-25)] \
                lower upper
            lappend lines [format "slopes %s %s: lower=%.3f upper=%.3f" $corner $mode $lower $upper]
        }
        set step [expr {[dict get $case($corner,hl,-30) iip3_dbm]
            - [dict get $case($corner,hg,-30) iip3_dbm]}]
        lappend lines [format "transistor %s step_db=%.3f" $corner $step]

        # the model bench of the same corner
        set model [glob -nocomplain -type d -directory $modelFolder $corner]
        if {[llength $model] != 1} {
            error "no model run folder $corner in $modelFolder"
        }
        set log [file join $model command.log]
        set values [figures $log]
        set line "model $corner:"
        foreach name {iip3_hg_dbm iip3_hl_dbm iip3_step_db gain_err_hg_db gain_err_hl_db gain_err_lp_db} {
            append line " $name=[format %.4g [figure $values $log $name]]"
        }
        lappend lines $line
        foreach mode {hg hl} {
            set error [expr {[figure $values $log iip3_${mode}_dbm]
                - [dict get $case($corner,$mode,-30) iip3_dbm]}]
            lappend lines [format "agreement %s %s -30: model less transistor %.3f dB" \
                $corner $mode $error]
        }

        # the model prints the raised level under a name such as iip3_hg_m25_dbm
        set level [lindex $levels end]
        foreach mode {hg hl} {
            set name iip3_${mode}_[string map {- m} $level]_dbm
            set value [figure $values $log $name]
            lappend lines [format "model %s %s %s: iip3_dbm=%.4g" $corner $mode $level $value]
            lappend lines [format "agreement %s %s %s: model less transistor %.3f dB" \
                $corner $mode $level [expr {$value - [dict get $case($corner,$mode,$level) iip3_dbm]}]]
        }

        set path [file join $model timing.txt]
        set timing [dict create]
        foreach {name value} [read_text $path] {
            dict set timing $name $value
        }
        foreach name {twotone_hg_s twotone_hl_s} {
            lappend modelTimes [figure $timing $path $name]
        }
    }

    # one transistor case against one model case, each its own ngspice
    set transistorMean [expr {[::tcl::mathop::+ {*}$transistorTimes] / [llength $transistorTimes]}]
    set modelMean [expr {[::tcl::mathop::+ {*}$modelTimes] / [llength $modelTimes]}]
    lappend lines [format "speed_ratio: %.1f (transistor case %.0f s, model case %.1f s, means)" \
        [expr {$transistorMean / $modelMean}] $transistorMean $modelMean]
} message]} {
    puts stderr "iip3_record: $message"
    exit 1
}
puts [join $lines \n]
