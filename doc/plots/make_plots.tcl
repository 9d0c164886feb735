# Datasheet plots

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root benches bench.tcl]

set source_dir [file join $root build signoff novalna.sim.trim spec trim typ]
set model_dir [file join $root build signoff novalna spec model]
set out_dir [file join $root doc plots]
set run_dir [file join $root build plots]
set model_corners {typ slow_hot slow_cold fast_cold}
set sweep_start 4.5e9
set sweep_stop 6.5e9
set sweep_step 12.5e6
set gain_min 11
set s11_max -9
set nf_max 4.5
set model_error_max 25

proc fail {message} {
    puts stderr "plots: $message"
    exit 1
}

proc usage {} {
    fail "usage: tclsh make_plots.tcl ?-model folder? ?-out folder? ?trim folder?"
}

# Read the options and the trim folder
set positional {}
for {set index 0} {$index < [llength $argv]} {incr index} {
    set word [lindex $argv $index]
    switch -- $word {
        -model - -out {
            if {[incr index] >= [llength $argv]} {
                usage
            }
            set [string range $word 1 end]_dir [file normalize [lindex $argv $index]]
        }
        default {
            if {[string match -* $word]} {
                usage
            }
            lappend positional [file normalize $word]
        }
    }
}
if {[llength $positional] > 1} {
    usage
}
if {[llength $positional] == 1} {
    set source_dir [lindex $positional 0]
}

proc read_lines {path} {
    if {![file isfile $path] || ![file readable $path]} {
        fail "$path is missing"
    }
    set file [open $path r]
    set text [read $file]
    close $file
    return [split $text \n]
}

proc check_number {value where} {
    if {![trim::is_finite $value]} {
        fail "$where: \"$value\" is not a finite number"
    }
    return [expr {double($value)}]
}

proc check_code {value where} {
    if {![string is integer -strict $value] || $value < 0 || $value > $trim::code_max} {
        fail "$where: code \"$value\" is not an integer from 0 to $trim::code_max"
    }
    return [expr {int($value)}]
}

# Keep the extent of each plotted figure
proc widen {name value} {
    global extent
    if {![info exists extent($name)]} {
        set extent($name) [list $value $value]
    }
    lassign $extent($name) low high
    set extent($name) [list [expr {min($low, $value)}] [expr {max($high, $value)}]]
}

# Range of an axis, on whole steps around the data and the limit
proc axis_range {name limit step} {
    global extent
    lassign $extent($name) low high
    set low [expr {$step * floor((min($low, $limit) - 0.5 * $step) / $step)}]
    set high [expr {$step * ceil((max($high, $limit) + 0.5 * $step) / $step)}]
    return [list $low $high]
}

# Read the trim's band table and conditions from its log
proc read_trim_log {path} {
    set heading {band centre code peak error gain nf s11 untrimmed}
    set lines [read_lines $path]
    set starts {}
    set conditions {}
    set number 0
    foreach line $lines {
        if {[regexp -all -inline {\S+} $line] eq $heading} {
            lappend starts $number
        }
        incr number
        if {[regexp {^trim: measuring at (\S+) V and (\S+) C$} $line -> vdd temp]} {
            lappend conditions [list $vdd $temp]
        }
    }
    if {[llength $starts] != 1} {
        fail "$path holds [llength $starts] band tables, one was expected"
    }
    if {[llength $conditions] != 1} {
        fail "$path states the measuring conditions [llength $conditions] times, once was expected"
    }
    lassign [lindex $conditions 0] vdd temp
    set vdd [check_number $vdd "$path conditions"]
    set temp [check_number $temp "$path conditions"]

    set bands {}
    set number [lindex $starts 0]
    foreach centre [trim::band_centres] band {0 1 2 3 4 5 6 7} {
        incr number
        set where "$path line [expr {$number + 1}]"
        set fields [regexp -all -inline {\S+} [lindex $lines $number]]
        if {[llength $fields] != [llength $heading]} {
            fail "$where: band $band row has [llength $fields] fields, [llength $heading] were expected"
        }
        set row [dict create]
        foreach name $heading value $fields {
            dict set row $name [check_number $value $where]
        }
        if {[dict get $row band] != $band || abs([dict get $row centre] * 1e9 - $centre) > 1e5} {
            fail "$where: expected band $band at [expr {$centre / 1e9}] GHz"
        }
        dict set row code [check_code [lindex $fields 2] $where]
        lappend bands $row
    }
    return [dict create vdd $vdd temp $temp bands $bands]
}

