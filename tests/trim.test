# Trim procedure tests

package require tcltest 2
namespace import ::tcltest::test
::tcltest::configure -verbose {start pass error} {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root trim procedure.tcl]
source [file join $root trim tester.tcl]

set cases [file join $here cases]
set run_dir [file join $root build trim_tests]
file mkdir $run_dir

# Test tank
# The stage is a transconductor of 1/(2*Rs) behind a matched input, so the
# gain from the source EMF is Zload/100. Q is R/(2*pi*f*L), about 3.
set pi [expr {acos(-1)}]
set tank_l 2.3e-9
set tank_r 240.0
set c_fixed 269.556e-15
set c_unit 3.57e-15
set known_codes {45 39 34 29 24 20 16 12}

proc tank_peak {capacitance} {
    global pi tank_l
    return [expr {1.0 / (2.0 * $pi * sqrt($tank_l * $capacitance))}]
}

proc tank_capacitance {frequency} {
    global pi tank_l
    return [expr {1.0 / ((2.0 * $pi * $frequency) ** 2 * $tank_l)}]
}

proc tank_gain_db {capacitance frequency} {
    global pi tank_l tank_r
    set omega [expr {2.0 * $pi * $frequency}]
    set susceptance [expr {$omega * $capacitance - 1.0 / ($omega * $tank_l)}]
    return [expr {-10.0 * log10(1e4 * (1.0 / $tank_r ** 2 + $susceptance ** 2))}]
}

proc tank_sweep {capacitance f_start f_stop points} {
    set sweep {}
    for {set i 0} {$i < $points} {incr i} {
        set frequency [expr {$f_start + $i * ($f_stop - $f_start) / ($points - 1)}]
        lappend sweep [list $frequency [tank_gain_db $capacitance $frequency]]
    }
    return $sweep
}

# Synthetic tester on the test tank
proc synthetic_tester {c_fixed c_unit verb code f_start f_stop points} {
    if {$verb ne "sweep"} {
        error "unknown verb $verb"
    }
    return [tank_sweep [expr {$c_fixed + $code * $c_unit}] $f_start $f_stop $points]
}

# Seeded Gaussian noise on any tester
proc gauss {} {
    global pi
    return [expr {sqrt(-2.0 * log(1.0 - rand())) * cos(2.0 * $pi * rand())}]
}

proc noisy_tester {sigma_db inner args} {
    set noisy {}
    foreach point [{*}$inner {*}$args] {
        lassign $point frequency gain
        lappend noisy [list $frequency [expr {$gain + $sigma_db * [gauss]}]]
    }
    return $noisy
}

# Testers that spoil the data
proc spoiled_tester {how inner args} {
    set sweep [{*}$inner {*}$args]
    switch -- $how {
        garbled { lset sweep 20 1 abc }
        nan { lset sweep 20 1 NaN }
        overflow { lset sweep 20 1 1e999 }
        empty { set sweep {} }
        short { set sweep [lrange $sweep 0 5] }
        truncated { set sweep [lrange $sweep 0 end-1] }
        failing { error "tester lost contact" }
        shifted {
            set moved {}
            foreach point $sweep {
                lappend moved [list [expr {[lindex $point 0] + 100e6}] [lindex $point 1]]
            }
            set sweep $moved
        }
    }
    return $sweep
}

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

proc peaks_near {result codes tolerance_hz} {
    global c_fixed c_unit
    set errors {}
    foreach code $codes measured [dict get $result f_code] {
        set error [expr {$measured - [tank_peak [expr {$c_fixed + $code * $c_unit}]]}]
        if {abs($error) > $tolerance_hz} {
            lappend errors "code $code off by [format %.2f [expr {$error / 1e6}]] MHz"
        }
    }
    return $errors
}

set synthetic [list synthetic_tester $c_fixed $c_unit]

puts "peak fit"

test peak-fit-centred {exact tank, window centred on the peak} -body {
    set capacitance [expr {$c_fixed + 29 * $c_unit}]
    set peak [tank_peak $capacitance]
    set fitted [trim::peak_fit [tank_sweep $capacitance [expr {$peak - 0.5e9}] [expr {$peak + 0.5e9}] 41]]
    near $fitted $peak 0.5e6
} -result 1

