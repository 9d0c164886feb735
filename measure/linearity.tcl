# Linearity measurement

namespace eval linearity {
    variable number_pattern {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$}
    variable source_ohms 50.0
    variable step_tolerance 1e-6
    variable period_tolerance 1e-6

    # Snap window edges that miss a sample only by print rounding.
    variable edge_fraction 1e-3
}

proc linearity::is_finite {value} {
    return [expr {[string is double -strict $value] && $value == $value && abs($value) != Inf}]
}

proc linearity::parse_number {text where} {
    variable number_pattern

    # Convert with scan, because expr would read a leading zero as octal.
    if {![regexp $number_pattern $text]} {
        error "$where: \"$text\" is not a decimal number"
    }
    set value [scan $text %g]
    if {![is_finite $value]} {
        error "$where: \"$text\" is not finite"
    }
    return $value
}

# Read one wrdata vector
proc linearity::read_wave {path} {
    if {![file isfile $path]} {
        error "waveform $path does not exist"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set times {}
    set values {}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        set where "$path line $line_number"
        if {[llength $fields] != 2} {
            error "$where: expected 2 columns (time and one value), found [llength $fields]"
        }
        lappend times [parse_number [lindex $fields 0] $where]
        lappend values [parse_number [lindex $fields 1] $where]
    }
    if {[llength $times] < 2} {
        error "waveform $path holds [llength $times] samples, too few for a time step"
    }
    return [list $times $values]
}

# Check the time step is uniform
# wrdata prints 9 significant digits by default, which at 50 ns and 1 ps
# steps leaves the step good to only 1e-4. Write the file after
# "set numdgt=15" to pass this check.
proc linearity::uniform_step {path times} {
    variable step_tolerance
    set count [llength $times]
    set step [expr {([lindex $times end] - [lindex $times 0]) / ($count - 1)}]
    if {!($step > 0.0)} {
        error "waveform $path does not advance in time"
    }
    set previous [lindex $times 0]
    set index 0
    foreach time [lrange $times 1 end] {
        incr index
        if {abs(($time - $previous) - $step) > $step_tolerance * $step} {
            error [format "waveform %s: step %.9g s at sample %d departs from the mean step %.9g s\
                by more than %g (write it after linearize, with numdgt 15)" \
                $path [expr {$time - $previous}] $index $step $step_tolerance]
        }
        set previous $time
    }
    return $step
}

proc linearity::tone_phasors {path frequencies t_start t_stop} {
    variable period_tolerance
    variable edge_fraction

    foreach value [list $t_start $t_stop] {
        if {![is_finite $value]} {
            error "window edge \"$value\" is not a finite number"
        }
    }
    if {!($t_stop > $t_start)} {
        error "window stops at $t_stop s, not after its start at $t_start s"
    }
    if {[llength $frequencies] == 0} {
        error "no tone frequencies given"
    }

    lassign [read_wave $path] times values
    set step [uniform_step $path $times]
    set nyquist [expr {0.5 / $step}]
    set edge [expr {$edge_fraction * $step}]

    # Check the data covers the window
    if {$t_start < [lindex $times 0] - $edge || $t_stop > [lindex $times end] + $step + $edge} {
        error [format "window %.9g to %.9g s is not covered by %s (%.9g to %.9g s)" \
            $t_start $t_stop $path [lindex $times 0] [lindex $times end]]
    }

    # Take the samples in the window
    set first -1
    set count 0
    set index 0
    foreach time $times {
        if {$time >= $t_start - $edge && $time < $t_stop - $edge} {
            if {$first < 0} {
                set first $index
            }
            incr count
        }
        incr index
    }
    if {$count < 8} {
        error "window $t_start to $t_stop s holds $count samples of $path, at least 8 are needed"
    }
    set duration [expr {$count * $step}]

    # Check each tone fits the window
    foreach frequency $frequencies {
        if {![is_finite $frequency] || !($frequency > 0.0)} {
            error "tone frequency \"$frequency\" is not a positive number"
        }
        if {$frequency >= $nyquist} {
            error [format "tone %.9g Hz is not below the Nyquist frequency %.9g Hz of %s" $frequency $nyquist $path]
        }
        set periods [expr {$frequency * $duration}]
        set whole [expr {round($periods)}]
        if {$whole < 1 || abs($periods - $whole) > $period_tolerance * $periods} {
            error [format "window of %d samples (%.9g s) holds %.9g periods of %.9g Hz, not a whole number" \
                $count $duration $periods $frequency]
        }
    }

    # Correlate each tone over the window
    set pi [expr {acos(-1)}]
    set window_times [lrange $times $first [expr {$first + $count - 1}]]
    set window_values [lrange $values $first [expr {$first + $count - 1}]]
    set phasors {}
    foreach frequency $frequencies {
        set omega [expr {2.0 * $pi * $frequency}]
        set in_phase 0.0
        set quadrature 0.0
        foreach time $window_times value $window_values {
            set angle [expr {$omega * $time}]
            set in_phase [expr {$in_phase + $value * cos($angle)}]
            set quadrature [expr {$quadrature - $value * sin($angle)}]
        }
        lappend phasors [list [expr {2.0 * $in_phase / $count}] [expr {2.0 * $quadrature / $count}]]
    }
    return $phasors
}

