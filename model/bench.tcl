# Model testbench

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches bench.tcl]
source [file join $root measure linearity.tcl]

namespace eval model {
    variable root $::root

    # Block runs over the model's band
    variable grid_start 3.5e9
    variable grid_stop 7.5e9
    variable grid_points 161

    # Tone sweeps through the model
    variable coarse_start 3.6e9
    variable coarse_stop 7.4e9
    variable coarse_step 25e6
    variable fine_span 30e6
    variable fine_step 2e6

    # Transistor two-tone run for the cubic term
    variable tone_spacing 50e6
    variable tone_dbm -20
    variable settle 5e-9
    variable gain_code 32

    # Two-tone power sweep through the model, dBm per tone
    variable sweep_dbm {}
    for {set dbm -40} {$dbm <= 10} {incr dbm 2} {
        lappend sweep_dbm $dbm
    }
    variable iip3_tolerance 0.1

    # Fixture parts that the block runs share with every bench
    variable fixture_parts {lpkg rpkg riref ciref rcode5 rcode4 rcode3 rcode2 rcode1 rcode0 rhigh_gain
        rmix cmix xesdp xesdn}
}

# Complex arithmetic on {re im} pairs
proc model::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc model::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set m [expr {$br * $br + $bi * $bi}]
    if {!($m > 0.0)} {
        error "division by a complex zero"
    }
    return [list [expr {($ar * $br + $ai * $bi) / $m}] [expr {($ai * $br - $ar * $bi) / $m}]]
}

proc model::csub {a b} {
    return [list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]]
}

proc model::cneg {a} {
    return [list [expr {-[lindex $a 0]}] [expr {-[lindex $a 1]}]]
}

# Value of a SPICE number with its scale suffix
proc model::spice_value {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    set lower [string tolower $text]
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?[a-z]*$} $lower -> number suffix]} {
        error "\"$text\" is not a SPICE number"
    }
    set value [expr {double($number)}]
    if {$suffix ne ""} {
        set value [expr {$value * [dict get $scales $suffix]}]
    }
    return $value
}

# Lines of a SPICE file whose first word is one of the names
proc model::spice_lines {path names} {
    if {![file readable $path]} {
        error "$path cannot be read"
    }
    set file [open $path r]
    set text [read $file]
    close $file
    set found [dict create]
    foreach line [split $text \n] {
        set name [string tolower [lindex [string trim $line] 0]]
        if {$name in $names} {
            if {[dict exists $found $name]} {
                error "$path has two lines for $name"
            }
            dict set found $name [string trim $line]
        }
    }
    set lines {}
    foreach name $names {
        if {![dict exists $found $name]} {
            error "$path has no line for $name"
        }
        lappend lines [dict get $found $name]
    }
    return $lines
}

# Element values of the top cell and the fixture
# Lt, its drawn loop and Le are read from the top cell, the source, block and
# mixer from the fixture, so the model follows the circuit as it stands.
proc model::circuit_values {} {
    variable root
    lassign [spice_lines [file join $root circuits novalna.spice] {xlt lloop xle}] lt loop le
    lassign [spice_lines [file join $root benches fixture.spice] {rsrc cblk rmix}] rsrc cblk rmix
    set values [dict create]
    foreach {key line pattern} [list \
        l_tank $lt {^xlt\s+\S+\s+\S+\s+\S+\s+inductor\s+l=(\S+)$} \
        l_loop $loop {^lloop\s+\S+\s+\S+\s+(\S+)$} \
        l_choke $le {^xle\s+\S+\s+\S+\s+\S+\s+inductor\s+l=(\S+)$} \
        r_source $rsrc {^rsrc\s+\S+\s+\S+\s+(\S+)(?:\s+dtemp=\S+)?$} \
        c_block $cblk {^cblk\s+\S+\s+\S+\s+(\S+)$} \
        r_mixer $rmix {^rmix\s+\S+\s+\S+\s+(\S+)(?:\s+noisy=0)?$}] {
        if {![regexp -nocase $pattern $line -> text]} {
            error "cannot read $key from \"$line\""
        }
        dict set values $key [spice_value $text]
    }
    return $values
}

