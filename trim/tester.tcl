# ngspice tester stand-in

source [file join [file dirname [file normalize [info script]]] fit.tcl]

namespace eval tester {
    variable sessions
    array set sessions {}
    variable next_id 0
}

proc tester::open {deck args} {
    variable sessions
    variable next_id

    set options [dict create -dir [pwd] -init {}]
    if {[llength $args] % 2} {
        error "options must come in pairs: $args"
    }
    foreach {name value} $args {
        if {![dict exists $options $name]} {
            error "unknown option \"$name\", expected -dir or -init"
        }
        dict set options $name $value
    }
    set deck [file normalize $deck]
    if {![file readable $deck]} {
        error "deck $deck cannot be read"
    }
    set run_dir [file normalize [dict get $options -dir]]
    file mkdir $run_dir

    # Write the run folder's .spiceinit
    # ngspice reads .spiceinit from its working folder, so the session is
    # started there and every run in it is single-threaded.
    set init [::open [file join $run_dir .spiceinit] w]
    puts $init "set num_threads=1"
    foreach line [dict get $options -init] {
        puts $init $line
    }
    ::close $init

    # Start the session in the run folder
    # HOME is pointed at the run folder too, because ngspice writes its
    # command history there.
    set here [pwd]
    set had_home [info exists ::env(HOME)]
    if {$had_home} {
        set home $::env(HOME)
    }
    cd $run_dir
    set ::env(HOME) $run_dir
    set failed [catch {::open "|[list ngspice -p $deck] 2>@1" r+} channel]
    if {$had_home} {
        set ::env(HOME) $home
    } else {
        unset ::env(HOME)
    }
    cd $here
    if {$failed} {
        error "ngspice cannot be started: $channel"
    }
    fconfigure $channel -buffering line -blocking 1

    set handle ngspice[incr next_id]
    set sessions($handle) [dict create channel $channel dir $run_dir deck $deck marker 0 sweep 0]

    # Check the deck loaded and the thread count
    if {[catch {send $handle {{echo num_threads=$num_threads}}} output]} {
        catch {close $handle}
        error "ngspice session on $deck failed at start: $output"
    }
    if {![regexp -line {^num_threads=1$} $output]} {
        catch {close $handle}
        error "ngspice session on $deck is not single-threaded: $output"
    }
    return $handle
}

proc tester::session {handle} {
    variable sessions
    if {![info exists sessions($handle)]} {
        error "no open ngspice session \"$handle\""
    }
    return $sessions($handle)
}

# Send control lines and read the output up to a marker
proc tester::send {handle lines} {
    variable sessions
    set session [session $handle]
    set channel [dict get $session channel]
    dict incr session marker
    set sessions($handle) $session
    set marker "tester_sync_${handle}_[dict get $session marker]"

    set sent {}
    foreach entry $lines {
        foreach line [split $entry \n] {
            set line [string trim $line]
            if {$line eq ""} {
                continue
            }
            lappend sent $line
        }
    }

    if {[catch {
        foreach line $sent {
            puts $channel $line
        }
        puts $channel "echo $marker"
        flush $channel
    } message]} {
        dict set sessions($handle) dead 1
        error "ngspice session $handle is gone: $message"
    }

    # Read up to the marker
    set output {}
    set text {}
    while {1} {
        if {[gets $channel line] < 0} {
            dict set sessions($handle) dead 1
            error "ngspice session $handle ended before the marker, output:\n$text"
        }
        append text $line\n
        if {$line eq $marker} {
            break
        }

        # Drop the echoed commands
        regsub {^ngspice [0-9]+ -> } $line {} bare
        if {$bare ne $line || $bare in $sent || $bare eq "echo $marker"} {
            continue
        }
        lappend output $line
    }

    foreach line $output {
        if {[regexp {Error|error:|error!|no such command|not available|fatal} $line]} {
            error "ngspice reported an error in session $handle: $line\noutput:\n$text"
        }
    }
    return [join $output \n]
}

proc tester::session_dir {handle} {
    return [dict get [session $handle] dir]
}

proc tester::command {handle lines} {
    return [send $handle $lines]
}

