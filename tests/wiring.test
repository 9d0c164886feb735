# Extracted wiring tests

package require tcltest 2
namespace import ::tcltest::test
::tcltest::configure -verbose {start pass error} {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root measure wiring.tcl]
set cases [file join $here cases]
set run_dir [file join $root build wiring_tests]
file mkdir $run_dir

proc write_netlist {name lines} {
    global run_dir
    set path [file join $run_dir $name]
    set file [open $path w]
    puts $file [join $lines \n]
    close $file
    return $path
}

proc figures {text} {
    set values {}
    foreach {line name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $text] {
        lappend values $name $value
    }
    return $values
}

puts "known netlist"

test net-sums {each net sums the capacitors that touch it} -body {
    set netlist [wiring::read_netlist [file join $cases wiring_core.spice]]
    set capacitors [dict get $netlist capacitors]
    list [wiring::net_ff $capacitors tank] [wiring::net_ff $capacitors base] [wiring::net_ff $capacitors rf_in]
} -result {21.0 4.0 15.0}

test capacitors {each capacitor's nets and value land in their place} -body {
    dict get [wiring::read_netlist [file join $cases wiring_core.spice]] capacitors
} -result {{tank vss 2e-14} {base vss 3e-15} {tank base 1e-15} {rf_in vss 1.5e-14} {drain_a vss 1e-16} {drain_b vss 3e-16} {drain_a drain_b 2e-17}}

test drains {the drains are the top plates on the tank, without the dummy} -body {
    dict get [wiring::read_netlist [file join $cases wiring_core.spice]] drains
} -result {drain_a drain_b}

test report {the report gives the worst and mean drain} -body {
    figures [exec [info nameofexecutable] [file join $root measure wiring.tcl] [file join $cases wiring_core.spice]]
} -result {wiring_tank_ff 21.00 wiring_base_ff 4.00 wiring_rf_in_ff 15.00 wiring_base_c2b_ff 0.00 wiring_drain_max_ff 0.320 wiring_drain_mean_ff 0.220 wiring_drain_tank_max_ff 0.000 wiring_drain_tank_mean_ff 0.000 wiring_drain_other_max_ff 0.320 wiring_drain_other_mean_ff 0.220}

test between {only the capacitors between the two nets count, in either order} -body {
    set capacitors {{tank vss 2e-14} {base c2b 1e-15} {c2b base 5e-16} {base vss 3e-15}}
    lmap value [list [wiring::between_ff $capacitors base c2b] [wiring::between_ff $capacitors c2b base] \
        [wiring::between_ff $capacitors tank base]] {format %.3f $value}
} -result {1.500 1.500 0.000}

test drain-split {each drain's wiring splits into its tank share and the rest, worst picked in either order} -body {
    set lines {"X1 d1 tank cap_cmim" "X2 d2 tank cap_cmim" "Cw0 base c2b 2e-15" "Cw1 base vss 6e-15"}
    set one [write_netlist split_one.spice [concat $lines {"Cw2 d1 tank 3e-16" "Cw3 d1 vss 1e-16" "Cw4 d2 tank 1e-16" "Cw5 d2 code0 5e-16"}]]
    set two [write_netlist split_two.spice [concat $lines {"Cw2 d1 tank 1e-16" "Cw3 d1 code0 5e-16" "Cw4 d2 tank 3e-16" "Cw5 d2 vss 1e-16"}]]
    set result {}
    foreach path [list $one $two] {
        set values [figures [exec [info nameofexecutable] [file join $root measure wiring.tcl] $path]]
        lappend result [dict get $values wiring_base_ff] [dict get $values wiring_base_c2b_ff] \
            [dict get $values wiring_drain_tank_max_ff] [dict get $values wiring_drain_other_max_ff] \
            [dict get $values wiring_drain_tank_mean_ff] [dict get $values wiring_drain_other_mean_ff]
    }
    set result
} -result {8.00 2.00 0.300 0.500 0.200 0.300 8.00 2.00 0.300 0.500 0.200 0.300}

test drain-order {the worst drain is found in either order} -body {
    set one [write_netlist order_one.spice {"X1 d1 tank cap_cmim" "X2 d2 tank cap_cmim" "Cw0 d1 vss 1e-16" "Cw1 d2 vss 4e-16"}]
    set two [write_netlist order_two.spice {"X1 d1 tank cap_cmim" "X2 d2 tank cap_cmim" "Cw0 d1 vss 4e-16" "Cw1 d2 vss 1e-16"}]
    list [dict get [figures [exec [info nameofexecutable] [file join $root measure wiring.tcl] $one]] wiring_drain_max_ff] \
        [dict get [figures [exec [info nameofexecutable] [file join $root measure wiring.tcl] $two]] wiring_drain_max_ff]
} -result {0.400 0.400}

puts "bad input"

test missing {a missing netlist fails} -body {
    wiring::read_netlist [file join $run_dir no_such.spice]
} -returnCodes error -match glob -result {*does not exist*}

test garbled-value {a capacitor with a garbled value fails} -body {
    wiring::read_netlist [write_netlist garbled.spice {"Cw0 tank vss 2e-1x"}]
} -returnCodes error -match glob -result {*not a finite capacitance*}

test overflow-value {an overflowing value fails} -body {
    wiring::read_netlist [write_netlist overflow.spice {"Cw0 tank vss 1e999"}]
} -returnCodes error -match glob -result {*not a finite capacitance*}

test short-line {a capacitor without a value fails} -body {
    wiring::read_netlist [write_netlist short.spice {"Cw0 tank vss"}]
} -returnCodes error -match glob -result {*needs two nets and a value*}

test empty {a netlist without wiring fails} -body {
    wiring::read_netlist [write_netlist empty.spice {"* nothing"}]
} -returnCodes error -match glob -result {*no wiring capacitor*}

test no-drains {a netlist without bank units fails the report} -body {
    wiring::report [write_netlist no_drains.spice {"Cw0 tank vss 1e-15"}]
} -returnCodes error -match glob -result {*no bank unit*}

set failed $::tcltest::numTests(Failed)
::tcltest::cleanupTests
exit [expr {$failed > 0}]
