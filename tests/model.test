# Model testbench measurements

package require tcltest
namespace import ::tcltest::*
configure -verbose {start pass error}

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root model bench.tcl]
set cases [file join $here cases]
set run_dir [file join $root build model_tests]
file delete -force $run_dir
file mkdir $run_dir

proc near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "got $value, expected $expected within $tolerance"
}

proc write_file {name text} {
    set path [file join $::run_dir $name]
    set file [open $path w]
    puts -nonewline $file $text
    close $file
    return $path
}

proc read_text {path} {
    set file [open $path r]
    set text [read $file]
    close $file
    return $text
}

# Parallel RLC tank in dB over a sweep
proc rlc_sweep {f0 q start step count} {
    set sweep {}
    for {set i 0} {$i < $count} {incr i} {
        set f [expr {$start + $i * $step}]
        set x [expr {$q * ($f / $f0 - $f0 / $f)}]
        lappend sweep [list $f [expr {-10.0 * log10(1.0 + $x * $x)}]]
    }
    return $sweep
}

# SPICE numbers
test spice-value-suffixes {scale suffixes of SPICE numbers} -body {
    set results {}
    foreach {text value} {2.05n 2.05e-9 10p 1e-11 2k 2000.0 1meg 1e6 50 50.0 9N 9e-9 1e-3u 1e-9 0.04nH 4e-11} {
        lappend results [near [model::spice_value $text] $value [expr {1e-12 * $value}]]
    }
    lsort -unique $results
} -result ok

test spice-value-garbled {a word that is no number fails} -body {
    model::spice_value abc
} -returnCodes error -match glob -result {*not a SPICE number*}

test spice-lines-missing {a missing element line fails} -body {
    model::spice_lines [write_file top.spice "xlt vdd tank 0 inductor l=2n\n"] {xlt lloop}
} -returnCodes error -match glob -result {*no line for lloop*}

test spice-lines-twice {an element written twice fails} -body {
    model::spice_lines [write_file top2.spice "xlt a b 0 inductor l=2n\nxlt a c 0 inductor l=3n\n"] {xlt}
} -returnCodes error -match glob -result {*two lines for xlt*}

test spice-lines-order {lines come back in the order of the names asked for} -body {
    model::spice_lines [file join $cases model_circuit_top.spice] {xlt lloop xle}
} -result {{xlt vdd tank_loop vss inductor l=2.31n} {lloop tank_loop tank 0.053n} {xle rf_in vss vss inductor l=8.7n}}

# Element values of a circuit whose every value differs
test circuit-values {each element value lands under its own key} -setup {
    set saved_root $model::root
    set model::root [file join $run_dir circuit_root]
    file mkdir [file join $model::root circuits] [file join $model::root benches]
    file copy -force [file join $cases model_circuit_top.spice] [file join $model::root circuits novalna.spice]
    file copy -force [file join $cases model_circuit_fixture.spice] [file join $model::root benches fixture.spice]
} -body {
    set values [model::circuit_values]
    set results {}
    foreach {key expected} {l_tank 2.31e-9 l_loop 5.3e-11 l_choke 8.7e-9 r_source 47.0 c_block 1.2e-11 r_mixer 1900.0} {
        lappend results $key [near [dict get $values $key] $expected [expr {1e-12 * $expected}]]
    }
    set results
} -cleanup {
    set model::root $saved_root
} -result {l_tank ok l_loop ok l_choke ok r_source ok c_block ok r_mixer ok}

# Peak finder
test peak-known-tank {the peak of a parallel tank lands on its resonance} -body {
    set f0 5.4321e9
    near [model::peak [rlc_sweep $f0 3.0 [expr {$f0 - 27e6}] 2e6 31]] $f0 0.05e6
} -result ok

test peak-high-q {a sharp tank off the grid is found too} -body {
    set f0 4.98765e9
    near [model::peak [rlc_sweep $f0 20.0 4.95e9 2e6 41]] $f0 0.2e6
} -result ok

test peak-at-end {a maximum at the end of the sweep is refused} -body {
    model::peak [rlc_sweep 5.5e9 3.0 5.0e9 2e6 31]
} -returnCodes error -match glob -result {*at its end*}

# Worst over codes
test worst-error-first {the largest error is picked when it comes first} -body {
    model::worst_error {5.0e9 5.1e9 5.2e9} {5.012e9 5.095e9 5.2e9}
} -result {12.0 0}

