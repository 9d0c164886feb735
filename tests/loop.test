# Tank loop inductance tests

package require tcltest 2
namespace import ::tcltest::test
::tcltest::configure -verbose {start pass error} {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root measure loop.tcl]
set cases [file join $here cases]
set script [file join $root measure loop.tcl]

# Compare within a relative tolerance
proc near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance * abs($expected)} {
        return ok
    }
    return "got $value, expected $expected within [expr {$tolerance * 100}] %"
}

proc case {name} {
    global cases
    return [file join $cases $name]
}

proc path_total {name} {
    return [dict get [loop::inductance [loop::read_path [case $name]]] total]
}

proc run_script {name} {
    global script
    return [exec [info nameofexecutable] $script [case $name]]
}

proc figures {text} {
    set values {}
    foreach {line name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $text] {
        lappend values $name $value
    }
    return $values
}

# Reference formulas in H, lengths in um
proc bar_self {length width thickness} {
    set section [expr {$width + $thickness}]
    return [expr {2e-7 * $length * 1e-6 * (log(2.0 * $length / $section) + 0.5 + 0.2235 * $section / $length)}]
}

proc equal_mutual {length distance} {
    set ratio [expr {$length / $distance}]
    return [expr {2e-7 * $length * 1e-6
        * (log($ratio + sqrt(1.0 + $ratio * $ratio)) - sqrt(1.0 + 1.0 / ($ratio * $ratio)) + 1.0 / $ratio)}]
}

proc rectangle {height width radius} {
    set diagonal [expr {hypot($height, $width)}]
    return [expr {4e-7 * 1e-6 * ($height * log(2.0 * $height / $radius) + $width * log(2.0 * $width / $radius)
        - $height * log(($height + $diagonal) / $width) - $width * log(($width + $diagonal) / $height)
        + 2.0 * $diagonal - 2.0 * ($width + $height))}]
}

# Integrate the filament pair numerically
# The inner integral is closed, the outer one is Simpson's rule on 2000 steps.
proc numeric_mutual {a1 a2 b1 b2 distance} {
    set steps 2000
    set step [expr {($a2 - $a1) / $steps}]
    set sum 0.0
    for {set i 0} {$i <= $steps} {incr i} {
        set x [expr {$a1 + $i * $step}]
        set weight [expr {$i == 0 || $i == $steps ? 1 : ($i % 2 ? 4 : 2)}]
        set upper [expr {($b2 - $x) / $distance}]
        set lower [expr {($b1 - $x) / $distance}]
        set inner [expr {log($upper + sqrt($upper * $upper + 1.0)) - log($lower + sqrt($lower * $lower + 1.0))}]
        set sum [expr {$sum + $weight * $inner}]
    }
    return [expr {1e-7 * $sum * $step / 3.0 * 1e-6}]
}

puts "single bar"

test bar {a straight bar against its hand value} -body {
    # 2e-7 H/m * 100e-6 m * (ln(200/7) + 0.5 + 0.2235 * 7/100)
    # = 2e-11 H * (3.35241 + 0.5 + 0.01565) = 77.361 pH
    near [path_total loop_bar.path] 77.361e-12 1e-4
} -result ok

test bar-script {the script prints the bar in nH with its perimeter} -body {
    figures [run_script loop_bar.path]
} -result {loop_perimeter_um 100.00 loop_nh 0.0774}

puts "parallel bars"

test pair-mutual {equal aligned bars against the closed form, both signs} -body {
    set same [loop::read_path [case loop_pair_same.path]]
    set opposite [loop::read_path [case loop_pair_opposite.path]]
    set expected [equal_mutual 200.0 20.0]
    list [near [loop::mutual {*}$same] $expected 1e-6] [near [loop::mutual {*}$opposite] [expr {-$expected}] 1e-6]
} -result {ok ok}