# Read one model table with its comment line
proc read_table {path heading} {
    set lines [read_lines $path]
    set fields [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[lindex $fields 0] ne "#" || [lrange $fields 1 end] ne $heading} {
        fail "$path line 1 is not the comment \"# $heading\""
    }
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {[llength $fields] != [llength $heading]} {
            fail "$path line $number has [llength $fields] fields, [llength $heading] were expected"
        }
        set row [dict create line $number]
        foreach name $heading value $fields {
            dict set row $name [check_number $value "$path line $number"]
        }
        if {[dict exists $row code]} {
            dict set row code [check_code [lindex $fields [lsearch -exact $heading code]] "$path line $number"]
        }
        if {[dict exists $row band]} {
            set band [lindex $fields [lsearch -exact $heading band]]
            if {![string is integer -strict $band] || $band < 0 || $band >= [llength [trim::band_centres]]} {
                fail "$path line $number: band \"$band\" is not an integer from 0 to [expr {[llength [trim::band_centres]] - 1}]"
            }
            dict set row band [expr {int($band)}]
        }
        lappend rows $row
    }
    return $rows
}

proc read_peaks {path} {
    set rows [read_table $path {code f_transistor_hz f_model_hz error_mhz}]
    if {[llength $rows] != $trim::code_max + 1} {
        fail "$path has [llength $rows] codes, [expr {$trim::code_max + 1}] were expected"
    }
    set expected 0
    foreach row $rows {
        set where "$path line [dict get $row line]"
        if {[dict get $row code] != $expected} {
            fail "$where: expected code $expected"
        }
        if {!([dict get $row f_transistor_hz] > 0) || !([dict get $row f_model_hz] > 0)} {
            fail "$where: a peak frequency is not positive"
        }

        # Allow for the frequencies' print rounding
        set difference [expr {([dict get $row f_model_hz] - [dict get $row f_transistor_hz]) / 1e6}]
        if {abs($difference - [dict get $row error_mhz]) > 0.1} {
            fail "$where: error_mhz is not the model peak minus the transistor peak ([format %.3f $difference] MHz)"
        }
        incr expected
    }
    return $rows
}

proc read_iip3 {path} {
    set rows [read_table $path {band code centre_hz iip3_dbm}]
    if {[llength $rows] != [llength [trim::band_centres]]} {
        fail "$path has [llength $rows] bands, [llength [trim::band_centres]] were expected"
    }
    foreach row $rows band {0 1 2 3 4 5 6 7} centre [trim::band_centres] {
        if {[dict get $row band] != $band || abs([dict get $row centre_hz] - $centre) > 1e5} {
            fail "$path line [dict get $row line]: expected band $band at $centre Hz"
        }
    }
    return $rows
}

# Take one band's two-tone rows, in rising input power
proc read_two_tone {path band code centre} {
    set rows {}
    foreach row [read_table $path {band code centre_hz pin_dbm fund_dbm im3_dbm}] {
        if {[dict get $row band] != $band} {
            continue
        }
        if {[dict get $row code] != $code || abs([dict get $row centre_hz] - $centre) > 1e5} {
            fail "$path line [dict get $row line]: band $band is not at code $code and $centre Hz as in the IIP3 table"
        }
        if {[llength $rows] && [dict get $row pin_dbm] <= [dict get [lindex $rows end] pin_dbm]} {
            fail "$path line [dict get $row line]: input power does not rise"
        }
        lappend rows $row
    }
    if {[llength $rows] < 5} {
        fail "$path has [llength $rows] input powers for band $band, at least 5 were expected"
    }
    return $rows
}

# Check every input before the simulation
foreach name {header.spice cells.spice command.log} {
    if {![file readable [file join $source_dir $name]]} {
        fail "[file join $source_dir $name] is missing, run signoff sim signoff/novalna.toml trim --corner typ --samples 0"
    }
}
set header_lines [read_lines [file join $source_dir header.spice]]
if {![regexp {^\* (\S+)$} [lindex $header_lines 0] -> corner]} {
    fail "[file join $source_dir header.spice] does not begin with its corner name"
}
set trim [read_trim_log [file join $source_dir command.log]]
set temp [dict get $trim temp]
set codes {}
foreach row [dict get $trim bands] {
    lappend codes [dict get $row code]
}
puts "plots: $corner at [dict get $trim vdd] V and $temp C, trimmed codes $codes"

