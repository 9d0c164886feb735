# Trim testbench measurements

package require tcltest
namespace import ::tcltest::*
configure -verbose {start pass error}

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root trim bench.tcl]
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
    list [bench::max_point {{1 0.5} {2 0.9} {3 0.2}}] [bench::max_point {{1 0.2} {2 0.9} {3 0.5}}] \
        [bench::max_point {{1 0.9} {2 0.5}}] [bench::max_point {{1 0.5} {2 0.9}}]
} -result {{1 0.9} {1 0.9} {0 0.9} {1 0.9}}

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
} -returnCodes error -match glob -result {*non-numeric*}

test read-columns-short {a short output file fails} -setup {
    set path [file join $run_dir short.txt]
    set file [open $path w]
    puts $file "1e9 2.0 0.0 1.0"
    close $file
} -body {
    bench::read_columns $path 4 2
} -returnCodes error -match glob -result {*1 rows, 2 were expected*}

tester::close $handle

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
