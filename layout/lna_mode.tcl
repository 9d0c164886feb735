# lna_mode layout

# Take the contacts and Metal1 off part of a diffusion strip, given in um
proc uncontact {x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    erase ndc
    erase m1
    paint ndiff
}


# Draw lna_mode in core coordinates: S1 right of C2b with its source resistors
# above it and its gate and hold resistors along the bottom edge, and Rsh, S2
# and the inverter in the band between C2b and the input row, under the first
# emitter
proc draw_lna_mode {} {
    set s1_w 5
    set s1_nf 24
    set s1_drain_contact 1.9
    set s1_source_gap 0.4
    set s2_w 5
    set s2_nf 8
    set unit_w 0.5
    set unit_l 38.5
    set rsh_w 10
    set rsh_l 3.6
    set inverter_wn 1
    set inverter_wp 2

    # S1's source resistor
    # Its segments are shorter than the 0.96 um of the kit's PCell, though longer
    # than the 0.5 um of Rhi.f, so that 7 ohm fits in the band above S1.
    set source_count 14
    set source_w 12.5
    set source_l 0.78

    # Generate the devices
    # The generator calls the even strips drains, but c2b and shunt go on the odd
    # ones. S1 has its gates contacted at the bottom alone and no labels,
    # because it is flattened below and its strips are contacted anew.
    set s1 [magic::gencell_makecell sg13g2::sg13_lv_nmos w $s1_w l 0.13 nf $s1_nf \
        viadrn 0 viasrc 0 viagate 0 topc 0 botc 1 doports 0]
    set s2 [magic::gencell_makecell sg13g2::sg13_lv_nmos w $s2_w l 0.13 nf $s2_nf \
        viagate 0 viadrn -30 viasrc +30]
    set units [magic::gencell_makecell sg13g2::rppd w $unit_w l $unit_l nx 3 bar 0 guard 0]
    set rsh [magic::gencell_makecell sg13g2::rppd w $rsh_w l $rsh_l bar 0 guard 0 vias 0]
    set inverter_n [magic::gencell_makecell sg13g2::sg13_lv_nmos w $inverter_wn l 0.13 nf 1]
    set inverter_p [magic::gencell_makecell sg13g2::sg13_lv_pmos w $inverter_wp l 0.13 nf 1 guard 1]
    set segment [magic::gencell_makecell sg13g2::rhigh w $source_w l $source_l bar 0 guard 0]
    open_cell lna_mode

    # Lay the gate and hold units along the bottom edge
    # From the top they are the S1 gate feed, the hold unit on c2b and the hold
    # unit on vss. Their left ends reach under C2b, so that their right ends stop
    # short of the bank.
    set left 17.81
    set right [expr {$left + $unit_l + 0.48}]
    place $units [expr {($left + $right) / 2}] 1.9 90

    # Place S1 against C2b, with a substrate tie beside its last strip
    # The generator centres the strips 0.095 um above the origin when only the
    # bottom gate contacts are drawn.
    set half [expr {$s1_nf / 2.0 * 0.51}]
    set x [expr {25.65 + $half}]
    set y 7.6
    set middle [expr {$y + 0.095}]
    set top [expr {$y + 2.85}]
    place $s1 $x $y
    identify xs1
    select cell xs1
    flatten -doinplace
    set tie [expr {$x + $half + 0.7}]
    box values ${tie}um [expr {$y - 2.5}]um [expr {$tie + 0.3}]um [expr {$y + 2.5}]um
    sg13g2::subconn_draw

    # Contact the drains in the middle of each strip and the sources at both ends
    # A source contact never faces a drain contact, so the drain's Metal1 sees
    # only diffusion and poly beside it.
    set drain [expr {$s1_drain_contact / 2.0}]
    set source [expr {$drain + $s1_source_gap}]
    set bottom [expr {$middle - ($source + 2.43) / 2}]
    for {set i 0} {$i <= $s1_nf} {incr i} {
        set xs [expr {$x + ($i - $s1_nf / 2.0) * 0.51}]
        if {$i % 2} {
            uncontact [expr {$xs - 0.13}] [expr {$middle + $drain}] [expr {$xs + 0.13}] [expr {$middle + 2.5}]
            uncontact [expr {$xs - 0.13}] [expr {$middle - 2.5}] [expr {$xs + 0.13}] [expr {$middle - $drain}]
            paint_box metal1 [expr {$xs - 0.13}] [expr {$middle - $drain - 0.05}] \
                [expr {$xs + 0.13}] [expr {$middle + $drain + 0.05}]
            paint_box via1 [expr {$xs - 0.1}] [expr {$middle - 0.1}] [expr {$xs + 0.1}] [expr {$middle + 0.1}]
        } else {
            uncontact [expr {$xs - 0.13}] [expr {$middle - $source}] [expr {$xs + 0.13}] [expr {$middle + $source}]
            paint_box metal1 [expr {$xs - 0.13}] [expr {$middle + $source - 0.05}] \
                [expr {$xs + 0.13}] [expr {$top + 0.3}]
            paint_box metal1 [expr {$xs - 0.13}] [expr {$middle - 2.43}] \
                [expr {$xs + 0.13}] [expr {$middle - $source + 0.05}]
            paint_box via1 [expr {$xs - 0.1}] [expr {$bottom - 0.1}] [expr {$xs + 0.1}] [expr {$bottom + 0.1}]
        }
    }

    # Join the gates along the bottom and feed them from the gate unit
    paint_box metal1 [expr {$left - 0.145}] [expr {$y - 2.705}] \
        [expr {$x + $half - 0.125}] [expr {$y - 2.545}]
    paint_box metal1 [expr {$left - 0.145}] 2.65 [expr {$left + 0.145}] [expr {$y - 2.545}]
    paint_box metal2 [expr {$left - 0.185}] 2.67 [expr {$left + 0.185}] 3.09

    # Join the drains on a Metal2 bar through the middle and lift it into the C2b plate
    paint_box metal2 23.9 [expr {$middle - 0.15}] [expr {$x + $half - 0.41}] [expr {$middle + 0.15}]
    paint_box metal2 23.9 [expr {$middle - 0.35}] 24.8 [expr {$middle + 0.35}]
    foreach via {via2 via3 via4} {
        paint_box $via 24.0 [expr {$middle - 0.3}] 24.7 [expr {$middle + 0.3}]
    }

    # Join the sources on a Metal2 comb across the lower contacts and drop the
    # tie alone to the vss strap on Metal4
    paint_box metal2 [expr {$x - $half - 0.13}] [expr {$bottom - 0.15}] [expr {$x + $half + 0.13}] [expr {$bottom + 0.15}]
    foreach via {via1 via2 via3} {
        paint_box $via $tie [expr {$bottom - 0.35}] [expr {$tie + 0.3}] [expr {$bottom + 0.35}]
    }
    paint_box metal4 [expr {$tie - 0.15}] 0 [expr {$tie + 0.45}] [expr {$bottom + 0.35}]

    # Lay the source resistors side by side above S1, turned so that their ends
    # stand upright
    # Neighbours stand 0.36 um apart, where their implants and EXTBlock meet.
    set pitch [expr {$source_l + 1.22}]
    set array_x 31.0
    set array_y 12.6
    set array_top [expr {$array_y + $source_w}]
    for {set i 0} {$i < $source_count} {incr i} {
        place $segment [expr {$array_x + $source_l / 2.0 + 0.43 + $i * $pitch}] \
            [expr {$array_y + $source_w / 2.0}] 90
    }

    # Run a spine of Metal1 to Metal3 along the top of S1's source fingers
    # The wiring is not extracted, so it is made wide and many cuts join its
    # layers.
    set spine_top [expr {$array_y - 0.25}]
    set spine_right [expr {$array_x + $source_count * $pitch - 0.365}]
    foreach layer {metal1 metal2 metal3} {
        paint_box $layer [expr {$x - $half - 0.13}] $top $spine_right $spine_top
    }
    foreach via {via1 via2} {
        paint_box $via [expr {$x - $half + 0.03}] [expr {$top + 0.1}] [expr {$spine_right - 0.1}] [expr {$spine_top - 0.1}]
    }

    # Join neighbouring ends into teeth on Metal1 to Metal3
    # The even teeth reach down into the spine, the odd ones rise to a Metal4
    # vss plate over the row, which drops right of S1 to the vss strap.
    paint_box metal4 [expr {$array_x - 0.2}] $array_y 57.5 $array_top
    paint_box metal4 40.0 0 57.5 $array_y
    for {set j 0} {$j <= $source_count} {incr j} {
        set edge [expr {$array_x + $j * $pitch}]
        set m1_left [expr {$j > 0 ? $edge - 0.695 : $edge + 0.045}]
        set m1_right [expr {$j < $source_count ? $edge + 0.335 : $edge - 0.405}]
        set m2_left [expr {$j > 0 ? $edge - 0.735 : $edge + 0.005}]
        set m2_right [expr {$j < $source_count ? $edge + 0.375 : $edge - 0.365}]
        if {$j % 2} {
            set m1_low [expr {$array_y + 0.02}]
            set m2_low [expr {$array_y + 0.07}]
        } else {
            set m1_low [expr {$spine_top - 0.1}]
            set m2_low $m1_low
        }
        paint_box metal1 $m1_left $m1_low $m1_right [expr {$array_top - 0.02}]
        foreach layer {metal2 metal3} {
            paint_box $layer $m2_left $m2_low $m2_right [expr {$array_top - 0.07}]
        }
        set vias [expr {$j % 2 ? {via2 via3} : {via2}}]
        foreach via $vias {
            paint_box $via [expr {$m2_left + 0.05}] [expr {$array_y + 0.17}] \
                [expr {$m2_right - 0.05}] [expr {$array_top - 0.17}]
        }
    }

    # Tie the hold units: c2b on the middle unit into the C2b plate, the lower
    # one up to high_gain_n, and the two joined at their right ends
    # The riser to the inverter's NMOS drain runs on Metal1 left of the unit
    # ends, so it crosses no c2b metal and lies as far below the plate as it
    # can. The lower unit's Metal2 pad is then widened to the minimum area.
    paint_box metal2 [expr {$left - 0.185}] 1.72 24.7 2.08
    foreach via {via2 via3 via4} {
        paint_box $via 24.0 1.6 24.7 2.2
    }
    paint_box metal1 16.8 0.69 [expr {$left + 0.145}] 1.15
    paint_box metal1 16.8 0.69 17.0 24.8
    paint_box metal2 17.5 0.74 [expr {$left + 0.185}] 1.1
    paint_box metal1 [expr {$right - 0.145}] 0.69 [expr {$right + 0.145}] 2.13
    paint_box metal2 [expr {$right - 0.185}] 0.74 [expr {$right + 0.185}] 2.08

    # Bring the gate unit's right end up to the high_gain line
    paint_box metal2 [expr {$right - 0.185}] 2.7 [expr {$right + 0.185}] 4.8

    # Hang Rsh from the first emitter, its shunt end at the bottom
    # Its top end stays 1 um below the input row's vss rail whatever its length.
    set y [expr {27.0 - $rsh_l / 2.0 - 0.36}]
    place $rsh 5.9 $y
    set top [expr {$y + $rsh_l / 2.0 + 0.28}]
    paint_box metal1 5.06 [expr {$top - 0.15}] 5.46 [expr {$top + 0.15}]
    paint_box via1 5.16 [expr {$top - 0.1}] 5.36 [expr {$top + 0.1}]
    paint_box metal2 5.16 [expr {$top - 0.15}] 5.36 33.6
    set bottom [expr {$y - $rsh_l / 2.0 - 0.28}]
    paint_box metal1 10.3 [expr {$bottom - 0.15}] 10.8 [expr {$bottom + 0.15}]
    paint_box via1 10.45 [expr {$bottom - 0.1}] 10.65 [expr {$bottom + 0.1}]

    # Place S2 beside Rsh, with its drains to Rsh and its sources up to the rail
    set x 13.89
    set y 24.8
    place $s2 $x $y
    paint_box metal1 11.975 27.44 16.76 27.6
    paint_box metal1 11.975 22.0 15.805 22.16
    # The input row's vss stack at x 8 to 12 already joins the first source,
    # and a second Via1 over it would break its cuts.
    for {set i 0} {$i <= $s2_nf} {incr i} {
        set xs [expr {$x + ($i - $s2_nf / 2.0) * 0.51}]
        if {$i % 2 == 0} {
            paint_box metal2 [expr {$xs - 0.1}] 27.0 [expr {$xs + 0.1}] 29.5
            if {$xs > 12.2} {
                paint_box via1 [expr {$xs - 0.1}] 28.2 [expr {$xs + 0.1}] 29.3
            }
        } else {
            paint_box metal2 [expr {$xs - 0.1}] 21.0 [expr {$xs + 0.1}] 22.6
        }
    }
    paint_box metal2 10.45 21.0 [expr {$x + $s2_nf / 2.0 * 0.51 - 0.41}] 21.3
    paint_box metal2 10.45 21.0 10.65 [expr {$bottom + 0.15}]

    # Place the inverter right of S2, with the gate contacts level at the bottom
    place $inverter_n 17.6 24.5
    place $inverter_p 20.8 25.0

    # Join the gates on the high_gain line and the drains on Metal3
    paint_box metal2 17.5 23.635 25.0 23.925
    paint_box via2 17.245 24.3 17.445 24.7
    paint_box via2 20.445 24.3 20.645 24.7
    paint_box metal3 17.245 24.25 20.645 24.75
    paint_box metal2 17.5 25.075 17.7 25.8
    paint_box metal2 20.7 26.075 20.9 26.8

    # Take high_gain_n to the S2 gates, the NMOS source to the rail and the
    # PMOS source to its ring
    paint_box metal1 16.5 24.4 17.475 24.8
    paint_box metal1 16.5 24.4 16.76 27.6
    paint_box metal1 17.725 24.3 18.3 24.93
    paint_box metal1 18.04 24.3 18.3 28.1
    paint_box metal1 21.185 25.0 21.645 25.4
    paint_box metal1 21.25 26.4 21.9 26.9
    paint_box via1 21.5 26.5 21.8 26.8
    paint_box metal2 21.3 26.35 25.6 26.85

    # Label the ports
    pin high_gain metal2 18.0 23.635 19.0 23.925
    pin c2b metal2 26.5 [expr {$middle - 0.15}] 27.5 [expr {$middle + 0.15}]
    pin rf_in metal2 5.16 30.0 5.36 31.0
    pin vdd metal2 21.5 26.35 22.5 26.85
    pin vss metal4 [expr {$tie - 0.15}] 0 [expr {$tie + 0.45}] 1.0
    save lna_mode
}