test worst-error-last {the largest error is picked when it comes last} -body {
    model::worst_error {5.2e9 5.1e9 5.0e9} {5.2e9 5.095e9 5.012e9}
} -result {12.0 2}

test worst-error-negative {a negative error counts by its magnitude} -body {
    model::worst_error {5.0e9 5.1e9 5.2e9} {5.012e9 5.085e9 5.2e9}
} -result {-15.0 1}

test worst-error-counts {unequal lists fail} -body {
    model::worst_error {5.0e9 5.1e9} {5.0e9}
} -returnCodes error -match glob -result {*transistor peaks against*}

test worst-iip3-orders {the lowest IIP3 is picked in either order} -body {
    list [model::worst_iip3 {{0 5.0} {1 -3.0} {2 7.0}}] [model::worst_iip3 {{2 7.0} {1 -3.0} {0 5.0}}]
} -result {{1 -3.0} {1 -3.0}}

test worst-iip3-nonfinite {a band without a finite IIP3 fails} -body {
    model::worst_iip3 {{0 5.0} {1 NaN}}
} -returnCodes error -match glob -result {*no finite IIP3*}

# Residual from the two-code line
proc line_peaks {a b} {
    set peaks {}
    for {set code 0} {$code < 64} {incr code} {
        lappend peaks [expr {1.0 / sqrt($a + $b * $code)}]
    }
    return $peaks
}

test line-residual-straight {peaks on the line leave no residual} -body {
    near [model::line_residual [line_peaks 2.6e-20 2.5e-22] 8 56] 0.0 1e-6
} -result ok

test bit-steps-line {peaks on a 1/f^2 line give a step of 1 for every bit} -body {
    set steps [model::bit_steps [line_peaks 2.6e-20 2.5e-22]]
    set misses {}
    foreach step $steps {
        if {abs($step - 1.0) > 1e-9} {
            lappend misses $step
        }
    }
    list [llength $steps] $misses
} -result {6 {}}

test bit-steps-heavy {bit 2 at twice its weight reads 2, and the others are unmoved} -body {
    set a 2.6e-20
    set b 2.5e-22
    set peaks {}
    for {set code 0} {$code < 64} {incr code} {
        set units [expr {$code + (($code >> 2) & 1) * 4}]
        lappend peaks [expr {1.0 / sqrt($a + $b * $units)}]
    }
    set steps [model::bit_steps $peaks]
    set slope [expr {67.0 / 63.0}]
    list [format %.4f [expr {[lindex $steps 2] * $slope}]] [format %.4f [expr {[lindex $steps 3] * $slope}]]
} -result {2.0000 1.0000}

test bit-steps-short {fewer than 64 peaks fail} -body {
    model::bit_steps [lrange [line_peaks 2.6e-20 2.5e-22] 0 62]
} -returnCodes error -match glob -result {*all 64 codes*}

test bit-steps-garbled {a peak that is not a number fails} -body {
    set peaks [line_peaks 2.6e-20 2.5e-22]
    lset peaks 5 nan
    model::bit_steps $peaks
} -returnCodes error -match glob -result {*finite positive*}

test line-residual-bent {one code 10 MHz off the line gives 10 MHz} -body {
    set peaks [line_peaks 2.6e-20 2.5e-22]
    lset peaks 31 [expr {[lindex $peaks 31] + 10e6}]
    near [model::line_residual $peaks 8 56] 10.0 1e-6
} -result ok

# Cubic term from the phasors of a two-tone run
test cubic-ratio-compressive {a product in antiphase gives a negative a3} -body {
    # Tones of 1 V at 30 and -20 degrees; the product at 2(-20) - 30 + 180 degrees
    set deg [expr {acos(-1) / 180.0}]
    set p1 [list [expr {cos(30 * $deg)}] [expr {sin(30 * $deg)}]]
    set p2 [list [expr {cos(-20 * $deg)}] [expr {sin(-20 * $deg)}]]
    set upper [list [expr {0.002 * cos(110 * $deg)}] [expr {0.002 * sin(110 * $deg)}]]
    lassign [model::cubic_ratio [list $p1 $p2 {0 0} $upper] 1e-4] a3 phase
    list [near $a3 -20.0 1e-9] [near [expr {abs($phase)}] 180.0 1e-6]
} -result {ok ok}

