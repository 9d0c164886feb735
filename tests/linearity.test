# Linearity measurement tests

package require tcltest 2
namespace import ::tcltest::test
::tcltest::configure -verbose {start pass error} {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root measure linearity.tcl]

set cases [file join $here cases]
set run_dir [file join $root build linearity_tests]
file mkdir $run_dir

set pi [expr {acos(-1)}]

# Two tones on the bench's grid
# The tones are 20 MHz apart on a 20 MHz grid, so a 50 ns window holds a
# whole number of periods of each tone and of every product.
set tone_1 5.06e9
set tone_2 5.08e9
set im3_low [expr {2.0 * $tone_1 - $tone_2}]
set sample_step 4e-12
set window_start 10e-9
set window_stop 60e-9

proc case_file {name} {
    global cases
    return [file join $cases $name]
}

proc within {value expected tolerance} {
    if {abs($value - $expected) > $tolerance} {
        return [format "%.6g, expected %.6g +/- %.3g" $value $expected $tolerance]
    }
    return ok
}

# Write one waveform as wrdata does with numdgt 15
proc write_wave {name expression count step} {
    global run_dir pi
    set path [file join $run_dir $name]
    set channel [open $path w]
    for {set i 0} {$i < $count} {incr i} {
        set t [expr {$i * $step}]
        puts $channel [format "% .15e % .15e" $t [expr $expression]]
    }
    close $channel
    return $path
}

proc phasor_magnitude {phasor} {
    lassign $phasor re im
    return [expr {hypot($re, $im)}]
}

# Output level on the tests' common reference
proc level_dbm {amplitude} {
    return [linearity::dbm_from_emf $amplitude]
}

# Two-tone sweep of y = a1*x + a3*x^3
# Each tone of amplitude A gives a fundamental of a1*A + 9/4*a3*A^3 and a
# product at 2*f1-f2 of 3/4*a3*A^3.
proc cubic_points {a1 a3 levels} {
    set points {}
    foreach pin $levels {
        set amplitude [linearity::emf_from_dbm $pin]
        set fund [expr {abs($a1 * $amplitude + 2.25 * $a3 * $amplitude ** 3)}]
        set im3 [expr {abs(0.75 * $a3 * $amplitude ** 3)}]
        lappend points [list $pin [level_dbm $fund] [level_dbm $im3]]
    }
    return $points
}

proc cubic_points_sampled {a1 a3 levels} {
    global tone_1 tone_2 im3_low sample_step window_start window_stop
    set count [expr {round(($window_stop + 2e-9) / $sample_step)}]
    set points {}
    foreach pin $levels {
        set amplitude [linearity::emf_from_dbm $pin]
        set x "$amplitude * (cos(2.0 * \$pi * $tone_1 * \$t) + cos(2.0 * \$pi * $tone_2 * \$t))"
        set path [write_wave cubic_[string map {- m . p} $pin].dat \
            "$a1 * ($x) + $a3 * ($x) ** 3" $count $sample_step]
        lassign [linearity::tone_phasors $path [list $tone_1 $im3_low] $window_start $window_stop] fund im3
        lappend points [list $pin [level_dbm [phasor_magnitude $fund]] [level_dbm [phasor_magnitude $im3]]]
    }
    return $points
}

proc sweep_levels {start stop step} {
    set levels {}
    for {set pin $start} {$pin <= $stop + 1e-9} {set pin [expr {$pin + $step}]} {
        lappend levels $pin
    }
    return $levels
}

# Cubic with a known intercept
# A per-tone IIP3 amplitude of sqrt(4/3*|a1/a3|) sets a3 for a given IIP3.
set known_iip3 -5.0
set a1 10.0
set a3 [expr {-4.0 / 3.0 * $a1 / [linearity::emf_from_dbm $known_iip3] ** 2}]
set levels [sweep_levels -40 -10 2]

# Fundamental of tanh(A*cos(theta)) by quadrature
proc tanh_fundamental {amplitude} {
    global pi
    set steps 720
    set sum 0.0
    for {set i 0} {$i < $steps} {incr i} {
        set theta [expr {2.0 * $pi * $i / $steps}]
        set sum [expr {$sum + tanh($amplitude * cos($theta)) * cos($theta)}]
    }
    return [expr {2.0 * $sum / $steps}]
}

# Amplitude at which tanh has lost 1 dB, by bisection
proc tanh_p1db_amplitude {} {
    set low 0.01
    set high 3.0
    set target [expr {10.0 ** (-1.0 / 20.0)}]
    for {set i 0} {$i < 60} {incr i} {
        set middle [expr {0.5 * ($low + $high)}]
        if {[tanh_fundamental $middle] / $middle > $target} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {0.5 * ($low + $high)}]
}