# Write the block deck
# The core alone, with the fixture's supply, reference and code pins and the
# mixer, and two RF ports behind 1 uF, at the emitter (rf_in) and at the
# collector (tank). The DC feeds pass through Le and Lt, so the bias point is
# the circuit's, behind 1 mH so that they are open at RF. Lt's feed starts
# from the ideal supply so that its end capacitances stay off the core's vdd.
# The ESD pair sits alone on its own pin. Values of 1 F and 1 H made the AC
# solution of this extraction wrong by 1 to 2 degrees.
proc model::write_block_deck {path header netlist vdd values} {
    variable root
    variable fixture_parts
    set deck [open $path w]
    puts $deck "novalna model block runs"
    puts $deck ".include $header"
    puts $deck ".include $netlist"
    puts $deck ".include [file join $root circuits inductor.spice]"
    puts $deck [join [spice_lines [file join $root benches fixture.spice] $fixture_parts] \n]
    puts $deck "vsup vsup 0 dc $vdd"
    puts $deck "vcode code_value 0 dc 0"
    puts $deck "biref iref 0 i=50u*(temper+273.15)/300.15"
    puts $deck [join [bench::code_drivers] \n]
    puts $deck "xcore rf_in tank rf_out code5 code4 code3 code2 code1 code0 high_gain iref vdd_chip 0 novalna_core"
    puts $deck "lchoke rf_in choke_dc 1m"
    puts $deck "xle choke_dc 0 0 inductor l=[dict get $values l_choke]"
    puts $deck "ltank tank tank_dc 1m"
    puts $deck "vfeed vsup feed 0"
    puts $deck "xlt feed tank_dc 0 inductor l=[dict get $values l_tank]"
    puts $deck "vport1 port1 0 dc 0 ac 0"
    puts $deck "cport1 port1 rf_in 1u"
    puts $deck "vport2 port2 0 dc 0 ac 0"
    puts $deck "cport2 port2 tank 1u"
    puts $deck "isupply 0 vdd_chip dc 0 ac 0"
    puts $deck "vesd rf_pin 0 dc 0 ac 0"
    puts $deck ".end"
    close $deck
}

# Read an AC output file of complex vectors
# Returns one list a vector, each a list of {re im} over the frequencies.
proc model::read_complex {path vectors frequencies} {
    set rows [bench::read_columns $path [expr {3 * $vectors}] [llength $frequencies]]
    set columns {}
    for {set v 0} {$v < $vectors} {incr v} {
        set column {}
        foreach row $rows f $frequencies {
            if {abs([lindex $row [expr {3 * $v}]] - $f) > 1e-6 * $f} {
                error "$path lists [lindex $row [expr {3 * $v}]] Hz where $f Hz was expected"
            }
            lappend column [list [lindex $row [expr {3 * $v + 1}]] [lindex $row [expr {3 * $v + 2}]]]
        }
        lappend columns $column
    }
    return $columns
}

proc model::frequencies {} {
    variable grid_start
    variable grid_stop
    variable grid_points
    set step [expr {($grid_stop - $grid_start) / ($grid_points - 1)}]
    set list {}
    for {set i 0} {$i < $grid_points} {incr i} {
        lappend list [expr {$grid_start + $i * $step}]
    }
    return $list
}