test peak-fit-high-window {exact tank, window 200 MHz above the peak} -body {
    set capacitance [expr {$c_fixed + 8 * $c_unit}]
    set peak [tank_peak $capacitance]
    set fitted [trim::peak_fit [tank_sweep $capacitance [expr {$peak - 0.3e9}] [expr {$peak + 0.7e9}] 41]]
    near $fitted $peak 0.5e6
} -result 1

test peak-fit-low-window {exact tank, window 200 MHz below the peak} -body {
    set capacitance [expr {$c_fixed + 56 * $c_unit}]
    set peak [tank_peak $capacitance]
    set fitted [trim::peak_fit [tank_sweep $capacitance [expr {$peak - 0.7e9}] [expr {$peak + 0.3e9}] 41]]
    near $fitted $peak 0.5e6
} -result 1

test peak-fit-seven-points {seven points are enough on an exact tank} -body {
    set capacitance [expr {$c_fixed + 29 * $c_unit}]
    set peak [tank_peak $capacitance]
    set fitted [trim::peak_fit [tank_sweep $capacitance [expr {$peak - 0.4e9}] [expr {$peak + 0.2e9}] 7]]
    near $fitted $peak 0.5e6
} -result 1

test peak-fit-six-points {six points fail} -body {
    trim::peak_fit [tank_sweep 370e-15 5.0e9 6.0e9 6]
} -returnCodes error -match glob -result {*6 points*}

test peak-fit-empty {empty sweep fails} -body {
    trim::peak_fit {}
} -returnCodes error -match glob -result {*0 points*}

test peak-fit-garbled {non-numeric gain fails} -body {
    set sweep [tank_sweep 370e-15 5.0e9 6.0e9 11]
    lset sweep 4 1 abc
    trim::peak_fit $sweep
} -returnCodes error -match glob -result {*not a finite number*}

test peak-fit-nan {NaN gain fails} -body {
    set sweep [tank_sweep 370e-15 5.0e9 6.0e9 11]
    lset sweep 4 1 NaN
    trim::peak_fit $sweep
} -returnCodes error -match glob -result {*not a finite number*}

test peak-fit-infinite {infinite frequency fails} -body {
    set sweep [tank_sweep 370e-15 5.0e9 6.0e9 11]
    lset sweep end 0 Inf
    trim::peak_fit $sweep
} -returnCodes error -match glob -result {*not a finite number*}

test peak-fit-bad-point {point of three values fails} -body {
    set sweep [tank_sweep 370e-15 5.0e9 6.0e9 11]
    lset sweep 4 {5.4e9 1.0 2.0}
    trim::peak_fit $sweep
} -returnCodes error -match glob -result {*not a pair*}

test peak-fit-decreasing {non-increasing frequency fails} -body {
    set sweep [tank_sweep 370e-15 5.0e9 6.0e9 11]
    lset sweep 5 0 [lindex $sweep 4 0]
    trim::peak_fit $sweep
} -returnCodes error -match glob -result {*increasing*}

test peak-fit-dip {a gain dip has no peak} -body {
    set sweep {}
    foreach point [tank_sweep 370e-15 5.0e9 6.0e9 21] {
        lappend sweep [list [lindex $point 0] [expr {-[lindex $point 1]}]]
    }
    trim::peak_fit $sweep
} -returnCodes error -match glob -result {*no peak*}

test peak-fit-outside {peak above the swept window fails} -body {
    set capacitance 370e-15
    set peak [tank_peak $capacitance]
    trim::peak_fit [tank_sweep $capacitance [expr {$peak - 0.9e9}] [expr {$peak - 0.1e9}] 41]
} -returnCodes error -match glob -result {*outside the swept window*}

test peak-fit-singular {frequencies 1 Hz apart give singular equations} -body {
    set sweep {}
    for {set i 0} {$i < 7} {incr i} {
        lappend sweep [list [expr {5.4e9 + $i}] [expr {7.0 + 0.001 * $i}]]
    }
    trim::peak_fit $sweep
} -returnCodes error -match glob -result {*singular*}

