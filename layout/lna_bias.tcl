# lna_bias and bypass layout

# stack vias from a Metal3 track up to TopMetal2
proc lna_bias_stack {x y} {
    paint_box m4 [expr {$x - 1.5}] [expr {$y - 1.6}] [expr {$x + 1.5}] [expr {$y + 1.6}]
    paint_box m5 [expr {$x - 1.5}] [expr {$y - 1.6}] [expr {$x + 1.5}] [expr {$y + 1.6}]
    paint_box m6 [expr {$x - 1.9}] [expr {$y - 1.9}] [expr {$x + 1.9}] [expr {$y + 1.9}]
    foreach via {via3 via4} {
        paint_box $via [expr {$x - 1.3}] [expr {$y - 1.4}] [expr {$x + 1.3}] [expr {$y + 1.4}]
    }
    foreach via {via5 via6} {
        paint_box $via [expr {$x - 1.2}] [expr {$y - 1.2}] [expr {$x + 1.2}] [expr {$y + 1.2}]
    }
}

# tile cmim squares at a 29.2 um pitch under TopMetal2 columns
# Metal5 and TopMetal2 wider than 30 um need slits, so the bottom plates are
# joined by 10 um links and the top plates by one column each.
proc lna_bias_caps {parent x0 y0 columns rows bottom} {
    set pitch 29.2
    set top [expr {$y0 + ($rows - 1) * $pitch + 28.54}]
    for {set i 0} {$i < $columns} {incr i} {
        set x [expr {$x0 + 14.27 + $pitch * $i}]
        paint_box m7 [expr {$x - 11.0}] $bottom [expr {$x + 11.0}] $top
        for {set j 0} {$j < $rows} {incr j} {
            set y [expr {$y0 + 14.27 + $pitch * $j}]
            device $parent $x $y cap_cmim w 27.34 l 27.34
            paint_box via6 [expr {$x - 10.5}] [expr {$y - 12.5}] [expr {$x + 10.5}] [expr {$y + 12.5}]
            if {$i < $columns - 1} {
                paint_box m5 [expr {$x + 14.0}] [expr {$y - 5.0}] [expr {$x + $pitch - 14.0}] [expr {$y + 5.0}]
            }
            if {$j < $rows - 1} {
                paint_box m5 [expr {$x - 5.0}] [expr {$y + 14.0}] [expr {$x + 5.0}] [expr {$y + $pitch - 14.0}]
            }
        }
    }
    return $top
}

# draw one mirror row of 82 fingers with its Metal3 tracks
proc lna_bias_row {parent xc yc} {
    set pitch 2.38
    set half 98.55
    device $parent $xc $yc sg13_lv_pmos w 10 l 2 nf 82 guard 1 viagl 100 viagr 100

    # run vdd on top, rep in the middle and iref under the diode
    paint_box m3 [expr {$xc - $half + 0.3}] [expr {$yc + 1.6}] [expr {$xc + $half - 0.3}] [expr {$yc + 4.97}]
    paint_box m3 [expr {$xc - $half + 0.3}] [expr {$yc - 1.6}] [expr {$xc + 39 * $pitch + 0.3}] [expr {$yc + 1.0}]
    paint_box m3 [expr {$xc - 7.6}] [expr {$yc - 5.45}] [expr {$xc + 7.6}] [expr {$yc - 2.2}]

    # tie sources and dummies to vdd, diode drains to iref, other drains to rep
    for {set s 0} {$s <= 82} {incr s} {
        set x [expr {$xc + ($s - 41) * $pitch}]
        if {$s == 0 || $s == 82 || $s % 2 == 1} {
            paint_box via2 [expr {$x - 0.1}] [expr {$yc + 1.7}] [expr {$x + 0.1}] [expr {$yc + 4.87}]
        } elseif {$s >= 38 && $s <= 44} {
            paint_box via2 [expr {$x - 0.1}] [expr {$yc - 4.87}] [expr {$x + 0.1}] [expr {$yc - 2.3}]
        } else {
            paint_box via2 [expr {$x - 0.1}] [expr {$yc - 1.5}] [expr {$x + 0.1}] [expr {$yc + 0.9}]
        }
    }

    # join the active gates under the row
    set first [expr {$xc + (2 - 41.5) * $pitch}]
    set last [expr {$xc + (81 - 41.5) * $pitch}]
    paint_box m1 [expr {$first - 0.94}] [expr {$yc - 5.325}] [expr {$last + 0.94}] [expr {$yc - 5.115}]
    foreach finger {40 41 42 43} {
        set x [expr {$xc + ($finger - 41.5) * $pitch}]
        paint_box via2 [expr {$x - 0.89}] [expr {$yc - 5.365}] [expr {$x + 0.89}] [expr {$yc - 5.075}]
    }

    # tie the dummy gates and the well ring to vdd
    foreach finger {1 82} {
        set x [expr {$xc + ($finger - 41.5) * $pitch}]
        paint_box m3 [expr {$x - 1.0}] [expr {$yc + 4.5}] [expr {$x + 1.0}] [expr {$yc + 5.45}]
        paint_box via2 [expr {$x - 0.89}] [expr {$yc + 5.075}] [expr {$x + 0.89}] [expr {$yc + 5.365}]
    }
    foreach side {-1 1} {
        set x [expr {$xc + $side * ($half - 0.46)}]
        paint_box via2 [expr {$x - 0.1}] [expr {$yc + 1.7}] [expr {$x + 0.1}] [expr {$yc + 4.87}]
    }

    # lift vdd to TopMetal2 under the cap columns
    for {set i 0} {$i < 6} {incr i} {
        lna_bias_stack [expr {14.27 + 29.2 * $i}] [expr {$yc + 3.285}]
    }
}