# Block runs on the core at the corner
# Port 1 driven with port 2 shorted gives ye = Y11 and gm = -Y21; port 2
# driven with port 1 shorted gives Y12, Y22 and n = v(rf_out)/v(tank). The
# feedback ratio is k = -Y12/Y11, and the fixed admittance at code 0 is
# Y22 - gm k, the collector's load with the feedback's share taken out.
proc model::block_runs {dir header netlist vdd temp values} {
    variable grid_start
    variable grid_stop
    variable grid_points
    set deck [file join $dir blocks.sp]
    write_block_deck $deck $header $netlist $vdd $values
    set handle [tester::open $deck -dir $dir -init [bench::osdi_lines]]
    set report [tester::conditions $handle $vdd $temp]
    puts "model: block runs, ngspice reports [dict get $report temp] C and [dict get $report vdd] V"

    # Bias point
    set output [tester::analyse $handle [list op "print i(vfeed) v(rf_in) v(tank)"]]
    set bias [dict create]
    foreach {key name} {feed i\\(vfeed\\) emitter v\\(rf_in\\) collector v\\(tank\\)} {
        if {![regexp -line "^$name = (\\S+)\$" $output -> value] || ![trim::is_finite $value]} {
            error "ngspice printed no $name at the bias point:\n$output"
        }
        dict set bias $key $value
    }
    set collector [dict get $bias feed]
    if {!($collector > 0.0)} {
        error "the input devices draw $collector A"
    }
    puts [format "model: collector current %.4f mA, emitter at %.4f V, collector at %.4f V" \
        [expr {$collector * 1e3}] [dict get $bias emitter] [dict get $bias collector]]

    set sweep [format "ac lin %d %.10g %.10g" $grid_points $grid_start $grid_stop]
    set runs [list "alter vesd dc=[dict get $bias emitter]" "alter vport1 ac=1" $sweep "wrdata emitter.txt i(vport1) i(vport2)" \
        "alter vport1 ac=0" "alter vport2 ac=1"]
    foreach code {0 1 2 4 8 16 32} {
        lappend runs [tester::set_code $code] $sweep "wrdata collector$code.txt i(vport1) i(vport2) v(rf_out)"
    }
    lappend runs "alter vport2 ac=0" [tester::set_code 0] "alter isupply ac=1" $sweep "wrdata supply.txt v(vdd_chip)" \
        "alter isupply ac=0" "alter vesd ac=1" $sweep "wrdata esd.txt i(vesd)"
    foreach name {emitter.txt supply.txt esd.txt collector0.txt collector1.txt collector2.txt collector4.txt \
            collector8.txt collector16.txt collector32.txt} {
        file delete [file join $dir $name]
    }
    set output [tester::analyse $handle $runs]
    set analyses [llength [regexp -all -inline -line {^Doing analysis at TEMP} $output]]
    tester::close $handle
    if {$analyses != 10} {
        error "ngspice ran $analyses of the 10 block analyses:\n$output"
    }

    # Admittances of the core
    set freqs [frequencies]
    lassign [read_complex [file join $dir emitter.txt] 2 $freqs] i1 i2
    set ye {}
    set gm {}
    foreach a $i1 b $i2 {
        lappend ye [cneg $a]
        lappend gm $b
    }
    lassign [read_complex [file join $dir collector0.txt] 3 $freqs] i1 i2 n
    set k {}
    set y22 {}
    set fixed {}
    foreach a $i1 b $i2 y $ye g $gm {
        set kf [cdiv $a $y]
        lappend k $kf
        lappend y22 [cneg $b]
        lappend fixed [csub [cneg $b] [cmul $g $kf]]
    }
    set bits {}
    foreach code {1 2 4 8 16 32} {
        lassign [read_complex [file join $dir collector$code.txt] 3 $freqs] a b
        set bit {}
        foreach value $b zero $y22 {
            lappend bit [csub [cneg $value] $zero]
        }
        lappend bits $bit
    }
    lassign [read_complex [file join $dir supply.txt] 1 $freqs] supply
    lassign [read_complex [file join $dir esd.txt] 1 $freqs] esd
    set yesd {}
    foreach value $esd {
        lappend yesd [cneg $value]
    }
    return [dict create temp [dict get $report temp] vdd [dict get $report vdd] collector $collector \
        frequencies $freqs ye $ye gm $gm k $k n $n fixed $fixed supply $supply esd $yesd bits $bits]
}

