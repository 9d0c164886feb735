# IIP3 of the model at every code

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model bench.tcl]

proc fail {message} {
    puts stderr "iip3_codes: $message"
    exit 1
}

set runs [file join $root build signoff novalna spec model]
if {[llength $argv] > 1} {
    fail "usage: tclsh model/iip3_codes.tcl ?folder of the model bench's corner runs?"
}
if {[llength $argv] == 1} {
    set runs [file normalize [lindex $argv 0]]
}
set out_dir [file join $root build linearity]
file mkdir $out_dir

if {[catch {model::compile $out_dir} image]} {
    fail $image
}

# Sweep each code at its model peak
foreach corner {typ slow_hot slow_cold fast_cold} {
    set parameters [file join $runs $corner novalna_model.par]
    if {![file readable $parameters]} {
        fail "$parameters is missing, run make signoff first"
    }
    if {[catch {model::read_peaks [file join $runs $corner peaks.txt]} peaks]} {
        fail $peaks
    }

    set job {}
    for {set code 0} {$code < 64} {incr code} {
        foreach dbm $model::sweep_dbm {
            lappend job [format "%d %d %.10e %.4f" $code $code [lindex $peaks $code] $dbm]
        }
    }
    puts "iip3_codes: $corner, [llength $job] two-tone points from $parameters"
    if {[catch {model::run_model $image $parameters two_tone $job 6 iip3_$corner} rows]} {
        fail $rows
    }

    set table {}
    set lowest {}
    set highest {}
    for {set code 0} {$code < 64} {incr code} {
        set points {}
        foreach row $rows {
            if {[lindex $row 0] == $code} {
                lappend points [lrange $row 3 5]
            }
        }
        if {[catch {dict get [linearity::iip3 $points $model::iip3_tolerance] iip3_dbm} iip3]} {
            fail "$corner code $code: $iip3"
        }
        lappend table [list $code [format %.6e [lindex $peaks $code]] [format %.3f $iip3]]
        if {$lowest eq "" || $iip3 < [lindex $lowest 1]} {
            set lowest [list $code $iip3]
        }
        if {$highest eq "" || $iip3 > [lindex $highest 1]} {
            set highest [list $code $iip3]
        }
    }
    model::write_table [file join $out_dir iip3_codes_$corner.txt] "code f_peak_hz iip3_dbm" $table
    puts [format "iip3_codes: %s, IIP3 from %.2f dBm (code %d) to %.2f dBm (code %d)" \
        $corner [lindex $lowest 1] [lindex $lowest 0] [lindex $highest 1] [lindex $highest 0]]
}