test cubic-ratio-expansive {a product in phase gives a positive a3} -body {
    set p1 {0.5 0.0}
    set p2 {0.5 0.0}
    lassign [model::cubic_ratio [list $p1 $p2 {0 0} {0.0005 0.0}] 2e-5] a3 phase
    list [near $a3 50.0 1e-9] [near $phase 0.0 1e-9]
} -result {ok ok}

test cubic-ratio-garbled {a phasor that is not a pair fails} -body {
    model::cubic_ratio {{1 0} {1 0} {0 0} {0.1}} 1e-4
} -returnCodes error -match glob -result {*not a complex pair*}

# Simulator output
test read-complex-good {each vector's real and imaginary parts land in their place} -body {
    set vectors {}
    foreach vector [model::read_complex [file join $cases model_complex_good.txt] 2 {1e9 2e9 3e9}] {
        set parts {}
        foreach value $vector {
            lappend parts [format "%.2f %.2f" {*}$value]
        }
        lappend vectors $parts
    }
    set vectors
} -result {{{0.11 -0.12} {0.13 -0.14} {0.15 -0.16}} {{0.21 -0.22} {0.23 -0.24} {0.25 -0.26}}}

test read-complex-garbled {a garbled AC file fails} -body {
    model::read_complex [write_file garbled.txt "1e9 0.1 0.2\n2e9 0.1 x\n"] 1 {1e9 2e9}
} -returnCodes error -match glob -result {*not a finite number*}

test read-complex-missing {a missing AC file fails} -body {
    model::read_complex [file join $run_dir absent.txt] 1 {1e9 2e9}
} -returnCodes error -match glob -result {*wrote no file*}

test read-complex-frequency {an AC file on another grid fails} -body {
    model::read_complex [write_file shifted.txt "1e9 0.1 0.2\n2.5e9 0.1 0.3\n"] 1 {1e9 2e9}
} -returnCodes error -match glob -result {*where 2e9 Hz was expected*}

test read-complex-truncated {an AC file with a missing row fails} -body {
    model::read_complex [write_file short.txt "1e9 0.1 0.2\n"] 1 {1e9 2e9}
} -returnCodes error -match glob -result {*1 rows, 2 were expected*}

# The model in Icarus
set image [model::compile $run_dir]
set typical [file join $cases model_typ.par]

test read-peaks-good {the model peak of each code comes from the third column} -body {
    set peaks [model::read_peaks [file join $cases model_peaks.txt]]
    list [llength $peaks] [lindex $peaks 0] [lindex $peaks 5] [lindex $peaks 63]
} -result {64 6.2010000000e+09 6.1060000000e+09 4.9410000000e+09}

test read-peaks-order {a code out of order fails} -body {
    set text [read_text [file join $cases model_peaks.txt]]
    set path [write_file peaks_swapped.txt [string map {"\n5 " "\n6 "} $text]]
    model::read_peaks $path
} -returnCodes error -match glob -result {*lists code 6 where code 5 was expected}

test read-peaks-short {a file with a code missing fails} -body {
    set lines [split [string trim [read_text [file join $cases model_peaks.txt]]] \n]
    model::read_peaks [write_file peaks_short.txt [join [lrange $lines 0 end-1] \n]]
} -returnCodes error -match glob -result {*holds 63 codes, 64 were expected}

test read-peaks-garbled {a row with a word in it fails} -body {
    model::read_peaks [write_file peaks_garbled.txt "0 6.2e9 six 1.0\n"]
} -returnCodes error -match glob -result {*not a finite number*}

test read-peaks-missing {a missing peaks file fails} -body {
    model::read_peaks [file join $run_dir no_peaks.txt]
} -returnCodes error -match glob -result {*is missing*}

test model-parameters-missing {a missing parameter file stops the model} -body {
    model::run_model $image [file join $run_dir absent.par] tones {{32 5.3e9}} 5 missing
} -returnCodes error -match glob -result {*cannot open*}

test model-parameters-garbled {a value that is no number stops the model} -body {
    set text [read_text $typical]
    regsub {a3_ratio \S+} $text {a3_ratio minus} text
    model::run_model $image [write_file garbled.par $text] tones {{32 5.3e9}} 5 garbled
} -returnCodes error -match glob -result {*garbled value of a3_ratio*}

