# Trim fit math

namespace eval trim {
    variable band_count 8
    variable band_first_hz 5.0625e9
    variable band_step_hz 0.125e9
    variable code_max 63
}

# Band centres of the band plan
proc trim::band_centres {} {
    variable band_count
    variable band_first_hz
    variable band_step_hz
    set centres {}
    for {set n 0} {$n < $band_count} {incr n} {
        lappend centres [expr {$band_first_hz + $n * $band_step_hz}]
    }
    return $centres
}

proc trim::is_finite {value} {
    if {![string is double -strict $value]} {
        return 0
    }
    # Tcl reads NaN and Inf as doubles, and NaN fails every comparison
    if {[catch {expr {abs(double($value)) < Inf}} finite]} {
        return 0
    }
    return $finite
}

# Index and value of the greatest gain of a sweep
# The first of equal maxima wins.
proc trim::max_point {sweep} {
    set best 0
    set top [lindex $sweep 0 1]
    set index 0
    foreach point $sweep {
        if {[lindex $point 1] > $top} {
            set top [lindex $point 1]
            set best $index
        }
        incr index
    }
    return [list $best $top]
}

# Solve a 3 by 3 system by Gaussian elimination with partial pivoting
proc trim::solve3 {matrix rhs} {
    set scale 0.0
    foreach row $matrix {
        foreach value $row {
            set scale [expr {max($scale, abs($value))}]
        }
    }
    if {$scale == 0.0} {
        error "singular normal equations"
    }
    for {set i 0} {$i < 3} {incr i} {
        lappend matrix_rows [concat [lindex $matrix $i] [lindex $rhs $i]]
    }

    for {set column 0} {$column < 3} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < 3} {incr row} {
            if {abs([lindex $matrix_rows $row $column]) > abs([lindex $matrix_rows $pivot $column])} {
                set pivot $row
            }
        }
        if {abs([lindex $matrix_rows $pivot $column]) < 1e-12 * $scale} {
            error "singular normal equations"
        }
        if {$pivot != $column} {
            set swap [lindex $matrix_rows $pivot]
            lset matrix_rows $pivot [lindex $matrix_rows $column]
            lset matrix_rows $column $swap
        }
        set head [lindex $matrix_rows $column]
        for {set row [expr {$column + 1}]} {$row < 3} {incr row} {
            set factor [expr {[lindex $matrix_rows $row $column] / [lindex $head $column]}]
            for {set k $column} {$k < 4} {incr k} {
                lset matrix_rows $row $k [expr {[lindex $matrix_rows $row $k] - $factor * [lindex $head $k]}]
            }
        }
    }

    set solution {0.0 0.0 0.0}
    for {set row 2} {$row >= 0} {incr row -1} {
        set sum [lindex $matrix_rows $row 3]
        for {set k [expr {$row + 1}]} {$k < 3} {incr k} {
            set sum [expr {$sum - [lindex $matrix_rows $row $k] * [lindex $solution $k]}]
        }
        lset solution $row [expr {$sum / [lindex $matrix_rows $row $row]}]
    }
    return $solution
}

# Check a sweep and return it as numbers
proc trim::check_sweep {sweep} {
    if {[catch {llength $sweep} count]} {
        error "sweep is not a list"
    }
    if {$count < 7} {
        error "sweep has $count points, at least 7 are needed"
    }
    set checked {}
    set previous -Inf
    foreach point $sweep {
        if {[catch {llength $point} width] || $width != 2} {
            error "sweep point \"$point\" is not a pair of frequency and gain"
        }
        lassign $point frequency gain
        if {![is_finite $frequency] || ![is_finite $gain]} {
            error "sweep point \"$point\" is not a finite number"
        }
        if {$frequency <= 0.0 || $frequency <= $previous} {
            error "sweep frequency $frequency is not positive and increasing"
        }
        set previous $frequency
        lappend checked [list [expr {double($frequency)}] [expr {double($gain)}]]
    }
    return $checked
}