puts "line fit and band codes"

set exact_a [expr {(2.0 * $pi) ** 2 * $tank_l * $c_fixed}]
set exact_b [expr {(2.0 * $pi) ** 2 * $tank_l * $c_unit}]

test line-fit-known {two exact peaks give a and b} -body {
    set line [trim::line_fit 8 [tank_peak [expr {$c_fixed + 8 * $c_unit}]] 56 [tank_peak [expr {$c_fixed + 56 * $c_unit}]]]
    list [near [dict get $line a] $exact_a [expr {1e-9 * $exact_a}]] [near [dict get $line b] $exact_b [expr {1e-9 * $exact_b}]]
} -result {1 1}

test line-fit-swapped {codes in the other order give the same line} -body {
    set line [trim::line_fit 56 [tank_peak [expr {$c_fixed + 56 * $c_unit}]] 8 [tank_peak [expr {$c_fixed + 8 * $c_unit}]]]
    list [near [dict get $line a] $exact_a [expr {1e-9 * $exact_a}]] [near [dict get $line b] $exact_b [expr {1e-9 * $exact_b}]]
} -result {1 1}

test line-fit-wrong-sign {frequency rising with code fails} -body {
    trim::line_fit 8 5.0e9 56 6.0e9
} -returnCodes error -match glob -result {*wrong sign*}

test line-fit-flat {equal frequencies fail} -body {
    trim::line_fit 8 5.5e9 56 5.5e9
} -returnCodes error -match glob -result {*wrong sign*}

test line-fit-same-code {one code twice fails} -body {
    trim::line_fit 8 5.5e9 8 5.6e9
} -returnCodes error -match glob -result {*two different codes*}

test line-fit-garbled {non-numeric frequency fails} -body {
    trim::line_fit 8 abc 56 5.0e9
} -returnCodes error -match glob -result {*not a finite number*}

test band-codes-known {exact line gives the known codes} -body {
    set codes {}
    foreach band [trim::band_codes $exact_a $exact_b] {
        lappend codes [dict get $band code]
    }
    set codes
} -result $known_codes

test band-codes-residual {residuals are signed predicted minus centre} -body {
    set errors {}
    foreach band [trim::band_codes $exact_a $exact_b] code $known_codes {
        set centre [expr {5.0625e9 + 0.125e9 * [dict get $band band]}]
        set expected [expr {([tank_peak [expr {$c_fixed + $code * $c_unit}]] - $centre) / 1e6}]
        if {![near [dict get $band residual_mhz] $expected 1e-3]
                || ![near [dict get $band predicted_hz] [expr {$centre + 1e6 * $expected}] 1e3]
                || [dict get $band centre_hz] != $centre} {
            lappend errors $band
        }
    }
    set errors
} -result {}

test band-codes-residual-sign {band 0 lands low and band 1 lands high} -body {
    set bands [trim::band_codes $exact_a $exact_b]
    list [expr {[dict get [lindex $bands 0] residual_mhz] < -1.0}] [expr {[dict get [lindex $bands 1] residual_mhz] > 1.0}]
} -result {1 1}

test band-codes-clamp-low {band centre above code 0 clamps to code 0} -body {
    set f_zero 5.9e9
    set a [expr {1.0 / $f_zero ** 2}]
    set band [lindex [trim::band_codes $a $exact_b] 7]
    list [dict get $band code] [near [dict get $band residual_mhz] -37.5 1e-6]
} -result {0 1}

test band-codes-clamp-high {band centre below code 63 clamps to code 63} -body {
    set f_top 5.1e9
    set a [expr {1.0 / $f_top ** 2 - 63 * $exact_b}]
    set band [lindex [trim::band_codes $a $exact_b] 0]
    list [dict get $band code] [near [dict get $band residual_mhz] 37.5 1e-6]
} -result {63 1}