test model-parameters-truncated {a table cut short stops the model} -body {
    set lines [split [string trim [read_text $typical]] \n]
    set text [join [lrange $lines 0 end-20] \n]
    model::run_model $image [write_file truncated.par $text\n] tones {{32 5.3e9}} 5 truncated
} -returnCodes error -match glob -result {*row*}

test model-parameters-scalar {a missing scalar stops the model} -body {
    set text [read_text $typical]
    regsub {\nl_loop \S+} $text {} text
    model::run_model $image [write_file scalar.par $text] tones {{32 5.3e9}} 5 scalar
} -returnCodes error -match glob -result {*lacks a scalar*}

test model-carrier-range {a carrier outside the tables stops the model} -body {
    model::run_model $image $typical tones {{32 9.0e9}} 5 outside
} -returnCodes error -match glob -result {*outside the model*}

# Gain against the transistors (EMF input)
# The transistors' figures come from the model bench at typ, the run that
# wrote model_typ.par: code 32 peaks at 5.279130 GHz with 12.3264 dB from the
# source EMF and a noise figure of 1.5367 dB. A model whose input were the
# pin voltage would read 6 dB high.
test model-gain-transistors {the model's gain at code 32 matches the transistors} -body {
    set rows [model::run_model $image $typical tones {{32 5.279130e9}} 5 gain]
    near [lindex $rows 0 2] 12.3264 0.2
} -result ok

# The model leaves the base's noise out, so it reads 0.25 to 0.5 dB below
# the transistors. Its NF must lie from 0.6 dB below theirs up to theirs,
# which a model with twice or half the noise power (3 dB) misses.
test model-nf-transistors {the model's NF at code 32 lies up to 0.6 dB below the transistors'} -body {
    set rows [model::run_model $image $typical tones {{32 5.279130e9}} 5 noise]
    set difference [expr {[lindex $rows 0 4] - 1.5367}]
    puts [format "    model NF %.4f dB, %.4f dB from the transistors" [lindex $rows 0 4] $difference]
    expr {$difference >= -0.6 && $difference <= 0.0 ? "ok" : "model NF [lindex $rows 0 4] dB"}
} -result ok

test model-peak-transistors {the model's peak at code 32 lies within 25 MHz of the transistors'} -body {
    set job {}
    for {set i 0} {$i < 41} {incr i} {
        lappend job [format "32 %.6e" [expr {5.18e9 + $i * 5e6}]]
    }
    set sweep {}
    foreach row [model::run_model $image $typical tones $job 5 peak32] {
        lappend sweep [lrange $row 1 2]
    }
    near [model::peak $sweep] 5.279130e9 25e6
} -result ok

# Code 63 at slow_hot, where the switches' Ron is highest
# The model bench at slow_hot, the run that wrote model_slow_hot.par, found
# the transistors' code 63 peak at 4.554540 GHz.
test model-code63-slow-hot {the model's code 63 peak at slow_hot lies within 25 MHz of the transistors'} -body {
    set job {}
    for {set i 0} {$i < 41} {incr i} {
        lappend job [format "63 %.6e" [expr {4.455e9 + $i * 5e6}]]
    }
    set sweep {}
    foreach row [model::run_model $image [file join $cases model_slow_hot.par] tones $job 5 peak63] {
        lappend sweep [lrange $row 1 2]
    }
    near [model::peak $sweep] 4.554540e9 25e6
} -result ok

# Two-tone IIP3 of the model at one code and carrier
proc model_iip3 {parameters code centre a3 name} {
    set job {}
    for {set dbm -40} {$dbm <= 0} {incr dbm 4} {
        lappend job [format "0 %d %.6e %d" $code $centre $dbm]
    }
    set rows [model::run_model $::image $parameters two_tone $job 6 $name [list +a3_ratio=$a3]]
    set points {}
    foreach row $rows {
        lappend points [lrange $row 3 5]
    }
    return [dict get [linearity::iip3 $points] iip3_dbm]
}

