# Trim testbench

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches bench.tcl]

namespace eval bench {
    variable residual_codes {16 31 47}
}

proc bench::table_path {} {
    variable root
    return [file join $root benches nominal_table.tcl]
}

proc bench::read_table {} {
    set path [table_path]
    if {![file readable $path]} {
        error "nominal band table $path is missing, run make trim"
    }
    set table [namespace eval ::table [list source $path]]
    if {![dict exists $table codes] || [llength [dict get $table codes]] != [llength [trim::band_centres]]} {
        error "nominal band table $path has no code for each band"
    }
    return $table
}

proc bench::write_table {path result} {
    set file [open $path w]
    puts $file "# Nominal band table"
    puts $file "# Written by benches/trim.tcl (make trim) from the typical schematic at 1.2 V and 27 C. Do not edit."
    puts $file [list dict create codes [dict get $result codes]]
    close $file
}

# Worst of each figure over the bands
# Each band is a dict of gain, nf, s11, error, untrimmed and drift, in dB and
# MHz. Errors and drift count by magnitude.
proc bench::rollup {bands} {
    if {[llength $bands] == 0} {
        error "no bands to roll up"
    }
    set worst [dict create gain_db Inf nf_db -Inf s11_db -Inf band_error_mhz 0.0 \
        untrimmed_error_mhz 0.0 drift_mhz 0.0]
    foreach band $bands {
        foreach key {gain nf s11 error untrimmed drift} {
            if {![dict exists $band $key] || ![trim::is_finite [dict get $band $key]]} {
                error "band $band has no finite $key"
            }
        }
        dict set worst gain_db [expr {min([dict get $worst gain_db], [dict get $band gain])}]
        dict set worst nf_db [expr {max([dict get $worst nf_db], [dict get $band nf])}]
        dict set worst s11_db [expr {max([dict get $worst s11_db], [dict get $band s11])}]
        foreach {figure key} {band_error_mhz error untrimmed_error_mhz untrimmed drift_mhz drift} {
            dict set worst $figure [expr {max([dict get $worst $figure], abs([dict get $band $key]))}]
        }
    }
    return $worst
}

proc bench::run {} {
    variable residual_codes

    set header [env SIGNOFF_HEADER]
    set netlist [env SIGNOFF_NETLIST]
    set dir [env SIGNOFF_DIR]
    set vdd [env SIGNOFF_VDD]
    set temp [env SIGNOFF_TEMP]
    set writing [expr {[info exists ::env(TRIM_TABLE)] && $::env(TRIM_TABLE) ne ""}]

    set deck [file join $dir trim.sp]
    write_deck $deck $header $netlist $vdd
    puts "trim: session on $deck"
    set handle [tester::open $deck -dir $dir -init [osdi_lines]]

    # Trim at the tester's supply and temperature
    set result [trim_part $handle]
    set codes [dict get $result codes]

    # Check the line between the two trim codes
    set a [dict get $result a]
    set b [dict get $result b]
    foreach code $residual_codes {
        set predicted [expr {1.0 / sqrt($a + $b * $code)}]
        set measured [fine_peak $handle $code $predicted]
        figure fit_residual_${code}_mhz [expr {($measured - $predicted) / 1e6}]
    }

    # Check the production fit against the sweep maximum
    set bias_most 0.0
    foreach code [dict get $result measured_codes] fitted [dict get $result f_code] {
        set bias [expr {($fitted - [fine_peak $handle $code $fitted]) / 1e6}]
        set bias_most [expr {max($bias_most, abs($bias))}]
    }
    figure fit_bias_mhz $bias_most

    # Take each band's peak at the tester's conditions
    set trim_peaks {}
    foreach centre [trim::band_centres] code $codes {
        lappend trim_peaks [fine_peak $handle $code $centre]
    }

    # Measure the ends of the range
    foreach code {0 63} {
        set predicted [expr {1.0 / sqrt($a + $b * $code)}]
        figure range_code${code}_ghz [expr {[fine_peak $handle $code $predicted] / 1e9}]
    }

    if {$writing} {
        write_table $::env(TRIM_TABLE) $result
        puts "trim: wrote $::env(TRIM_TABLE)"
        set nominal $codes
    } else {
        set nominal [dict get [read_table] codes]
    }

    # Measure at the corner with the codes held
    set report [conditions $handle $vdd $temp]
    puts "trim: measuring at $vdd V and $temp C"
    set bands {}
    puts [format "%-5s %-10s %-5s %-10s %-9s %-9s %-9s %-9s %-9s" band centre code peak error gain nf s11 untrimmed]
    foreach centre [trim::band_centres] code $codes nominal_code $nominal trim_peak $trim_peaks index {0 1 2 3 4 5 6 7} {
        check_code $handle $code [dict get $report vdd]
        set peak [fine_peak $handle $code $centre]
        set error [expr {($peak - $centre) / 1e6}]
        lassign [band_response $handle $code $centre] gain s11
        set nf [noise_figure $handle $code $centre]
        if {$nominal_code == $code} {
            set untrimmed $error
        } else {
            set predicted [expr {1.0 / sqrt($a + $b * $nominal_code)}]
            set untrimmed [expr {([fine_peak $handle $nominal_code $predicted] - $centre) / 1e6}]
        }
        puts [format "%-5d %-10.4f %-5d %-10.4f %-9.1f %-9.2f %-9.2f %-9.2f %-9.1f" \
            $index [expr {$centre / 1e9}] $code [expr {$peak / 1e9}] $error $gain $nf $s11 $untrimmed]
        lappend bands [dict create gain $gain nf $nf s11 $s11 error $error untrimmed $untrimmed \
            drift [expr {($peak - $trim_peak) / 1e6}]]
    }
    tester::close $handle

    dict for {name value} [rollup $bands] {
        figure $name $value
    }
}

if {[file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {bench::run} message]} {
        puts stderr "trim: $message"
        exit 1
    }
}