# Conversions
puts "conversions"
test emf-one-volt {1 V EMF behind 50 ohm is 2.5 mW available} -body {
    format %.4f [linearity::dbm_from_emf 1.0]
} -result 3.9794

test emf-zero-dbm {0 dBm available is 0.6325 V EMF} -body {
    format %.4f [linearity::emf_from_dbm 0.0]
} -result 0.6325

test emf-round-trip {conversion and inverse agree} -body {
    within [linearity::dbm_from_emf [linearity::emf_from_dbm -37.5]] -37.5 1e-9
} -result ok

test emf-zero {a zero amplitude is refused} -body {
    linearity::dbm_from_emf 0
} -returnCodes error -match glob -result {*positive number of volts*}

test emf-bad-dbm {a power that is not a number is refused} -body {
    linearity::emf_from_dbm -inf
} -returnCodes error -match glob -result {*finite number of dBm*}

# Tone phasors of a synthetic two-tone file
puts "tone phasors"
set two_tone [write_wave two_tone.dat \
    "0.1 + 0.3 * cos(2.0 * \$pi * $tone_1 * \$t + 0.7) + 0.05 * cos(2.0 * \$pi * $tone_2 * \$t - 2.1)" \
    [expr {round(62e-9 / $sample_step)}] $sample_step]

test phasor-two-tone {each tone reads its amplitude and phase, the offset is rejected} -body {
    lassign [linearity::tone_phasors $two_tone [list $tone_1 $tone_2 $im3_low] $window_start $window_stop] first second third
    list [within [lindex $first 0] [expr {0.3 * cos(0.7)}] 1e-9] [within [lindex $first 1] [expr {0.3 * sin(0.7)}] 1e-9] \
        [within [lindex $second 0] [expr {0.05 * cos(-2.1)}] 1e-9] [within [lindex $second 1] [expr {0.05 * sin(-2.1)}] 1e-9] \
        [within [phasor_magnitude $third] 0.0 1e-9]
} -result {ok ok ok ok ok}

test phasor-sine {a sine reads a phase of -90 degrees} -body {
    set path [write_wave sine.dat "0.2 * sin(2.0 * \$pi * $tone_1 * \$t)" [expr {round(62e-9 / $sample_step)}] $sample_step]
    lassign [lindex [linearity::tone_phasors $path [list $tone_1] $window_start $window_stop] 0] re im
    list [within $re 0.0 1e-9] [within $im -0.2 1e-9]
} -result {ok ok}

test phasor-small-case {the small case file reads 0.5 at zero phase} -body {
    lassign [lindex [linearity::tone_phasors [case_file linearity_good.dat] 0.125 0 16] 0] re im
    list [within $re 0.5 1e-12] [within $im 0.0 1e-12]
} -result {ok ok}

test phasor-odd-periods {a window that holds 252.5 periods is refused} -body {
    linearity::tone_phasors $two_tone 5.05e9 $window_start $window_stop
} -returnCodes error -match glob -result {*not a whole number*}

test phasor-uncovered {a window past the end of the data is refused} -body {
    linearity::tone_phasors $two_tone [list $tone_1] 20e-9 70e-9
} -returnCodes error -match glob -result {*not covered*}

test phasor-few-samples {a window of four samples is refused} -body {
    linearity::tone_phasors [case_file linearity_good.dat] 0.25 0 4
} -returnCodes error -match glob -result {*at least 8*}

test phasor-nyquist {a tone at the Nyquist frequency is refused} -body {
    linearity::tone_phasors [case_file linearity_good.dat] 0.5 0 16
} -returnCodes error -match glob -result {*Nyquist*}

test wave-columns {each time and value of the small case file lands in its place} -body {
    lassign [linearity::read_wave [case_file linearity_good.dat]] times values
    set errors {}
    set index 0
    foreach time $times value $values {
        if {$time != $index || abs($value - 0.5 * cos($pi * $index / 4.0)) > 1e-15} {
            lappend errors "sample $index: $time s, $value"
        }
        incr index
    }
    list [llength $times] $errors
} -result {16 {}}

test phasor-missing {a missing file is refused} -body {
    linearity::tone_phasors [case_file linearity_no_such_file.dat] 0.125 0 16
} -returnCodes error -match glob -result {*does not exist*}

test phasor-empty {an empty file is refused} -body {
    linearity::tone_phasors [case_file linearity_empty.dat] 0.125 0 16
} -returnCodes error -match glob -result {*holds 0 samples*}

test phasor-garbled {a garbled number is refused} -body {
    linearity::tone_phasors [case_file linearity_garbled.dat] 0.125 0 16
} -returnCodes error -match glob -result {*line 7: * is not a decimal number}