# Fit 1/|G|^2 = A f^2 + B + C/f^2 and return the peak frequency in Hz
proc trim::peak_fit {sweep} {
    set sweep [check_sweep $sweep]
    set f_low [lindex $sweep 0 0]
    set f_high [lindex $sweep end 0]

    # Normalise frequency and gain
    # The fit uses u = (f/fm)^2 with fm the geometric mean of the window and
    # the basis 1, (u - 1/u)/2, (u + 1/u)/2 - 1, which is nearly orthogonal
    # around fm. The plain basis f^2, 1, 1/f^2 is close to collinear over a
    # narrow window.
    set f_mid [expr {sqrt($f_low * $f_high)}]
    set sum_y 0.0
    foreach point $sweep {
        set sum_y [expr {$sum_y + pow(10.0, -[lindex $point 1] / 10.0)}]
    }
    set y_mean [expr {$sum_y / [llength $sweep]}]
    if {!($y_mean > 0.0) || ![is_finite $y_mean]} {
        error "sweep gain out of range"
    }

    # Build normal equations
    set matrix {{0.0 0.0 0.0} {0.0 0.0 0.0} {0.0 0.0 0.0}}
    set rhs {0.0 0.0 0.0}
    foreach point $sweep {
        lassign $point frequency gain
        set u [expr {($frequency / $f_mid) ** 2}]
        set basis [list 1.0 [expr {($u - 1.0 / $u) / 2.0}] [expr {($u + 1.0 / $u) / 2.0 - 1.0}]]
        set y [expr {pow(10.0, -$gain / 10.0) / $y_mean}]
        for {set i 0} {$i < 3} {incr i} {
            set bi [lindex $basis $i]
            lset rhs $i [expr {[lindex $rhs $i] + $bi * $y}]
            for {set j 0} {$j < 3} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] + $bi * [lindex $basis $j]}]
            }
        }
    }
    lassign [solve3 $matrix $rhs] p q r

    # Recover A and C of the normalised fit
    set coefficient_a [expr {($r + $q) / 2.0}]
    set coefficient_c [expr {($r - $q) / 2.0}]
    if {!($coefficient_a > 0.0) || !($coefficient_c > 0.0)} {
        error "gain sweep has no peak (A [format %.3g $coefficient_a], C [format %.3g $coefficient_c])"
    }
    set peak [expr {$f_mid * pow($coefficient_c / $coefficient_a, 0.25)}]
    if {![is_finite $peak] || $peak < $f_low || $peak > $f_high} {
        error "fitted peak [format %.4g $peak] Hz lies outside the swept window [format %.4g $f_low] to [format %.4g $f_high] Hz"
    }
    return $peak
}

# Fit 1/f^2 = a + b*code through two measured peaks
proc trim::line_fit {code1 f1 code2 f2} {
    foreach value [list $code1 $f1 $code2 $f2] {
        if {![is_finite $value]} {
            error "line fit input \"$value\" is not a finite number"
        }
    }
    if {$f1 <= 0.0 || $f2 <= 0.0} {
        error "line fit needs positive frequencies"
    }
    if {$code1 == $code2} {
        error "line fit needs two different codes"
    }
    set y1 [expr {1.0 / double($f1) ** 2}]
    set y2 [expr {1.0 / double($f2) ** 2}]
    set b [expr {($y2 - $y1) / double($code2 - $code1)}]
    set a [expr {$y1 - $b * $code1}]
    if {!($b > 0.0)} {
        error "bank frequency does not fall with code (b = [format %.4g $b] per code), wrong sign"
    }
    return [dict create a $a b $b]
}

# Choose the code of each band centre
# Returns a list of dicts, one a band, with the keys band, centre_hz, code,
# predicted_hz and residual_mhz.
proc trim::band_codes {a b {centres {}}} {
    variable code_max
    if {![is_finite $a] || ![is_finite $b]} {
        error "band codes need numeric a and b"
    }
    if {!($b > 0.0)} {
        error "band codes need b above zero"
    }
    if {[llength $centres] == 0} {
        set centres [band_centres]
    }
    set bands {}
    set index 0
    foreach centre $centres {
        if {![is_finite $centre] || $centre <= 0.0} {
            error "band centre \"$centre\" is not a positive number"
        }
        set ideal [expr {(1.0 / double($centre) ** 2 - $a) / $b}]
        set code [expr {min($code_max, max(0, round($ideal)))}]
        set inverse_square [expr {$a + $b * $code}]
        if {!($inverse_square > 0.0)} {
            error "line fit predicts no frequency at code $code"
        }
        set predicted [expr {1.0 / sqrt($inverse_square)}]
        lappend bands [dict create band $index centre_hz $centre code $code \
            predicted_hz $predicted residual_mhz [expr {($predicted - $centre) / 1e6}]]
        incr index
    }
    return $bands
}

# Pick the largest residual by magnitude
# Takes a list of residuals and returns a dict with the keys band and
# residual_mhz (signed). The first of equal magnitudes wins.
proc trim::worst_residual {residuals} {
    if {[llength $residuals] == 0} {
        error "no residuals to compare"
    }
    set worst_band -1
    set worst 0.0
    set index 0
    foreach residual $residuals {
        if {![is_finite $residual]} {
            error "residual \"$residual\" is not a finite number"
        }
        if {$worst_band < 0 || abs($residual) > abs($worst)} {
            set worst_band $index
            set worst [expr {double($residual)}]
        }
        incr index
    }
    return [dict create band $worst_band residual_mhz $worst]
}
