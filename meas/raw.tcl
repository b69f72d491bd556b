# ----------------------------------------------------------------------------
# raw.tcl  ngspice raw file reader
# ----------------------------------------------------------------------------

namespace eval ::meas {}

# ----------------------------------------------------------------------------
# File level
# ----------------------------------------------------------------------------

proc ::meas::read_raw {path} {
    set channel [open $path rb]
    try {
        set content [read $channel]
    } finally {
        close $channel
    }

    set plots {}
    set position [SkipSpace $content 0]
    while {$position < [string length $content]} {
        lassign [ReadPlot $content $position $path] plot position
        lappend plots $plot
        set position [SkipSpace $content $position]
    }
    if {![llength $plots]} {
        error "$path: no plot in file"
    }
    return $plots
}

proc ::meas::vector {plot name} {
    set data [dict get $plot data]
    if {[dict exists $data $name]} {
        return [dict get $data $name]
    }

    # ngspice itself matches vector names without regard to case
    set matches [lsearch -all -inline -exact -nocase [dict get $plot names] $name]
    if {[llength $matches] == 1} {
        return [dict get $data [lindex $matches 0]]
    }
    error "vector \"$name\" not found in plot \"[dict get $plot plotname]\"\
        (vectors: [join [dict get $plot names] {, }])"
}

proc ::meas::real_vector {plot name} {
    set values {}
    foreach value [vector $plot $name] {
        lassign $value real imaginary

        # A batch run with -r leaves the imaginary part of the frequency scale
        # unset, and it reads back as a stray denormal, so parts far below the
        # real part are dropped.
        if {$imaginary ne "" && abs($imaginary) > 1e-9 * abs($real)} {
            error "vector \"$name\" has a nonzero imaginary part ($value)"
        }
        lappend values $real
    }
    return $values
}

proc ::meas::find_plot {plots plotname} {
    set found {}
    foreach plot $plots {
        if {[string equal -nocase [dict get $plot plotname] $plotname]} {
            lappend found $plot
        }
    }
    if {[llength $found] != 1} {
        error "expected one \"$plotname\" plot, found [llength $found]"
    }
    return [lindex $found 0]
}

# ----------------------------------------------------------------------------
# Header
# ----------------------------------------------------------------------------

proc ::meas::ReadPlot {content position path} {
    set header [dict create]
    set names {}
    set section ""

    while {$section eq ""} {
        if {$position >= [string length $content]} {
            error "$path: header ends without a Values or Binary section"
        }
        lassign [NextLine $content $position] line position
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^([A-Za-z. ]+):[ \t]*(.*)$} $line -> key value]} {
            error "$path: bad header line \"[Printable $line]\""
        }
        set key [string tolower $key]
        set value [string trim $value]

        switch -exact -- $key {
            title - date - plotname - flags - "no. variables" - "no. points" -
            dimensions {
                if {[dict exists $header $key]} {
                    error "$path: second \"$key\" line in one plot header"
                }
                dict set header $key $value
            }
            command - option {
            }
            variables {
                lassign [ReadVariables $content $position $path $header $value] \
                    names position
            }
            values - binary {
                if {$value ne ""} {
                    error "$path: text after \"$key:\" line"
                }
                set section $key
            }
            default {
                error "$path: unknown header line \"[Printable $line]\""
            }
        }
    }

    # header checks
    foreach key {plotname flags "no. variables" "no. points"} {
        if {![dict exists $header $key]} {
            error "$path: header has no \"$key\" line"
        }
    }
    if {![llength $names]} {
        error "$path: header has no Variables section"
    }
    set complex [ParseFlags [dict get $header flags] $path]
    set variableCount [llength $names]
    set pointCount [Count $header "no. points" $path]

    # data section
    if {$section eq "values"} {
        lassign [ReadAscii $content $position $path $variableCount $pointCount \
            $complex] columns position
    } else {
        lassign [ReadBinary $content $position $path $variableCount $pointCount \
            $complex] columns position
    }

    set data [dict create]
    foreach name $names column $columns {
        dict set data $name $column
    }
    set title ""
    if {[dict exists $header title]} {
        set title [encoding convertfrom utf-8 [dict get $header title]]
    }
    set plot [dict create \
        title    $title \
        plotname [dict get $header plotname] \
        complex  $complex \
        names    $names \
        data     $data]
    return [list $plot $position]
}

proc ::meas::ReadVariables {content position path header rest} {
    if {![dict exists $header "no. variables"]} {
        error "$path: Variables section before the \"No. Variables\" line"
    }
    set count [Count $header "no. variables" $path]

    # old writers put the first variable on the Variables line itself
    set lines {}
    if {$rest ne ""} {
        lappend lines $rest
    }
    while {[llength $lines] < $count} {
        if {$position >= [string length $content]} {
            error "$path: Variables section ends after [llength $lines] of\
                $count variables"
        }
        lassign [NextLine $content $position] line position
        lappend lines $line
    }

    set names {}
    set index 0
    foreach line $lines {
        if {![regexp {^\s*(\d+)\s+(\S+)\s+\S+} $line -> number name]
                || $number != $index} {
            error "$path: bad variable line \"[Printable $line]\",\
                expected variable $index"
        }
        set name [encoding convertfrom utf-8 $name]
        if {$name in $names} {
            error "$path: variable \"$name\" listed twice"
        }
        lappend names $name
        incr index
    }
    return [list $names $position]
}

