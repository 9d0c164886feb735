# Layout rule script tests

package require tcltest 2
namespace import ::tcltest::test
::tcltest::configure -verbose {start pass error} {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set script [file join $root measure layout_rules.py]
set run_dir [file join $root build layout_rule_tests]
file mkdir $run_dir
set python [expr {[info exists env(PYTHON_EXE)] && $env(PYTHON_EXE) ne "" ? $env(PYTHON_EXE) : "python3"}]

# Write a layout of boxes
# Each box is {layer datatype x1 y1 x2 y2} in um.
set writer {
import sys
import klayout.db as db
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("case")
for line in open(sys.argv[1]):
    fields = line.split()
    if fields:
        layer, datatype = int(fields[0]), int(fields[1])
        top.shapes(layout.layer(layer, datatype)).insert(db.DBox(*map(float, fields[2:])))
layout.write(sys.argv[2])
}

proc write_case {name boxes} {
    global python writer run_dir
    set spec [file join $run_dir $name.txt]
    set file [open $spec w]
    puts $file [join $boxes \n]
    close $file
    set gds [file join $run_dir $name.gds]
    exec $python -c $writer $spec $gds
    return $gds
}

# Run the script and read its figures
proc measure {path} {
    global python script
    set status [catch {exec $python $script $path 2>@1} output options]
    set code [expr {$status ? [lindex [dict get $options -errorcode] end] : 0}]
    set figures [dict create exit $code]
    foreach {line name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        dict set figures $name $value
    }
    dict set figures text $output
    return $figures
}

proc figures {result args} {
    set values {}
    foreach name $args {
        if {[dict exists $result $name]} {
            lappend values [dict get $result $name]
        } else {
            lappend values none
        }
    }
    return $values
}

# An nmos-like N+ area and a substrate tie with its contact
proc tie {x} {
    return [list "1 0 $x 0 [expr {$x + 1}] 1" "14 0 [expr {$x - 0.2}] -0.2 [expr {$x + 1.2}] 1.2" \
        "6 0 [expr {$x + 0.4}] 0.4 [expr {$x + 0.56}] 0.56"]
}

proc nplus {x} {
    return [list "1 0 $x 0 [expr {$x + 1}] 1"]
}

puts "latch-up"

test lu-b-known {the far edge of an N+ area 15 um from a tie reads 15 um} -body {
    figures [measure [write_case lu_known [concat [tie 0] [nplus 15]]]] exit lu_b_max_distance_um lu_b_violations
} -result {0 15.000 0}

test lu-b-worst-order {the farther of two N+ areas counts, in either order} -body {
    set one [measure [write_case lu_order_one [concat [tie 20] [nplus 9] [nplus 38]]]]
    set two [measure [write_case lu_order_two [concat [nplus 38] [nplus 9] [tie 20]]]]
    list [figures $one lu_b_max_distance_um] [figures $two lu_b_max_distance_um]
} -result {18.000 18.000}

test lu-b-violation {the far edge of an N+ area 25 um from the tie fails} -body {
    figures [measure [write_case lu_far [concat [tie 0] [nplus 25]]]] exit lu_b_max_distance_um lu_b_violations
} -result {1 25.000 1}

test lu-b-well {N+ inside an NWell is not counted} -body {
    figures [measure [write_case lu_well [concat [tie 0] [nplus 40] [list "31 0 38 -2 43 3"]]]] exit lu_b_max_distance_um
} -result {0 0.000}

test lu-b-nbulay {N+ inside an NBuLay is not counted} -body {
    figures [measure [write_case lu_nbulay [concat [tie 0] [nplus 40] [list "32 0 38 -2 43 3"]]]] exit lu_b_max_distance_um
} -result {0 0.000}

test lu-b-at-limit {an N+ area exactly 20 um from the tie passes} -body {
    figures [measure [write_case lu_limit [concat [tie 0] [nplus 20]]]] exit lu_b_max_distance_um lu_b_violations
} -result {0 20.000 0}

test lu-b-one-step-beyond {an N+ area one grid step beyond 20 um fails} -body {
    figures [measure [write_case lu_beyond [concat [tie 0] [nplus 20.001]]]] exit lu_b_max_distance_um lu_b_violations
} -result {1 20.001 1}

test lu-b-no-tie {N+ with no tie fails} -body {
    set result [measure [write_case lu_none [nplus 0]]]
    list [dict get $result exit] [string match "*no substrate tie*" [dict get $result text]]
} -result {1 1}

puts "wide-metal spacing"

test m1-wide {0.20 um beside a 0.5 um Metal1 line over 2 um fails} -body {
    figures [measure [write_case m1_wide {"8 0 0 0 2 0.5" "8 0 0 0.7 2 0.8"}]] exit m1_wide_violations m1_wide_worst_space_um
} -result {1 1 0.200}

test m1-wide-spaced {0.23 um beside the same line passes} -body {
    figures [measure [write_case m1_spaced {"8 0 0 0 2 0.5" "8 0 0 0.73 2 0.83"}]] exit m1_wide_violations
} -result {0 0}

test m1-narrow {a line of exactly 0.3 um is not wide} -body {
    figures [measure [write_case m1_narrow {"8 0 0 0 2 0.3" "8 0 0 0.5 2 0.6"}]] m1_wide_violations
} -result 0

test m1-short-run {a run of 0.9 um is not counted} -body {
    figures [measure [write_case m1_short {"8 0 0 0 0.9 0.5" "8 0 0 0.7 0.9 0.8"}]] m1_wide_violations
} -result 0

test metal3-wide {0.23 um beside a 0.4 um Metal3 line fails} -body {
    figures [measure [write_case m3_wide {"30 0 0 0 2 0.4" "30 0 0 0.63 2 0.73"}]] mx_wide_violations mx_wide_worst_space_um
} -result {1 0.230}

test metal3-narrow {0.23 um beside a 0.38 um Metal3 line passes} -body {
    figures [measure [write_case m3_narrow {"30 0 0 0 2 0.38" "30 0 0 0.61 2 0.71"}]] mx_wide_violations
} -result 0

test metal2-very-wide {0.5 um beside a 12 um Metal2 line over 12 um fails} -body {
    figures [measure [write_case m2_very_wide {"10 0 0 0 12 12" "10 0 0 12.5 12 13"}]] m1to5_very_wide_violations m1to5_very_wide_worst_space_um
} -result {1 0.500}

test metal2-very-wide-spaced {0.62 um beside it passes} -body {
    figures [measure [write_case m2_very_wide_spaced {"10 0 0 0 12 12" "10 0 0 12.62 12 13"}]] m1to5_very_wide_violations
} -result 0

test topmetal2-wide {4.5 um beside a 6 um TopMetal2 line over 60 um fails} -body {
    figures [measure [write_case tm2_wide {"134 0 0 0 60 6" "134 0 0 10.5 60 12"}]] tm2_wide_violations tm2_wide_worst_space_um
} -result {1 4.500}

test topmetal2-short-run {a run of 40 um is not counted} -body {
    figures [measure [write_case tm2_short {"134 0 0 0 40 6" "134 0 0 10.5 40 12"}]] tm2_wide_violations
} -result 0

test spacing-worst-order {the smaller of two spaces is the worst, in either order} -body {
    set boxes {"8 0 0 0 2 0.5" "8 0 0 0.7 2 0.8" "8 0 5 0 7 0.5" "8 0 5 0.65 7 0.75"}
    set one [measure [write_case worst_one $boxes]]
    set two [measure [write_case worst_two [lreverse $boxes]]]
    list [figures $one m1_wide_violations m1_wide_worst_space_um] [figures $two m1_wide_violations m1_wide_worst_space_um]
} -result {{2 0.150} {2 0.150}}

puts "rule edges"

test m1-wide-at-space {exactly 0.22 um beside a wide Metal1 line passes} -body {
    figures [measure [write_case m1_at_space {"8 0 0 0 2 0.5" "8 0 0 0.72 2 0.82"}]] exit m1_wide_violations
} -result {0 0}

test m1-wide-step-inside {0.219 um beside a wide Metal1 line fails} -body {
    figures [measure [write_case m1_step_inside {"8 0 0 0 2 0.5" "8 0 0 0.719 2 0.819"}]] exit m1_wide_violations m1_wide_worst_space_um
} -result {1 1 0.219}

test m1-wide-step-wider {a Metal1 line of 0.301 um is wide} -body {
    figures [measure [write_case m1_step_wider {"8 0 0 0 2 0.301" "8 0 0 0.501 2 0.601"}]] m1_wide_violations m1_wide_worst_space_um
} -result {1 0.200}

test m1-run-at-limit {a run of exactly 1 um is not counted} -body {
    figures [measure [write_case m1_run_limit {"8 0 0 0 1 0.5" "8 0 0 0.7 1 0.8"}]] m1_wide_violations
} -result 0

test m1-run-step-longer {a run of 1.001 um is counted} -body {
    figures [measure [write_case m1_run_longer {"8 0 0 0 1.001 0.5" "8 0 0 0.7 1.001 0.8"}]] m1_wide_violations
} -result 1

test metal3-at-space {exactly 0.24 um beside a wide Metal3 line passes} -body {
    figures [measure [write_case m3_at_space {"30 0 0 0 2 0.4" "30 0 0 0.64 2 0.74"}]] exit mx_wide_violations
} -result {0 0}

test metal3-step-inside {0.239 um beside a wide Metal3 line fails} -body {
    figures [measure [write_case m3_step_inside {"30 0 0 0 2 0.4" "30 0 0 0.639 2 0.739"}]] exit mx_wide_violations mx_wide_worst_space_um
} -result {1 1 0.239}

test metal3-step-wider {a Metal3 line of 0.391 um is wide} -body {
    figures [measure [write_case m3_step_wider {"30 0 0 0 2 0.391" "30 0 0 0.621 2 0.721"}]] mx_wide_violations
} -result 1

test metal2-very-wide-at-space {exactly 0.6 um beside a very wide Metal2 line passes} -body {
    figures [measure [write_case m2_very_at_space {"10 0 0 0 12 12" "10 0 0 12.6 12 13"}]] exit m1to5_very_wide_violations
} -result {0 0}

test metal2-very-wide-step-inside {0.599 um beside a very wide Metal2 line fails} -body {
    figures [measure [write_case m2_very_step_inside {"10 0 0 0 12 12" "10 0 0 12.599 12 13"}]] exit m1to5_very_wide_violations m1to5_very_wide_worst_space_um
} -result {1 1 0.599}

test topmetal2-at-space {exactly 5 um beside a wide TopMetal2 line passes} -body {
    figures [measure [write_case tm2_at_space {"134 0 0 0 60 6" "134 0 0 11 60 12"}]] exit tm2_wide_violations
} -result {0 0}

test topmetal2-step-inside {4.999 um beside a wide TopMetal2 line fails} -body {
    figures [measure [write_case tm2_step_inside {"134 0 0 0 60 6" "134 0 0 10.999 60 12"}]] exit tm2_wide_violations tm2_wide_worst_space_um
} -result {1 1 4.999}

puts "layers"

foreach {name layer} {metal2 10 metal3 30 metal4 50 metal5 67} {
    test $name-layer "0.23 um beside a wide line on $name (layer $layer) fails" -body {
        figures [measure [write_case ${name}_layer [list "$layer 0 0 0 2 0.4" "$layer 0 0 0.63 2 0.73"]]] mx_wide_violations mx_wide_worst_space_um
    } -result {1 0.230}
}

# Every figure of one layout holds its own value, so a figure read from
# another rule or layer reads wrong.
test figures-distinct {each rule reports its own shapes} -body {
    set boxes [concat [tie 0] [nplus 13] {
        "8 0 100 0 102 0.5" "8 0 100 0.7 102 0.8"
        "50 0 200 0 202 0.4" "50 0 200 0.61 202 0.71"
        "67 0 300 0 302 0.4" "67 0 300 0.63 302 0.73"
        "10 0 400 0 412 12" "10 0 400 12.5 412 13"
        "134 0 500 0 560 6" "134 0 500 10.5 560 12"
    }]
    figures [measure [write_case distinct $boxes]] exit lu_b_max_distance_um lu_b_violations \
        m1_wide_violations m1_wide_worst_space_um mx_wide_violations mx_wide_worst_space_um \
        m1to5_very_wide_violations m1to5_very_wide_worst_space_um tm2_wide_violations tm2_wide_worst_space_um
} -result {1 13.000 0 1 0.200 2 0.210 1 0.500 1 4.500}

puts "bad input"

test missing-gds {a missing GDS fails} -body {
    set result [measure [file join $run_dir no_such.gds]]
    list [dict get $result exit] [string match "*cannot read*" [dict get $result text]]
} -result {2 1}

test garbled-gds {a garbled GDS fails} -setup {
    set path [file join $run_dir garbled.gds]
    set file [open $path w]
    puts $file "not a layout"
    close $file
} -body {
    set result [measure $path]
    list [dict get $result exit] [string match "*cannot read*" [dict get $result text]]
} -result {2 1}

test missing-cell {a cell that is not in the GDS fails} -body {
    set path [write_case one_cell [nplus 0]]
    set status [catch {exec $python $script $path other_cell 2>@1} output]
    list $status [string match "*has no cell other_cell*" $output]
} -result {1 1}

set failed $::tcltest::numTests(Failed)
::tcltest::cleanupTests
exit [expr {$failed > 0}]