test band-codes-centres {own centre list} -body {
    set band [lindex [trim::band_codes $exact_a $exact_b [list [tank_peak [expr {$c_fixed + 17 * $c_unit}]]]] 0]
    list [dict get $band code] [near [dict get $band residual_mhz] 0.0 1e-6]
} -result {17 1}

test worst-residual-order {largest magnitude wins in either order} -body {
    list [trim::worst_residual {3.0 -12.0 8.0}] [trim::worst_residual {8.0 -12.0 3.0}] \
        [trim::worst_residual {12.5 -5.0}] [trim::worst_residual {-5.0 12.5}]
} -result {{band 1 residual_mhz -12.0} {band 1 residual_mhz -12.0} {band 0 residual_mhz 12.5} {band 1 residual_mhz 12.5}}

test worst-residual-negative {a negative residual of larger magnitude wins} -body {
    list [trim::worst_residual {2.0 -3.0}] [trim::worst_residual {-3.0 2.0}]
} -result {{band 1 residual_mhz -3.0} {band 0 residual_mhz -3.0}}

test worst-residual-empty {no residuals fail} -body {
    trim::worst_residual {}
} -returnCodes error -match glob -result {*no residuals*}

test worst-residual-garbled {non-numeric residual fails} -body {
    trim::worst_residual {1.0 abc}
} -returnCodes error -match glob -result {*not a finite number*}

puts "procedure on the synthetic tester"

test procedure-known {shifted tank returns the known codes} -body {
    set result [trim::procedure $synthetic]
    list [dict get $result status] [dict get $result codes] [peaks_near $result {10 42} 0.1e6] \
        [near [dict get $result b] $exact_b [expr {1e-6 * $exact_b}]]
} -result [list pass $known_codes {} 1]

test procedure-fields {every field is present with eight bands} -body {
    set result [trim::procedure $synthetic]
    set sizes {}
    foreach key {codes predicted_hz residual_mhz f_code} {
        lappend sizes [llength [dict get $result $key]]
    }
    set worst [trim::worst_residual [dict get $result residual_mhz]]
    list $sizes [dict get $result worst_band] [expr {[dict get $result worst_mhz] == [dict get $worst residual_mhz]}] \
        [expr {[dict get $result reason] ne ""}]
} -result {{8 8 8 2} 6 1 1}

test procedure-noise {0.05 dB of tester noise still returns the known codes} -body {
    expr {srand(1234)}
    set result [trim::procedure [list noisy_tester 0.05 $synthetic]]
    puts "  noisy peaks [dict get $result f_code] Hz, worst [format %.1f [dict get $result worst_mhz]] MHz"
    list [dict get $result codes] [peaks_near $result {10 42} 15e6]
} -result [list $known_codes {}]

test procedure-noise-seeds {0.05 dB of noise on four more seeds} -body {
    set misses {}
    foreach seed {1 2 3 4} {
        expr {srand($seed)}
        set result [trim::procedure [list noisy_tester 0.05 $synthetic]]
        if {[dict get $result codes] ne $known_codes} {
            lappend misses "seed $seed: [dict get $result codes]"
        }
    }
    set misses
} -result {}

test procedure-peak-100mhz-off {a peak read 100 MHz high gives other codes} -body {
    set result [trim::procedure [list spoiled_tester shifted $synthetic]]
    expr {[dict get $result codes] ne $known_codes}
} -result 1

test procedure-other-codes {measuring at codes 8 and 56 gives the same codes} -body {
    dict get [trim::procedure $synthetic -codes {8 56}] codes
} -result $known_codes

test production-pass {production returns the codes} -body {
    trim::production $synthetic
} -result $known_codes

test procedure-unknown-option {unknown option fails} -body {
    trim::procedure $synthetic -spam 1
} -returnCodes error -match glob -result {*unknown option*}

test procedure-few-points {fewer than seven points asked for fails} -body {
    trim::procedure $synthetic -points 6
} -returnCodes error -match glob -result {*-points*}

puts "clamped bands"

# Tanks whose code 0 or code 63 peak sits a known distance from the end band
proc end_tank {code target_hz} {
    global c_unit
    return [expr {[tank_capacitance $target_hz] - $code * $c_unit}]
}