# Write the model's parameter file
proc model::write_parameters {path blocks values a3} {
    set file [open $path w]
    puts $file "# novalna model parameters, written by model/bench.tcl from block runs at one corner"
    puts $file [format "temperature_c %.6g" [dict get $blocks temp]]
    puts $file [format "supply_v %.6g" [dict get $blocks vdd]]
    puts $file [format "collector_a %.8g" [dict get $blocks collector]]
    foreach key {r_source c_block r_mixer l_tank l_loop l_choke} {
        puts $file [format "%s %.8g" $key [dict get $values $key]]
    }
    puts $file [format "a3_ratio %.8g" $a3]
    puts $file "points [llength [dict get $blocks frequencies]]"
    set index 0
    foreach f [dict get $blocks frequencies] {
        set row [list [format %.10e $f]]
        foreach key {ye gm k n fixed supply esd} {
            foreach part [lindex [dict get $blocks $key] $index] {
                lappend row [format %.10e $part]
            }
        }
        foreach bit [dict get $blocks bits] {
            foreach part [lindex $bit $index] {
                lappend row [format %.10e $part]
            }
        }
        puts $file [join $row]
        incr index
    }
    puts $file end
    close $file
}

# Compile the model and its testbench
proc model::compile {dir} {
    variable root
    set image [file join $dir novalna_model.vvp]
    file delete $image
    if {[catch {exec iverilog -g2012 -o $image [file join $root model novalna_model.sv] \
            [file join $root model novalna_model_tb.sv] 2>@1} output]} {
        error "iverilog failed:\n$output"
    }
    if {![file exists $image]} {
        error "iverilog wrote no $image"
    }
    return $image
}

# Run the model's testbench on a job file
# Returns the rows of its output, each checked for count and finite values.
proc model::run_model {image parameters mode job_lines columns name {extra {}}} {
    set dir [file dirname $image]
    set job [file join $dir $name.job]
    set out [file join $dir $name.out]
    set file [open $job w]
    puts $file [join $job_lines \n]
    close $file
    file delete $out
    set failed [catch {exec vvp -n $image +mode=$mode +job=$job +out=$out \
        +novalna_parameters=$parameters {*}$extra 2>@1} output]
    set log [open [file join $dir $name.log] w]
    puts $log $output
    close $log
    if {$failed || [regexp -line {^(FATAL|ERROR|VVP ERROR)} $output]} {
        error "the model's $mode run failed:\n$output"
    }
    return [bench::read_columns $out $columns [llength $job_lines]]
}

# Peak of a sweep of {frequency gain} points
# The vertex of the parabola through the highest point and its neighbours;
# a maximum at either end of the sweep is not a peak.
proc model::peak {sweep} {
    if {[llength $sweep] < 3} {
        error "a sweep of [llength $sweep] points has no peak"
    }
    lassign [trim::max_point $sweep] index
    if {$index == 0 || $index == [llength $sweep] - 1} {
        error "the sweep's maximum lies at its end, [lindex $sweep $index 0] Hz"
    }
    return [bench::parabola_peak {*}[lrange $sweep [expr {$index - 1}] [expr {$index + 1}]]]
}

# Model peaks of all codes
# A coarse sweep over the model's band finds each code's maximum, and a fine
# one around it gives the peak.
proc model::model_peaks {image parameters codes} {
    variable coarse_start
    variable coarse_stop
    variable coarse_step
    variable fine_span
    variable fine_step
    set count [expr {int(round(($coarse_stop - $coarse_start) / $coarse_step)) + 1}]
    set job {}
    foreach code $codes {
        for {set i 0} {$i < $count} {incr i} {
            lappend job [format "%d %.10e" $code [expr {$coarse_start + $i * $coarse_step}]]
        }
    }
    set rows [run_model $image $parameters tones $job 5 coarse]
    set job {}
    set fine_count [expr {2 * int(round($fine_span / $fine_step)) + 1}]
    set position 0
    foreach code $codes {
        set sweep {}
        foreach row [lrange $rows [expr {$position * $count}] [expr {($position + 1) * $count - 1}]] {
            if {[lindex $row 0] != $code} {
                error "the model's coarse sweep mixes codes"
            }
            lappend sweep [list [lindex $row 1] [lindex $row 2]]
        }
        incr position
        set centre [lindex $sweep [lindex [trim::max_point $sweep] 0] 0]
        if {$centre - $fine_span < $coarse_start || $centre + $fine_span > $coarse_stop} {
            error "the model's code $code peaks at the end of its band, near $centre Hz"
        }
        for {set i 0} {$i < $fine_count} {incr i} {
            lappend job [format "%d %.10e" $code [expr {$centre - $fine_span + $i * $fine_step}]]
        }
    }
    set rows [run_model $image $parameters tones $job 5 fine]
    set peaks {}
    set position 0
    foreach code $codes {
        set sweep {}
        foreach row [lrange $rows [expr {$position * $fine_count}] [expr {($position + 1) * $fine_count - 1}]] {
            if {[lindex $row 0] != $code} {
                error "the model's fine sweep mixes codes"
            }
            lappend sweep [list [lindex $row 1] [lindex $row 2]]
        }
        incr position
        lappend peaks [peak $sweep]
    }
    return $peaks
}