test pair-same {bars with currents the same way add twice the mutual} -body {
    # self: 2e-7 H/m * 200e-6 m * (ln(400/6) + 0.5 + 0.2235 * 6/200) = 188.256 pH
    near [path_total loop_pair_same.path] [expr {2.0 * 188.256e-12 + 2.0 * [equal_mutual 200.0 20.0]}] 1e-4
} -result ok

test pair-opposite {bars with opposite currents take off twice the mutual} -body {
    near [path_total loop_pair_opposite.path] [expr {2.0 * 188.256e-12 - 2.0 * [equal_mutual 200.0 20.0]}] 1e-4
} -result ok

test offset-mutual {unequal offset bars against the integral, either order} -body {
    set expected [numeric_mutual 10.0 70.0 30.0 130.0 10.0]
    lassign [loop::read_path [case loop_offset.path]] short long
    list [near [loop::mutual $short $long] $expected 1e-5] [near [loop::mutual $long $short] $expected 1e-5]
} -result {ok ok}

test offset-total {the offset pair gives one loop in either order} -body {
    set expected [expr {[bar_self 60.0 2.0 1.0] + [bar_self 100.0 3.0 1.0] + 2.0 * [numeric_mutual 10.0 70.0 30.0 130.0 10.0]}]
    list [near [path_total loop_offset.path] $expected 1e-5] [near [path_total loop_offset_swapped.path] $expected 1e-5]
} -result {ok ok}

test offset-reversed {reversing one bar flips the mutual} -body {
    lassign [loop::read_path [case loop_offset.path]] short long
    set reversed [loop::segment test short 3 70 3 10 4 2 1]
    near [loop::mutual $reversed $long] [expr {-[loop::mutual $short $long]}] 1e-12
} -result ok

test collinear {segments end to end against the collinear filament formula} -body {
    # (mu0/4 pi) [100 ln 100 - 40 ln 40 - 60 ln 60] um, lengths in um
    set expected [expr {1e-7 * 1e-6 * (100.0 * log(100.0) - 40.0 * log(40.0) - 60.0 * log(60.0))}]
    near [loop::mutual {*}[loop::read_path [case loop_collinear.path]]] $expected 1e-9
} -result ok

test perpendicular {perpendicular segments have no mutual} -body {
    loop::mutual [loop::segment test a 0 0 100 0 5 2 1] [loop::segment test b 100 0 100 50 5 2 1]
} -result 0.0

puts "closed loops"

# The path's self partials keep the end term 0.2235 (w + t)/l that the rectangle
# formula drops. It is under 0.1 % on this rectangle, so 0.5 % is allowed.
test rectangle {a large rectangle against the rectangle formula} -body {
    near [path_total loop_rectangle.path] [rectangle 400.0 200.0 [expr {0.2235 * (2.0 + 1.0)}]] 5e-3
} -result ok

test square-hand {the 100 um loop in 5 um strap against its hand value} -body {
    # self: 2e-7 H/m * 25e-6 m * (ln(50/7) + 0.5 + 0.2235 * 7/25) = 5e-12 H * 2.52869 = 12.6435 pH
    # mutual: 5e-12 H * (ln(1 + sqrt 2) - sqrt 2 + 1) = 5e-12 H * 0.46716 = 2.3358 pH
    # loop: 4 * 12.6435 - 4 * 2.3358 = 41.231 pH
    near [path_total loop_square_100.path] 41.231e-12 1e-4
} -result ok

# The end terms add 0.2235 (w + t)/l per side, 3 % on 25 um sides of 7 um strap,
# so this small loop is held to 4 % of the rectangle formula's 39.95 pH.
test square-rectangle {the 100 um loop comes near 40 pH} -body {
    near [path_total loop_square_100.path] [rectangle 25.0 25.0 [expr {0.2235 * (5.0 + 2.0)}]] 0.04
} -result ok

test square-script {the script prints the 100 um loop} -body {
    figures [run_script loop_square_100.path]
} -result {loop_perimeter_um 100.00 loop_nh 0.0412}

