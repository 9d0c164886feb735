# Bench helpers

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root trim procedure.tcl]
source [file join $root trim tester.tcl]
source [file join $root measure noise.tcl]

namespace eval bench {
    variable root $::root
    variable tester_vdd 1.2
    variable tester_temp 27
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
    # Go straight to gmin stepping, because the direct Newton iteration of the operating
    # point fails on the extracted core at 27 and 85 C and costs three times as long
    puts $deck ".option noopiter"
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

proc bench::figure {name value} {
    puts [format "%s = %.6g" $name $value]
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
