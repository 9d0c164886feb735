# Linearity testbench

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches bench.tcl]
source [file join $root measure linearity.tcl]

namespace eval record {
    variable time_step 5e-12
    variable two_tone_settle 10e-9
    variable two_tone_window 50e-9

    # Keep the single-tone runs short, because signoff stops a command after
    # 30 minutes. The window is the whole number of periods nearest 8 ns,
    # and the step is trimmed so that the window is a whole number of steps.
    variable one_tone_settle 5e-9
    variable one_tone_window 8e-9

    # Tones on the 20 MHz grid next to the band 0 centre (5.0625 GHz), so
    # that the 50 ns window holds whole periods of both tones and of both
    # third-order products. The pair is centred 7.5 MHz above the band centre.
    variable tone_low 5.06e9
    variable tone_high 5.08e9

    variable two_tone_levels {-40 -37 -34 -31 -28 -25 -22 -19 -16 -13 -10 -7 -4 -1}
    variable one_tone_levels {-40 -30 -20 -14 -10 -8 -7 -6 -5 -4 -2 0}
    variable bands {0 7}
}

# Find one bank unit drain for each bit
# Every bank switch finger is an sg13_lv_nmos of l=0.13u in novalna_core, two
# to a unit on a shared drain, whose gate net meets an rppd with a code pin at
# its other end, which names the bit. Its drain is the diffusion net, other
# than vss, that meets a cap_cmim on the tank. Magic may list drain and source
# either way round, so both are tried. The first drain by name is taken for
# each bit.
proc record::bank_drains {path} {
    if {![file readable $path]} {
        error "extracted netlist $path cannot be read"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    regsub -all {\n\+} $text { } text

    # Collect switches, gate feeds and tank capacitors
    set inside 0
    set switches {}
    set feeds {}
    set tank_plates {}
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} [string tolower $line]]
        if {[lindex $fields 0] eq ".subckt"} {
            set inside [expr {[lindex $fields 1] eq "novalna_core"}]
            continue
        }
        if {[lindex $fields 0] eq ".ends" || !$inside} {
            continue
        }
        if {[lindex $fields 5] eq "sg13_lv_nmos" && "l=0.13u" in $fields} {
            lappend switches [lrange $fields 1 3]
        } elseif {[lindex $fields 4] eq "rppd"} {
            lappend feeds [lrange $fields 1 2]
        } elseif {[lindex $fields 3] eq "cap_cmim"} {
            lassign [lrange $fields 1 2] plus minus
            if {$plus eq "tank"} {
                lappend tank_plates $minus
            } elseif {$minus eq "tank"} {
                lappend tank_plates $plus
            }
        }
    }

    # Name each switch's bit and drain
    set drains [dict create]
    set counts [dict create]
    foreach switch $switches {
        lassign $switch first gate second
        set bits {}
        foreach feed $feeds {
            lassign $feed a b
            if {$a eq $gate && [regexp {^code([0-5])$} $b -> bit]} {
                lappend bits $bit
            } elseif {$b eq $gate && [regexp {^code([0-5])$} $a -> bit]} {
                lappend bits $bit
            }
        }
        set nets {}
        foreach net [list $first $second] {
            if {$net ne "vss" && $net in $tank_plates} {
                lappend nets $net
            }
        }
        if {[llength $bits] == 0} {
            continue
        }
        if {[llength $bits] != 1 || [llength $nets] != 1} {
            error "bank switch on gate $gate has bits {$bits} and drains {$nets}, expected one of each"
        }
        set bit [lindex $bits 0]
        dict incr counts $bit
        dict lappend drains $bit [lindex $nets 0]
    }

    # Check two fingers a unit and the binary weights
    set chosen [dict create]
    for {set bit 0} {$bit < 6} {incr bit} {
        set units [expr {[dict exists $drains $bit] ? [llength [lsort -unique [dict get $drains $bit]]] : 0}]
        set fingers [expr {[dict exists $counts $bit] ? [dict get $counts $bit] : 0}]
        if {$units != (1 << $bit) || $fingers != 2 * $units} {
            error "bit $bit has $units bank units and $fingers switch fingers in $path, [expr {1 << $bit}] units of two were expected"
        }
        dict set chosen $bit [lindex [lsort [dict get $drains $bit]] 0]
    }
    return $chosen
}

# Write the tone deck
# ngspice cannot add an element to a loaded circuit and one source carries
# one sine, so the tones run in their own deck, the session deck with vrf
# split into two sources in series. KLU cuts the transient time by
# about 40 % on this netlist, and only the nodes read here are saved.
# At the default vntol and reltol the third-order product at -40 dBm sits on
# a floor near -120 dBm, 5 dB above the level that tighter settings and a
# 2.5 ps step agree on within 0.05 dB, so both are tightened.
proc record::write_tone_deck {path header netlist vdd drains} {
    set saves {v(rf_out) v(vsup) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)}
    foreach net [dict values $drains] {
        lappend saves "v(xdut.xcore.$net)"
    }
    bench::write_deck $path $header $netlist $vdd {} [list \
        "vrf src tone_mid dc 0 ac 1 sin(0 0 1e9)" \
        "vrf2 tone_mid 0 dc 0 sin(0 0 1e9)" \
        ".options klu reltol=1e-4 vntol=1e-9 abstol=1e-14" \
        ".save $saves"]
}