test phasor-truncated {a line cut after its time is refused} -body {
    linearity::tone_phasors [case_file linearity_truncated.dat] 0.125 0 16
} -returnCodes error -match glob -result {*line 12: expected 2 columns*}

test phasor-nonfinite {a nan is refused} -body {
    linearity::tone_phasors [case_file linearity_nonfinite.dat] 0.125 0 16
} -returnCodes error -match glob -result {*line 5: * is not a decimal number}

test phasor-three-columns {a complex vector is refused} -body {
    linearity::tone_phasors [case_file linearity_three_columns.dat] 0.125 0 16
} -returnCodes error -match glob -result {*expected 2 columns*}

test phasor-nonuniform {a step 1% off is refused} -body {
    linearity::tone_phasors [case_file linearity_nonuniform.dat] 0.125 0 16
} -returnCodes error -match glob -result {*departs from the mean step*}

test phasor-nine-digits {default wrdata rounding at 1 ps steps is refused} -body {
    set path [file join $run_dir nine_digits.dat]
    set channel [open $path w]
    for {set i 0} {$i < 100} {incr i} {
        puts $channel [format "% .8e % .8e" [expr {50e-9 + $i * 1.23456789e-12}] 0.0]
    }
    close $channel
    linearity::tone_phasors $path 1e9 50e-9 60e-9
} -returnCodes error -match glob -result {*numdgt 15*}

# IIP3 of the pure cubic
puts "iip3"
test iip3-cubic {the cubic's analytic levels give the known IIP3} -body {
    within [dict get [linearity::iip3 [cubic_points $a1 $a3 $levels]] iip3_dbm] $known_iip3 0.05
} -result ok

test iip3-cubic-expanding {an expanding cubic gives the same IIP3} -body {
    within [dict get [linearity::iip3 [cubic_points $a1 [expr {-$a3}] $levels]] iip3_dbm] $known_iip3 0.05
} -result ok

test iip3-cubic-sampled {the cubic's samples through tone_phasors give the known IIP3} -body {
    set result [linearity::iip3 [cubic_points_sampled $a1 $a3 $levels]]
    puts [format "    sampled cubic: iip3_dbm %.4f, fund slope %.4f, im3 slope %.4f" \
        [dict get $result iip3_dbm] [dict get $result fund_slope] [dict get $result im3_slope]]
    within [dict get $result iip3_dbm] $known_iip3 0.05
} -result ok

test iip3-double-a3 {doubling a3 halves the IIP3 power, 3.01 dB} -body {
    set base [dict get [linearity::iip3 [cubic_points $a1 $a3 $levels]] iip3_dbm]
    set doubled [dict get [linearity::iip3 [cubic_points $a1 [expr {2.0 * $a3}] $levels]] iip3_dbm]
    within [expr {$base - $doubled}] [expr {10.0 * log10(2.0)}] 0.05
} -result ok

test iip3-order {shuffled points give the same result} -body {
    set points [cubic_points $a1 $a3 $levels]
    set shuffled [concat [lrange $points 7 end] [lreverse [lrange $points 0 6]]]
    expr {[linearity::iip3 $points] eq [linearity::iip3 $shuffled]}
} -result 1

test iip3-lowest-pair {the lowest pair on the line is taken and reported} -body {
    set result [linearity::iip3 [cubic_points $a1 $a3 $levels]]
    list [dict get $result pin_dbm] [within [dict get $result im3_slope] 3.0 1e-9] \
        [within [dict get $result fund_slope] 1.0 0.005]
} -result {-40 ok ok}

test iip3-floor {pairs on a noise floor are passed over} -body {
    set points {{-40 -30 -95} {-38 -28 -95} {-36 -26 -94} {-34 -24 -88} {-32 -22 -82}}
    set result [linearity::iip3 $points]
    list [dict get $result pin_dbm] [format %.3f [dict get $result iip3_dbm]]
} -result {-36 -2.000}

test iip3-hand-value {one pair on the line gives pin + (fund - im3)/2} -body {
    format %.3f [dict get [linearity::iip3 {{-30 -20 -82} {-28 -18 -76}}] iip3_dbm]
} -result 1.000

test iip3-slope-two {a slope-2 product is refused} -body {
    set points {}
    foreach pin $levels {
        lappend points [list $pin [expr {$pin + 20.0}] [expr {2.0 * $pin - 10.0}]]
    }
    linearity::iip3 $points
} -returnCodes error -match glob -result {*no pair of points*}

test iip3-compressed-fund {a pair whose fundamental has compressed is refused} -body {
    linearity::iip3 {{-30 -20 -80} {-28 -18.2 -74}}
} -returnCodes error -match glob -result {*no pair of points*}

