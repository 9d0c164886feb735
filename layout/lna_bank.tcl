# lna_bank layout

# Draw lna_bank: 63 unit cells, the dummy and Cc
proc draw_lna_bank {} {
    # Generate the kit's devices. The cap generator's 2 um minimum is only a default,
    # and 1.75 um passes the kit's DRC. Short S/D contacts (diffcov 30) keep the
    # drain's M1 and its coupling to the source small.
    set cap [magic::gencell_makecell sg13g2::cap_cmim w 1.75 l 1.75 wmin 1.75 lmin 1.75]
    set cc [magic::gencell_makecell sg13g2::cap_cmim w 36 l 36 wmax 36 lmax 36 upcontact 1]
    set switch [magic::gencell_makecell sg13g2::sg13_lv_nmos w 1.5 l 0.13 nf 1 \
        botc 0 diffcov 30 viasrc 0 viadrn 0 viagate 0]
    set feed [magic::gencell_makecell sg13g2::rppd w 0.5 l 2 bar 0 guard 0 vias 0]

    # Draw the unit with its plate on the origin, drain stack east and code end west
    open_cell lna_bank_unit
    place $cap 0 0 0
    place $switch 1.855 0 h
    place $feed -0.57 0.875 90
    paint_box m6 0 -0.82 2.74 0.82
    paint_box via5 1.80 -0.405 2.42 0.215
    foreach layer {m4 m3 m2} {paint_box $layer 1.92 -0.285 2.30 0.095}
    foreach via {via4 via3 via2 via1} {paint_box $via 2.01 -0.195 2.21 0.005}
    paint_box m1 0.63 0.795 1.985 0.955
    paint_box m1 1.47 -1.55 1.73 -0.25
    save lna_bank_unit

    # Draw the dummy with its top plate tied to its bottom plate through M5
    open_cell lna_bank_dummy
    place $cap 0 0 0
    paint_box m6 0 -0.82 2.74 0.82
    paint_box via5 1.80 -0.31 2.42 0.31
    paint_box m5 1.40 -0.31 1.85 0.31
    save lna_bank_dummy

    # Lay out the array, with a wider centre gap for the two facing drain stacks
    # Drain-to-drain coupling across a bit boundary bends C(code), so the gaps
    # where b4 meets its neighbours are 0.75 um wider than the 5.2 um minimum
    # and the b4 columns sit half a row lower, which keeps their TopMetal1 pads
    # from facing those of b5 and the outer columns.
    open_cell lna_bank
    set pitch_y 3.8
    set columns {0 5.95 11.9 17.1 24.3 29.5 35.45 41.4}
    set shift {0 -1.9 0 0 0 0 -1.9 0}
    set top [expr {7 * $pitch_y}]
    set last [lindex $columns end]

    # Put b5 in the middle columns, b4 beside them and the small bits outside
    # The outer columns have two more slots below the array and leave one empty
    # at each bit boundary, so those units do not face across a bit boundary.
    set outer(0) {0 1 {} 2 2 {} 3 3 3 3}
    set outer(7) {dummy 1 {} 2 2 {} 3 3 3 3}
    for {set column 0} {$column < 8} {incr column} {
        for {set slot 0} {$slot < 10} {incr slot} {
            if {$column == 0 || $column == 7} {
                set bit($column,$slot) [lindex $outer($column) $slot]
            } elseif {$slot < 2} {
                set bit($column,$slot) {}
            } elseif {$column >= 2 && $column <= 5} {
                set bit($column,$slot) 5
            } else {
                set bit($column,$slot) 4
            }
        }
    }

    # Give each inner column one code line and each outer channel four
    set channel {3 -2.1 2 -2.6 1 -3.1 0 -3.6}
    for {set column 0} {$column < 8} {incr column} {
        set x [lindex $columns $column]
        set sign [expr {$column < 4 ? 1 : -1}]
        if {$column == 0 || $column == 7} {
            foreach {b offset} $channel {
                set line($column,$b) [expr {$x + $sign * $offset}]
            }
        } else {
            set line($column,$bit($column,2)) [expr {$x - $sign * 2.1}]
        }
    }

    # Place the units, each with its M1 stub and via to its code line
    for {set column 0} {$column < 8} {incr column} {
        set x [lindex $columns $column]
        set sign [expr {$column < 4 ? 1 : -1}]
        set orient [expr {$column < 4 ? 0 : "h"}]
        for {set slot 0} {$slot < 10} {incr slot} {
            set y [expr {($slot - 2) * $pitch_y + [lindex $shift $column]}]
            set b $bit($column,$slot)
            if {$b eq ""} {
                continue
            }
            if {![info exists low($column)]} {
                set low($column) $y
            }
            if {$b eq "dummy"} {
                place lna_bank_dummy $x $y $orient
                continue
            }
            place lna_bank_unit $x $y $orient
            set xl $line($column,$b)
            set xs [expr {$x - $sign * 1.77}]
            paint_box m1 [expr {min($xl - 0.19, $xs)}] [expr {$y + 0.685}] \
                [expr {max($xl + 0.19, $xs)}] [expr {$y + 1.065}]
            paint_box via1 [expr {$xl - 0.1}] [expr {$y + 0.775}] \
                [expr {$xl + 0.1}] [expr {$y + 0.975}]
            set reach($column,$b) $y
            set highest($column) $y
        }
    }

    # Run each code line down to its bus, and the bus to its port stub
    # Keep the code ports where the first array had them
    set centre 19.2
    set bottom -17.3
    for {set b 5} {$b >= 0} {incr b -1} {
        set ybus [expr {-11.6 - (5 - $b) * 0.6}]
        set xport [expr {$centre + ($b - 2.5) * 0.6}]
        set xmin $xport
        set xmax $xport
        foreach key [array names reach *,$b] {
            set xl $line($key)
            paint_box m2 [expr {$xl - 0.1}] [expr {$ybus - 0.15}] \
                [expr {$xl + 0.1}] [expr {$reach($key) + 1.065}]
            paint_box via2 [expr {$xl - 0.1}] [expr {$ybus - 0.1}] \
                [expr {$xl + 0.1}] [expr {$ybus + 0.1}]
            set xmin [expr {min($xmin, $xl)}]
            set xmax [expr {max($xmax, $xl)}]
        }
        paint_box m3 [expr {$xmin - 0.15}] [expr {$ybus - 0.15}] \
            [expr {$xmax + 0.15}] [expr {$ybus + 0.15}]
        paint_box via2 [expr {$xport - 0.1}] [expr {$ybus - 0.1}] \
            [expr {$xport + 0.1}] [expr {$ybus + 0.1}]
        paint_box m2 [expr {$xport - 0.1}] $bottom [expr {$xport + 0.1}] [expr {$ybus + 0.15}]
        pin code$b metal2 [expr {$xport - 0.1}] $bottom \
            [expr {$xport + 0.1}] [expr {$bottom + 0.2}]
    }

    # Tie the substrate by a ptap strip under every unit row of each bit's columns
    # The strips end at M1 rails in the four channels where the bits meet, and
    # the rails carry them to the vss strap below.
    set west -4.8
    set east [expr {$last + 4.8}]
    # Keep each rail 0.3 um wide and against the code side of its channel, away
    # from the drain stack that faces it.
    set rails [list [expr {[lindex $columns 1] - 2.65}] [expr {[lindex $columns 2] - 2.65}] \
        [expr {[lindex $columns 5] + 2.65}] [expr {[lindex $columns 6] + 2.65}]]
    lassign $rails rail0 rail1 rail2 rail3
    set spans [list $west [expr {$rail0 + 0.15}] 0 0 \
        [expr {$rail0 - 0.15}] [expr {$rail1 + 0.15}] -1.9 2 \
        [expr {$rail1 - 0.15}] [expr {$rail2 + 0.15}] 0 2 \
        [expr {$rail2 - 0.15}] [expr {$rail3 + 0.15}] -1.9 2 \
        [expr {$rail3 - 0.15}] $east 0 0]
    foreach {x1 x2 offset first} $spans {
        for {set slot $first} {$slot < 10} {incr slot} {
            set y [expr {($slot - 2) * $pitch_y + $offset}]
            paint_box psd $x1 [expr {$y - 1.90}] $x2 [expr {$y - 1.60}]
            paint_box psc [expr {$x1 + 0.1}] [expr {$y - 1.83}] [expr {$x2 - 0.1}] [expr {$y - 1.67}]
            paint_box m1 $x1 [expr {$y - 1.95}] $x2 [expr {$y - 1.55}]
        }
    }
    foreach rail $rails {
        paint_box m1 [expr {$rail - 0.15}] $bottom [expr {$rail + 0.15}] [expr {$top - 1.55}]
    }
    paint_box m1 $west $bottom [expr {$west + 0.6}] [expr {$top - 1.55}]
    paint_box m1 [expr {$east - 0.6}] $bottom $east [expr {$top - 1.55}]
    paint_box m1 $west $bottom $east [expr {$bottom + 2}]
    paint_box m1 $west $bottom [expr {$west + 1}] [expr {$bottom + 10}]
    pin vss metal1 $west $bottom [expr {$west + 1}] [expr {$bottom + 10}]

    # Join the bottom plates down each column and up through TV1 to the tank bar
    # A TopMetal2 plane over the array would add about 5 fF to C(code 0). The
    # Metal5 between plates is 1 um wide, which keeps it off the ptap strips.
    set bar_low [expr {$top + 2.5}]
    set bar_high [expr {$bar_low + 2}]
    set left -5.5
    foreach x $columns column {0 1 2 3 4 5 6 7} {
        paint_box m5 [expr {$x - 0.5}] $low($column) [expr {$x + 0.5}] $highest($column)
        paint_box m5 [expr {$x - 1.475}] $highest($column) [expr {$x + 1.475}] [expr {$bar_low + 1.0}]
        paint_box via5 [expr {$x - 1.15}] [expr {$bar_low + 0.35}] \
            [expr {$x + 1.15}] [expr {$bar_low + 0.97}]
    }
    paint_box m6 $left $bar_low [expr {$last + 1.475}] $bar_high
    paint_box via6 $left $bar_low [expr {$last + 1.475}] $bar_high

    # Place Cc right of the array with its top plate under the TopMetal2 bar
    set cx 65.1
    set cy [expr {$bar_high - 17.8}]
    place $cc $cx $cy 0
    paint_box via6 [expr {$cx - 18.5}] $bar_low [expr {$cx + 16.0}] $bar_high
    paint_box m7 $left $bar_low [expr {$cx + 16.0}] $bar_high
    pin tank metal7 $left $bar_low [expr {$left + 1}] $bar_high
    pin rf_out metal6 [expr {$cx + 18.2}] [expr {$cy - 1}] [expr {$cx + 19.84}] [expr {$cy + 1}]

    # Keep the tank current's runs for the loop path, in the moved cell's frame
    set ::tank_run(bar_y) [expr {($bar_low + $bar_high) / 2.0 - $bottom}]
    set ::tank_run(bar_width) [expr {$bar_high - $bar_low}]
    set ::tank_run(array_x) [expr {($last + [lindex $columns 0]) / 2.0 - $left}]
    set ::tank_run(array_width) [expr {$last - [lindex $columns 0] + 1.0}]
    set ::tank_run(bank_vss_y) 1.0

    # Move the lower left corner to the origin
    box values -1000um -1000um 1000um 1000um
    select area
    move e [expr {-$left}]um
    move n [expr {-$bottom}]um
    save lna_bank
}

