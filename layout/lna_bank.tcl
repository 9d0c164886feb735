# lna_bank layout

# Draw lna_bank: 63 unit cells, the dummies and Cc
# The cell is drawn in its own frame with the origin at its lower left. The
# tank bar runs along the top over a row of dummies, the vss strap lies above
# it, and the code and rf_out ports are on the bottom edge.
proc draw_lna_bank {} {
    # Set each bit's unit: cap side and switch width in um, two fingers
    # Units among other bits step further, through their drains' coupling, so
    # the small bits are drawn smaller and bit 5 larger, cap and switch alike.
    set unit_size {0 {1.69 1.68} 1 {1.735 1.77} 2 {1.725 1.75} 3 {1.735 1.77} 4 {1.745 1.79} 5 {1.765 1.83}}

    # Generate the kit's devices. The cap generator's 2 um minimum is only a default,
    # and these sides pass the kit's DRC. Short S/D contacts (diffcov 30) keep the
    # drain's M1 and its coupling to the source small.
    set cap [magic::gencell_makecell sg13g2::cap_cmim w 1.75 l 1.75 wmin 1.6 lmin 1.6]
    set cc [magic::gencell_makecell sg13g2::cap_cmim w 36 l 36 wmax 36 lmax 36 upcontact 1]
    set feed [magic::gencell_makecell sg13g2::rppd w 0.5 l 2 bar 0 guard 0 vias 0]

    # Draw each bit's unit with its plate on the origin, drain stack east and code end west
    # The generator calls the outer strips of the switch drains, but the plate
    # goes on the shared middle one and vss on the outer ones.
    foreach {b size} $unit_size {
        lassign $size side switch_w
        set finger [expr {$switch_w / 2.0}]
        set unit_cap [magic::gencell_makecell sg13g2::cap_cmim w $side l $side wmin 1.6 lmin 1.6]
        set switch [magic::gencell_makecell sg13g2::sg13_lv_nmos w $finger l 0.13 nf 2 \
            topc 0 botc 0 diffcov 30 viasrc 0 viadrn 0 viagate 0]
        open_cell lna_bank_unit$b
        place $unit_cap 0 0 0
        place $switch 2.11 -0.095
        place $feed -0.57 0.875 90
        paint_box m6 0 -0.82 2.74 0.82
        paint_box via5 1.80 -0.405 2.42 0.215
        foreach layer {m4 m3 m2} {paint_box $layer 1.92 -0.285 2.30 0.095}
        foreach via {via4 via3 via2 via1} {paint_box $via 2.01 -0.195 2.21 0.005}
        paint_box m1 1.98 -0.27 2.24 0.08

        # Join the gates by poly above the fingers and contact it once, west of the drain
        # A Metal1 bar across both gates would couple to the drain.
        set finger_top [expr {$finger / 2.0 - 0.095}]
        paint_box poly 1.705 [expr {$finger_top + 0.07}] 2.43 [expr {$finger_top + 0.37}]
        paint_box pc 1.775 [expr {$finger_top + 0.14}] 1.935 [expr {$finger_top + 0.30}]
        paint_box m1 1.725 [expr {$finger_top + 0.09}] 1.985 0.955
        paint_box m1 0.63 0.795 1.985 0.955

        # Drop both sources to the ptap strip
        paint_box m1 1.47 -1.55 1.63 -0.095
        paint_box m1 2.59 -1.55 2.75 -0.095
        save lna_bank_unit$b
    }

    # Draw the dummy with its top plate tied to its bottom plate through M5
    open_cell lna_bank_dummy
    place $cap 0 0 0
    paint_box m6 0 -0.82 2.74 0.82
    paint_box via5 1.80 -0.31 2.42 0.31
    paint_box m5 1.40 -0.31 1.85 0.31
    save lna_bank_dummy

    # Draw the landing: a dummy whose TopMetal1 rises under the bar for a TopVia2
    # The bar reaches the column straps through these, because a TopMetal1 pad
    # anywhere else in the array would sit within 1.64 um of a unit's top plate.
    open_cell lna_bank_landing
    place $cap 0 0 0
    paint_box m6 0 -0.82 2.74 1.2
    paint_box via5 1.80 -0.31 2.42 0.31
    paint_box m5 1.40 -0.31 1.85 0.31
    paint_box via6 0.74 -0.8 2.74 1.2
    save lna_bank_landing

    # Set the array's frame: columns as before, eight unit rows and the landing row
    # The gaps where b4 meets its neighbours are 0.75 um wider than the 5.2 um
    # minimum and carry the vss rails. The landing row lies under the bar, which
    # keeps the bar's fringe on the tank rather than on the substrate.
    open_cell lna_bank
    set pitch_y 3.8
    set columns {}
    foreach x {0 5.95 11.9 17.1 24.3 29.5 35.45 41.4} {
        lappend columns [expr {$x + 5.4}]
    }
    set first [lindex $columns 0]
    set last [lindex $columns end]
    set bar_low 55.0
    set bar_high 59.0
    set landing_y 56.6
    set vss_low 61.5
    set vss_high 65.0
    set row0 [expr {$landing_y - 8 * $pitch_y}]

    # Put b5 in the middle columns, b4 beside them and the small bits outside
    # The outer slots do not step alike. The bottom of the west column is
    # light, because its plate's fringe reaches vss, and the top row and the
    # slot above the dummy are heavy, because they face TopMetal1 on the tank.
    # Bit 2 therefore takes the two lowest west slots and the two highest east
    # ones, bit 3 the other two heavy slots, and bits 0 and 1 the middle of the
    # east column. The unit sizes above were chosen with this placement.
    set outer(0) {2 2 3 3 3 3 3 3}
    set outer(7) {dummy 3 3 1 0 1 2 2}
    for {set column 0} {$column < 8} {incr column} {
        for {set slot 0} {$slot < 8} {incr slot} {
            if {$column == 0 || $column == 7} {
                set bit($column,$slot) [lindex $outer($column) $slot]
            } elseif {$column >= 2 && $column <= 5} {
                set bit($column,$slot) 5
            } else {
                set bit($column,$slot) 4
            }
        }
    }

    # Give each inner column one code line and each outer channel one for each bit
    set channel {3 -2.1 2 -2.6 1 -3.1 0 -3.6}
    for {set column 0} {$column < 8} {incr column} {
        set x [lindex $columns $column]
        set sign [expr {$column < 4 ? 1 : -1}]
        if {$column == 0 || $column == 7} {
            foreach {b offset} $channel {
                set line($column,$b) [expr {$x + $sign * $offset}]
            }
        } else {
            set line($column,$bit($column,0)) [expr {$x - $sign * 2.1}]
        }
    }

    # Place the units, each with its M1 stub and via to its code line
    for {set column 0} {$column < 8} {incr column} {
        set x [lindex $columns $column]
        set sign [expr {$column < 4 ? 1 : -1}]
        set orient [expr {$column < 4 ? 0 : "h"}]
        place lna_bank_landing $x $landing_y $orient
        for {set slot 0} {$slot < 8} {incr slot} {
            set y [expr {$row0 + $slot * $pitch_y}]
            set b $bit($column,$slot)
            if {$b eq "dummy"} {
                place lna_bank_dummy $x $y $orient
                continue
            }
            place lna_bank_unit$b $x $y $orient
            set xl $line($column,$b)
            set xs [expr {$x - $sign * 1.77}]
            paint_box m1 [expr {min($xl - 0.19, $xs)}] [expr {$y + 0.685}] \
                [expr {max($xl + 0.19, $xs)}] [expr {$y + 1.065}]
            paint_box via1 [expr {$xl - 0.1}] [expr {$y + 0.775}] \
                [expr {$xl + 0.1}] [expr {$y + 0.975}]
            set reach($column,$b) $y
        }
    }

    # Run each code line down to its bus, and the bus to its port stub
    set centre 24.6
    for {set b 5} {$b >= 0} {incr b -1} {
        set ybus [expr {5.7 - (5 - $b) * 0.6}]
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
        paint_box m2 [expr {$xport - 0.1}] 0 [expr {$xport + 0.1}] [expr {$ybus + 0.15}]
        pin code$b metal2 [expr {$xport - 0.1}] 0 [expr {$xport + 0.1}] 0.2
    }

    # Tie the substrate by a ptap strip under every unit row
    # The strips end at M1 rails in the four channels where b4 meets its
    # neighbours and at the array's edges.
    set west [expr {$first - 4.8}]
    set east [expr {$last + 4.8}]
    # Keep each rail 0.3 um wide and against the code side of its channel, away
    # from the drain stack that faces it.
    set rails [list [expr {[lindex $columns 1] - 2.65}] [expr {[lindex $columns 2] - 2.65}] \
        [expr {[lindex $columns 5] + 2.65}] [expr {[lindex $columns 6] + 2.65}]]
    lassign $rails rail0 rail1 rail2 rail3
    set spans [list $west [expr {$rail0 + 0.15}] \
        [expr {$rail0 - 0.15}] [expr {$rail1 + 0.15}] \
        [expr {$rail1 - 0.15}] [expr {$rail2 + 0.15}] \
        [expr {$rail2 - 0.15}] [expr {$rail3 + 0.15}] \
        [expr {$rail3 - 0.15}] $east]
    set strip_low [expr {$row0 - 1.95}]
    foreach {x1 x2} $spans {
        for {set slot 0} {$slot < 8} {incr slot} {
            set y [expr {$row0 + $slot * $pitch_y}]
            paint_box psd $x1 [expr {$y - 1.90}] $x2 [expr {$y - 1.60}]
            paint_box psc [expr {$x1 + 0.1}] [expr {$y - 1.83}] [expr {$x2 - 0.1}] [expr {$y - 1.67}]
            paint_box m1 $x1 [expr {$y - 1.95}] $x2 [expr {$y - 1.55}]
        }
    }

    # Run the rails up past the bar and drop them from the vss strap
    # The sources return at the top, so that the tank current runs down the
    # columns and back up the rails to leave beside the tank lead.
    set pad_low [expr {$vss_low + 0.5}]
    foreach rail $rails {
        paint_box m1 [expr {$rail - 0.15}] $strip_low [expr {$rail + 0.15}] $pad_low
        via_stack [expr {$rail - 1.0}] $pad_low [expr {$rail + 1.0}] $vss_high metal5
    }
    foreach edge [list $west [expr {$east - 0.6}]] {
        paint_box m1 $edge $strip_low [expr {$edge + 0.6}] $pad_low
        via_stack $edge $pad_low [expr {$edge + 2.0}] $vss_high metal5
    }
    paint_box m5 $west $vss_low 58.5 $vss_high
    pin vss metal5 [expr {$west + 2.0}] $vss_low [expr {$west + 4.0}] $vss_high

    # Join the bottom plates down each column from its landing
    foreach x $columns {
        paint_box m5 [expr {$x - 0.5}] $row0 [expr {$x + 0.5}] $landing_y
    }

    # Place Cc right of the array with its top plate under the TopMetal2 bar
    set cx 71.0
    set cy [expr {$bar_high - 17.8}]
    place $cc $cx $cy 0
    paint_box via6 [expr {$cx - 18.5}] [expr {$bar_high - 2.0}] [expr {$cx + 16.0}] $bar_high
    paint_box m7 0 $bar_low [expr {$cx + 16.0}] $bar_high
    pin tank metal7 0 $bar_low 1 $bar_high
    paint_box m6 [expr {$cx + 18.2}] 0 [expr {$cx + 19.84}] $cy
    pin rf_out metal6 [expr {$cx + 18.2}] 0 [expr {$cx + 19.84}] 1
    save lna_bank

    # Keep the tank current's runs for the loop path
    set ::tank_run(bar_y) [expr {($bar_low + $bar_high) / 2.0}]
    set ::tank_run(bar_width) [expr {$bar_high - $bar_low}]
    set ::tank_run(array_x) [expr {($first + $last) / 2.0}]
    set ::tank_run(array_width) [expr {$last - $first + 2.95}]
    set ::tank_run(unit_y) $row0
    set ::tank_run(vss_y) [expr {($vss_low + $vss_high) / 2.0}]
}