# Set the supply and temperature of the session
# ngspice's reset throws away an interactive option temp and goes back to the
# header's .temp, so the session never resets. The supply and the code are
# set by alter on their sources (vsup and vcode), and every analysis is
# checked against the temperature set here.
proc tester::conditions {handle vdd temp {lines {}}} {
    variable sessions
    session $handle
    foreach value [list $vdd $temp] {
        if {![trim::is_finite $value]} {
            error "condition \"$value\" is not a finite number"
        }
    }
    dict set sessions($handle) temp [expr {double($temp)}]
    set output [analyse $handle [list "option temp=$temp" "alter vsup dc=$vdd" {*}$lines op "print v(vsup)"]]
    if {![regexp -line {^v\(vsup\) = (\S+)$} $output -> supply] || ![trim::is_finite $supply]} {
        error "ngspice printed no supply after setting the conditions:\n$output"
    }
    if {abs($supply - $vdd) > 1e-9} {
        error "supply reads $supply V after setting $vdd V"
    }
    return [dict create temp [dict get $sessions($handle) temp] vdd [expr {double($supply)}]]
}

# Run analyses and check their temperature
proc tester::analyse {handle lines} {
    set output [send $handle $lines]
    set session [session $handle]
    set temps [regexp -all -inline -line {^Doing analysis at TEMP = (\S+) } $output]
    if {[llength $temps] == 0} {
        error "ngspice ran no analysis in session $handle:\n$output"
    }
    if {[dict exists $session temp]} {
        foreach {line temp} $temps {
            if {![trim::is_finite $temp] || abs($temp - [dict get $session temp]) > 1e-6} {
                error "analysis ran at $temp C, the session was set to [dict get $session temp] C"
            }
        }
    }
    return $output
}

proc tester::set_code {code} {
    if {![string is integer -strict $code] || $code < 0 || $code > $trim::code_max} {
        error "code \"$code\" is not an integer from 0 to $trim::code_max"
    }
    return "alter vcode dc=[expr {int($code)}]"
}

proc tester::sweep {handle code f_start f_stop points} {
    variable sessions
    set session [session $handle]

    # Check the request
    # A value that ngspice cannot parse makes it ask on stdin whether to run
    # anyway, which would eat the next commands, so every value is checked here.
    set code_line [set_code $code]
    foreach value [list $f_start $f_stop] {
        if {![trim::is_finite $value] || !($value > 0.0)} {
            error "sweep frequency \"$value\" is not a positive number"
        }
    }
    if {!($f_stop > $f_start)} {
        error "sweep stops at $f_stop Hz, below its start at $f_start Hz"
    }
    if {![string is integer -strict $points] || $points < 2} {
        error "sweep points \"$points\" is not an integer of at least 2"
    }

    # Clear the output file
    dict incr session sweep
    set sessions($handle) $session
    set name ${handle}_sweep[dict get $session sweep].txt
    set path [file join [dict get $session dir] $name]
    file delete $path

    # Run the sweep
    analyse $handle [list $code_line \
        [format "ac lin %d %.10g %.10g" $points $f_start $f_stop] \
        "wrdata $name vdb(rf_out)"]

    # Read the output file
    if {![file exists $path]} {
        error "ngspice wrote no sweep file $path"
    }
    set file [::open $path r]
    set text [read $file]
    ::close $file
    set sweep {}
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {[llength $line] != 2} {
            error "sweep file $path has an unexpected line: $line"
        }
        lassign $line frequency gain
        if {![trim::is_finite $frequency] || ![trim::is_finite $gain]} {
            error "sweep file $path has a value that is not a finite number: $line"
        }
        lappend sweep [list [expr {double($frequency)}] [expr {double($gain)}]]
    }
    if {[llength $sweep] == 0} {
        error "sweep file $path is empty"
    }
    if {[llength $sweep] != $points} {
        error "sweep file $path has [llength $sweep] points, $points were asked for"
    }
    return $sweep
}

proc tester::close {handle} {
    variable sessions
    set session [session $handle]
    set channel [dict get $session channel]
    unset sessions($handle)

    # Quit and drain the pipe
    # Closing before ngspice has written its last lines kills it by SIGPIPE.
    catch {
        puts $channel quit
        flush $channel
        while {[gets $channel line] >= 0} {}
    }
    if {[catch {::close $channel} message] && ![dict exists $session dead]} {
        error "ngspice session $handle did not end cleanly: $message"
    }
    return
}

proc tester::bind {handle} {
    session $handle
    return [list tester::dispatch $handle]
}

proc tester::dispatch {handle verb args} {
    switch -- $verb {
        sweep {
            return [sweep $handle {*}$args]
        }
        default {
            error "tester has no verb \"$verb\""
        }
    }
}