test clamp-top-pass {top band 20 MHz beyond code 0 passes} -body {
    set result [trim::procedure [list synthetic_tester [end_tank 0 5.9175e9] $c_unit]]
    list [dict get $result status] [lindex [dict get $result codes] 7] [dict get $result worst_band] \
        [near [lindex [dict get $result residual_mhz] 7] -20.0 0.5]
} -result {pass 0 7 1}

test clamp-top-reject {top band 60 MHz beyond code 0 rejects} -body {
    set result [trim::procedure [list synthetic_tester [end_tank 0 5.8775e9] $c_unit]]
    list [dict get $result status] [lindex [dict get $result codes] 7] [dict get $result worst_band] \
        [near [dict get $result worst_mhz] -60.0 0.5]
} -result {reject 0 7 1}

test clamp-top-production {production raises on the rejected tank} -body {
    trim::production [list synthetic_tester [end_tank 0 5.8775e9] $c_unit]
} -returnCodes error -match glob -result {trim rejected: band 7 at code 0*-60.0 MHz*}

test clamp-bottom-pass {bottom band 20 MHz beyond code 63 passes} -body {
    set fixed [end_tank 63 5.0825e9]
    set result [trim::procedure [list synthetic_tester $fixed $c_unit]]
    list [dict get $result status] [lindex [dict get $result codes] 0] [dict get $result worst_band] \
        [near [lindex [dict get $result residual_mhz] 0] 20.0 0.5]
} -result {pass 63 0 1}

test clamp-bottom-reject {bottom band 60 MHz beyond code 63 rejects} -body {
    set fixed [end_tank 63 5.1225e9]
    set result [trim::procedure [list synthetic_tester $fixed $c_unit]]
    list [dict get $result status] [lindex [dict get $result codes] 0] [dict get $result worst_band] \
        [near [dict get $result worst_mhz] 60.0 0.5]
} -result {reject 63 0 1}

test clamp-limit-option {a 70 MHz limit passes the 60 MHz miss} -body {
    dict get [trim::procedure [list synthetic_tester [end_tank 0 5.8775e9] $c_unit] -limit_mhz 70] status
} -result pass

puts "coarse search"

# Codes of a tank, from its exact line
proc tank_codes {capacitance_fixed capacitance_unit} {
    global pi tank_l
    set a [expr {(2.0 * $pi) ** 2 * $tank_l * $capacitance_fixed}]
    set b [expr {(2.0 * $pi) ** 2 * $tank_l * $capacitance_unit}]
    set codes {}
    foreach band [trim::band_codes $a $b] {
        lappend codes [dict get $band code]
    }
    return $codes
}

# Tester that records each request
proc spy_tester {inner verb code f_start f_stop points} {
    lappend ::requests [list $code $f_start $f_stop $points]
    return [{*}$inner $verb $code $f_start $f_stop $points]
}

# Fixed capacitance that moves the code 10 peak by a given frequency
proc shifted_fixed {shift_hz} {
    global c_fixed c_unit
    set target [expr {[tank_peak [expr {$c_fixed + 10 * $c_unit}]] + $shift_hz}]
    return [expr {[tank_capacitance $target] - 10 * $c_unit}]
}

test procedure-shift-up {a tank 0.7 GHz above the nominal peak returns its codes} -body {
    set fixed [shifted_fixed 0.7e9]
    set unit [expr {$c_unit * 1.15}]
    set result [trim::procedure [list synthetic_tester $fixed $unit]]
    set expected [tank_codes $fixed $unit]
    puts "  code 10 at [format %.3f [expr {[lindex [dict get $result f_code] 0] / 1e9}]] GHz, codes $expected"
    list [dict get $result status] [expr {[dict get $result codes] eq $expected}] [expr {$expected ne $known_codes}]
} -result {pass 1 1}

