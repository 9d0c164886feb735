# Production trim procedure

source [file join [file dirname [file normalize [info script]]] fit.tcl]

namespace eval trim {
    # Frequency range of the tester
    variable range_hz {3.5e9 8.0e9}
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

# Ask the tester for one sweep and check its size
proc trim::measure {tester code f_start f_stop points} {
    if {[catch {{*}$tester sweep $code $f_start $f_stop $points} sweep]} {
        error "tester sweep at code $code failed: $sweep"
    }
    if {[catch {llength $sweep} count] || $count != $points} {
        error "tester returned [expr {[string is integer -strict $count] ? $count : {no}}] points at code $code, $points were asked for"
    }
    if {[catch {check_sweep $sweep} checked]} {
        error "tester sweep at code $code: $checked"
    }
    return $checked
}

# Window of the peak fit around the coarse maximum
# Returns {} when the coarse maximum sits at an end of the tester's range,
# because the peak may then lie outside it.
proc trim::fit_window {coarse span f_low f_high} {
    set best [lindex [max_point $coarse] 0]
    if {$best == 0 || $best == [llength $coarse] - 1} {
        return {}
    }
    set centre [lindex $coarse $best 0]
    return [list [expr {max($f_low, $centre - $span)}] [expr {min($f_high, $centre + $span)}]]
}

# Judge the worst predicted residual against the limit
# The limit itself passes, because the specification rejects only above it.
proc trim::judge {residuals codes limit} {
    set worst [worst_residual $residuals]
    set band [dict get $worst band]
    set miss [dict get $worst residual_mhz]
    if {abs($miss) > $limit} {
        set status reject
        set reason [format "band %d at code %d misses its centre by %.1f MHz, above the %g MHz limit" \
            $band [lindex $codes $band] $miss $limit]
    } else {
        set status pass
        set reason [format "every band within %g MHz, worst band %d at %.1f MHz" $limit $band $miss]
    }
    return [dict create status $status reason $reason worst_band $band worst_mhz $miss]
}

# The two trim codes are 10 and 42. Code 10 lies near the codes that band 7 takes
# at the four corners (3 to 11 on the extracted core), and 42 near the highest band
# code of the slow and typical processes. Beyond the pair the tester's error grows:
# at code 52 it is up to 1.6 times its value at a measured code, and at code 63 up
# to 2.3 times.
proc trim::procedure {tester args} {
    variable code_max
    variable range_hz
    set options [parse_options [list -codes {10 42} -range $range_hz -coarse_points 46 \
        -span 0.5e9 -points 41 -limit_mhz 40 -centres {}] $args]
    set measure_codes [dict get $options -codes]
    lassign [dict get $options -range] f_low f_high
    set coarse_points [dict get $options -coarse_points]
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
    if {[llength [dict get $options -range]] != 2 || ![is_finite $f_low] || ![is_finite $f_high]
            || !($f_low > 0.0) || !($f_high > $f_low)} {
        error "-range needs two increasing positive frequencies"
    }
    foreach {name value} [list -coarse_points $coarse_points -points $points] {
        if {![string is integer -strict $value] || $value < 7} {
            error "$name must be an integer of at least 7"
        }
    }
    if {![is_finite $span] || $span <= 0.0} {
        error "-span must be a positive frequency"
    }
    if {![is_finite $limit] || $limit <= 0.0} {
        error "-limit_mhz must be positive"
    }

    # Find and fit the two peaks
    set peaks {}
    foreach code $measure_codes {
        set coarse [measure $tester $code $f_low $f_high $coarse_points]
        set window [fit_window $coarse $span $f_low $f_high]
        if {[llength $window] == 0} {
            return [dict create status reject \
                reason [format "code %d has no gain peak between %.3f and %.3f GHz" \
                    $code [expr {$f_low / 1e9}] [expr {$f_high / 1e9}]] \
                measured_codes $measure_codes f_code {} a {} b {} \
                codes {} predicted_hz {} residual_mhz {} worst_band {} worst_mhz {}]
        }
        set sweep [measure $tester $code {*}$window $points]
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

    return [dict merge [judge $residuals $codes $limit] [dict create \
        measured_codes $measure_codes f_code $peaks \
        a [dict get $line a] b [dict get $line b] \
        codes $codes predicted_hz $predicted residual_mhz $residuals]]
}

proc trim::production {tester args} {
    set result [procedure $tester {*}$args]
    if {[dict get $result status] ne "pass"} {
        return -code error -errorcode {TRIM REJECT} "trim rejected: [dict get $result reason]"
    }
    return [dict get $result codes]
}