# Available power of a source EMF
proc linearity::dbm_from_emf {amplitude} {
    variable source_ohms
    if {![is_finite $amplitude] || !($amplitude > 0.0)} {
        error "EMF amplitude \"$amplitude\" must be a positive number of volts"
    }
    return [expr {10.0 * log10($amplitude * $amplitude / (8.0 * $source_ohms) / 1e-3)}]
}

proc linearity::emf_from_dbm {dbm} {
    variable source_ohms
    if {![is_finite $dbm]} {
        error "power \"$dbm\" must be a finite number of dBm"
    }
    return [expr {sqrt(8.0 * $source_ohms * 1e-3 * 10.0 ** ($dbm / 10.0))}]
}

# Check and sort a point list by input
proc linearity::sorted_points {points width what} {
    set checked {}
    foreach point $points {
        if {[llength $point] != $width} {
            error "$what point \"$point\" does not hold $width numbers"
        }
        foreach value $point {
            if {![is_finite $value]} {
                error "$what point \"$point\" holds a value that is not a finite number"
            }
        }
        lappend checked $point
    }
    set sorted [lsort -real -index 0 $checked]
    set previous {}
    foreach point $sorted {
        if {$previous ne "" && [lindex $point 0] == $previous} {
            error "$what input $previous dBm is repeated"
        }
        set previous [lindex $point 0]
    }
    return $sorted
}

proc linearity::iip3 {points {tolerance 0.1}} {
    if {![is_finite $tolerance] || !($tolerance > 0.0)} {
        error "slope tolerance \"$tolerance\" must be a positive number"
    }
    if {[llength $points] < 2} {
        error "IIP3 needs at least two points, got [llength $points]"
    }
    set sorted [sorted_points $points 3 IIP3]

    # Take the lowest pair on the third-order line
    set slopes {}
    foreach lower [lrange $sorted 0 end-1] upper [lrange $sorted 1 end] {
        lassign $lower pin_1 fund_1 im3_1
        lassign $upper pin_2 fund_2 im3_2
        set span [expr {$pin_2 - $pin_1}]
        set fund_slope [expr {($fund_2 - $fund_1) / $span}]
        set im3_slope [expr {($im3_2 - $im3_1) / $span}]
        lappend slopes [format "%.4g to %.4g dBm: fund %.3f, im3 %.3f" $pin_1 $pin_2 $fund_slope $im3_slope]
        if {abs($im3_slope - 3.0) <= $tolerance && abs($fund_slope - 1.0) <= $tolerance / 3.0} {
            set intercept [expr {0.5 * ($pin_1 + ($fund_1 - $im3_1) / 2.0 + $pin_2 + ($fund_2 - $im3_2) / 2.0)}]
            return [dict create iip3_dbm $intercept pin_dbm $pin_1 im3_slope $im3_slope fund_slope $fund_slope]
        }
    }
    error "no pair of points has an im3 slope of 3 +/- $tolerance and a fund slope of 1 +/- [expr {$tolerance / 3.0}]:\
        [join $slopes {; }]"
}

proc linearity::p1db {points} {
    if {[llength $points] < 3} {
        error "P1dB needs at least three points, got [llength $points]"
    }
    set sorted [sorted_points $points 2 P1dB]

    # Interpolate where the gain has fallen 1 dB
    lassign [lindex $sorted 0] pin pout
    set small_gain [expr {$pout - $pin}]
    set previous_pin $pin
    set previous_drop 0.0
    foreach point [lrange $sorted 1 end] {
        lassign $point pin pout
        set drop [expr {$small_gain - ($pout - $pin)}]
        if {$drop >= 1.0} {
            set fraction [expr {(1.0 - $previous_drop) / ($drop - $previous_drop)}]
            return [expr {$previous_pin + $fraction * ($pin - $previous_pin)}]
        }
        set previous_pin $pin
        set previous_drop $drop
    }
    error [format "gain has fallen %.3f dB at the highest input of %.4g dBm, never 1 dB" $previous_drop $previous_pin]
}