test procedure-shift-down {a tank with code 42 0.7 GHz below its nominal peak returns its codes} -body {
    set fixed [tank_capacitance 6.0e9]
    set nominal [tank_peak [expr {$c_fixed + 42 * $c_unit}]]
    set unit [expr {([tank_capacitance [expr {$nominal - 0.7e9}]] - $fixed) / 42}]
    set result [trim::procedure [list synthetic_tester $fixed $unit]]
    set expected [tank_codes $fixed $unit]
    set shift [expr {([lindex [dict get $result f_code] 1] - $nominal) / 1e9}]
    puts "  code 42 moved by [format %.3f $shift] GHz, codes $expected"
    list [dict get $result status] [expr {[dict get $result codes] eq $expected}] [expr {abs($shift + 0.7) < 0.001}]
} -result {pass 1 1}

test procedure-no-peak-above {a peak above the tester range rejects with a reason} -body {
    set result [trim::procedure [list synthetic_tester 40e-15 $c_unit]]
    list [dict get $result status] [dict get $result reason] [dict get $result codes]
} -result {reject {code 10 has no gain peak between 3.500 and 8.000 GHz} {}}

test procedure-no-peak-below {a peak below the tester range rejects with a reason} -body {
    set result [trim::procedure [list synthetic_tester 1.2e-12 $c_unit]]
    list [dict get $result status] [dict get $result reason]
} -result {reject {code 10 has no gain peak between 3.500 and 8.000 GHz}}

test production-no-peak {production raises on a part with no peak} -body {
    trim::production [list synthetic_tester 40e-15 $c_unit]
} -returnCodes error -result {trim rejected: code 10 has no gain peak between 3.500 and 8.000 GHz}

test procedure-window-centre {each fit window is centred on the coarse maximum} -body {
    set ::requests {}
    trim::procedure [list spy_tester $synthetic]
    set errors {}
    foreach {coarse fine} $::requests code {10 42} {
        lassign $coarse coarse_code f_low f_high coarse_points
        lassign $fine fine_code f_start f_stop
        set centre [expr {($f_start + $f_stop) / 2.0}]
        set step [expr {($f_high - $f_low) / ($coarse_points - 1)}]
        set peak [tank_peak [expr {$c_fixed + $code * $c_unit}]]
        if {$coarse_code != $code || $fine_code != $code || abs($centre - $peak) > $step / 2.0
                || abs($f_stop - $f_start - 1e9) > 1.0} {
            lappend errors "code $code: coarse $coarse, fine $fine"
        }
    }
    list [llength $::requests] $errors
} -result {4 {}}

test fit-window-order {the window follows the maximum in either order} -body {
    set rising {{4e9 1.0} {5e9 3.0} {6e9 2.0} {7e9 0.5}}
    set falling {{4e9 0.5} {5e9 2.0} {6e9 3.0} {7e9 1.0}}
    list [trim::fit_window $rising 0.5e9 4e9 7e9] [trim::fit_window $falling 0.5e9 4e9 7e9]
} -result {{4500000000.0 5500000000.0} {5500000000.0 6500000000.0}}

test fit-window-clipped {the window stops at the tester range} -body {
    trim::fit_window {{4e9 1.0} {4.2e9 3.0} {6e9 2.0}} 0.5e9 4e9 6e9
} -result {4000000000.0 4700000000.0}

test fit-window-edge {a maximum at either end gives no window} -body {
    list [trim::fit_window {{4e9 3.0} {5e9 2.0} {6e9 1.0}} 0.5e9 4e9 6e9] \
        [trim::fit_window {{4e9 1.0} {5e9 2.0} {6e9 3.0}} 0.5e9 4e9 6e9]
} -result {{} {}}

puts "measured codes and the limit"

test procedure-code-63 {code 63 may be a measured code} -body {
    set result [trim::procedure $synthetic -codes {8 63}]
    list [dict get $result status] [dict get $result codes] [peaks_near $result {8 63} 0.1e6]
} -result [list pass $known_codes {}]

test procedure-code-0 {code 0 may be a measured code} -body {
    dict get [trim::procedure $synthetic -codes {0 56}] codes
} -result $known_codes

test procedure-code-64 {code 64 is refused} -body {
    trim::procedure $synthetic -codes {8 64}
} -returnCodes error -result {code "64" is not an integer from 0 to 63}

