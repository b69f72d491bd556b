# ----------------------------------------------------------------------------
# worst.tcl  worst corner of a figure
# ----------------------------------------------------------------------------

namespace eval ::meas {}

proc ::meas::worst {pairs sense} {
    switch -exact -- $sense {
        min - max { }
        default { error "sense \"$sense\" is neither min nor max" }
    }
    if {![llength $pairs]} {
        error "no corner values"
    }

    set worst {}
    foreach pair $pairs {
        if {[llength $pair] != 2} {
            error "\"$pair\" is not a corner and value pair"
        }
        lassign $pair corner value
        if {![string is double -strict $value]
                || [catch {expr {abs($value) < Inf}} finite] || !$finite} {
            error "corner \"$corner\" value \"$value\" is not a finite number"
        }
        if {![llength $worst]} {
            set worst [list $corner $value]
            continue
        }

        # lower for min, higher for max, then the first corner name
        lassign $worst worstCorner worstValue
        if {$sense eq "min"} {
            set worse [expr {$value < $worstValue}]
        } else {
            set worse [expr {$value > $worstValue}]
        }
        if {$worse || ($value == $worstValue
                && [string compare $corner $worstCorner] < 0)} {
            set worst [list $corner $value]
        }
    }
    return $worst
}