proc draw_lna_bias {} {
    open_cell lna_bias
    set width 209.0
    set mx 98.55
    set yb 30.05
    set ya 42.15
    set feed_w 0.5
    set feed_l 19
    set fx 22.0
    set fy 14.9
    set ex 50.0
    set ey 11.175
    set rx 196.74
    set ry 10.7

    # lay the vss strap over a ptap row
    foreach layer {m1 m2 m3 m4 m5} {
        paint_box $layer 0.3 0.3 [expr {$width - 0.3}] 7.7
    }
    paint_box m6 0 0 $width 8.0
    paint_box m7 0 0 $width 8.0
    box values 1.0um 0.8um [expr {$width - 1.0}]um 1.3um
    sg13g2::subconn_draw
    paint_box via1 0.6 2.0 [expr {$width - 0.6}] 7.4
    foreach via {via2 via3 via4} {
        paint_box $via 0.6 0.6 [expr {$width - 0.6}] 7.4
    }
    foreach via {via5 via6} {
        paint_box $via 0.5 0.5 [expr {$width - 0.5}] 7.5
    }

    # place the mirror as two identical rows
    lna_bias_row lna_bias $mx $yb
    lna_bias_row lna_bias $mx $ya

    # place the feed units along the bottom: dummy, ten replica units, dummy
    # The units lie along x at the generator's pitch in y, and the chain
    # starts and ends on the left, where the pin lines leave.
    set feed [magic::gencell_makecell sg13g2::rppd w $feed_w l $feed_l nx 12 bar 0]
    load lna_bias
    place $feed $fx $fy 90
    set pitch [expr {$feed_w + 0.48}]
    set west [expr {$fx - $feed_l / 2.0 - 0.24}]
    set east [expr {$fx + $feed_l / 2.0 + 0.24}]
    set unit {}
    for {set u 0} {$u < 12} {incr u} {
        lappend unit [expr {$fy + ($u - 5.5) * $pitch}]
    }

    # widen each end's Metal2 to the minimum area
    foreach y $unit {
        foreach x [list $west $east] {
            paint_box m2 [expr {$x - 0.185}] [expr {$y - 0.21}] [expr {$x + 0.185}] [expr {$y + 0.21}]
        }
    }

    # tie the dummies to the ring
    foreach u {0 11} {
        set y [lindex $unit $u]
        paint_box m1 [expr {$west - 0.75}] [expr {$y - 0.23}] [expr {$west + 0.145}] [expr {$y + 0.23}]
        paint_box m1 [expr {$east - 0.145}] [expr {$y - 0.23}] [expr {$east + 0.75}] [expr {$y + 0.23}]
    }

    # chain the replica units from rep on unit 1 to repbase on unit 10
    foreach {u x} [list 1 $east 2 $west 3 $east 4 $west 5 $east 6 $west 7 $east 8 $west 9 $east] {
        paint_box m1 [expr {$x - 0.145}] [expr {[lindex $unit $u] - 0.23}] \
            [expr {$x + 0.145}] [expr {[lindex $unit [expr {$u + 1}]] + 0.23}]
    }

    # place the emitter resistor and the damping pair
    device lna_bias $ex $ey rppd w 10 l 1.45 bar 0
    device lna_bias $rx $ry rppd w 10 l 0.5 nx 2 bar 0
    paint_box m2 [expr {$rx - 10.17}] [expr {$ry + 0.305}] [expr {$rx + 10.17}] [expr {$ry + 0.675}]
    paint_box m2 [expr {$rx - 10.17}] [expr {$ry - 0.675}] [expr {$rx + 10.17}] [expr {$ry - 0.305}]

    # drop the rings and lower terminals to the strap
    paint_box m1 [expr {$fx - 15.0}] 7.5 [expr {$fx + 15.0}] [expr {$fy - 6.1}]
    paint_box m1 [expr {$ex - 5.0}] 7.5 [expr {$ex + 5.0}] [expr {$ey - 1.635}]
    paint_box m1 [expr {$rx - 10.0}] 7.5 [expr {$rx + 10.0}] [expr {$ry - 1.16}]
    paint_box m2 [expr {$ex - 4.93}] 7.5 [expr {$ex + 4.93}] [expr {$ey - 0.78}]
    paint_box m2 [expr {$rx - 10.17}] 7.5 [expr {$rx + 10.17}] [expr {$ry - 0.305}]

    # run the pin lines on Metal3 to the left edge, the last two above the feed
    set rep [lindex $unit 1]
    set repbase [lindex $unit 10]
    set line [expr {$fy + 6.7}]
    foreach y [list $rep $repbase] {
        paint_box m3 0 [expr {$y - 0.25}] [expr {$west + 0.3}] [expr {$y + 0.25}]
        paint_box via2 [expr {$west - 0.1}] [expr {$y - 0.1}] [expr {$west + 0.1}] [expr {$y + 0.1}]
    }
    paint_box m3 [expr {$ex - 4.9}] [expr {$ey + 0.7}] [expr {$ex - 3.5}] [expr {$line + 0.5}]
    paint_box m3 0 $line [expr {$ex - 3.5}] [expr {$line + 0.5}]
    paint_box m3 0 [expr {$line + 1.1}] [expr {$mx + 0.75}] [expr {$line + 1.7}]
    paint_box via2 [expr {$ex - 4.85}] [expr {$ey + 0.78}] [expr {$ex - 3.55}] [expr {$ey + 1.15}]

    # strap rep and iref on Metal4 from the rows to the pin lines
    paint_box m4 0.6 [expr {$rep - 0.25}] 1.9 [expr {$ya + 1.0}]
    foreach y [list $rep $yb $ya] {
        paint_box via3 0.7 [expr {$y - 0.2}] 1.8 [expr {$y + 0.2}]
    }
    paint_box m4 [expr {$mx - 0.75}] [expr {$line + 1.1}] [expr {$mx + 0.75}] [expr {$ya - 2.2}]
    paint_box via3 [expr {$mx - 0.65}] [expr {$line + 1.2}] [expr {$mx + 0.65}] [expr {$line + 1.6}]
    foreach y [list $yb $ya] {
        paint_box via3 [expr {$mx - 0.65}] [expr {$y - 4.6}] [expr {$mx + 0.65}] [expr {$y - 2.6}]
    }

    # tile the damping caps, their vdd columns reaching down over the mirror
    set top [lna_bias_caps lna_bias 0 50.2 6 3 [expr {$yb + 0.5}]]
    paint_box m7 0 [expr {$top - 10.0}] $width $top

    # carry the bottom plates over to the damping pair
    set y [expr {50.2 + 14.27 + 29.2}]
    paint_box m5 [expr {14.27 + 5 * 29.2 + 14.0}] [expr {$y - 5.0}] 207.5 [expr {$y + 5.0}]
    paint_box m5 199.5 [expr {$ry + 0.1}] 207.5 [expr {$y + 5.0}]
    paint_box m3 199.9 [expr {$ry + 0.2}] 206.6 [expr {$ry + 0.78}]
    paint_box m4 199.9 [expr {$ry + 0.2}] 206.6 [expr {$ry + 0.78}]
    paint_box via2 200.0 [expr {$ry + 0.305}] 206.5 [expr {$ry + 0.675}]
    paint_box via3 200.0 [expr {$ry + 0.3}] 206.5 [expr {$ry + 0.68}]
    paint_box via4 200.0 [expr {$ry + 0.3}] 206.5 [expr {$ry + 0.68}]

    # label the ports
    pin vdd m7 100 [expr {$top - 8.0}] 110 [expr {$top - 2.0}]
    pin vss m7 100 1 110 7
    pin rep m3 0 [expr {$rep - 0.25}] 1.0 [expr {$rep + 0.25}]
    pin repbase m3 0 [expr {$repbase - 0.25}] 1.0 [expr {$repbase + 0.25}]
    pin repemit m3 0 $line 1.0 [expr {$line + 0.5}]
    pin iref m3 0 [expr {$line + 1.1}] 1.0 [expr {$line + 1.7}]
}

proc draw_lna_bypass {} {
    open_cell lna_bypass
    set width 86.94

    # lay the vss strip under the array, Metal5 to TopMetal2
    paint_box m5 0 0 $width 10.0
    paint_box m6 0 0 $width 10.0
    paint_box m7 0 0 $width 10.0
    paint_box via5 0.5 0.5 [expr {$width - 0.5}] 9.5
    paint_box via6 0.5 0.5 [expr {$width - 0.5}] 9.5

    # tile the caps and join their vdd columns along the top
    set top [lna_bias_caps lna_bypass 0 14.0 3 3 15.0]
    paint_box m7 0 [expr {$top - 10.0}] $width $top

    # link the bottom row to the vss strip
    for {set i 0} {$i < 3} {incr i} {
        set x [expr {14.27 + 29.2 * $i}]
        paint_box m5 [expr {$x - 5.0}] 9.0 [expr {$x + 5.0}] 15.0
    }

    # label the ports
    pin vdd m7 40 [expr {$top - 8.0}] 46 [expr {$top - 2.0}]
    pin vss m7 40 2 46 8
    set ::tank_run(bypass_vss_y) 5.0
    set ::tank_run(bypass_column_x) 14.27
}

