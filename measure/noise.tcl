# Noise figure from ngspice .noise

namespace eval noise {
    variable boltzmann 1.380649e-23
    variable reference_kelvin 290.0
    variable number_pattern {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$}

    # Allow for the nine significant digits that wrdata prints.
    variable edge_tolerance 1e-7
}

# Parse one decimal field
proc noise::parse_number {text where} {
    variable number_pattern

    # Convert with scan, because expr would read a leading zero as octal.
    if {![regexp $number_pattern $text]} {
        error "$where: \"$text\" is not a decimal number"
    }
    set value [scan $text %g]
    if {$value != $value || abs($value) == Inf} {
        error "$where: \"$text\" is not finite"
    }
    return $value
}

proc noise::check_resistance {rs} {
    if {![string is double -strict $rs] || !($rs > 0) || $rs == Inf} {
        error "source resistance \"$rs\" must be a positive number of ohms"
    }
}

proc noise::read_spectrum {path} {
    if {![file isfile $path]} {
        error "noise spectrum $path does not exist"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    # Parse frequency and density rows
    set spectrum {}
    set line_number 0
    set previous_freq 0.0
    foreach line [split $text \n] {
        incr line_number
        set where "$path line $line_number"
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {[llength $fields] != 2} {
            error "$where: expected 2 columns (frequency and one noise density), found [llength $fields]"
        }
        set freq [parse_number [lindex $fields 0] $where]
        set density [parse_number [lindex $fields 1] $where]
        if {$freq <= 0} {
            error "$where: frequency $freq Hz is not positive"
        }
        if {[llength $spectrum] > 0 && $freq <= $previous_freq} {
            error "$where: frequency $freq Hz does not increase from $previous_freq Hz"
        }
        if {$density <= 0} {
            error "$where: noise density $density V/sqrt(Hz) is not positive"
        }
        lappend spectrum [list $freq $density]
        set previous_freq $freq
    }

    if {[llength $spectrum] == 0} {
        error "noise spectrum $path holds no data"
    }
    return $spectrum
}

proc noise::nf_db {density {rs 50}} {
    variable boltzmann
    variable reference_kelvin
    check_resistance $rs
    if {![string is double -strict $density] || !($density > 0) || $density == Inf} {
        error "noise density \"$density\" must be a positive number of V/sqrt(Hz)"
    }
    set source_power [expr {4.0 * $boltzmann * $reference_kelvin * $rs}]
    return [expr {10.0 * log10($density * $density / $source_power)}]
}

# Interpolate density at one frequency
proc noise::density_at {spectrum freq} {
    variable edge_tolerance
    if {![string is double -strict $freq] || !($freq > 0) || $freq == Inf} {
        error "frequency \"$freq\" must be a positive number of hertz"
    }

    # Snap a frequency that misses an end point only by print rounding.
    set first [lindex $spectrum 0 0]
    set last [lindex $spectrum end 0]
    if {abs($freq - $first) <= $edge_tolerance * $first} {
        set freq $first
    } elseif {abs($freq - $last) <= $edge_tolerance * $last} {
        set freq $last
    }
    if {$freq < $first || $freq > $last} {
        error "frequency $freq Hz is outside the noise data ($first to $last Hz)"
    }

    # Interpolate noise power linearly in frequency
    set index 0
    while {[lindex $spectrum $index 0] < $freq} {
        incr index
    }
    lassign [lindex $spectrum $index] upper_freq upper_density
    if {$upper_freq == $freq} {
        return $upper_density
    }
    lassign [lindex $spectrum [expr {$index - 1}]] lower_freq lower_density
    set fraction [expr {($freq - $lower_freq) / ($upper_freq - $lower_freq)}]
    set lower_power [expr {$lower_density * $lower_density}]
    set upper_power [expr {$upper_density * $upper_density}]
    return [expr {sqrt($lower_power + $fraction * ($upper_power - $lower_power))}]
}

proc noise::nf_at {path freq {rs 50}} {
    check_resistance $rs
    set spectrum [read_spectrum $path]
    return [nf_db [density_at $spectrum $freq] $rs]
}

proc noise::nf_worst {path freqs {rs 50}} {
    check_resistance $rs
    if {[llength $freqs] == 0} {
        error "no frequencies given for the worst noise figure"
    }
    set spectrum [read_spectrum $path]
    set worst -Inf
    foreach freq $freqs {
        set figure [nf_db [density_at $spectrum $freq] $rs]
        if {$figure > $worst} {
            set worst $figure
        }
    }
    return $worst
}
