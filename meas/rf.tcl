# ----------------------------------------------------------------------------
# rf.tcl  complex helpers and RF figures
# ----------------------------------------------------------------------------

package require math::complexnumbers

namespace eval ::meas {

    # Band edges and interpolation points are matched to sweep points within
    # this relative slack, because a log sweep seldom lands exactly on 0.1 or
    # 10 GHz.
    variable slack 1e-9
}

# ----------------------------------------------------------------------------
# Complex arithmetic
# ----------------------------------------------------------------------------

# A value is a real number or a list {re im}, the form that the library and
# the raw reader both use, so a real one is widened here.
proc ::meas::complex {z} {
    switch -exact -- [llength $z] {
        1 { set z [list $z 0.0] }
        2 { }
        default { error "not a real or complex value: \"$z\"" }
    }
    lassign $z real imaginary
    if {![string is double -strict $real] || ![string is double -strict $imaginary]} {
        error "not a real or complex value: \"$z\""
    }
    ::math::complexnumbers::complex [expr {double($real)}] [expr {double($imaginary)}]
}

proc ::meas::cadd {a b} {
    ::math::complexnumbers::+ [complex $a] [complex $b]
}

proc ::meas::csub {a b} {
    ::math::complexnumbers::- [complex $a] [complex $b]
}

proc ::meas::cmul {a b} {
    ::math::complexnumbers::* [complex $a] [complex $b]
}

# The library divides without a check, and Tcl's float division by zero
# returns Inf, so a zero divisor is refused here.
proc ::meas::cdiv {a b} {
    set b [complex $b]
    if {[::math::complexnumbers::mod $b] == 0.0} {
        error "complex division by zero"
    }
    ::math::complexnumbers::/ [complex $a] $b
}

proc ::meas::cabs {z} {
    ::math::complexnumbers::mod [complex $z]
}

proc ::meas::db20 {z} {
    set magnitude [cabs $z]
    if {$magnitude == 0.0} {
        error "magnitude is zero, no dB value"
    }
    expr {20.0 * log10($magnitude)}
}

# ----------------------------------------------------------------------------
# Traces
# ----------------------------------------------------------------------------

proc ::meas::CheckTrace {freqs args} {
    if {![llength $freqs]} {
        error "empty trace"
    }
    foreach values $args {
        if {[llength $values] != [llength $freqs]} {
            error "trace has [llength $values] values for [llength $freqs]\
                frequencies"
        }
    }
    set previous ""
    foreach f $freqs {
        if {![string is double -strict $f]} {
            error "frequency \"$f\" is not a number"
        }
        if {$previous ne "" && $f <= $previous} {
            error "frequencies do not rise at $f"
        }
        set previous $f
    }
}

proc ::meas::BandIndices {freqs f1 f2} {
    variable slack
    if {$f1 >= $f2} {
        error "band $f1 to $f2 is empty"
    }
    set margin [expr {$slack * max(abs($f1), abs($f2))}]
    set indices {}
    set index 0
    foreach f $freqs {
        if {$f >= $f1 - $margin && $f <= $f2 + $margin} {
            lappend indices $index
        }
        incr index
    }
    if {![llength $indices]} {
        error "no sweep point between $f1 and $f2 Hz"
    }
    return $indices
}

proc ::meas::interp {freqs values f} {
    variable slack
    CheckTrace $freqs $values

    set first [lindex $freqs 0]
    set last [lindex $freqs end]
    set margin [expr {$slack * max(abs($first), abs($last))}]
    if {$f < $first - $margin || $f > $last + $margin} {
        error "$f Hz is outside the sweep, $first to $last Hz"
    }

    if {[llength $freqs] == 1} {
        return [lindex $values 0]
    }

    # segment holding f
    set index 0
    while {$index < [llength $freqs] - 2 && $f > [lindex $freqs $index+1]} {
        incr index
    }
    set fa [lindex $freqs $index]
    set fb [lindex $freqs $index+1]
    set weight [expr {min(1.0, max(0.0, ($f - $fa) / double($fb - $fa)))}]

    set a [lindex $values $index]
    set b [lindex $values $index+1]
    if {[llength $a] == 1 && [llength $b] == 1} {
        return [expr {$a + $weight * ($b - $a)}]
    }
    cadd $a [cmul $weight [csub $b $a]]
}

# ----------------------------------------------------------------------------
# Port figures
# ----------------------------------------------------------------------------

proc ::meas::s11_from_port {vport} {
    csub $vport 1.0
}

proc ::meas::zin {s11 z0} {
    cmul $z0 [cdiv [cadd 1.0 $s11] [csub 1.0 $s11]]
}

proc ::meas::s11_worst_db {freqs s11 f1 f2} {
    CheckTrace $freqs $s11
    set samples {}
    foreach index [BandIndices $freqs $f1 $f2] {
        lappend samples [lindex $freqs $index] [lindex $s11 $index]
    }
    lappend samples $f1 [interp $freqs $s11 $f1] $f2 [interp $freqs $s11 $f2]

    set worst 0.0
    foreach {f value} $samples {
        set magnitude [cabs $value]
        if {$magnitude > 1.0} {
            error [format "|S11| is %+.2f dB at %.6g Hz, above 0 dB;\
                the trace is mis-referenced" [db20 $value] $f]
        }
        set worst [expr {max($worst, $magnitude)}]
    }
    db20 $worst
}

# ----------------------------------------------------------------------------
# Stability
# ----------------------------------------------------------------------------