# Largest peak error over the codes, by magnitude
proc model::worst_error {transistor model} {
    if {[llength $transistor] == 0 || [llength $transistor] != [llength $model]} {
        error "[llength $transistor] transistor peaks against [llength $model] model peaks"
    }
    set worst 0.0
    set worst_code -1
    set code 0
    foreach ft $transistor fm $model {
        set error [expr {($fm - $ft) / 1e6}]
        if {$worst_code < 0 || abs($error) > abs($worst)} {
            set worst $error
            set worst_code $code
        }
        incr code
    }
    return [list $worst $worst_code]
}

# Largest distance of the peaks from the line through two codes, in MHz
proc model::line_residual {peaks code1 code2} {
    set fit [trim::line_fit $code1 [lindex $peaks $code1] $code2 [lindex $peaks $code2]]
    set a [dict get $fit a]
    set b [dict get $fit b]
    set worst 0.0
    set code 0
    foreach f $peaks {
        set line [expr {1.0 / sqrt($a + $b * $code)}]
        set worst [expr {max($worst, abs($f - $line) / 1e6)}]
        incr code
    }
    return $worst
}

# Step of each single-bit code in 1/f^2, per unit, against the mean slope
# The mean slope is that of the line through codes 0 and 63, so a bank whose
# 1/f^2 is linear in the code gives 1 for every bit.
proc model::bit_steps {peaks} {
    if {[llength $peaks] != 64} {
        error "bit steps need the peaks of all 64 codes, got [llength $peaks]"
    }
    foreach f $peaks {
        if {![trim::is_finite $f] || $f <= 0.0} {
            error "bit steps need finite positive peaks, got $f"
        }
    }
    set base [expr {1.0 / [lindex $peaks 0] ** 2}]
    set slope [expr {(1.0 / [lindex $peaks 63] ** 2 - $base) / 63.0}]
    if {!($slope > 0.0)} {
        error "1/f^2 does not rise from code 0 to code 63"
    }
    set steps {}
    for {set bit 0} {$bit < 6} {incr bit} {
        set code [expr {1 << $bit}]
        lappend steps [expr {(1.0 / [lindex $peaks $code] ** 2 - $base) / $code / $slope}]
    }
    return $steps
}

# Two-tone transient on the transistors
# The tones sit on a grid of the spacing, so that one window of 1/spacing
# holds whole periods of both and of their third-order products. The run
# starts in the background and returns a run dict for two_tone_result.
proc model::transistor_two_tone {dir header netlist vdd temp code centre} {
    variable tone_spacing
    variable tone_dbm
    variable settle
    set n [expr {int(round($centre / $tone_spacing - 0.5))}]
    set f1 [expr {$n * $tone_spacing}]
    set f2 [expr {($n + 1) * $tone_spacing}]
    set amplitude [linearity::emf_from_dbm $tone_dbm]
    set stop [expr {$settle + 1.0 / $tone_spacing}]
    set step 4e-12
    set source [list \
        [format "vrf src tone2 dc 0 sin(0 %.10g %.10g)" $amplitude $f1] \
        [format "vtone tone2 0 dc 0 sin(0 %.10g %.10g)" $amplitude $f2]]
    set control [list [tester::set_code $code] \
        [format "tran %.6g %.6g 0 %.6g" $step $stop $step] \
        "linearize v(rf_out)" "set numdgt=15" "wrdata two_tone_tran.txt v(rf_out)"]
    set deck [file join $dir two_tone.sp]
    bench::write_deck $deck $header $netlist $vdd $control $source
    file delete [file join $dir two_tone_tran.txt]
    set here [pwd]
    cd $dir
    set channel [open "|ngspice -b two_tone.sp >& two_tone_spice.log" w]
    cd $here
    return [dict create channel $channel dir $dir temp $temp code $code f1 $f1 f2 $f2 \
        amplitude $amplitude stop $stop]
}

