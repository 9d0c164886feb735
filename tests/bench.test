# Trim testbench measurements

package require tcltest
namespace import ::tcltest::*
configure -verbose {start pass error}

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root benches trim.tcl]
set cases [file join $here cases]
set run_dir [file join $root build bench_tests]
file mkdir $run_dir

# Tank response in closed form
proc tank_gain_db {f code} {
    set w [expr {2.0 * acos(-1) * $f}]
    set c [expr {300e-15 + $code * 2e-15}]
    set conductance [expr {1.0 / 400.0}]
    set susceptance [expr {$w * $c - 1.0 / ($w * 2.3e-9)}]
    set magnitude [expr {1.0 / hypot($conductance, $susceptance)}]
    return [expr {20.0 * log10(0.01 * (100.0 / 150.0) * $magnitude)}]
}

proc tank_peak {code} {
    set c [expr {300e-15 + $code * 2e-15}]
    return [expr {1.0 / (2.0 * acos(-1) * sqrt(2.3e-9 * $c))}]
}

set handle [tester::open [file join $cases bench_tank.sp] -dir $run_dir]

test fine-peak {the fine peak lands on the tank resonance} -body {
    set found [bench::fine_peak $handle 10 5.4e9]
    expr {abs($found - [tank_peak 10]) < 0.5e6 ? "ok" : "found $found, expected [tank_peak 10]"}
} -result ok

test fine-peak-off-centre {the fine peak is found from a centre 0.4 GHz away} -body {
    set found [bench::fine_peak $handle 40 [expr {[tank_peak 40] + 0.4e9}]]
    expr {abs($found - [tank_peak 40]) < 0.5e6 ? "ok" : "found $found, expected [tank_peak 40]"}
} -result ok

test fine-peak-outside {a peak beyond the coarse sweep fails} -body {
    bench::fine_peak $handle 0 4.0e9
} -returnCodes error -match glob -result {*no gain peak*}

test band-response {gain at the centre and worst S11 across the band} -body {
    lassign [bench::band_response $handle 20 5.3e9] gain s11
    set expected [tank_gain_db 5.3e9 20]
    list [expr {abs($gain - $expected) < 0.01}] [expr {abs($s11 - 20.0 * log10(1.0 / 3.0)) < 0.01}]
} -result {1 1}

test max-point-order {the maximum is picked in either order} -body {
    list [trim::max_point {{1 0.5} {2 0.9} {3 0.2}}] [trim::max_point {{1 0.2} {2 0.9} {3 0.5}}] \
        [trim::max_point {{1 0.9} {2 0.5}}] [trim::max_point {{1 0.5} {2 0.9}}]
} -result {{1 0.9} {1 0.9} {0 0.9} {1 0.9}}

test read-columns-good {each column of a clean output file lands in its place} -body {
    set rows {}
    foreach row [bench::read_columns [file join $cases bench_columns.txt] 4 3] {
        lappend rows [format "%.4f %.4f %.4f %.4f" [expr {[lindex $row 0] / 1e9}] [lindex $row 1] \
            [expr {[lindex $row 2] / 1e9}] [lindex $row 3]]
    }
    set rows
} -result {{5.2375 11.8125 5.2375 -13.6250} {5.2500 12.0625 5.2500 -14.1875} {5.2625 11.9375 5.2625 -12.9375}}

test read-columns-count {a file of four columns read as three fails} -body {
    bench::read_columns [file join $cases bench_columns.txt] 3 3
} -returnCodes error -match glob -result {*unexpected line*}

# Band table of a root whose table gives every band its own code
test read-table-good {each band's code lands in its place} -setup {
    set saved_root $bench::root
    set bench::root [file join $run_dir table_root]
    file mkdir [file join $bench::root benches]
    file copy -force [file join $cases bench_nominal_table.tcl] [file join $bench::root benches nominal_table.tcl]
} -body {
    dict get [bench::read_table] codes
} -cleanup {
    set bench::root $saved_root
} -result {47 41 36 30 25 21 17 13}

test read-columns-missing {a missing output file fails} -body {
    bench::read_columns [file join $run_dir no_such_file.txt] 4 11
} -returnCodes error -match glob -result {*wrote no file*}

test read-columns-garbled {a garbled output file fails} -setup {
    set path [file join $run_dir garbled.txt]
    set file [open $path w]
    puts $file "1e9 2.0 0.0 x"
    close $file
} -body {
    bench::read_columns $path 4 1
} -returnCodes error -match glob -result {*not a finite number*}

test read-columns-short {a short output file fails} -setup {
    set path [file join $run_dir short.txt]
    set file [open $path w]
    puts $file "1e9 2.0 0.0 1.0"
    close $file
} -body {
    bench::read_columns $path 4 2
} -returnCodes error -match glob -result {*1 rows, 2 were expected*}

# S11 of 100 ohm in parallel with a reactance
proc parallel_s11_db {f capacitance inductance} {
    set w [expr {2.0 * acos(-1) * $f}]
    set g [expr {1.0 / 100.0}]
    set b [expr {$w * $capacitance - 1.0 / ($w * $inductance)}]
    # gamma = (1 - y)/(1 + y) with y = Y*50
    set yr [expr {$g * 50.0}]
    set yi [expr {$b * 50.0}]
    return [expr {10.0 * log10(((1.0 - $yr) ** 2 + $yi ** 2) / ((1.0 + $yr) ** 2 + $yi ** 2))}]
}

