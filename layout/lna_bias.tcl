# lna_bias and bypass layout

# draw one mirror row of 22 fingers with its Metal3 tracks
# The diode's two fingers share one drain strip, which cannot sit on the row's
# centre, so the rows alternate it one pitch left and right of the centre.
proc lna_bias_row {parent xc yc diode} {
    set pitch 2.38
    set half 27.15
    device $parent $xc $yc sg13_lv_pmos w 10 l 2 nf 22 guard 1 viagl 100 viagr 100

    # run vdd on top, rep in the middle and iref under the diode
    paint_box m3 [expr {$xc - $half + 0.3}] [expr {$yc + 1.6}] [expr {$xc + $half - 0.3}] [expr {$yc + 4.97}]
    paint_box m3 [expr {$xc - $half + 0.3}] [expr {$yc - 1.6}] [expr {$xc + 9 * $pitch + 0.55}] [expr {$yc + 1.0}]
    paint_box m3 [expr {$xc - 5.0}] [expr {$yc - 5.45}] [expr {$xc + 5.0}] [expr {$yc - 2.2}]

    # tie sources and dummies to vdd, the diode drain to iref, other drains to rep
    for {set s 0} {$s <= 22} {incr s} {
        set x [expr {$xc + ($s - 11) * $pitch}]
        if {$s == 0 || $s == 22 || $s % 2 == 1} {
            paint_box via2 [expr {$x - 0.1}] [expr {$yc + 1.7}] [expr {$x + 0.1}] [expr {$yc + 4.87}]
        } elseif {$s == $diode} {
            paint_box via2 [expr {$x - 0.1}] [expr {$yc - 4.87}] [expr {$x + 0.1}] [expr {$yc - 2.3}]
        } else {
            paint_box via2 [expr {$x - 0.1}] [expr {$yc - 1.5}] [expr {$x + 0.1}] [expr {$yc + 0.9}]
        }
    }

    # join the active gates under the row and take the diode's to iref
    set first [expr {$xc + (2 - 11.5) * $pitch}]
    set last [expr {$xc + (21 - 11.5) * $pitch}]
    paint_box m1 [expr {$first - 0.94}] [expr {$yc - 5.325}] [expr {$last + 0.94}] [expr {$yc - 5.115}]
    foreach finger [list $diode [expr {$diode + 1}]] {
        set x [expr {$xc + ($finger - 11.5) * $pitch}]
        paint_box via2 [expr {$x - 0.89}] [expr {$yc - 5.365}] [expr {$x + 0.89}] [expr {$yc - 5.075}]
    }

    # tie the dummy gates and the well ring to vdd
    foreach finger {1 22} {
        set x [expr {$xc + ($finger - 11.5) * $pitch}]
        paint_box m3 [expr {$x - 1.0}] [expr {$yc + 4.5}] [expr {$x + 1.0}] [expr {$yc + 5.45}]
        paint_box via2 [expr {$x - 0.89}] [expr {$yc + 5.075}] [expr {$x + 0.89}] [expr {$yc + 5.365}]
    }
    foreach side {-1 1} {
        set x [expr {$xc + $side * ($half - 0.46)}]
        paint_box via2 [expr {$x - 0.1}] [expr {$yc + 1.7}] [expr {$x + 0.1}] [expr {$yc + 4.87}]
    }
}