foreach model_corner $model_corners {
    set peaks($model_corner) [read_peaks [file join $model_dir $model_corner peaks.txt]]
}
set iip3_rows [read_iip3 [file join $model_dir typ iip3.txt]]
set lowest [lindex $iip3_rows 0]
foreach row $iip3_rows {
    if {[dict get $row iip3_dbm] < [dict get $lowest iip3_dbm]} {
        set lowest $row
    }
}
set iip3_band [dict get $lowest band]
set iip3_code [dict get $lowest code]
set iip3_centre [dict get $lowest centre_hz]
set iip3_bench [dict get $lowest iip3_dbm]
set two_tone [read_two_tone [file join $model_dir typ two_tone.txt] $iip3_band $iip3_code $iip3_centre]
puts "plots: model data from $model_dir, lowest IIP3 at typ in band $iip3_band (code $iip3_code)"
if {$corner eq "typ" && $iip3_code != [lindex $codes $iip3_band]} {
    puts "plots: note that the model bench ran band $iip3_band at code $iip3_code, the trim chose [lindex $codes $iip3_band]"
}

# Write the sweep deck
# The sweeps step by 12.5 MHz, so that every band edge and centre is a point.
set points [expr {int(round(($sweep_stop - $sweep_start) / $sweep_step)) + 1}]
set control [list "alter rsrc dtemp=[expr {16.85 - $temp}]"]
foreach code $codes band {0 1 2 3 4 5 6 7} {
    lappend control "alter vcode dc=$code" "ac lin $points $sweep_start $sweep_stop" \
        "let zin = v(rf_pin)/i(vsense)" "let s11 = db((zin-50)/(zin+50))" \
        "wrdata band$band.txt vdb(rf_out) s11" \
        "noise v(rf_out) vrf lin $points $sweep_start $sweep_stop" "setplot previous" \
        "wrdata inoise$band.txt inoise_spectrum"
}
file mkdir $run_dir $out_dir
foreach band {0 1 2 3 4 5 6 7} {
    file delete [file join $run_dir band$band.txt] [file join $run_dir inoise$band.txt]
}
if {[catch {
    bench::write_deck [file join $run_dir plots.sp] [file join $source_dir header.spice] \
        [file join $source_dir cells.spice] [dict get $trim vdd] $control
    set osdi [bench::osdi_lines]
} message]} {
    fail $message
}

# Run it single-threaded with the kit's OSDI models
set init [open [file join $run_dir .spiceinit] w]
puts $init "set num_threads=1"
puts $init [join $osdi \n]
close $init
puts "plots: running ngspice on the extracted core in $run_dir"
cd $run_dir
set ::env(HOME) $run_dir
set started [clock milliseconds]
if {[catch {exec ngspice -b plots.sp >& plots.log}]} {
    fail "ngspice failed, see [file join $run_dir plots.log]"
}
puts "plots: ngspice took [format %.0f [expr {([clock milliseconds] - $started) / 1000.0}]] s"

# Check the analysis temperature
set log [open plots.log r]
set temps [regexp -all -inline -line {^Doing analysis at TEMP = (\S+) } [read $log]]
close $log
if {[llength $temps] == 0} {
    fail "plots.log reports no analysis temperature"
}
foreach {line reported} $temps {
    if {![trim::is_finite $reported] || abs($reported - $temp) > 1e-6} {
        fail "ngspice ran an analysis at $reported C, the $corner corner is at $temp C"
    }
}
puts "plots: ngspice reports TEMP = [lindex $temps 1] for all [expr {[llength $temps] / 2}] analyses"

# Convert the input-referred noise to noise figure
foreach band {0 1 2 3 4 5 6 7} {
    if {[catch {noise::read_spectrum inoise$band.txt} spectrum]} {
        fail $spectrum
    }
    if {[llength $spectrum] != $points} {
        fail "inoise$band.txt has [llength $spectrum] points, $points were expected"
    }
    set file [open noise$band.txt w]
    foreach point $spectrum {
        lassign $point frequency density
        set nf [noise::nf_db $density]
        widen nf $nf
        puts $file "$frequency $nf"
    }
    close $file
}

