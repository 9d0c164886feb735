# Noise figure measurement tests

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {start pass error} {*}$argv

set test_dir [file dirname [file normalize [info script]]]
source [file join $test_dir .. measure noise.tcl]
set cases [file join $test_dir cases]
set run_dir [file join [file dirname $test_dir] build noise_tests]
file mkdir $run_dir

set pad_db [expr {10.0 * log10(2.0)}]
set band_centres {}
for {set band 0} {$band < 8} {incr band} {
    lappend band_centres [expr {5.0625e9 + 125e6 * $band}]
}

# Run one pad deck at one circuit temperature
proc run_pad {case celsius} {
    global cases run_dir
    set name "[file rootname $case]_[string map {- m . p} $celsius]"
    set deck [file join $run_dir $name.sp]
    set data [file join $run_dir $name.dat]
    set log [file join $run_dir $name.log]
    set circuit [file join $cases $case]
    if {[regexp {\s} $run_dir$circuit]} {
        error "ngspice cannot take the path $run_dir or $circuit, which holds white space"
    }
    file delete -force $data $log

    set channel [open $deck w]
    puts $channel "* $case at $celsius C"
    puts $channel ".include $circuit"
    puts $channel ".temp $celsius"
    puts $channel ".param hold_dtemp=[expr {16.85 - $celsius}]"
    puts $channel ".control"
    puts $channel "set num_threads=1"
    puts $channel "noise v(rf_out) vrf lin 9 5e9 6e9"
    puts $channel "setplot noise1"
    puts $channel "wrdata $data inoise_spectrum"
    puts $channel ".endc"
    puts $channel ".end"
    close $channel

    # Start ngspice in the run folder so that no other .spiceinit is read.
    set here [pwd]
    cd $run_dir
    set failed [catch {exec ngspice -b $deck >& $log} message]
    cd $here
    if {$failed} {
        error "ngspice failed on $deck ($message), see $log"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {[regexp -nocase -line {^.*\m(error|warning)\M.*$} $text line]} {
        error "ngspice reported \"$line\" on $deck, see $log"
    }
    return $data
}

# Measure the pad at every band centre
proc pad_figures {case celsius} {
    global band_centres
    set data [run_pad $case $celsius]
    set figures {}
    foreach freq $band_centres {
        lappend figures [noise::nf_at $data $freq]
    }
    set worst [noise::nf_worst $data $band_centres]
    puts [format "    %s at %s C: nf_db %.4f to %.4f, worst %.4f" \
        $case $celsius [tcl::mathfunc::min {*}$figures] [tcl::mathfunc::max {*}$figures] $worst]
    return [list [tcl::mathfunc::min {*}$figures] [tcl::mathfunc::max {*}$figures] $worst]
}

proc within {figures expected tolerance} {
    foreach figure $figures {
        if {abs($figure - $expected) > $tolerance} {
            return [format "%.4f dB, expected %.4f +/- %.2f dB" $figure $expected $tolerance]
        }
    }
    return ok
}

proc case_file {name} {
    global cases
    return [file join $cases $name]
}

# Known answers of the conversion
test nf_db-source-only {the source noise alone reads 0 dB} -body {
    format %.4f [noise::nf_db [expr {sqrt(4 * 1.380649e-23 * 290 * 50)}]]
} -result 0.0000

test nf_db-double-power {twice the source noise power reads 3.0103 dB} -body {
    format %.4f [noise::nf_db [expr {sqrt(2 * 4 * 1.380649e-23 * 290 * 50)}]]
} -result 3.0103

test nf_db-resistance {the source resistance scales the reference} -body {
    format %.4f [noise::nf_db [expr {sqrt(4 * 1.380649e-23 * 290 * 100)}] 100]
} -result 0.0000

test nf_db-zero-density {a zero density is refused} -body {
    noise::nf_db 0
} -returnCodes error -match glob -result {*must be a positive number*}

test nf_db-bad-resistance {a negative source resistance is refused} -body {
    noise::nf_db 1e-9 -50
} -returnCodes error -match glob -result {*source resistance*}

# Interpolation in noise power
test nf_at-grid {a grid point reads its own value} -body {
    format %.4f [noise::nf_at [case_file noise_interp.dat] 2e9]
} -result 4.7712

test nf_at-rising {power is interpolated between 1 and 3 times the source noise} -body {
    format %.4f [noise::nf_at [case_file noise_interp.dat] 1.5e9]
} -result 3.0103

test nf_at-falling {power is interpolated between 3 and 1 times the source noise} -body {
    format %.4f [noise::nf_at [case_file noise_interp.dat] 2.5e9]
} -result 3.0103

test nf_at-ends {both end points are inside the data} -body {
    set data [case_file noise_interp.dat]
    format "%.4f %.4f" [noise::nf_at $data 1e9] [noise::nf_at $data 3e9]
} -result {0.0000 0.0000}

test nf_at-single {a single-frequency run reads at its frequency} -body {
    format %.4f [noise::nf_at [case_file noise_single.dat] 5.5e9]
} -result 3.0103

test nf_at-below {a frequency below the data is refused} -body {
    noise::nf_at [case_file noise_interp.dat] 0.9e9
} -returnCodes error -match glob -result {*outside the noise data*}

test nf_at-above {a frequency above the data is refused} -body {
    noise::nf_at [case_file noise_interp.dat] 3.1e9
} -returnCodes error -match glob -result {*outside the noise data*}

test nf_at-single-off {a single-frequency run refuses another frequency} -body {
    noise::nf_at [case_file noise_single.dat] 5.6e9
} -returnCodes error -match glob -result {*outside the noise data*}

# Worst of several frequencies
test nf_worst-rising-up {rising figures, frequencies ascending} -body {
    format %.4f [noise::nf_worst [case_file noise_rising.dat] {5e9 5.5e9 6e9}]
} -result 3.0000

test nf_worst-rising-down {rising figures, frequencies descending} -body {
    format %.4f [noise::nf_worst [case_file noise_rising.dat] {6e9 5.5e9 5e9}]
} -result 3.0000

test nf_worst-falling-up {falling figures, frequencies ascending} -body {
    format %.4f [noise::nf_worst [case_file noise_falling.dat] {5e9 5.5e9 6e9}]
} -result 3.0000

test nf_worst-falling-down {falling figures, frequencies descending} -body {
    format %.4f [noise::nf_worst [case_file noise_falling.dat] {6e9 5.5e9 5e9}]
} -result 3.0000

test nf_worst-inner {the worst of two inner frequencies is the higher one} -body {
    format "%.4f %.4f" \
        [noise::nf_worst [case_file noise_rising.dat] {5e9 5.5e9}] \
        [noise::nf_worst [case_file noise_falling.dat] {5.5e9 6e9}]
} -result {2.0000 2.0000}

test nf_worst-empty {an empty frequency list is refused} -body {
    noise::nf_worst [case_file noise_rising.dat] {}
} -returnCodes error -match glob -result {*no frequencies*}

test nf_worst-outside {one frequency outside the data is refused} -body {
    noise::nf_worst [case_file noise_rising.dat] {5.5e9 6.5e9}
} -returnCodes error -match glob -result {*outside the noise data*}

# Missing and garbled spectra
test read-good {a clean spectrum reads as pairs} -body {
    llength [noise::read_spectrum [case_file noise_interp.dat]]
} -result 3

test read-columns {each frequency and density lands in its place} -body {
    set pairs {}
    foreach pair [noise::read_spectrum [case_file noise_rising.dat]] {
        lappend pairs [format "%.8e %.8e" {*}$pair]
    }
    set pairs
} -result {{5.00000000e+09 1.00405069e-09} {5.50000000e+09 1.12656340e-09} {6.00000000e+09 1.26402493e-09}}

test read-missing {a missing file is refused} -body {
    noise::read_spectrum [case_file noise_missing.dat]
} -returnCodes error -match glob -result {*does not exist*}

test read-empty {an empty file is refused} -body {
    noise::read_spectrum [case_file noise_empty.dat]
} -returnCodes error -match glob -result {*holds no data*}

test read-garbled {a garbled number is refused} -body {
    noise::read_spectrum [case_file noise_garbled.dat]
} -returnCodes error -match glob -result {*line 2*not a decimal number*}

test read-nonfinite {a nan is refused} -body {
    noise::read_spectrum [case_file noise_nonfinite.dat]
} -returnCodes error -match glob -result {*line 2*not a decimal number*}

test read-truncated {a truncated line is refused} -body {
    noise::read_spectrum [case_file noise_truncated.dat]
} -returnCodes error -match glob -result {*line 3*expected 2 columns*found 1*}

test read-decreasing {decreasing frequencies are refused} -body {
    noise::read_spectrum [case_file noise_decreasing.dat]
} -returnCodes error -match glob -result {*line 3*does not increase*}

test read-repeated {a repeated frequency is refused} -body {
    noise::read_spectrum [case_file noise_repeated.dat]
} -returnCodes error -match glob -result {*line 3*does not increase*}

test read-zero-freq {a zero frequency is refused} -body {
    noise::read_spectrum [case_file noise_zero_freq.dat]
} -returnCodes error -match glob -result {*line 1*not positive*}

test read-zero-density {a zero density is refused} -body {
    noise::read_spectrum [case_file noise_zero_density.dat]
} -returnCodes error -match glob -result {*line 2*density*not positive*}

test read-negative-density {a negative density is refused} -body {
    noise::read_spectrum [case_file noise_negative_density.dat]
} -returnCodes error -match glob -result {*line 2*density*not positive*}

test read-two-vectors {a file of two vectors is refused} -body {
    noise::read_spectrum [case_file noise_two_vectors.dat]
} -returnCodes error -match glob -result {*line 1*expected 2 columns*found 4*}

test read-header {a header line is refused} -body {
    noise::read_spectrum [case_file noise_header.dat]
} -returnCodes error -match glob -result {*line 1*not a decimal number*}

test nf_at-garbled {nf_at passes a garbled spectrum's error on} -body {
    noise::nf_at [case_file noise_truncated.dat] 1.5e9
} -returnCodes error -match glob -result {*expected 2 columns*}

# Matched 3 dB pad from ngspice
foreach celsius {27 -40 85} {
    test pad-held-$celsius "the pad held at 290 K reads 3.01 dB with the circuit at $celsius C" -body {
        within [pad_figures noise_pad_3db.sp $celsius] $pad_db 0.02
    } -result ok
}

# Instance temperature trap
# This ngspice adds tnom (27) to the kelvin temperature of a resistor given
# temp=, so 16.85 C makes noise at 317 K and the pad reads 3.40 dB. The
# benches hold 290 K through dtemp for that reason.
test pad-instance-temp {an instance temp= of 16.85 C reads 3.40 dB in this ngspice} -body {
    within [pad_figures noise_pad_3db_instance_temp.sp 27] [expr {$pad_db + 10.0 * log10(317.0 / 290.0)}] 0.02
} -result ok

test pad-ambient-290k {the pad at a circuit temperature of 290 K reads 3.01 dB} -body {
    within [pad_figures noise_pad_3db_ambient.sp 16.85] $pad_db 0.02
} -result ok

foreach celsius {-40 85} {
    set expected [expr {10.0 * log10(2.0 * ($celsius + 273.15) / 290.0)}]
    test pad-ambient-$celsius "the pad following the circuit at $celsius C reads [format %.2f $expected] dB" -body {
        within [pad_figures noise_pad_3db_ambient.sp $celsius] $expected 0.02
    } -result ok
}

set failed $::tcltest::numTests(Failed)
cleanupTests
if {$failed > 0} {
    exit 1
}
