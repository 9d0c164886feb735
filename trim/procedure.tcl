# Production trim procedure

source [file join [file dirname [file normalize [info script]]] fit.tcl]

namespace eval trim {
    # Nominal bank ends of the typical schematic
    variable nominal_f0_hz 6.4e9
    variable nominal_f63_hz 4.8e9
}

# Expected peak of a code on the nominal bank
proc trim::nominal_peak {code} {
    variable nominal_f0_hz
    variable nominal_f63_hz
    variable code_max
    set a [expr {1.0 / $nominal_f0_hz ** 2}]
    set b [expr {(1.0 / $nominal_f63_hz ** 2 - $a) / $code_max}]
    return [expr {1.0 / sqrt($a + $b * $code)}]
}

proc trim::parse_options {defaults arguments} {
    if {[llength $arguments] % 2} {
        error "options must come in pairs: $arguments"
    }
    set options $defaults
    foreach {name value} $arguments {
        if {![dict exists $defaults $name]} {
            error "unknown option \"$name\", expected one of [join [dict keys $defaults] {, }]"
        }
        dict set options $name $value
    }
    return $options
}

proc trim::procedure {tester args} {
    variable code_max
    set options [parse_options {-codes {8 56} -expect {} -span 0.5e9 -points 41 -limit_mhz 40 -centres {}} $args]
    set measure_codes [dict get $options -codes]
    set expect_hz [dict get $options -expect]
    set span [dict get $options -span]
    set points [dict get $options -points]
    set limit [dict get $options -limit_mhz]
    set centres [dict get $options -centres]

    # Check options
    if {[llength $measure_codes] != 2} {
        error "-codes needs two codes"
    }
    foreach code $measure_codes {
        if {![string is integer -strict $code] || $code < 0 || $code > $code_max} {
            error "code \"$code\" is not an integer from 0 to $code_max"
        }
    }
    if {[lindex $measure_codes 0] == [lindex $measure_codes 1]} {
        error "-codes needs two different codes"
    }
    if {[llength $expect_hz] == 0} {
        foreach code $measure_codes {
            lappend expect_hz [nominal_peak $code]
        }
    }
    if {[llength $expect_hz] != 2} {
        error "-expect needs two frequencies"
    }
    if {![is_finite $span] || $span <= 0.0} {
        error "-span must be a positive frequency"
    }
    if {![string is integer -strict $points] || $points < 7} {
        error "-points must be an integer of at least 7"
    }
    if {![is_finite $limit] || $limit <= 0.0} {
        error "-limit_mhz must be positive"
    }

    # Measure the two peaks
    set peaks {}
    foreach code $measure_codes expect $expect_hz {
        if {![is_finite $expect]} {
            error "expected peak \"$expect\" is not numeric"
        }
        set f_start [expr {$expect - $span}]
        set f_stop [expr {$expect + $span}]
        if {$f_start <= 0.0} {
            error "sweep at code $code would start at [format %.4g $f_start] Hz"
        }
        if {[catch {{*}$tester sweep $code $f_start $f_stop $points} sweep]} {
            error "tester sweep at code $code failed: $sweep"
        }
        if {[catch {llength $sweep} count] || $count != $points} {
            error "tester returned [expr {[string is integer -strict $count] ? $count : {no}}] points at code $code, $points were asked for"
        }
        if {[catch {peak_fit $sweep} peak]} {
            error "peak fit at code $code failed: $peak"
        }
        lappend peaks $peak
    }

    # Fit the bank and choose the codes
    set line [line_fit [lindex $measure_codes 0] [lindex $peaks 0] [lindex $measure_codes 1] [lindex $peaks 1]]
    set bands [band_codes [dict get $line a] [dict get $line b] $centres]
    set codes {}
    set predicted {}
    set residuals {}
    foreach band $bands {
        lappend codes [dict get $band code]
        lappend predicted [dict get $band predicted_hz]
        lappend residuals [dict get $band residual_mhz]
    }
    set worst [worst_residual $residuals]
    set worst_band [dict get $worst band]
    set worst_mhz [dict get $worst residual_mhz]

    # Judge against the limit
    if {abs($worst_mhz) > $limit} {
        set status reject
        set reason [format "band %d at code %d misses its centre by %.1f MHz, above the %g MHz limit" \
            $worst_band [lindex $codes $worst_band] $worst_mhz $limit]
    } else {
        set status pass
        set reason [format "every band within %g MHz, worst band %d at %.1f MHz" \
            $limit $worst_band $worst_mhz]
    }

    return [dict create status $status reason $reason \
        measured_codes $measure_codes f_code $peaks \
        a [dict get $line a] b [dict get $line b] \
        codes $codes predicted_hz $predicted residual_mhz $residuals \
        worst_band $worst_band worst_mhz $worst_mhz]
}

proc trim::production {tester args} {
    set result [procedure $tester {*}$args]
    if {[dict get $result status] ne "pass"} {
        return -code error -errorcode {TRIM REJECT} "trim rejected: [dict get $result reason]"
    }
    return [dict get $result codes]
}