test iip3-tolerance {a wider tolerance takes a slope of 3.15} -body {
    format %.3f [dict get [linearity::iip3 {{-30 -20 -80} {-28 -18 -73.7}} 0.2] im3_slope]
} -result 3.150

test iip3-one-point {one point is refused} -body {
    linearity::iip3 {{-30 -20 -80}}
} -returnCodes error -match glob -result {*at least two points*}

test iip3-repeated {a repeated input is refused} -body {
    linearity::iip3 {{-30 -20 -80} {-28 -18 -74} {-30 -20 -80}}
} -returnCodes error -match glob -result {*is repeated*}

test iip3-nonfinite {a nan level is refused} -body {
    linearity::iip3 {{-30 -20 -80} {-28 -18 nan}}
} -returnCodes error -match glob -result {*not a finite number*}

test iip3-short-point {a point of two numbers is refused} -body {
    linearity::iip3 {{-30 -20 -80} {-28 -18}}
} -returnCodes error -match glob -result {*does not hold 3 numbers*}

# P1dB of known compressing curves
puts "p1db"
# A single tone of amplitude A through the cubic gives a1*A + 3/4*a3*A^3,
# so the gain falls 1 dB at A^2 = 4/3*(1 - 10^(-1/20))*|a1/a3|.
test p1db-cubic {the compressing cubic gives its known P1dB} -body {
    set points {}
    foreach pin [sweep_levels -40 -10 0.25] {
        set amplitude [linearity::emf_from_dbm $pin]
        lappend points [list $pin [level_dbm [expr {$a1 * $amplitude + 0.75 * $a3 * $amplitude ** 3}]]]
    }
    set expected [linearity::dbm_from_emf [expr {sqrt(4.0 / 3.0 * (1.0 - 10.0 ** (-0.05)) * abs($a1 / $a3))}]]
    within [linearity::p1db $points] $expected 0.02
} -result ok

test p1db-tanh {tanh gives its known P1dB} -body {
    set expected [linearity::dbm_from_emf [tanh_p1db_amplitude]]
    set points {}
    foreach pin [sweep_levels [expr {$expected - 40.0}] [expr {$expected + 5.0}] 0.5] {
        set amplitude [linearity::emf_from_dbm $pin]
        lappend points [list $pin [level_dbm [tanh_fundamental $amplitude]]]
    }
    puts [format "    tanh: expected %.4f dBm (amplitude %.4f)" $expected [tanh_p1db_amplitude]]
    within [linearity::p1db $points] $expected 0.02
} -result ok

test p1db-tanh-sampled {tanh through tone_phasors gives its known P1dB} -body {
    set expected [linearity::dbm_from_emf [tanh_p1db_amplitude]]
    set count [expr {round(($window_stop + 2e-9) / $sample_step)}]
    set points {}
    foreach pin [concat [sweep_levels [expr {$expected - 40.0}] [expr {$expected - 10.0}] 10.0] \
            [sweep_levels [expr {$expected - 3.0}] [expr {$expected + 2.0}] 0.5]] {
        set amplitude [linearity::emf_from_dbm $pin]
        set path [write_wave tanh.dat "tanh($amplitude * cos(2.0 * \$pi * $tone_1 * \$t))" $count $sample_step]
        set fund [lindex [linearity::tone_phasors $path [list $tone_1] $window_start $window_stop] 0]
        lappend points [list $pin [level_dbm [phasor_magnitude $fund]]]
    }
    within [linearity::p1db $points] $expected 0.05
} -result ok

test p1db-hand-value {a drop of 0.5 then 1.5 dB interpolates half way} -body {
    linearity::p1db {{-20 -10} {-10 -0.5} {0 8.5}}
} -result -5.0

test p1db-linear {a curve that never compresses is refused} -body {
    linearity::p1db {{-20 -10} {-10 0} {0 9.5}}
} -returnCodes error -match glob -result {*never 1 dB*}

test p1db-two-points {two points are refused} -body {
    linearity::p1db {{-20 -10} {0 8}}
} -returnCodes error -match glob -result {*at least three points*}

test p1db-repeated {a repeated input is refused} -body {
    linearity::p1db {{-20 -10} {-10 0} {-20 -10} {0 8}}
} -returnCodes error -match glob -result {*is repeated*}

test p1db-nonfinite {an infinite level is refused} -body {
    linearity::p1db {{-20 -10} {-10 0} {0 -inf}}
} -returnCodes error -match glob -result {*not a finite number*}

set failed $::tcltest::numTests(Failed)
::tcltest::cleanupTests
exit [expr {$failed > 0}]