# Run one transient with up to two tones
# Returns the phasors of rf_out at the given frequencies and the extremes of
# each bank drain, both over the window after the settling time.
proc record::run_tones {handle name tones frequencies settle window step drains} {
    # Set both sources, a missing second tone at zero
    set lines {}
    foreach source {vrf vrf2} tone [lrange [concat $tones {{0 1e9}}] 0 1] {
        lassign $tone amplitude frequency
        lappend lines [format "alter @%s\[sin\] = \[ 0 %.10g %.10g \]" $source $amplitude $frequency]
    }

    # Resample to the uniform step and write each vector
    set stop [expr {$settle + $window}]
    lappend lines "destroy all" "set numdgt=15" \
        [format "tran %.15g %.15g 0 %.15g" $step $stop $step] \
        "linearize v(rf_out) [join [lmap net [dict values $drains] {string cat v(xdut.xcore.$net)}]]" \
        "wrdata ${name}_rf_out.dat v(rf_out)"
    dict for {bit net} $drains {
        lappend lines "wrdata ${name}_drain$bit.dat v(xdut.xcore.$net)"
    }
    set dir [tester::session_dir $handle]
    foreach path [glob -nocomplain -directory $dir ${name}_*.dat] {
        file delete $path
    }
    tester::analyse $handle $lines

    # Read the window
    set phasors [linearity::tone_phasors [file join $dir ${name}_rf_out.dat] $frequencies $settle $stop]
    set extremes [dict create]
    dict for {bit net} $drains {
        dict set extremes $bit [window_extremes [file join $dir ${name}_drain$bit.dat] $settle $stop]
    }
    return [list $phasors $extremes]
}

# Window of whole periods and its step
# Returns settle, window and step, with the settling time rounded to whole
# steps so that the window starts on a sample.
proc record::one_tone_timing {frequency} {
    variable time_step
    variable one_tone_settle
    variable one_tone_window
    set window [expr {round($one_tone_window * $frequency) / $frequency}]
    set step [expr {$window / round($window / $time_step)}]
    set settle [expr {round($one_tone_settle / $step) * $step}]
    return [list $settle $window $step]
}

proc record::window_extremes {path t_start t_stop} {
    lassign [linearity::read_wave $path] times values
    set low Inf
    set high -Inf
    foreach time $times value $values {
        if {$time >= $t_start && $time < $t_stop} {
            set low [expr {min($low, $value)}]
            set high [expr {max($high, $value)}]
        }
    }
    if {$low == Inf} {
        error "$path holds no sample from $t_start to $t_stop s"
    }
    return [list $low $high]
}

# Output level on the source's reference
# The output amplitude is converted as an EMF, so the level minus the input
# power is the datasheet's gain from the source EMF.
proc record::level_dbm {phasor} {
    lassign $phasor re im
    return [linearity::dbm_from_emf [expr {hypot($re, $im)}]]
}

# Lowest and highest drain of the off units at one code
proc record::off_range {code extremes} {
    set low Inf
    set high -Inf
    dict for {bit pair} $extremes {
        if {!(($code >> $bit) & 1)} {
            set low [expr {min($low, [lindex $pair 0])}]
            set high [expr {max($high, [lindex $pair 1])}]
        }
    }
    return [format "%-10.4f %-10.4f" $low $high]
}

# Extremes of the off units at one code
proc record::off_drains {label code extremes drains} {
    set rows {}
    dict for {bit net} $drains {
        if {($code >> $bit) & 1} {
            continue
        }
        lassign [dict get $extremes $bit] low high
        puts [format "%-14s %-5d %-4d %-22s %-9.4f %-9.4f" $label $code $bit $net $low $high]
        lappend rows [list $low $high]
    }
    if {[llength $rows] == 0} {
        error "code $code leaves no bank bit off"
    }
    return $rows
}