proc ::meas::ParseFlags {flags path} {
    set complex ""
    foreach flag [string tolower $flags] {
        switch -exact -- $flag {
            real    { set kind 0 }
            complex { set kind 1 }
            padded  { continue }
            unpadded {
                error "$path: unpadded raw files are not supported"
            }
            default {
                error "$path: unknown flag \"$flag\""
            }
        }
        if {$complex ne "" && $complex != $kind} {
            error "$path: flags \"$flags\" are both real and complex"
        }
        set complex $kind
    }
    if {$complex eq ""} {
        error "$path: flags \"$flags\" are neither real nor complex"
    }
    return $complex
}

proc ::meas::Count {header key path} {
    set value [dict get $header $key]
    if {![regexp {^\d+$} $value] || $value < 1} {
        error "$path: bad \"$key\" value \"[Printable $value]\""
    }
    return [scan $value %d]
}

# ----------------------------------------------------------------------------
# Data sections
# ----------------------------------------------------------------------------

proc ::meas::ReadAscii {content position path variableCount pointCount complex} {
    set columns [lrepeat $variableCount {}]

    for {set point 0} {$point < $pointCount} {incr point} {
        for {set variable 0} {$variable < $variableCount} {incr variable} {

            # next value line
            set line ""
            while {[string trim $line] eq ""} {
                if {$position >= [string length $content]} {
                    error "$path: Values section ends after $point of\
                        $pointCount points"
                }
                lassign [NextLine $content $position] line position ended
            }
            if {!$ended} {
                error "$path: Values section ends inside point $point of\
                    $pointCount"
            }

            if {$variable == 0} {
                if {![regexp {^\s*(\d+)\s+(\S+)\s*$} $line -> number token]
                        || $number != $point} {
                    AsciiError $path $line $point $pointCount
                }
            } elseif {![regexp {^\s*(\S+)\s*$} $line -> token]} {
                AsciiError $path $line $point $pointCount
            }

            set parts [split $token ,]
            if {[llength $parts] != ($complex ? 2 : 1)} {
                AsciiError $path $line $point $pointCount
            }
            set value {}
            foreach part $parts {
                if {![IsDecimal $part]} {
                    AsciiError $path $line $point $pointCount
                }
                lappend value [expr {double($part)}]
            }
            if {!$complex} {
                set value [lindex $value 0]
            }
            lset columns $variable end+1 $value
        }
    }
    return [list $columns $position]
}

proc ::meas::ReadBinary {content position path variableCount pointCount complex} {
    set width [expr {$complex ? 2 : 1}]
    set count [expr {$variableCount * $pointCount * $width}]
    set available [expr {[string length $content] - $position}]
    if {$available < 8 * $count} {
        error "$path: Binary section holds $available bytes,\
            [expr {8 * $count}] expected for $pointCount points"
    }

    # ngspice writes native doubles, little-endian on every supported host
    binary scan $content @${position}q$count numbers
    incr position [expr {8 * $count}]

    set columns [lrepeat $variableCount {}]
    set index 0
    for {set point 0} {$point < $pointCount} {incr point} {
        for {set variable 0} {$variable < $variableCount} {incr variable} {
            set value [lrange $numbers $index [expr {$index + $width - 1}]]
            foreach number $value {
                if {![IsFinite $number]} {
                    error "$path: value \"$number\" at point $point of\
                        variable $variable is not a finite number"
                }
            }
            if {!$complex} {
                set value [lindex $value 0]
            }
            lset columns $variable end+1 $value
            incr index $width
        }
    }
    return [list $columns $position]
}

proc ::meas::AsciiError {path line point pointCount} {
    if {[regexp {^[A-Za-z. ]+:} $line]} {
        error "$path: Values section ends after $point of $pointCount points"
    }
    error "$path: bad value line \"[Printable $line]\" at point $point"
}

# ----------------------------------------------------------------------------
# Text helpers
# ----------------------------------------------------------------------------

proc ::meas::NextLine {content position} {
    set end [string first \n $content $position]
    if {$end < 0} {
        set end [string length $content]
    }
    set ended [expr {$end < [string length $content]}]
    set line [string trimright [string range $content $position $end-1] \r]
    return [list $line [expr {$end + 1}] $ended]
}

proc ::meas::SkipSpace {content position} {
    set length [string length $content]
    while {$position < $length
            && [string is space [string index $content $position]]} {
        incr position
    }
    return $position
}

proc ::meas::IsDecimal {text} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text
}

proc ::meas::IsFinite {number} {
    expr {[string is double -strict $number]
        && ![catch {expr {abs($number) < Inf}} finite] && $finite}
}

proc ::meas::Printable {text} {
    set text [string range $text 0 79]
    regsub -all {[^\x20-\x7e\t]} $text ? text
    return $text
}
