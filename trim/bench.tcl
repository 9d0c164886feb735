# Trim testbench

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root trim procedure.tcl]
source [file join $root trim tester.tcl]
source [file join $root measure noise.tcl]

namespace eval bench {
    variable root $::root
    variable tester_vdd 1.2
    variable tester_temp 27
    variable residual_codes {16 31 47}
}

proc bench::env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "environment variable $name is not set"
    }
    return $::env($name)
}

# Write the session deck
# The code pins follow the source vcode, and their high level follows vsup, so
# that the tester sets both by alter and never resets the session.
proc bench::write_deck {path header netlist vdd {control {}} {source {{vrf src 0 dc 0 ac 1}}}} {
    variable root
    set deck [open $path w]
    puts $deck "novalna trim session"
    puts $deck ".include $header"
    puts $deck ".include $netlist"
    puts $deck ".include [file join $root circuits novalna.spice]"
    puts $deck ".include [file join $root benches fixture.spice]"
    foreach line $source {
        puts $deck $line
    }
    puts $deck "vsup vsup 0 dc $vdd"
    puts $deck "vcode code_value 0 dc 32"
    puts $deck "biref iref 0 i=50u*(temper+273.15)/300.15"
    puts $deck [join [code_drivers] \n]
    if {[llength $control]} {
        puts $deck ".control"
        puts $deck [join $control \n]
        puts $deck ".endc"
    }
    puts $deck ".end"
    close $deck
}

# Code and mode pin drivers
# Each code pin follows its bit of the source vcode at the level of vsup, and
# high_gain follows vmode, which stays at 1 for high gain.
proc bench::code_drivers {} {
    set lines {}
    for {set bit 5} {$bit >= 0} {incr bit -1} {
        set weight [expr {1 << $bit}]
        lappend lines "bcode$bit code${bit}_drv 0 v=v(vsup)*(floor(v(code_value)/$weight)-2*floor(v(code_value)/[expr {2 * $weight}]))"
    }
    lappend lines "vmode mode_value 0 dc 1"
    lappend lines "bhigh_gain high_gain_drv 0 v=v(vsup)*v(mode_value)"
    return $lines
}

proc bench::osdi_lines {} {
    set folder [file join [env PDK_ROOT] ihp-sg13g2 libs.tech ngspice osdi]
    set lines {}
    foreach name {psp103.osdi psp103_nqs.osdi r3_cmc.osdi mosvar.osdi} {
        set path [file join $folder $name]
        if {![file readable $path]} {
            error "OSDI model $path is missing"
        }
        lappend lines "osdi $path"
    }
    return $lines
}

# Set supply and temperature of the session
# The source resistor is held at 290 K through its dtemp.
proc bench::conditions {handle vdd temp} {
    set report [tester::conditions $handle $vdd $temp [list "alter rsrc dtemp=[expr {16.85 - $temp}]"]]
    puts "trim: ngspice reports [dict get $report temp] C and [dict get $report vdd] V"
    return $report
}

# Check the code pins at one code
proc bench::check_code {handle code supply} {
    set output [tester::analyse $handle [list [tester::set_code $code] op \
        "print v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)"]]
    set read 0
    for {set bit 5} {$bit >= 0} {incr bit -1} {
        if {![regexp -line "^v\\(code$bit\\) = (\\S+)\$" $output -> level] || ![trim::is_finite $level]} {
            error "ngspice printed no level for code pin $bit:\n$output"
        }
        if {$level > 0.9 * $supply} {
            incr read [expr {1 << $bit}]
        } elseif {$level > 0.1 * $supply} {
            error "code pin $bit sits at $level V, between the rails"
        }
    }
    if {$read != $code} {
        error "code pins read $read after setting code $code"
    }
    return $read
}