# Rollett K and |D|, and the mu factor, whose least value above 1 alone
# proves unconditional stability, where K needs |D| below 1 beside it.
proc ::meas::rollett_point {f s11 s12 s21 s22} {
    set transfer [cabs [cmul $s12 $s21]]
    if {$transfer == 0.0} {
        error "|S12 S21| is zero at $f Hz, K is undefined"
    }
    set determinant [csub [cmul $s11 $s22] [cmul $s12 $s21]]
    set delta [cabs $determinant]
    set k [expr {(1.0 - [cabs $s11] ** 2 - [cabs $s22] ** 2 + $delta ** 2)
        / (2.0 * $transfer)}]
    set conjugate [::math::complexnumbers::conj [complex $s11]]
    set mismatch [cabs [csub $s22 [cmul $determinant $conjugate]]]
    set mu [expr {(1.0 - [cabs $s11] ** 2) / ($mismatch + $transfer)}]
    dict create k $k delta $delta mu $mu
}

proc ::meas::rollett {freqs s11 s12 s21 s22 f1 f2} {
    CheckTrace $freqs $s11 $s12 $s21 $s22

    set kmin ""
    set fmin ""
    set deltamax 0.0
    set mumin ""
    foreach index [BandIndices $freqs $f1 $f2] {
        set f [lindex $freqs $index]
        set point [rollett_point $f [lindex $s11 $index] [lindex $s12 $index] \
            [lindex $s21 $index] [lindex $s22 $index]]
        set k [dict get $point k]
        set mu [dict get $point mu]

        if {$kmin eq "" || $k < $kmin} {
            set kmin $k
            set fmin $f
        }
        set deltamax [expr {max($deltamax, [dict get $point delta])}]
        if {$mumin eq "" || $mu < $mumin} {
            set mumin $mu
        }
    }
    dict create kmin $kmin fmin $fmin deltamax $deltamax mumin $mumin
}

# A deck's own write names the vectors s_1_1, a batch run with -r names
# them v(S_1_1), so both are looked up.
proc ::meas::Sparameter {plot name} {
    if {[lsearch -exact -nocase [dict get $plot names] $name] >= 0} {
        return [vector $plot $name]
    }
    vector $plot v($name)
}

# K, |D| and mu figures of the S-parameter records PREFIX_hg.raw,
# PREFIX_hl.raw and PREFIX_lp.raw in folder
proc ::meas::stability_figures {folder prefix f1 f2} {
    set modes {hg hl lp}
    foreach mode $modes {
        set plots [read_raw [file join $folder ${prefix}_$mode.raw]]
        set plot [find_plot $plots "SP Analysis"]
        set freqs [real_vector $plot frequency]
        set traces {}
        foreach name {S_1_1 S_1_2 S_2_1 S_2_2} {
            lappend traces [Sparameter $plot $name]
        }
        set stability($mode) [rollett $freqs {*}$traces $f1 $f2]
    }

    set figures {}
    foreach mode $modes {
        lappend figures k_${mode}_min [dict get $stability($mode) kmin]
    }
    foreach mode $modes {
        lappend figures k_${mode}_fmin_ghz \
            [expr {[dict get $stability($mode) fmin] / 1e9}]
    }
    foreach mode $modes {
        lappend figures delta_${mode}_max [dict get $stability($mode) deltamax]
    }
    foreach mode $modes {
        lappend figures mu_${mode}_min [dict get $stability($mode) mumin]
    }
    return $figures
}

# abs(S12) in dB of each mode at one frequency, from the single-point runs
# PREFIX_iso_MODE.raw of a stability bench
proc ::meas::isolation_figures {folder prefix f} {
    set figures {}
    foreach mode {hg hl lp} {
        set plot [find_plot [read_raw [file join $folder ${prefix}_iso_$mode.raw]] "SP Analysis"]
        set s12 [interp [real_vector $plot frequency] [Sparameter $plot S_1_2] $f]
        lappend figures s12_${mode}_db [db20 $s12]
    }
    return $figures
}

# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------

# The source resistor's output noise is simulated at the corner temperature
# and rescaled to 290 K here (ngspice adds TNOM to an instance temp= in the
# noise analysis, so the resistor cannot be held at 290 K in the deck).
proc ::meas::source_noise_power {source kelvin} {
    expr {$source ** 2 * 290.0 / $kelvin}
}

proc ::meas::noise_figure_db {total source kelvin} {
    if {!($source > 0 && $total > $source)} {
        error "source noise $source V/rtHz against total $total V/rtHz"
    }
    set sourcePower [source_noise_power $source $kelvin]
    set totalPower [expr {$total ** 2 - $source ** 2 + $sourcePower}]
    expr {10.0 * log10($totalPower / $sourcePower)}
}

# Noise figure of one noise record at 2.45 GHz and each generator's share of
# F - 1, printed largest first under mode. Device parts matching partPattern
# are left out, because their device totals already hold them.
proc ::meas::noise_figure_shares {plot sourceVector partPattern kelvin mode} {
    set total [lindex [real_vector $plot onoise_spectrum] 0]
    set source [lindex [real_vector $plot $sourceVector] 0]
    set figure [noise_figure_db $total $source $kelvin]
    set sourcePower [source_noise_power $source $kelvin]

    set shares {}
    set sum [expr {$source ** 2}]
    foreach name [dict get $plot names] {
        if {![string match onoise* $name] || $name in [list onoise_spectrum $sourceVector]
                || [regexp $partPattern $name]} {
            continue
        }
        set density [lindex [real_vector $plot $name] 0]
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
    list $figure $shares
}