test unequal {a path whose segments differ in every field} -body {
    set expected [expr {[bar_self 80.0 3.0 1.0] + [bar_self 30.0 2.0 0.5] + [bar_self 80.0 4.0 2.0]
        - 2.0 * [equal_mutual 80.0 [expr {hypot(30.0, 4.0)}]]}]
    near [path_total loop_unequal.path] $expected 1e-6
} -result ok

test unequal-script {the script lists each segment and sums the lengths} -body {
    set output [run_script loop_unequal.path]
    list [regexp -all -inline -line {^loop: segment \S+ length \S+} $output] [figures $output]
} -result {{{loop: segment up length 80.000} {loop: segment across length 30.000} {loop: segment down length 80.000}} {loop_perimeter_um 190.00 loop_nh 0.1179}}

test narrow-pair {straps closer than their thickness but not their width are kept} -body {
    near [path_total loop_narrow_pair.path] [expr {2.0 * [bar_self 50.0 1.0 3.0] - 2.0 * [equal_mutual 50.0 1.5]}] 1e-6
} -result ok

test leading-zero {a number with a leading zero is decimal} -body {
    dict get [loop::segment test bar 000 0 010 0 5 2 1] length
} -result 10.0

puts "bad paths"

test missing {a missing path fails} -body {
    loop::read_path [case loop_no_such.path]
} -returnCodes error -match glob -result {*does not exist*}

test garbled {a garbled number fails} -body {
    loop::read_path [case loop_garbled.path]
} -returnCodes error -match glob -result {*x2 "1O0" is not a finite number*}

test field-count {a segment short of a field fails} -body {
    loop::read_path [case loop_field_count.path]
} -returnCodes error -match glob -result {*line 1: a segment line needs 9 fields*not 8}

test diagonal {a diagonal segment fails} -body {
    loop::read_path [case loop_diagonal.path]
} -returnCodes error -match glob -result {*runs diagonally*}

test zero-width {a strap of zero width fails} -body {
    loop::read_path [case loop_zero_width.path]
} -returnCodes error -match glob -result {*width 0.0, which must be positive*}

test negative-thickness {a strap of negative thickness fails} -body {
    loop::read_path [case loop_negative_thickness.path]
} -returnCodes error -match glob -result {*thickness -1.0, which must be positive*}

test nonfinite {an overflowing number fails} -body {
    loop::read_path [case loop_nonfinite.path]
} -returnCodes error -match glob -result {*thickness "1e999" is not a finite number*}

test infinite-length {a segment too long for a double fails} -body {
    loop::segment test bar -1e308 0 1e308 0 5 2 1
} -returnCodes error -match glob -result {*length that is not finite*}

test zero-length {a segment of zero length fails} -body {
    loop::read_path [case loop_zero_length.path]
} -returnCodes error -match glob -result {*zero length*}

test keyword {an unknown keyword fails} -body {
    loop::read_path [case loop_keyword.path]
} -returnCodes error -match glob -result {*unknown keyword "strap"*}

test duplicate {a name used twice fails} -body {
    loop::read_path [case loop_duplicate.path]
} -returnCodes error -match glob -result {*segment bar is named twice*}

test empty {a path without segments fails} -body {
    loop::read_path [case loop_empty.path]
} -returnCodes error -match glob -result {*holds no segment*}

test overlap {strap laid back over itself fails} -body {
    loop::inductance [loop::read_path [case loop_overlap.path]]
} -returnCodes error -match glob -result {*segments out and back overlap*}

test script-exit {the script exits non-zero with the reason on a bad path} -body {
    list [catch {run_script loop_overlap.path} message] [lindex [split $message \n] end]
} -match glob -result {1 {loop: segments out and back overlap*}}

test script-usage {the script wants exactly one path} -body {
    list [catch {exec [info nameofexecutable] $script} message] $message
} -result {1 {loop: usage: loop.tcl PATH}}

set failed $::tcltest::numTests(Failed)
::tcltest::cleanupTests
exit [expr {$failed > 0}]