# Peak of a noiseless sweep
# The coarse sweep finds the maximum, the fine one resolves it, and a
# parabola through the three highest fine points gives the frequency.
proc bench::fine_peak {handle code centre} {
    set coarse [tester::sweep $handle $code [expr {$centre - 0.6e9}] [expr {$centre + 0.6e9}] 49]
    set best [lindex [trim::max_point $coarse] 0]
    if {$best == 0 || $best == [llength $coarse] - 1} {
        error "code $code has no gain peak within 0.6 GHz of [format %.4f [expr {$centre / 1e9}]] GHz"
    }
    set middle [lindex $coarse $best 0]
    set fine [tester::sweep $handle $code [expr {$middle - 30e6}] [expr {$middle + 30e6}] 31]
    lassign [trim::max_point $fine] index
    if {$index == 0 || $index == [llength $fine] - 1} {
        error "code $code peak fell off the fine sweep near [format %.4f [expr {$middle / 1e9}]] GHz"
    }
    return [parabola_peak {*}[lrange $fine [expr {$index - 1}] [expr {$index + 1}]]]
}

# Vertex of the parabola through three equally spaced points
proc bench::parabola_peak {left middle right} {
    lassign $left f1 g1
    lassign $middle f2 g2
    lassign $right f3 g3
    set curvature [expr {$g1 - 2.0 * $g2 + $g3}]
    if {!($curvature < 0.0)} {
        error "sweep is not peaked at [format %.4f [expr {$f2 / 1e9}]] GHz"
    }
    return [expr {$f2 + 0.5 * ($f3 - $f2) * ($g1 - $g3) / $curvature}]
}

# Run analyses at one code into a fresh output file
proc bench::run_at_code {handle code name lines} {
    set path [file join [tester::session_dir $handle] $name]
    file delete $path
    tester::analyse $handle [list [tester::set_code $code] {*}$lines]
    return $path
}

# Gain at the centre and worst S11 across one band
proc bench::band_response {handle code centre} {
    set path [run_at_code $handle $code band.txt [list \
        [format "ac lin 11 %.10g %.10g" [expr {$centre - 62.5e6}] [expr {$centre + 62.5e6}]] \
        "let zin = v(rf_pin)/i(vsense)" \
        "let s11 = db((zin-50)/(zin+50))" \
        "wrdata band.txt vdb(rf_out) s11"]]
    set rows [read_columns $path 4 11]
    set gain [lindex $rows 5 1]
    set s11 [lindex $rows 0 3]
    foreach row $rows {
        if {[lindex $row 3] > $s11} {
            set s11 [lindex $row 3]
        }
    }
    return [list $gain $s11]
}

proc bench::read_columns {path columns count} {
    if {![file exists $path]} {
        error "ngspice wrote no file $path"
    }
    set file [open $path r]
    set rows {}
    foreach line [split [read $file] \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {[llength $line] != $columns} {
            close $file
            error "$path has an unexpected line: $line"
        }
        foreach value $line {
            if {![trim::is_finite $value]} {
                close $file
                error "$path has a value that is not a finite number: $line"
            }
        }
        lappend rows $line
    }
    close $file
    if {[llength $rows] != $count} {
        error "$path has [llength $rows] rows, $count were expected"
    }
    return $rows
}

# Noise figure at one frequency
proc bench::noise_figure {handle code centre} {
    set path [run_at_code $handle $code noise.txt [list \
        [format "noise v(rf_out) vrf lin 3 %.10g %.10g" [expr {$centre - 1e6}] [expr {$centre + 1e6}]] \
        "setplot previous" \
        "wrdata noise.txt inoise_spectrum"]]
    return [noise::nf_at $path $centre]
}

proc bench::table_path {} {
    variable root
    return [file join $root trim nominal_table.tcl]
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
    puts $file "# Written by trim/bench.tcl (make trim) from the typical schematic at 1.2 V and 27 C. Do not edit."
    puts $file [list dict create codes [dict get $result codes]]
    close $file
}

proc bench::figure {name value} {
    puts [format "%s = %.6g" $name $value]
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

# Trim a part at the tester's supply and temperature
# Returns the procedure's result, and fails when the part is rejected.
proc bench::trim_part {handle} {
    variable tester_vdd
    variable tester_temp
    conditions $handle $tester_vdd $tester_temp
    puts "trim: procedure at $tester_vdd V and $tester_temp C"
    set result [trim::procedure [tester::bind $handle]]
    puts "trim: [dict get $result status], [dict get $result reason]"
    if {[llength [dict get $result codes]] == 0} {
        error "trim rejected the part: [dict get $result reason]"
    }
    return $result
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
