# ----------------------------------------------------------------------------
# fit.tcl  polynomial fits and sweep tables for the model
# ----------------------------------------------------------------------------

namespace eval ::meas {}

# ----------------------------------------------------------------------------
# Linear least squares
# ----------------------------------------------------------------------------

package require math::linearalgebra

namespace eval ::meas {

    # A fit whose smallest singular value is below this share of its largest
    # is refused. Rounding in a dependent column leaves about 1e-16, where
    # the model's scaled grids keep more than 1e-3 up to degree 7.
    variable conditionFloor 1e-10
}

# Least-squares coefficients of rows (each a list of basis values) against
# targets, by singular value decomposition.
proc ::meas::least_squares {rows targets} {
    set count [llength [lindex $rows 0]]
    if {[llength $rows] != [llength $targets]} {
        error "[llength $rows] rows against [llength $targets] targets"
    }
    if {[llength $rows] < $count} {
        error "[llength $rows] points cannot fit $count coefficients"
    }
    foreach row $rows {
        if {[llength $row] != $count} {
            error "a row holds [llength $row] values, not $count"
        }
    }

    if {![WellConditioned $rows]} {
        # name the first column that depends on those before it
        set k 0
        while {$k < $count - 1 && [WellConditioned [lmap row $rows {lrange $row 0 $k}]]} {
            incr k
        }
        error "the fit is singular at coefficient $k"
    }
    ::math::linearalgebra::leastSquaresSVD $rows $targets
}

# One column is read by determineSVD as a vector, so it is checked apart.
proc ::meas::WellConditioned {rows} {
    variable conditionFloor
    if {[llength [lindex $rows 0]] == 1} {
        return [expr {[tcl::mathfunc::max {*}[lmap value [join $rows] {expr {abs($value)}}]] > 0.0}]
    }
    lassign [::math::linearalgebra::determineSVD $rows] left values right
    set largest [tcl::mathfunc::max {*}$values]
    set smallest [tcl::mathfunc::min {*}$values]
    expr {$largest > 0.0 && $smallest > $conditionFloor * $largest}
}

# ----------------------------------------------------------------------------
# Polynomial fits
# ----------------------------------------------------------------------------

proc ::meas::Factorial {n} {
    set product 1.0
    for {set k 2} {$k <= $n} {incr k} {
        set product [expr {$product * $k}]
    }
    return $product
}

proc ::meas::Span {values} {
    set span 0.0
    foreach value $values {
        set span [expr {max($span, abs($value))}]
    }
    if {$span == 0.0} {
        error "every point sits at the operating point"
    }
    return $span
}

# Derivatives at x = 0 of a polynomial of the given degree fitted to y(x):
# the list f(0), f'(0), f''(0) and so on up to the degree. The abscissa is
# scaled to +-1 to keep the fit well conditioned.
proc ::meas::derivatives {xs ys degree} {
    set span [Span $xs]
    if {[llength $xs] > $degree && [llength [lsort -unique -real $xs]] <= $degree} {
        error "[llength [lsort -unique -real $xs]] distinct points cannot fit degree $degree"
    }
    set rows {}
    foreach x $xs {
        set t [expr {$x / $span}]
        set row {}
        for {set k 0} {$k <= $degree} {incr k} {
            lappend row [expr {$t ** $k}]
        }
        lappend rows $row
    }
    set result {}
    set k 0
    foreach c [least_squares $rows $ys] {
        lappend result [expr {$c * [Factorial $k] / $span ** $k}]
        incr k
    }
    return $result
}

# Partial derivatives at (0, 0) of a polynomial in two variables of the given
# total degree fitted to z(x, y), as a dict keyed by the orders {i j} of the
# derivative in x and in y. Derivatives known beforehand are given in fixed,
# keyed the same way. They are taken out of z and returned as given, and the
# other orders are fitted to what is left.
proc ::meas::derivatives2 {xs ys zs degree {fixed {}}} {
    set spanX [Span $xs]
    set spanY [Span $ys]
    dict for {order value} $fixed {
        lassign $order i j
        if {![string is integer -strict $i] || ![string is integer -strict $j]
                || $i < 0 || $j < 0 || $i + $j > $degree} {
            error "order \"$order\" is not one of degree $degree"
        }
        if {![string is double -strict $value] || $value != $value} {
            error "fixed derivative $order \"$value\" is not a number"
        }
    }
    set orders {}
    for {set total 0} {$total <= $degree} {incr total} {
        for {set j 0} {$j <= $total} {incr j} {
            set order [list [expr {$total - $j}] $j]
            if {![dict exists $fixed $order]} {
                lappend orders $order
            }
        }
    }

    set rows {}
    set targets {}
    foreach x $xs y $ys z $zs {
        dict for {order value} $fixed {
            lassign $order i j
            set z [expr {$z - $value * $x ** $i * $y ** $j
                / ([Factorial $i] * [Factorial $j])}]
        }
        lappend targets $z
        set t [expr {$x / $spanX}]
        set s [expr {$y / $spanY}]
        set row {}
        foreach order $orders {
            lassign $order i j
            lappend row [expr {$t ** $i * $s ** $j}]
        }
        lappend rows $row
    }

    set result $fixed
    foreach order $orders c [least_squares $rows $targets] {
        lassign $order i j
        dict set result $order [expr {$c * [Factorial $i] * [Factorial $j]
            / ($spanX ** $i * $spanY ** $j)}]
    }
    return $result
}

# ----------------------------------------------------------------------------
# Sweep tables
# ----------------------------------------------------------------------------

# Rows of a table that ngspice's wrdata wrote with one scale column: each row
# must hold exactly columns finite numbers, and there must be exactly count
# rows, so a lost, cut or garbled point fails.
proc ::meas::read_table {path columns count} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set rows {}
    set line 0
    foreach text [split $text \n] {
        incr line
        set text [string trim $text]
        if {$text eq ""} {
            continue
        }
        if {[llength $text] != $columns} {
            error "$path:$line: [llength $text] values where $columns are expected"
        }
        foreach value $text {
            if {![string is double -strict $value] || $value != $value
                    || abs($value) > 1e30} {
                error "$path:$line: \"$value\" is not a finite number"
            }
        }
        lappend rows $text
    }
    if {[llength $rows] != $count} {
        error "$path: [llength $rows] points where $count are expected"
    }
    return $rows
}

# ----------------------------------------------------------------------------
# Idle halves
# ----------------------------------------------------------------------------

# Halves of the pair whose drain current at the operating point is below
# share of the pair's current, from a dict of half and current. Such a half
# (M3 with its source switch open) is modelled by its capacitances alone.
proc ::meas::idle_halves {currents {share 0.01}} {
    set total 0.0
    dict for {half current} $currents {
        if {![string is double -strict $current] || $current != $current} {
            error "$half current \"$current\" is not a number"
        }
        set total [expr {$total + abs($current)}]
    }
    if {$total == 0.0} {
        error "the pair carries no current"
    }
    set idle {}
    dict for {half current} $currents {
        if {abs($current) < $share * $total} {
            lappend idle $half
        }
    }
    return $idle
}

# ----------------------------------------------------------------------------
# Agreement
# ----------------------------------------------------------------------------

# Model gain less transistor gain, as a magnitude, so that a model that reads
# low fails the limit exactly as one that reads high.
proc ::meas::gain_error {model transistor} {
    foreach value [list $model $transistor] {
        if {![string is double -strict $value] || $value != $value} {
            error "gain \"$value\" is not a number"
        }
    }
    expr {abs($model - $transistor)}
}