test band-s11-rising {the worst S11 is taken at the upper band edge} -body {
    tester::command $handle {{alter cin c=0.3p}}
    lassign [bench::band_response $handle 20 5.3e9] gain s11
    tester::command $handle {{alter cin c=1e-21}}
    set upper [parallel_s11_db [expr {5.3e9 + 62.5e6}] 0.3e-12 1.0]
    set lower [parallel_s11_db [expr {5.3e9 - 62.5e6}] 0.3e-12 1.0]
    list [expr {abs($s11 - $upper) < 0.001}] [expr {$upper - $lower > 0.05}]
} -result {1 1}

test band-s11-falling {the worst S11 is taken at the lower band edge} -body {
    tester::command $handle {{alter lin = 3n}}
    lassign [bench::band_response $handle 20 5.3e9] gain s11
    tester::command $handle {{alter lin = 1}}
    set upper [parallel_s11_db [expr {5.3e9 + 62.5e6}] 1e-21 3e-9]
    set lower [parallel_s11_db [expr {5.3e9 - 62.5e6}] 1e-21 3e-9]
    list [expr {abs($s11 - $lower) < 0.001}] [expr {$lower - $upper > 0.05}]
} -result {1 1}

test parabola-off-grid {the vertex of an exact parabola is found between the points} -body {
    set errors {}
    foreach vertex {5.40060e9 5.39862e9 5.40099e9} {
        set points {}
        foreach f {5.398e9 5.400e9 5.402e9} {
            lappend points [list $f [expr {3.0 - (($f - $vertex) / 1e6) ** 2}]]
        }
        set found [bench::parabola_peak {*}$points]
        if {abs($found - $vertex) > 1e3} {
            lappend errors "vertex $vertex found at $found"
        }
    }
    set errors
} -result {}

test parabola-flat {three points with no curvature fail} -body {
    bench::parabola_peak {5.398e9 1.0} {5.400e9 1.0} {5.402e9 1.0}
} -returnCodes error -match glob -result {*not peaked*}

test fine-peak-sub-step {the fine peak lands between grid points within 20 kHz} -body {
    set errors {}
    foreach code {3 17 29 52} {
        set peak [tank_peak $code]
        set found [bench::fine_peak $handle $code [expr {$peak + 0.1e9}]]
        if {abs($found - $peak) > 20e3} {
            lappend errors "code $code: found $found, expected $peak"
        }
    }
    set errors
} -result {}

test conditions-temperature {the set temperature and a 290 K source hold after a sweep} -body {
    set errors {}
    foreach temp {-40 27 85} {
        set report [bench::conditions $handle 1.14 $temp]
        foreach stage {conditions sweep} {
            set output [tester::analyse $handle {op {print v(temp_probe)}}]
            regexp -line {^v\(temp_probe\) = (\S+)$} $output -> probe
            set nf [bench::noise_figure $handle 20 5.3e9]
            if {abs($probe - $temp) > 1e-6 || abs($nf) > 0.01 || [dict get $report temp] != $temp} {
                lappend errors "$temp C after $stage: probe $probe C, noise figure $nf dB"
            }
            tester::sweep $handle 33 5.0e9 6.0e9 11
        }
    }
    set errors
} -result {}

test conditions-supply {the supply reads back from ngspice} -body {
    dict get [bench::conditions $handle 1.26 27] vdd
} -result 1.26

test check-code {the code pins read back the set code} -body {
    bench::conditions $handle 1.2 27
    list [bench::check_code $handle 37 1.2] [bench::check_code $handle 0 1.2] [bench::check_code $handle 63 1.2]
} -result {37 0 63}

test rollup-order {the worst of each figure is taken in either order} -body {
    set first [dict create gain 12.5 nf 1.6 s11 -13.0 error -21.0 untrimmed 150.0 drift 2.0]
    set second [dict create gain 11.9 nf 1.4 s11 -11.5 error 14.0 untrimmed -190.0 drift -4.0]
    list [bench::rollup [list $first $second]] [bench::rollup [list $second $first]]
} -result [lrepeat 2 {gain_db 11.9 nf_db 1.6 s11_db -11.5 band_error_mhz 21.0 untrimmed_error_mhz 190.0 drift_mhz 4.0}]

test rollup-garbled {a band without a finite figure fails} -body {
    bench::rollup [list [dict create gain 12.5 nf NaN s11 -13.0 error 1.0 untrimmed 1.0 drift 0.0]]
} -returnCodes error -match glob -result {*no finite nf*}

test rollup-empty {no bands fail} -body {
    bench::rollup {}
} -returnCodes error -match glob -result {*no bands*}

test read-columns-overflow {an overflowing value fails as not finite} -setup {
    set path [file join $run_dir overflow.txt]
    set file [open $path w]
    puts $file "1e9 2.0 0.0 1e999"
    close $file
} -body {
    bench::read_columns $path 4 1
} -returnCodes error -match glob -result {*not a finite number*}

tester::close $handle

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
