# Tank loop inductance from the drawn path

namespace eval loop {
    # Henries per metre: mu0/(4 pi) and mu0/(2 pi)
    variable mu_4pi 1e-7
    variable mu_2pi 2e-7
}

# Read one number of a path line
# Convert with scan after the pattern check, because expr reads a leading zero
# as octal (010 would be 8) and scan alone stops at the first bad character.
proc loop::number {where field text} {
    if {![regexp {^[-+]?([0-9]+(\.[0-9]*)?|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
            || [scan $text %g value] != 1 || !($value > -Inf && $value < Inf)} {
        error "$where: $field \"$text\" is not a finite number"
    }
    return $value
}

# Build one segment from its fields in um
proc loop::segment {where name x1 y1 x2 y2 z width thickness} {
    foreach field {x1 y1 x2 y2 z width thickness} {
        set $field [number $where $field [set $field]]
    }
    foreach field {width thickness} {
        if {!([set $field] > 0.0)} {
            error "$where: segment $name has $field [set $field], which must be positive"
        }
    }

    # Find the axis and the direction of the current
    if {$y1 == $y2 && $x1 != $x2} {
        set axis x
        set start $x1
        set end $x2
        set across $y1
    } elseif {$x1 == $x2 && $y1 != $y2} {
        set axis y
        set start $y1
        set end $y2
        set across $x1
    } elseif {$x1 == $x2 && $y1 == $y2} {
        error "$where: segment $name has zero length"
    } else {
        error "$where: segment $name runs diagonally from ($x1, $y1) to ($x2, $y2)"
    }

    set length [expr {abs($end - $start)}]
    if {!($length < Inf)} {
        error "$where: segment $name has a length that is not finite"
    }

    return [dict create name $name axis $axis across $across z $z \
        low [expr {min($start, $end)}] high [expr {max($start, $end)}] \
        direction [expr {$end > $start ? 1 : -1}] \
        length $length width $width thickness $thickness]
}

# Read the segments of a path file
proc loop::read_path {path} {
    if {![file isfile $path]} {
        error "path file $path does not exist"
    }
    set file [open $path r]
    set text [read $file]
    close $file

    set segments {}
    set names {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set where "$path line $number"
        set fields [regexp -all -inline {\S+} $line]
        if {[lindex $fields 0] ne "segment"} {
            error "$where: unknown keyword \"[lindex $fields 0]\", expected segment"
        }
        if {[llength $fields] != 9} {
            error "$where: a segment line needs 9 fields (segment NAME x1 y1 x2 y2 z width thickness), not [llength $fields]"
        }
        set name [lindex $fields 1]
        if {$name in $names} {
            error "$where: segment $name is named twice"
        }
        lappend names $name
        lappend segments [segment $where {*}[lrange $fields 1 end]]
    }
    if {[llength $segments] == 0} {
        error "path file $path holds no segment"
    }
    return $segments
}

# Partial self inductance of a rectangular bar in H
proc loop::self_partial {length width thickness} {
    variable mu_2pi
    set section [expr {$width + $thickness}]
    return [expr {$mu_2pi * $length * 1e-6
        * (log(2.0 * $length / $section) + 0.5 + 0.2235 * $section / $length)}]
}

# Filament term g(x) of the mutual, in um
# At d = 0 the ln d parts of the four terms cancel, because collinear segments
# get here only when their extents do not overlap, so the limit is used.
proc loop::filament {x d} {
    set x [expr {abs($x)}]
    if {$d == 0.0} {
        return [expr {$x == 0.0 ? 0.0 : $x * (log(2.0 * $x) - 1.0)}]
    }
    set u [expr {$x / $d}]
    return [expr {$x * log($u + sqrt($u * $u + 1.0)) - hypot($x, $d)}]
}

# Signed partial mutual inductance of two segments in H
proc loop::mutual {one two} {
    variable mu_4pi
    if {[dict get $one axis] ne [dict get $two axis]} {
        return 0.0
    }
    set a1 [dict get $one low]
    set a2 [dict get $one high]
    set b1 [dict get $two low]
    set b2 [dict get $two high]
    set d [expr {hypot([dict get $two across] - [dict get $one across], [dict get $two z] - [dict get $one z])}]

    # Reject strap laid over strap
    set overlap [expr {min($a2, $b2) - max($a1, $b1)}]
    set clearance [expr {0.5 * ([dict get $one width] + [dict get $two width])}]
    if {$overlap > 0.0 && $d < $clearance} {
        error [format "segments %s and %s overlap: %g um apart along %g um, closer than half their summed widths (%g um)" \
            [dict get $one name] [dict get $two name] $d $overlap $clearance]
    }

    set sum [expr {[filament [expr {$b2 - $a1}] $d] - [filament [expr {$b1 - $a1}] $d]
        - [filament [expr {$b2 - $a2}] $d] + [filament [expr {$b1 - $a2}] $d]}]
    set sign [expr {[dict get $one direction] * [dict get $two direction]}]
    return [expr {$sign * $mu_4pi * $sum * 1e-6}]
}

# Loop inductance of a list of segments in H
proc loop::inductance {segments} {
    set self 0.0
    foreach segment $segments {
        set self [expr {$self + [self_partial [dict get $segment length] \
            [dict get $segment width] [dict get $segment thickness]]}]
    }

    # Count each unordered pair twice
    set mutual 0.0
    set count [llength $segments]
    for {set i 0} {$i < $count} {incr i} {
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            set mutual [expr {$mutual + 2.0 * [mutual [lindex $segments $i] [lindex $segments $j]]}]
        }
    }
    return [dict create self $self mutual $mutual total [expr {$self + $mutual}]]
}

proc loop::report {path} {
    set segments [read_path $path]
    puts "loop: $path"

    # List the segments
    set perimeter 0.0
    foreach segment $segments {
        set length [dict get $segment length]
        set self [self_partial $length [dict get $segment width] [dict get $segment thickness]]
        puts [format "loop: segment %s length %.3f um, self %.3f pH" [dict get $segment name] $length [expr {$self * 1e12}]]
        set perimeter [expr {$perimeter + $length}]
    }
    puts "loop: [llength $segments] segments"

    set result [inductance $segments]
    puts [format "loop: self partials %.3f pH, mutuals %.3f pH" \
        [expr {[dict get $result self] * 1e12}] [expr {[dict get $result mutual] * 1e12}]]
    puts [format "loop_perimeter_um = %.2f" $perimeter]
    puts [format "loop_nh = %.4f" [expr {[dict get $result total] * 1e9}]]
    puts "loop: budget 100 um of perimeter, about 0.04 nH"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] != 1 || [catch {loop::report [lindex $::argv 0]} message]} {
        puts stderr "loop: [expr {[info exists message] ? $message : {usage: loop.tcl PATH}}]"
        exit 1
    }
}