proc draw_lna_bias {} {
    open_cell lna_bias
    set width 179.0
    set height 128.0
    set strip_w 28
    set strip_l 120.14
    set plate_y 1.0
    set plate_top [expr {$plate_y + $strip_l + 1.2}]
    set strips {14.8 44.6 74.6 104.4 134.4 164.2}
    set mx 29.75
    set my 27.0
    set row_pitch 12.1
    set feed_w 0.5
    set feed_l 19
    set fx 36.0
    set fy 10.5
    set ex 18.5
    set emitter_l 5.92
    set ey 6.0
    set rx 89.5
    set ry 70.0
    set rep_x 51.17
    set vdd_columns {4.25 17.85}

    # place the six cmim strips, two damped, two bypass, two damped
    # Each strip keeps its Metal5 and TopMetal1 under the 30 um slit width and
    # its MIM under the 5625 um2 device limit, and has the area of a 58 um square.
    set cy [expr {$plate_y + 0.6 + $strip_l / 2.0}]
    foreach x $strips {
        device lna_bias $x $cy cap_cmim w $strip_w l $strip_l wmax $strip_w lmax $strip_l
    }

    # join each side's damped bottom plates below and above the MIM
    foreach x {29.4 149.0} {
        paint_box m5 $x $plate_y [expr {$x + 0.6}] [expr {$plate_y + 0.6}]
        paint_box m5 $x [expr {$plate_top - 0.6}] [expr {$x + 0.6}] $plate_top
    }

    # bring the bypass bottom plates down to the bank's vss strap
    paint_box m5 60.0 0 119.0 $plate_y

    # tie every top plate to a TopMetal2 column from the vdd band on top
    # The bottom band stops after the bypass, and the right columns stop short
    # of it, to leave the edge over Cc free.
    foreach x $strips {
        set bottom [expr {$x < 120.0 ? 0 : 13.0}]
        paint_box m7 [expr {$x - 11.0}] $bottom [expr {$x + 11.0}] $height
        paint_box via6 [expr {$x - 10.5}] [expr {max($bottom, $plate_y) + 1.3}] [expr {$x + 10.5}] [expr {$plate_top - 1.3}]
    }
    paint_box m7 0 0 119.5 8.0
    paint_box m7 0 [expr {$height - 5.5}] $width $height

    # place the mirror as eight rows under the left damped strips
    set rows {}
    for {set k 0} {$k < 8} {incr k} {
        set y [expr {$my + $k * $row_pitch}]
        lappend rows $y
        lna_bias_row lna_bias $mx $y [expr {$k % 2 ? 12 : 10}]
    }
    set low [lindex $rows 0]
    set high [lindex $rows end]

    # strap vdd up to TopMetal2 above the MIM
    foreach x $vdd_columns {
        paint_box m4 [expr {$x - 0.6}] [expr {$low + 1.6}] [expr {$x + 0.6}] [expr {$height - 2.0}]
        foreach y $rows {
            paint_box via3 [expr {$x - 0.5}] [expr {$y + 2.0}] [expr {$x + 0.5}] [expr {$y + 4.5}]
        }
        via_stack [expr {$x - 1.7}] [expr {$height - 4.7}] [expr {$x + 1.7}] [expr {$height - 1.3}] metal7 metal4
    }

    # strap iref down the middle and out to the left edge on the fourth row
    paint_box m4 [expr {$mx - 0.75}] [expr {$low - 4.8}] [expr {$mx + 0.75}] [expr {$high - 2.4}]
    foreach y $rows {
        paint_box via3 [expr {$mx - 0.65}] [expr {$y - 4.6}] [expr {$mx + 0.65}] [expr {$y - 2.6}]
    }
    set iref_y [expr {[lindex $rows 3] - 3.8}]
    paint_box m3 0.3 [expr {$iref_y - 0.4}] [expr {$mx - 4.5}] [expr {$iref_y + 0.4}]
    paint_box via3 0.4 [expr {$iref_y - 0.3}] 1.3 [expr {$iref_y + 0.3}]

    # strap rep down the rows to the bottom edge
    paint_box m4 [expr {$rep_x - 0.4}] 0 [expr {$rep_x + 0.4}] [expr {$high + 0.9}]
    foreach y $rows {
        paint_box via3 [expr {$rep_x - 0.3}] [expr {$y - 1.4}] [expr {$rep_x + 0.3}] [expr {$y + 0.8}]
    }

    # place the feed units below the mirror: dummy, ten replica units, dummy
    # The units lie along x at the generator's pitch in y, and the chain
    # starts and ends on the right, where the pin lines leave.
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
    foreach {u x} [list 1 $west 2 $east 3 $west 4 $east 5 $west 6 $east 7 $west 8 $east 9 $west] {
        paint_box m1 [expr {$x - 0.145}] [expr {[lindex $unit $u] - 0.23}] \
            [expr {$x + 0.145}] [expr {[lindex $unit [expr {$u + 1}]] + 0.23}]
    }

    # run rep over to its strap and repbase down to the bottom edge
    set rep [lindex $unit 1]
    set repbase [lindex $unit 10]
    paint_box m3 [expr {$east - 0.3}] [expr {$rep - 0.25}] [expr {$rep_x + 0.4}] [expr {$rep + 0.25}]
    paint_box via2 [expr {$east - 0.1}] [expr {$rep - 0.1}] [expr {$east + 0.1}] [expr {$rep + 0.1}]
    paint_box via3 [expr {$rep_x - 0.3}] [expr {$rep - 0.2}] [expr {$rep_x + 0.3}] [expr {$rep + 0.2}]
    paint_box m3 [expr {$east - 0.3}] [expr {$repbase - 0.25}] 53.5 [expr {$repbase + 0.25}]
    paint_box m3 53.0 0 53.5 [expr {$repbase + 0.25}]
    paint_box via2 [expr {$east - 0.1}] [expr {$repbase - 0.1}] [expr {$east + 0.1}] [expr {$repbase + 0.1}]

    # place the emitter resistor's four units left of the feed, on the ring's strip
    set cy [expr {$ey + 2.5}]
    set top [expr {$cy + $emitter_l / 2.0 + 0.2}]
    set bottom [expr {$cy - $emitter_l / 2.0 - 0.2}]
    lassign [lmap offset {-3.27 -1.09 1.09 3.27} {expr {$ex + $offset}}] u1 u2 u3 u4

    # Space the guard ring 0.6 um off the resistor, because the generator's default leaves
    # the EXTBlock 0.2 um from the ring's pSD, against the 0.31 um of rule EXTB.c.
    device lna_bias $ex $cy rsil w 2 l $emitter_l nx 4 bar 0 res_diff_spacing 0.6 end_spacing 0.6

    # chain the units from repemit on the right unit's top to the ring over the left one
    paint_box m1 [expr {$u3 - 0.98}] [expr {$bottom - 0.105}] [expr {$u4 + 0.98}] [expr {$bottom + 0.105}]
    paint_box m1 [expr {$u2 - 0.98}] [expr {$top - 0.105}] [expr {$u3 + 0.98}] [expr {$top + 0.105}]
    paint_box m1 [expr {$u1 - 0.98}] [expr {$bottom - 0.105}] [expr {$u2 + 0.98}] [expr {$bottom + 0.105}]
    paint_box m1 [expr {$u1 - 0.98}] [expr {$top - 0.105}] [expr {$u1 + 0.98}] [expr {$cy + 4.07}]
    paint_box m3 21.0 0 21.5 [expr {$top + 0.3}]
    paint_box via2 21.1 [expr {$top - 0.1}] 21.4 [expr {$top + 0.1}]

    # join the two rings and lift them to a vss bar into the bypass plate
    paint_box m1 [expr {$ex + 4.87}] [expr {$ey - 1.0}] [expr {$fx - 10.3}] [expr {$ey + 1.0}]
    via_stack 29.0 [expr {$fy + 6.0}] 33.0 19.8 metal3 metal1
    paint_box m3 29.0 18.2 66.0 19.8
    via_stack 61.0 17.7 66.0 20.3 metal5 metal3

    # place the damping pair under the bypass, vss below and decmid above
    device lna_bias $rx $ry rppd w 10 l 0.5 nx 2 bar 0
    paint_box m2 [expr {$rx - 10.17}] [expr {$ry + 0.305}] [expr {$rx + 10.17}] [expr {$ry + 0.675}]
    paint_box m2 [expr {$rx - 10.17}] [expr {$ry - 0.675}] [expr {$rx + 10.17}] [expr {$ry - 0.305}]
    paint_box m1 [expr {$rx - 10.2}] [expr {$ry - 1.2}] [expr {$rx + 10.2}] [expr {$ry - 0.4}]
    foreach side {1 -1} {
        set y1 [expr {$ry + $side * 0.305}]
        set y2 [expr {$ry + $side * 0.675}]
        foreach via {via2 via3} {
            paint_box $via [expr {$rx - 9.6}] [expr {min($y1, $y2)}] [expr {$rx + 9.6}] [expr {max($y1, $y2)}]
        }
        paint_box m3 [expr {$rx - 9.7}] [expr {min($y1, $y2) - 0.1}] [expr {$rx + 9.7}] [expr {max($y1, $y2) + 0.1}]
    }
    paint_box m4 [expr {$rx - 9.7}] [expr {$ry - 4.5}] [expr {$rx + 9.7}] [expr {$ry - 0.2}]
    foreach {x1 x2} {80.0 88.7 90.3 99.0} {
        paint_box via4 $x1 [expr {$ry - 4.2}] $x2 [expr {$ry - 0.8}]
    }
    paint_box m4 [expr {$rx - 9.7}] [expr {$ry + 0.2}] [expr {$rx + 9.7}] [expr {$ry + 4.5}]

    # carry decmid on Metal4 to the damped plates on both sides
    paint_box m4 53.0 [expr {$ry + 3.0}] 126.0 [expr {$ry + 4.5}]
    foreach x {53.3 120.5} {
        paint_box via4 $x [expr {$ry + 3.1}] [expr {$x + 5.0}] [expr {$ry + 4.4}]
    }

    # label the ports
    pin vdd m7 0 0 2.0 8.0
    pin vss m5 85.0 0 95.0 0.5
    pin rep m4 [expr {$rep_x - 0.4}] 0 [expr {$rep_x + 0.4}] 0.5
    pin repbase m3 53.0 0 53.5 0.5
    pin repemit m3 21.0 0 21.5 0.5
    pin iref m4 0 [expr {$iref_y - 0.4}] 1.4 [expr {$iref_y + 0.4}]
}

