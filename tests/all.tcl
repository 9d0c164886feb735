# Measurement test runner

set here [file dirname [file normalize [info script]]]
set misses_file [file join $here misses.txt]

# Read the listed misses
set misses {}
if {[file exists $misses_file]} {
    set file [open $misses_file r]
    foreach line [split [read $file] \n] {
        set line [string trim $line]
        if {$line eq "" || [string match #* $line]} {
            continue
        }
        lappend misses [lindex $line 0]
    }
    close $file
}

set passed 0
set failed 0
set missed {}
set unexpected {}

# Run each test file in its own interpreter
foreach path [lsort [glob -directory $here *.test]] {
    set name [file tail $path]
    puts "tests: running $name"
    set status [catch {exec [info nameofexecutable] $path 2>@1} output]
    puts $output
    if {![regexp -line {^\S+:\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)$} $output -> total pass skip fail]} {
        puts "tests: $name printed no tcltest summary"
        incr failed
        lappend unexpected "$name (no summary)"
        continue
    }
    if {$skip > 0} {
        puts "tests: $name skipped $skip tests, which counts as a failure"
        incr failed $skip
        lappend unexpected "$name (skipped tests)"
    }
    incr passed $pass
    incr failed $fail
    foreach {all test} [regexp -all -inline -line {^==== (\S+) .* FAILED$} $output] {
        if {$test in $misses} {
            lappend missed $test
        } else {
            lappend unexpected $test
        }
    }
    if {$fail > 0 && [regexp -all -line {^==== \S+ .* FAILED$} $output] != $fail} {
        lappend unexpected "$name (failures not named)"
    }
    if {$status && $fail == 0} {
        lappend unexpected "$name (exit status)"
    }
}

# Report
foreach test $missed {
    puts "tests: listed miss $test"
}
foreach test $unexpected {
    puts "tests: FAILED $test"
}
puts "$passed passed, $failed failed"
exit [expr {[llength $unexpected] > 0}]