# Network worked by hand
# model_hand.par holds at code 5 and 5.5625 GHz: a 50 ohm source behind a
# 1 uF block (-j29 uohm, left out), ye = 25 mS, gm = 20 mS, k = 0.25,
# n = 0.5 and a load of 2 mS (the fixed 1 + j0.7 mS with bits 0 and 2,
# whose susceptances cancel). ye, gm, k, n and the bank columns hold values
# of their own, so one read from the wrong place moves the answers below.
# The ESD column holds minus the admittance of the 9 nH choke at the
# carrier (0.320 - j1.606 mS from 4.5 ohm, Rp 3.64 kohm and 45 fF by the
# model's inductor rules), so the emitter node sees no shunt, and a 1 mH
# loop takes Lt off the tank.
#   gm k Zload = 0.02 * 0.25 * 500 = 2.5, Zin = (1 + 2.5) / 0.025 = 140 ohm
#   v_e  = 1 / (1 + 50/140)                = 14/19 per volt of EMF
#   v_c  = gm Zload / (1 + 2.5) * v_e      = (20/7)(14/19) = 40/19
#   v_be = k v_c - v_e = 10/19 - 14/19     = -4/19, -13.5339 dB
#   gain = n v_c                           = 20/19, 0.4455 dB
# With a3/a1 = -40 per V^2 the product meets the tone where the v_be
# amplitude is sqrt(4 / (3 * 40)) = 0.18257 V, at an EMF of
# 0.18257 * 19/4 = 0.86723 V per tone. Its available power is
# 0.86723^2 / (8 * 50) = 1.8802 mW, so IIP3 is 2.742 dBm.
# Noise at 290 K (16.85 C) with 1 mA of collector current and a 2 kohm mixer,
# from the node equations:
#   det = 0.045 * 0.007 - 0.00625 * 0.02 = 1.9e-4 S^2
#   t_e = gm/det = 2000/19 ohm, t_c = 0.045/det = 4500/19 ohm
# and in units of 4kT:
#   source  50 (t_e/50)^2                     = 80000/361
#   load    (2 mS - 0.5^2/2 kohm) t_c^2        = 37968.75/361
#   shot    q I/(2kT) (t_e - t_c)^2 = 0.020008 * 6250000/361 = 125048.7/361
#   F = 1 + (37968.75 + 125048.7) / 80000 = 3.0377, NF 4.8255 dB
set hand [file join $cases model_hand.par]

test model-hand-tones {the model's gain, v_be gain and NF match the hand network} -body {
    lassign [lindex [model::run_model $image $hand tones {{5 5.5625e9}} 5 hand_tones] 0] code frequency gain vbe nf
    puts [format "    hand network: gain %.4f dB, v_be %.4f dB, NF %.4f dB" $gain $vbe $nf]
    list $code [near $frequency 5.5625e9 1.0] [near $gain 0.4455 0.001] [near $vbe -13.5339 0.001] [near $nf 4.8255 0.005]
} -result {5 ok ok ok ok}

test model-iip3-known {the model's IIP3 matches the hand network's 2.742 dBm} -body {
    set iip3 [model_iip3 $hand 5 5.5625e9 -40.0 iip3_hand]
    puts [format "    hand network: IIP3 %.4f dBm" $iip3]
    near $iip3 2.742 0.05
} -result ok

# The fundamental at -40 dBm is pin + 20 log10(20/19) + 10 log10(400/4000)
# = -49.554 dBm into the 2 kohm mixer, less 0.001 dB of compression, and
# the product lies 2 (IIP3 - pin) = 85.484 dB below the uncompressed tone,
# at -135.038 dBm.
test model-hand-two-tone-columns {each column of a two-tone row lands in its place} -body {
    set rows [model::run_model $image $hand two_tone {{3 5 5.5625e9 -40}} 6 hand_row]
    lassign [lindex $rows 0] label code centre pin fund im3
    list $label $code [near $centre 5.5625e9 1.0] [near $pin -40.0 1e-9] [near $fund -49.555 0.003] [near $im3 -135.038 0.01]
} -result {3 5 ok ok ok ok}

test model-iip3-double {doubling a3 lowers IIP3 by 3 dB} -body {
    near [expr {[model_iip3 $typical 21 5.5625e9 -40.0 iip3_b] - [model_iip3 $typical 21 5.5625e9 -80.0 iip3_c]}] 3.0103 0.02
} -result ok

test model-iip3-sign {an expansive a3 of the same size gives the same IIP3} -body {
    near [model_iip3 $typical 21 5.5625e9 40.0 iip3_d] [model_iip3 $typical 21 5.5625e9 -40.0 iip3_e] 0.01
} -result ok

cleanupTests