proc record::run {} {
    variable tone_low
    variable tone_high
    variable time_step
    variable two_tone_settle
    variable two_tone_window
    variable two_tone_levels
    variable one_tone_levels
    variable bands

    set header [bench::env SIGNOFF_HEADER]
    set netlist [bench::env SIGNOFF_NETLIST]
    set dir [bench::env SIGNOFF_DIR]
    set vdd [bench::env SIGNOFF_VDD]
    set temp [bench::env SIGNOFF_TEMP]
    set started [clock milliseconds]

    set drains [bank_drains $netlist]
    puts "linearity: one bank drain for each bit, [join [lmap {bit net} $drains {string cat $bit=$net}] {, }]"

    # Trim at the tester's supply and temperature
    set deck [file join $dir trim.sp]
    bench::write_deck $deck $header $netlist $vdd
    puts "linearity: trim session on $deck"
    set handle [tester::open $deck -dir $dir -init [bench::osdi_lines]]
    set codes [dict get [bench::trim_part $handle] codes]
    tester::close $handle
    puts "linearity: band codes $codes"

    # Open the tone session at the corner
    set deck [file join $dir tones.sp]
    write_tone_deck $deck $header $netlist $vdd $drains
    puts "linearity: tone session on $deck"
    set handle [tester::open $deck -dir $dir -init [bench::osdi_lines]]
    set report [bench::conditions $handle $vdd $temp]
    puts "linearity: measuring at $vdd V and $temp C"
    set off_rows {}

    # Sweep two tones at band 0
    set code [lindex $codes 0]
    bench::check_code $handle $code [dict get $report vdd]
    set im3_low [expr {2.0 * $tone_low - $tone_high}]
    set im3_high [expr {2.0 * $tone_high - $tone_low}]
    puts [format "linearity: two tones at %.4f and %.4f GHz, code %d" [expr {$tone_low / 1e9}] [expr {$tone_high / 1e9}] $code]
    puts [format "%-9s %-10s %-10s %-10s %-10s %-10s %-10s %-10s %-7s" pin_dbm fund_low fund_high im3_low im3_high gain_db off_min_v off_max_v seconds]
    set lower_points {}
    set upper_points {}
    foreach pin $two_tone_levels {
        set begun [clock milliseconds]
        set amplitude [linearity::emf_from_dbm $pin]
        lassign [run_tones $handle two_tone [list [list $amplitude $tone_low] [list $amplitude $tone_high]] \
            [list $tone_low $tone_high $im3_low $im3_high] $two_tone_settle $two_tone_window $time_step $drains] \
            phasors extremes
        lassign [lmap phasor $phasors {level_dbm $phasor}] fund_low fund_high product_low product_high
        puts [format "%-9.2f %-10.3f %-10.3f %-10.3f %-10.3f %-10.3f %s %-7.0f" $pin $fund_low $fund_high \
            $product_low $product_high [expr {$fund_low - $pin}] [off_range $code $extremes] \
            [expr {([clock milliseconds] - $begun) / 1e3}]]
        lappend lower_points [list $pin $fund_low $product_low]
        lappend upper_points [list $pin $fund_high $product_high]
    }
    puts [format "%-14s %-5s %-4s %-22s %-9s %-9s" sweep code bit drain min_v max_v]
    lappend off_rows {*}[off_drains two_tone $code $extremes $drains]

    # Take the lower of the two intercepts
    set lower [linearity::iip3 $lower_points]
    set upper [linearity::iip3 $upper_points]
    foreach side {lower upper} fit [list $lower $upper] {
        puts [format "linearity: %s product, iip3 %.2f dBm from %.1f dBm, fund slope %.3f, im3 slope %.3f" \
            $side [dict get $fit iip3_dbm] [dict get $fit pin_dbm] [dict get $fit fund_slope] [dict get $fit im3_slope]]
    }
    bench::figure iip3_transistor_dbm [expr {min([dict get $lower iip3_dbm], [dict get $upper iip3_dbm])}]

    # Sweep one tone at each band centre
    set p1db_figures {}
    foreach band $bands {
        set code [lindex $codes $band]
        set centre [lindex [trim::band_centres] $band]
        bench::check_code $handle $code [dict get $report vdd]
        puts [format "linearity: one tone at %.4f GHz, band %d, code %d" [expr {$centre / 1e9}] $band $code]
        puts [format "%-9s %-10s %-10s %-10s %-10s %-7s" pin_dbm pout_dbm gain_db off_min_v off_max_v seconds]
        set points {}
        foreach pin $one_tone_levels {
            set begun [clock milliseconds]
            lassign [run_tones $handle one_tone [list [list [linearity::emf_from_dbm $pin] $centre]] \
                [list $centre] {*}[one_tone_timing $centre] $drains] phasors extremes
            set pout [level_dbm [lindex $phasors 0]]
            puts [format "%-9.2f %-10.3f %-10.3f %s %-7.0f" $pin $pout [expr {$pout - $pin}] \
                [off_range $code $extremes] [expr {([clock milliseconds] - $begun) / 1e3}]]
            lappend points [list $pin $pout]
        }
        puts [format "%-14s %-5s %-4s %-22s %-9s %-9s" sweep code bit drain min_v max_v]
        lappend off_rows {*}[off_drains band$band $code $extremes $drains]
        lappend p1db_figures p1db_band${band}_dbm [linearity::p1db $points]
    }
    tester::close $handle

    foreach {name value} $p1db_figures {
        bench::figure $name $value
    }
    bench::figure off_drain_min_v [tcl::mathfunc::min {*}[lmap row $off_rows {lindex $row 0}]]
    bench::figure off_drain_max_v [tcl::mathfunc::max {*}[lmap row $off_rows {lindex $row 1}]]
    puts [format "linearity: record took %.0f s" [expr {([clock milliseconds] - $started) / 1e3}]]
}

if {[file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {record::run} message]} {
        puts stderr "linearity: $message"
        exit 1
    }
}
