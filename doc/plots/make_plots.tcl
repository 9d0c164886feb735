# Datasheet plots

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set source_dir [file join $root build signoff novalna.sim.trim spec trim typ]
set run_dir [file join $root build plots]
set out_dir [file join $root doc plots]
source [file join $root trim bench.tcl]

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
set table [bench::read_table]
set codes [dict get $table codes]
file mkdir $run_dir

# Write the sweep deck
set control {}
foreach code $codes band {0 1 2 3 4 5 6 7} {
    lappend control "alter vcode dc=$code" "ac lin 116 4.5e9 6.8e9" \
        "let zin = v(rf_pin)/i(vsense)" "let s11 = db((zin-50)/(zin+50))" \
        "wrdata band$band.txt vdb(rf_out) s11" \
        "noise v(rf_out) vrf lin 24 4.5e9 6.8e9" "setplot previous" \
        "wrdata inoise$band.txt inoise_spectrum"
}
bench::write_deck [file join $run_dir plots.sp] [file join $source_dir header.spice] \
    [file join $source_dir cells.spice] 1.2 $control

# Run it single-threaded with the kit's OSDI models
set init [open [file join $run_dir .spiceinit] w]
puts $init "set num_threads=1"
puts $init [join [bench::osdi_lines] \n]
close $init
puts "plots: running ngspice in $run_dir"
cd $run_dir
set ::env(HOME) $run_dir
if {[catch {exec ngspice -b plots.sp >& plots.log}]} {
    fail "ngspice failed, see [file join $run_dir plots.log]"
}
foreach band {0 1 2 3 4 5 6 7} {
    if {![file exists band$band.txt] || ![file size band$band.txt]} {
        fail "ngspice wrote no band$band.txt"
    }
}

# Convert the input-referred noise to noise figure
foreach band {0 1 2 3 4 5 6 7} {
    if {[catch {noise::read_spectrum inoise$band.txt} spectrum]} {
        fail $spectrum
    }
    set file [open noise$band.txt w]
    foreach point $spectrum {
        lassign $point frequency density
        puts $file "$frequency [noise::nf_db $density]"
    }
    close $file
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