test procedure-code-negative {code -1 is refused} -body {
    trim::procedure $synthetic -codes {-1 56}
} -returnCodes error -result {code "-1" is not an integer from 0 to 63}

test judge-at-limit {a residual of exactly 40 MHz passes, of either sign} -body {
    list [dict get [trim::judge {10.0 -40.0 5.0} {50 44 38} 40] status] \
        [dict get [trim::judge {40.0 -10.0} {50 44} 40] status]
} -result {pass pass}

test judge-above-limit {a residual just above 40 MHz rejects, of either sign} -body {
    set low [trim::judge {10.0 -40.01 5.0} {50 44 38} 40]
    set high [trim::judge {5.0 40.01} {50 44} 40]
    list [dict get $low status] [dict get $low worst_band] [dict get $low reason] \
        [dict get $high status] [dict get $high worst_band]
} -result {reject 1 {band 1 at code 44 misses its centre by -40.0 MHz, above the 40 MHz limit} reject 1}

test judge-worst-order {the worst band is found in either order} -body {
    list [dict get [trim::judge {3.0 -12.0 8.0} {1 2 3} 40] worst_band] \
        [dict get [trim::judge {8.0 -12.0 3.0} {1 2 3} 40] worst_mhz] \
        [dict get [trim::judge {-5.0 12.5} {1 2} 40] worst_mhz]
} -result {1 -12.0 12.5}

puts "bad tester data"

foreach {how pattern} {
    garbled {*code 10*not a finite number*}
    nan {*code 10*not a finite number*}
    overflow {*code 10*not a finite number*}
    empty {*returned 0 points at code 10*}
    short {*returned 6 points at code 10*}
    truncated {*returned 45 points at code 10*}
    failing {*code 10 failed: tester lost contact*}
} {
    test procedure-$how "$how tester data fail" -body {
        trim::procedure [list spoiled_tester $how $synthetic]
    } -returnCodes error -match glob -result $pattern

    test production-$how "$how tester data fail in production" -body {
        trim::production [list spoiled_tester $how $synthetic]
    } -returnCodes error -match glob -result $pattern
}

test procedure-short-fit {six points pass the count but fail the fit} -body {
    trim::procedure [list spoiled_tester short $synthetic] -points 41
} -returnCodes error -match glob -result {*6 points*}

test procedure-rising-bank {bank whose frequency rises with code fails} -body {
    set fixed [expr {$c_fixed + 63 * $c_unit}]
    set reversed [expr {-$c_unit}]
    trim::procedure [list synthetic_tester $fixed $reversed]
} -returnCodes error -match glob -result {*wrong sign*}

puts "ngspice tester"

set tank_deck [file join $cases trim_tank.sp]

test ngspice-sweep-known {ngspice sweep matches the tank formula} -body {
    set handle [tester::open $tank_deck -dir $run_dir]
    set sweep [tester::sweep $handle 12 5.5e9 6.5e9 11]
    tester::close $handle
    set errors {}
    foreach point $sweep expected [tank_sweep [expr {$c_fixed + 12 * $c_unit}] 5.5e9 6.5e9 11] {
        if {![near [lindex $point 0] [lindex $expected 0] 1.0] || ![near [lindex $point 1] [lindex $expected 1] 1e-4]} {
            lappend errors "$point against $expected"
        }
    }
    list [llength $sweep] $errors
} -result {11 {}}

test ngspice-single-thread {run folder sets one thread} -body {
    set handle [tester::open $tank_deck -dir $run_dir]
    set output [tester::command $handle {{echo threads $num_threads}}]
    tester::close $handle
    set output
} -result {threads 1}

test ngspice-procedure {ngspice tester returns the known codes} -body {
    set handle [tester::open $tank_deck -dir $run_dir]
    set result [trim::procedure [tester::bind $handle]]
    tester::close $handle
    puts "  ngspice peaks [dict get $result f_code] Hz, worst [format %.1f [dict get $result worst_mhz]] MHz"
    list [dict get $result status] [dict get $result codes] [peaks_near $result {10 42} 0.1e6]
} -result [list pass $known_codes {}]

