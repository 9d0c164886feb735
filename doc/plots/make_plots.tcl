# Datasheet plots

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set source_dir [file join $root build signoff novalna.sim.trim spec trim typ]
set run_dir [file join $root build plots]
set out_dir [file join $root doc plots]

proc fail {message} {
    puts stderr "plots: $message"
    exit 1
}

# Take the typical netlists of the last trim run
foreach name {header.spice cells.spice} {
    if {![file readable [file join $source_dir $name]]} {
        fail "[file join $source_dir $name] is missing, run make trim first"
    }
}
set table [namespace eval ::table [list source [file join $root trim nominal_table.tcl]]]
set codes [dict get $table codes]
file mkdir $run_dir

# Write the sweep deck
set deck [open [file join $run_dir plots.sp] w]
puts $deck "novalna datasheet sweeps"
puts $deck ".include [file join $source_dir header.spice]"
puts $deck ".include [file join $source_dir cells.spice]"
puts $deck ".include [file join $root circuits novalna.spice]"
puts $deck ".include [file join $root benches fixture.spice]"
puts $deck ".param code=32 supply=1.2"
puts $deck "vrf src 0 dc 0 ac 1"
puts $deck "vsup vsup 0 {supply}"
puts $deck "biref iref 0 i=50u*(temper+273.15)/300.15"
for {set bit 5} {$bit >= 0} {incr bit -1} {
    set weight [expr {1 << $bit}]
    puts $deck "vcode$bit code${bit}_drv 0 {supply*(floor(code/$weight)-2*floor(code/[expr {2 * $weight}]))}"
}
puts $deck ".control"
foreach code $codes band {0 1 2 3 4 5 6 7} {
    puts $deck "alterparam code=$code"
    puts $deck "reset"
    puts $deck "ac lin 116 4.5e9 6.8e9"
    puts $deck "let zin = v(rf_pin)/i(vsense)"
    puts $deck "let s11 = db((zin-50)/(zin+50))"
    puts $deck "wrdata band$band.txt vdb(rf_out) s11"
    puts $deck "noise v(rf_out) vrf lin 24 4.5e9 6.8e9"
    puts $deck "setplot previous"
    puts $deck "let nf = 10*log10(inoise_spectrum^2/(4*1.380649e-23*290*50))"
    puts $deck "wrdata noise$band.txt nf"
}
puts $deck ".endc"
puts $deck ".end"
close $deck

# Run it single-threaded with the kit's OSDI models
set init [open [file join $run_dir .spiceinit] w]
puts $init "set num_threads=1"
foreach name {psp103.osdi psp103_nqs.osdi r3_cmc.osdi mosvar.osdi} {
    puts $init "osdi [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi $name]"
}
close $init
puts "plots: running ngspice in $run_dir"
cd $run_dir
set ::env(HOME) $run_dir
if {[catch {exec ngspice -b plots.sp >& plots.log}]} {
    fail "ngspice failed, see [file join $run_dir plots.log]"
}
foreach band {0 1 2 3 4 5 6 7} {
    foreach name [list band$band.txt noise$band.txt] {
        if {![file size $name]} {
            fail "ngspice wrote no $name"
        }
    }
}

# Plot gain, S11 and noise figure
set script [open plots.gp w]
puts $script "set terminal pngcairo size 720,480 font ',10'"
puts $script "set grid"
puts $script "set xlabel 'frequency (GHz)'"
puts $script "set key outside right"
puts $script "set output '[file join $out_dir gain.png]'"
puts $script "set ylabel 'gain from source EMF (dB)'"
set curves {}
foreach code $codes band {0 1 2 3 4 5 6 7} {
    lappend curves "'band$band.txt' using (\$1/1e9):2 with lines title 'band $band, code $code'"
}
puts $script "plot [join $curves {, }]"
puts $script "set output '[file join $out_dir s11.png]'"
puts $script "set ylabel 'S11 at the chip pin (dB)'"
set curves {}
foreach code $codes band {0 1 2 3 4 5 6 7} {
    lappend curves "'band$band.txt' using (\$1/1e9):4 with lines title 'band $band, code $code'"
}
puts $script "plot [join $curves {, }]"
puts $script "set output '[file join $out_dir nf.png]'"
puts $script "set ylabel 'noise figure (dB)'"
set curves {}
foreach code $codes band {0 1 2 3 4 5 6 7} {
    lappend curves "'noise$band.txt' using (\$1/1e9):2 with lines title 'band $band, code $code'"
}
puts $script "plot [join $curves {, }]"
close $script
if {[catch {exec gnuplot plots.gp} message]} {
    fail "gnuplot failed: $message"
}
puts "plots: wrote gain.png, s11.png and nf.png in $out_dir"