# Wait for the two-tone run
# Returns the peak phasors at f1, f2, 2 f1 - f2 and 2 f2 - f1 of v(rf_out).
proc model::two_tone_result {run} {
    variable tone_dbm
    variable settle
    dict with run {}
    set failed [catch {::close $channel}]
    set log [open [file join $dir two_tone_spice.log] r]
    set output [read $log]
    close $log
    if {$failed} {
        error "ngspice failed on the two-tone run, see [file join $dir two_tone_spice.log]"
    }
    if {[regexp -line {(?i)^.*(error|timestep too small).*$} $output line]} {
        error "ngspice reported \"$line\" in the two-tone run"
    }
    set temps [regexp -all -inline -line {^Doing analysis at TEMP = (\S+) } $output]
    if {[llength $temps] == 0} {
        error "the two-tone run reported no analysis temperature"
    }
    foreach {line value} $temps {
        if {abs($value - $temp) > 1e-6} {
            error "the two-tone run ran at $value C, the corner is at $temp C"
        }
    }
    puts [format "model: two tones at %.4f and %.4f GHz, %g dBm each, code %d, ngspice reports %s C" \
        [expr {$f1 / 1e9}] [expr {$f2 / 1e9}] $tone_dbm $code [lindex $temps 1]]
    set phasors [linearity::tone_phasors [file join $dir two_tone_tran.txt] \
        [list $f1 $f2 [expr {2 * $f1 - $f2}] [expr {2 * $f2 - $f1}]] $settle $stop]
    return [list $f1 $f2 $amplitude $phasors]
}

# Cubic term of the model from the transistor run
# Both runs put the upper product 2 f2 - f1 against the upper tone f2. The
# model at a3/a1 = 1 per V^2 gives the ratio per unit a3, which is linear at
# this drive, and the phase of the transistors' product against the tones
# (arg im3 + arg f1 - 2 arg f2) is near 0 for expansion and 180 degrees for
# compression.
proc model::cubic_ratio {phasors unit_ratio} {
    lassign $phasors p1 p2 lower upper
    foreach phasor $phasors {
        if {[llength $phasor] != 2} {
            error "a tone phasor is not a complex pair: $phasor"
        }
    }
    set magnitude [expr {hypot([lindex $upper 0], [lindex $upper 1]) / hypot([lindex $p2 0], [lindex $p2 1])}]
    set phase [expr {atan2([lindex $upper 1], [lindex $upper 0]) + atan2([lindex $p1 1], [lindex $p1 0]) \
        - 2.0 * atan2([lindex $p2 1], [lindex $p2 0])}]
    set phase [expr {atan2(sin($phase), cos($phase))}]
    if {!($unit_ratio > 0.0)} {
        error "the model's third-order ratio at unit a3 is $unit_ratio"
    }
    set sign [expr {cos($phase) < 0.0 ? -1.0 : 1.0}]
    return [list [expr {$sign * $magnitude / $unit_ratio}] [expr {$phase * 180.0 / acos(-1.0)}]]
}

# Lowest IIP3 over the bands
proc model::worst_iip3 {results} {
    if {[llength $results] == 0} {
        error "no IIP3 to judge"
    }
    set worst {}
    foreach result $results {
        lassign $result band value
        if {![trim::is_finite $value]} {
            error "band $band has no finite IIP3"
        }
        if {$worst eq "" || $value < [lindex $worst 1]} {
            set worst $result
        }
    }
    return $worst
}