# Compare each band with the trim's table
# The table prints two decimals, and the deck runs the trim's own conditions,
# so its figures must agree to the rounding.
foreach row [dict get $trim bands] centre [trim::band_centres] band {0 1 2 3 4 5 6 7} {
    if {[catch {bench::read_columns band$band.txt 4 $points} sweep]} {
        fail $sweep
    }
    set s11 -Inf
    foreach point $sweep {
        lassign $point frequency gain - reflection
        widen gain $gain
        widen s11 $reflection
        if {abs($frequency - $centre) <= 62.5e6 + 1e3} {
            set s11 [expr {max($s11, $reflection)}]
        }
        if {abs($frequency - $centre) <= 1e3} {
            set centre_gain $gain
        }
    }
    set nf [noise::nf_at inoise$band.txt $centre]
    puts [format "plots: band %d, code %2d: gain %.2f dB, S11 %.2f dB, NF %.2f dB" \
        $band [dict get $row code] $centre_gain $s11 $nf]
    foreach name {gain s11 nf} value [list $centre_gain $s11 $nf] {
        if {abs($value - [dict get $row $name]) > 0.011} {
            fail "band $band $name is [format %.3f $value] dB here and [dict get $row $name] dB in the trim table"
        }
    }
}

# Write the common gnuplot settings
# The png terminal is used rather than pngcairo, whose antialiased curves
# take these plots past 60 kB. It draws no dashes, so limits are shaded.
set edges [open edges.txt w]
puts $edges "[expr {[lindex [trim::band_centres] 0] - 62.5e6}]"
puts $edges "[expr {[lindex [trim::band_centres] end] + 62.5e6}]"
close $edges
set script [open plots.gp w]
puts $script "set terminal png truecolor size 640,420 font 'DejaVuSans,9'"
puts $script "set grid ytics linecolor 'gray80'"
puts $script "set key outside right top vertical samplen 2"
puts $script "set style fill transparent solid 0.15 noborder"
puts $script "in_band(f, centre) = abs(f - centre) <= 62.5e6 + 1e3"

# Plot gain, S11 and noise figure of every band
# Each curve is drawn thick across its own band, and the grey lines are the
# band edges.
set source "extracted core, $corner, trimmed codes"
set band_low [expr {([lindex [trim::band_centres] 0] - 62.5e6) / 1e9}]
set band_high [expr {([lindex [trim::band_centres] end] + 62.5e6) / 1e9}]
puts $script "set xlabel 'frequency (GHz)'"
puts $script "set xrange \[[expr {$sweep_start / 1e9}]:[expr {$sweep_stop / 1e9}]\]"
for {set band 0} {$band <= 8} {incr band} {
    set edge [expr {$band_low + $band * 0.125}]
    puts $script "set arrow from $edge, graph 0 to $edge, graph 1 nohead linecolor 'gray70' back"
}
foreach {name file column label limit kind step} [list \
        gain band 2 "gain from source EMF (dB)" $gain_min min 1 \
        s11 band 4 "S11 at the chip pin (dB)" $s11_max max 2 \
        nf noise 2 "noise figure (dB)" $nf_max max 1] {
    lassign [axis_range $name $limit $step] low high
    set outside [expr {$kind eq "min" ? $low : $high}]
    puts $script "set output '[file join $out_dir $name.png]'"
    puts $script "set title '[dict get {gain gain s11 S11 nf {noise figure}} $name], $source'"
    puts $script "set ylabel '$label'"
    puts $script "set yrange \[$low:$high\]"
    set curves [list "'edges.txt' using (\$1/1e9):($limit):($outside) with filledcurves linecolor 'red' title '$kind $limit dB'" \
        "'edges.txt' using (\$1/1e9):($limit) with lines linewidth 2 linecolor 'red' notitle"]
    foreach code $codes band {0 1 2 3 4 5 6 7} centre [trim::band_centres] {
        lappend curves "'$file$band.txt' using (\$1/1e9):$column with lines linetype [expr {$band + 1}] linewidth 1 notitle" \
            "'$file$band.txt' using (\$1/1e9):(in_band(\$1, $centre) ? \$$column : NaN) with lines linetype [expr {$band + 1}] linewidth 3 title 'band $band, code $code'"
    }
    puts $script "plot [join $curves {, }]"
}
puts $script "unset arrow"

# Plot the model's peak error at every code and corner
set error_most $model_error_max
set curves {}
foreach model_corner $model_corners {
    set file [open peaks_$model_corner.txt w]
    foreach row $peaks($model_corner) {
        puts $file "[dict get $row code] [dict get $row error_mhz]"
        set error_most [expr {max($error_most, abs([dict get $row error_mhz]))}]
    }
    close $file
    lappend curves "'peaks_$model_corner.txt' using 1:2 with linespoints pointsize 0.6 title '[string map {_ { }} $model_corner]'"
}
set error_axis [expr {10.0 * ceil(($error_most + 5.0) / 10.0)}]
set file [open codes.txt w]
puts $file "-1\n[expr {$trim::code_max + 1}]"
close $file
set curves [list \
    "'codes.txt' using 1:($model_error_max):($error_axis) with filledcurves linecolor 'red' title 'limit +/-$model_error_max MHz'" \
    "'codes.txt' using 1:(-$model_error_max):(-$error_axis) with filledcurves linecolor 'red' notitle" \
    {*}$curves]
