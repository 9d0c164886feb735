# Extracted wiring capacitance of the core's budgeted nets

namespace eval wiring {
    variable budgets {tank 70 base 10 rf_in 20 drain 0.15}
}

# Read the wiring capacitors and the bank units of an extracted netlist
# Returns a dict of capacitors {a b farads} and the drains: nets on the top
# plate of a cap_cmim whose bottom plate is the tank.
proc wiring::read_netlist {path} {
    if {![file isfile $path]} {
        error "extracted netlist $path does not exist"
    }
    set file [open $path r]
    set text [read $file]
    close $file
    set capacitors {}
    set drains {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[string match -nocase {cw*} [lindex $fields 0]]} {
            if {[llength $fields] != 4} {
                error "$path line $number: a wiring capacitor needs two nets and a value: $line"
            }
            lassign $fields name a b value
            if {![string is double -strict $value] || !($value >= 0.0) || !($value < Inf)} {
                error "$path line $number: \"$value\" is not a finite capacitance"
            }
            lappend capacitors [list $a $b $value]
        } elseif {[string match -nocase {x*} [lindex $fields 0]] && [lsearch -exact $fields cap_cmim] == 3
                && [lindex $fields 2] eq "tank" && [lindex $fields 1] ne "tank"} {
            lappend drains [lindex $fields 1]
        }
    }
    if {[llength $capacitors] == 0} {
        error "$path holds no wiring capacitor"
    }
    return [dict create capacitors $capacitors drains [lsort -unique $drains]]
}

# Total wiring capacitance on one net in fF
proc wiring::net_ff {capacitors net} {
    set total 0.0
    foreach capacitor $capacitors {
        lassign $capacitor a b value
        if {$a eq $net || $b eq $net} {
            set total [expr {$total + $value}]
        }
    }
    return [expr {$total * 1e15}]
}

# Wiring capacitance between two nets in fF
proc wiring::between_ff {capacitors net other} {
    set total 0.0
    foreach capacitor $capacitors {
        lassign $capacitor a b value
        if {($a eq $net && $b eq $other) || ($a eq $other && $b eq $net)} {
            set total [expr {$total + $value}]
        }
    }
    return [expr {$total * 1e15}]
}

proc wiring::report {path} {
    variable budgets
    set netlist [read_netlist $path]
    set capacitors [dict get $netlist capacitors]
    puts "wiring: $path"
    foreach net {tank base rf_in} {
        puts [format "wiring_%s_ff = %.2f" $net [net_ff $capacitors $net]]
        puts [format "wiring: %s budget %g fF" $net [dict get $budgets $net]]
    }

    # Give the base's share that lies across C2b, in parallel with it
    puts [format "wiring_base_c2b_ff = %.2f" [between_ff $capacitors base c2b]]

    # Take the worst bank drain
    set drains [dict get $netlist drains]
    if {[llength $drains] == 0} {
        error "$path holds no bank unit on the tank"
    }
    set worst -Inf
    set worst_tank -Inf
    set worst_other -Inf
    set sum 0.0
    set sum_tank 0.0
    foreach drain $drains {
        set value [net_ff $capacitors $drain]
        set tank [between_ff $capacitors $drain tank]
        set worst [expr {max($worst, $value)}]
        set worst_tank [expr {max($worst_tank, $tank)}]
        set worst_other [expr {max($worst_other, $value - $tank)}]
        set sum [expr {$sum + $value}]
        set sum_tank [expr {$sum_tank + $tank}]
    }
    set count [llength $drains]
    puts [format "wiring_drain_max_ff = %.3f" $worst]
    puts [format "wiring_drain_mean_ff = %.3f" [expr {$sum / $count}]]
    puts [format "wiring_drain_tank_max_ff = %.3f" $worst_tank]
    puts [format "wiring_drain_tank_mean_ff = %.3f" [expr {$sum_tank / $count}]]
    puts [format "wiring_drain_other_max_ff = %.3f" $worst_other]
    puts [format "wiring_drain_other_mean_ff = %.3f" [expr {($sum - $sum_tank) / $count}]]
    puts [format "wiring: %d drains, budget %g fF each" [llength $drains] [dict get $budgets drain]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] != 1 || [catch {wiring::report [lindex $::argv 0]} message]} {
        puts stderr "wiring: [expr {[info exists message] ? $message : {usage: wiring.tcl NETLIST}}]"
        exit 1
    }
}