test ngspice-procedure-noise {ngspice tester with 0.05 dB of noise returns the known codes} -body {
    expr {srand(1234)}
    set handle [tester::open $tank_deck -dir $run_dir]
    set result [trim::procedure [list noisy_tester 0.05 [tester::bind $handle]]]
    tester::close $handle
    list [dict get $result codes] [peaks_near $result {10 42} 15e6]
} -result [list $known_codes {}]

test ngspice-production {production on the ngspice tester} -body {
    set handle [tester::open $tank_deck -dir $run_dir]
    set codes [trim::production [tester::bind $handle]]
    tester::close $handle
    set codes
} -result $known_codes

test ngspice-command {command returns the output text} -body {
    set handle [tester::open $tank_deck -dir $run_dir]
    set output [tester::command $handle {{echo first line} {echo second line}}]
    tester::close $handle
    set output
} -result "first line\nsecond line"

test ngspice-temperature {option temp reaches the analysis} -body {
    set handle [tester::open $tank_deck -dir $run_dir]
    set output [tester::command $handle {{option temp=85} {op}}]
    tester::close $handle
    regexp {TEMP = 85\.0} $output
} -result 1

test ngspice-bad-line {deck with a bad line fails at open} -body {
    tester::open [file join $cases trim_bad_line.sp] -dir $run_dir
} -returnCodes error -match glob -result {*Error on line*}

test ngspice-unknown-vector {deck without rf_out fails the sweep} -body {
    set handle [tester::open [file join $cases trim_no_output.sp] -dir $run_dir]
    set failed [catch {tester::sweep $handle 12 5.5e9 6.5e9 11} message]
    tester::close $handle
    list $failed [string match {*no such vector rf_out*} $message]
} -result {1 1}

test ngspice-unknown-vector-procedure {deck without rf_out fails the procedure} -body {
    set handle [tester::open [file join $cases trim_no_output.sp] -dir $run_dir]
    set failed [catch {trim::production [tester::bind $handle]} message]
    tester::close $handle
    list $failed [string match {*code 10 failed*no such vector*} $message]
} -result {1 1}

test ngspice-command-error {unknown vector in a command fails} -body {
    set handle [tester::open $tank_deck -dir $run_dir]
    set failed [catch {tester::command $handle {op {print v(nonode)}}} message]
    tester::close $handle
    list $failed [string match {*nonode*} $message]
} -result {1 1}

test ngspice-unknown-command {unknown command fails} -body {
    set handle [tester::open $tank_deck -dir $run_dir]
    set failed [catch {tester::command $handle {frobnicate}} message]
    tester::close $handle
    list $failed [string match {*no such command*} $message]
} -result {1 1}

test ngspice-dead-session {sweep after ngspice quits fails} -body {
    set handle [tester::open $tank_deck -dir $run_dir]
    catch {tester::command $handle quit}
    set failed [catch {tester::sweep $handle 12 5.5e9 6.5e9 11} message]
    tester::close $handle
    list $failed [string match {*session*} $message]
} -result {1 1}

test ngspice-bad-code {non-integer code fails before ngspice sees it} -body {
    set handle [tester::open $tank_deck -dir $run_dir]
    set failed [catch {tester::sweep $handle 1.5 5.5e9 6.5e9 11} message]
    set sweep [tester::sweep $handle 12 5.5e9 6.5e9 11]
    tester::close $handle
    list $failed [llength $sweep]
} -result {1 11}

test ngspice-missing-deck {missing deck fails} -body {
    tester::open [file join $cases trim_no_such_deck.sp] -dir $run_dir
} -returnCodes error -match glob -result {*cannot be read*}

test ngspice-closed-handle {closed handle fails} -body {
    set handle [tester::open $tank_deck -dir $run_dir]
    tester::close $handle
    tester::sweep $handle 12 5.5e9 6.5e9 11
} -returnCodes error -match glob -result {*no open ngspice session*}

set failed $::tcltest::numTests(Failed)
::tcltest::cleanupTests
exit [expr {$failed > 0}]