puts $script "set output '[file join $out_dir model_error.png]'"
puts $script "set title 'model peak-gain frequency error, model bench, 64 codes'"
puts $script "set xlabel 'code'"
puts $script "set ylabel 'model minus transistors (MHz)'"
puts $script "set xrange \[-1:[expr {$trim::code_max + 1}]\]"
puts $script "set yrange \[-$error_axis:$error_axis\]"
puts $script "plot [join $curves {, }]"

# Fit the slope-1 and slope-3 lines well below the intercept
# The window is set from the bench's own IIP3, and the crossing of the fitted
# lines must land within 1 dB of it.
set fund_sum 0.0
set im3_sum 0.0
set count 0
foreach row $two_tone {
    set pin [dict get $row pin_dbm]
    if {$pin >= $iip3_bench - 50.0 && $pin <= $iip3_bench - 30.0} {
        set fund_sum [expr {$fund_sum + [dict get $row fund_dbm] - $pin}]
        set im3_sum [expr {$im3_sum + [dict get $row im3_dbm] - 3.0 * $pin}]
        incr count
    }
}
if {$count < 2} {
    fail "[file join $model_dir typ two_tone.txt] has $count input powers of band $iip3_band from 50 to 30 dB below its IIP3, at least 2 were expected"
}
set fund_offset [expr {$fund_sum / $count}]
set im3_offset [expr {$im3_sum / $count}]
set iip3 [expr {($fund_offset - $im3_offset) / 2.0}]
set oip3 [expr {$iip3 + $fund_offset}]
puts [format "plots: band %d IIP3 %.2f dBm from the extrapolation over %d powers, %.2f dBm in iip3.txt" \
    $iip3_band $iip3 $count $iip3_bench]
if {abs($iip3 - $iip3_bench) > 1.0} {
    fail "band $iip3_band IIP3 from the extrapolation is more than 1 dB from iip3.txt"
}

# Plot the two tones of the band with the lowest IIP3
set file [open two_tone.txt w]
foreach row $two_tone {
    puts $file "[dict get $row pin_dbm] [dict get $row fund_dbm] [dict get $row im3_dbm]"
}
close $file
set pin_low [dict get [lindex $two_tone 0] pin_dbm]
set pin_high [expr {5.0 * ceil((max([dict get [lindex $two_tone end] pin_dbm], $iip3) + 3.0) / 5.0)}]
set out_low Inf
foreach row $two_tone {
    set out_low [expr {min($out_low, [dict get $row im3_dbm])}]
}
puts $script "set output '[file join $out_dir iip3.png]'"
puts $script [format "set title 'two tones, band %d at %.4f GHz, code %d, model bench, typ'" \
    $iip3_band [expr {$iip3_centre / 1e9}] $iip3_code]
puts $script "set xlabel 'input power per tone (dBm)'"
puts $script "set ylabel 'output power per tone (dBm)'"
puts $script "set xrange \[$pin_low:$pin_high\]"
puts $script "set yrange \[[expr {10.0 * floor(($out_low - 5.0) / 10.0)}]:[expr {10.0 * ceil(($oip3 + 5.0) / 10.0)}]\]"
puts $script "set key inside top left vertical"
puts $script "set grid xtics ytics"
puts $script [format "set label 'IIP3 %.1f dBm' at %.3f, %.3f right offset -1.5, 1" $iip3 $iip3 $oip3]
puts $script "plot 'two_tone.txt' using 1:2 with linespoints pointtype 7 pointsize 0.6 linetype 1 linewidth 2 title 'fundamental', \
    'two_tone.txt' using 1:3 with linespoints pointtype 7 pointsize 0.6 linetype 2 linewidth 2 title 'third order', \
    x + $fund_offset with lines linetype 1 linewidth 1 title 'slope 1', \
    3 * x + $im3_offset with lines linetype 2 linewidth 1 title 'slope 3', \
    '-' using 1:2 with points pointtype 6 pointsize 2 linecolor 'black' title 'IIP3'"
puts $script "$iip3 $oip3"
puts $script "e"
close $script

if {[catch {exec gnuplot plots.gp} message]} {
    fail "gnuplot failed: $message"
}
puts "plots: wrote gain.png, s11.png, nf.png, model_error.png and iip3.png in $out_dir"