# Read the model peaks of peaks.txt
# Each row holds code, f_transistor_hz, f_model_hz and error_mhz, with the
# codes 0 to 63 in order. Returns the 64 model peaks in Hz.
proc model::read_peaks {path} {
    if {![file readable $path]} {
        error "$path is missing, run make signoff first"
    }
    set file [open $path r]
    set text [read $file]
    close $file
    set peaks {}
    foreach line [split $text \n] {
        if {[string match #* $line] || [string trim $line] eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 4} {
            error "$path has an unexpected line: $line"
        }
        foreach field $fields {
            if {![trim::is_finite $field]} {
                error "$path has a value that is not a finite number: $line"
            }
        }
        if {[lindex $fields 0] != [llength $peaks]} {
            error "$path lists code [lindex $fields 0] where code [llength $peaks] was expected"
        }
        lappend peaks [lindex $fields 2]
    }
    if {[llength $peaks] != 64} {
        error "$path holds [llength $peaks] codes, 64 were expected"
    }
    return $peaks
}

proc model::write_table {path header rows} {
    set file [open $path w]
    puts $file "# $header"
    foreach row $rows {
        puts $file [join $row]
    }
    close $file
}

proc model::run {} {
    variable root
    variable gain_code
    variable sweep_dbm
    variable iip3_tolerance

    set header [bench::env SIGNOFF_HEADER]
    set netlist [bench::env SIGNOFF_NETLIST]
    set dir [bench::env SIGNOFF_DIR]
    set vdd [bench::env SIGNOFF_VDD]
    set temp [bench::env SIGNOFF_TEMP]
    set values [circuit_values]
    puts [format "model: Lt %.4g nH, loop %.4g nH, Le %.4g nH, source %.4g ohm, block %.4g pF, mixer %.4g ohm" \
        [expr {[dict get $values l_tank] * 1e9}] [expr {[dict get $values l_loop] * 1e9}] \
        [expr {[dict get $values l_choke] * 1e9}] [dict get $values r_source] \
        [expr {[dict get $values c_block] * 1e12}] [dict get $values r_mixer]]

    # Block runs and the model's parameters
    set blocks [block_runs $dir $header $netlist $vdd $temp $values]
    set parameters [file join $dir novalna_model.par]
    write_parameters $parameters $blocks $values 0.0
    set image [compile $dir]

    # Trim, then the transistors' peaks at the corner
    set deck [file join $dir transistors.sp]
    bench::write_deck $deck $header $netlist $vdd
    set handle [tester::open $deck -dir $dir -init [bench::osdi_lines]]
    set trim [bench::trim_part $handle]
    set codes [dict get $trim codes]
    puts "model: trimmed codes $codes"
    set report [bench::conditions $handle $vdd $temp]
    set a [dict get $trim a]
    set b [dict get $trim b]
    bench::check_code $handle $gain_code [dict get $report vdd]
    set gain_peak [bench::fine_peak $handle $gain_code [expr {1.0 / sqrt($a + $b * $gain_code)}]]

    # Start the transistors' two-tone run, which the peaks of the other codes overlap
    set two_tone_run [transistor_two_tone $dir $header $netlist $vdd $temp $gain_code $gain_peak]
    # Stop that run if the sweeps fail, so that no ngspice outlives the bench
    set all_codes {}
    set transistor {}
    if {[catch {
        for {set code 0} {$code <= $trim::code_max} {incr code} {
            lappend all_codes $code
            if {$code == $gain_code} {
                lappend transistor $gain_peak
                continue
            }
            bench::check_code $handle $code [dict get $report vdd]
            lappend transistor [bench::fine_peak $handle $code [expr {1.0 / sqrt($a + $b * $code)}]]
        }
        set transistor_gain [lindex [tester::sweep $handle $gain_code [expr {$gain_peak - 1e6}] \
            [expr {$gain_peak + 1e6}] 3] 1 1]
        set transistor_nf [bench::noise_figure $handle $gain_code $gain_peak]
    } message options]} {
        set channel [dict get $two_tone_run channel]
        catch {exec kill {*}[pid $channel]}
        catch {::close $channel}
        return -options $options $message
    }
    tester::close $handle

    # Cubic term from the transistors
    set two_tone [two_tone_result $two_tone_run]
    lassign $two_tone f1 f2 amplitude phasors
    set centre [expr {($f1 + $f2) / 2.0}]
    set rows [run_model $image $parameters two_tone \
        [list [format "0 %d %.10e %.6f" $gain_code $centre [linearity::dbm_from_emf $amplitude]]] 6 unit_cubic \
        [list +a3_ratio=1.0]]
    set unit_ratio [expr {pow(10.0, ([lindex $rows 0 5] - [lindex $rows 0 4]) / 20.0)}]
    lassign [cubic_ratio $phasors $unit_ratio] a3 phase
    puts [format "model: transistor third-order product at %.1f dBc, %.1f degrees from the tones" \
        [expr {20.0 * log10($unit_ratio * abs($a3))}] $phase]
    write_parameters $parameters $blocks $values $a3

    # Peaks of the model
    set model [model_peaks $image $parameters $all_codes]
    set rows {}
    foreach code $all_codes ft $transistor fm $model {
        lappend rows [list $code [format %.6e $ft] [format %.6e $fm] [format %.3f [expr {($fm - $ft) / 1e6}]]]
    }
    write_table [file join $dir peaks.txt] "code f_transistor_hz f_model_hz error_mhz" $rows
    lassign [worst_error $transistor $model] worst worst_code

    # Gain and noise of the model at one code
    set rows [run_model $image $parameters tones [list [format "%d %.10e" $gain_code $gain_peak]] 5 gain]
    lassign [lindex $rows 0] - - model_gain - model_nf

    # Two-tone power sweep at the band centres with their trimmed codes
    set job {}
    foreach centre [trim::band_centres] code $codes band {0 1 2 3 4 5 6 7} {
        foreach dbm $sweep_dbm {
            lappend job [format "%d %d %.10e %.4f" $band $code $centre $dbm]
        }
    }
    set rows [run_model $image $parameters two_tone $job 6 two_tone]
    write_table [file join $dir two_tone.txt] "band code centre_hz pin_dbm fund_dbm im3_dbm" $rows
    set results {}
    set table {}
    foreach centre [trim::band_centres] code $codes band {0 1 2 3 4 5 6 7} {
        set points {}
        foreach row $rows {
            if {[lindex $row 0] == $band} {
                lappend points [lrange $row 3 5]
            }
        }
        set iip3 [dict get [linearity::iip3 $points $iip3_tolerance] iip3_dbm]
        lappend results [list $band $iip3]
        lappend table [list $band $code [format %.6e $centre] [format %.3f $iip3]]
    }
    write_table [file join $dir iip3.txt] "band code centre_hz iip3_dbm" $table
    lassign [worst_iip3 $results] iip3_band iip3

    # Report
    puts [format "%-5s %-12s %-12s %-8s" code transistor model error]
    foreach code $all_codes ft $transistor fm $model {
        puts [format "%-5d %-12.4f %-12.4f %-8.1f" $code [expr {$ft / 1e9}] [expr {$fm / 1e9}] [expr {($fm - $ft) / 1e6}]]
    }
    foreach result $results code $codes {
        puts [format "model: band %d, code %d, IIP3 %.2f dBm" [lindex $result 0] $code [lindex $result 1]]
    }
    puts "model: worst peak error at code $worst_code"
    bench::figure fpeak_error_mhz [expr {abs($worst)}]
    bench::figure fpeak_error_code63_mhz [expr {([lindex $model 63] - [lindex $transistor 63]) / 1e6}]
    bench::figure fit_residual_max_mhz [line_residual $transistor {*}[dict get $trim measured_codes]]
    foreach step [bit_steps $transistor] bit {0 1 2 3 4 5} {
        bench::figure bit${bit}_step $step
    }
    bench::figure iip3_dbm $iip3
    bench::figure a3_ratio_per_v2 $a3
    bench::figure model_gain_db $model_gain
    bench::figure transistor_gain_db $transistor_gain
    bench::figure gain_error_db [expr {$model_gain - $transistor_gain}]
    bench::figure model_nf_db $model_nf
    bench::figure transistor_nf_db $transistor_nf
    bench::figure collector_current_ma [expr {[dict get $blocks collector] * 1e3}]
}

if {[file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {model::run} message]} {
        puts stderr "model: $message"
        exit 1
    }
}
