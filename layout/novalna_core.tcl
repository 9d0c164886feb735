# novalna core layout

# Paint a layer over a box given in um
proc paint_box {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Take the contacts and Metal1 off part of a diffusion strip, given in um
proc uncontact {x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    erase ndc
    erase m1
    paint ndiff
}

# Label a port on its metal
proc pin {name layer x1 y1 x2 y2} {
    paint_box $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# Place a cell with its origin at x y
proc place {cell x y {orient 0}} {
    box values 0 0 0 0
    getcell $cell $orient child 0 0 parent ${x}um ${y}um
}

# Generate a kit device and place it in a parent cell
proc device {parent x y device args} {
    set cell [magic::gencell_makecell sg13g2::$device {*}$args]
    load $parent
    place $cell $x $y
}

# Open a new empty cell
proc open_cell {cell} {
    cellname create $cell
    load $cell
}

# Write one npn13G2 PCell variant to GDS and read it
proc lna_input_npn {name nx} {
    set code {
import os, sys
import klayout.db as db
sys.modules['pya'] = db
base = os.environ['KLAYOUT_PATH'] + '/python'
sys.path += [base, base + '/pycell4klayout-api/source/python']
import sg13g2_pycell_lib
name, nx, path = sys.argv[1:]
layout = db.Layout()
pcell = layout.create_cell('npn13G2', 'SG13_dev', {'Nx': nx})
cell = layout.create_cell(name)
cell.copy_tree(pcell)
layout.delete_cell(pcell.cell_index())
layout.write(path)
}
    set klayout $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
    exec env KLAYOUT_PATH=$klayout $::env(PYTHON_EXE) -c $code $name $nx $name.gds
    gds readonly true
    gds read $name.gds
    load $name
    save $name
}

# Place an npn turned so that its bars run up, and tie its ring to the rail
# The PCell's Activ ring has no contacts, so contacts are painted over its two long
# sides. The first emitter sits at x y, the collector bar on the left. Magic reports
# a PSD disagreement between parent and child for each side when it writes GDS,
# and the kit's DRC passes the result.
proc lna_input_place {cell inst nx x y} {
    box values 0 0 0 0
    getcell $cell 270 child 0 0 parent ${x}um ${y}um
    identify $inst
    set top [expr {$y + 1.85 * ($nx - 1) + 2.9}]
    foreach side [list [expr {$x - 3.43}] [expr {$x + 2.78}]] {
        box values ${side}um [expr {$y - 2.9}]um [expr {$side + 0.2}]um ${top}um
        sg13g2::subconn_draw
        paint_box metal1 $side 0 [expr {$side + 0.2}] [expr {$y - 2.8}]
    }
}

# Draw lna_input: three Nx = 10 devices, the replica and a dummy in one row
proc draw_lna_input {} {
    lna_input_npn lna_npn10 10
    lna_input_npn lna_npn3 3

    # Create the cell in memory before loading it, so that a .mag left in the
    # folder by an earlier run is not read back and drawn over.
    cellname create lna_input
    load lna_input
    set y 6.5
    set pitch 8.11

    # Place the input devices
    for {set i 0} {$i < 3} {incr i} {
        set x [expr {5.78 + $i * $pitch}]
        lna_input_place lna_npn10 xq[expr {$i + 1}] 10 $x $y

        # Stack the emitter up to the TopMetal1 lead
        # The stack and the lead are kept short and narrow, because their fringe
        # counts against the rf_in wiring budget that also carries Rsh's end.
        foreach via {via2 via3 via4 via5} {
            paint_box $via [expr {$x - 0.4}] 13.55 [expr {$x + 0.4}] 16.05
        }

        # Stack the collector up to the TopMetal2 lead
        paint_box metal1 [expr {$x - 1.46}] 23.0 [expr {$x - 1.02}] 28.0
        paint_box via6 [expr {$x - 2.24}] 27.0 [expr {$x - 0.24}] 29.0
        foreach via {via1 via2 via3 via4 via5} {
            paint_box $via [expr {$x - 1.64}] 27.6 [expr {$x - 0.84}] 28.4
        }

        # Drop the base to the base bus
        paint_box metal1 [expr {$x + 1.02}] 2.5 [expr {$x + 1.52}] 5.6
        foreach via {via1 via2} {
            paint_box $via [expr {$x + 1.02}] 2.5 [expr {$x + 1.52}] 3.0
        }
    }

    # Place the replica and its pins for the bias block
    set x 30.11
    lna_input_place lna_npn3 xqrep 3 $x $y
    paint_box metal1 [expr {$x - 1.46}] 10.0 [expr {$x - 1.02}] 17.5
    paint_box via1 [expr {$x - 1.7}] 16.5 [expr {$x - 0.8}] 17.5
    pin rep metal2 [expr {$x - 1.7}] 16.5 [expr {$x - 0.8}] 17.5
    paint_box via2 [expr {$x - 0.4}] 6.5 [expr {$x + 0.4}] 10.2
    paint_box metal3 [expr {$x - 0.4}] 10.2 [expr {$x + 0.4}] 17.5
    pin repemit metal3 [expr {$x - 0.4}] 16.5 [expr {$x + 0.4}] 17.5
    paint_box metal1 [expr {$x + 1.02}] 2.5 [expr {$x + 1.52}] 5.6
    paint_box metal2 [expr {$x + 1.02}] 2.5 [expr {$x + 1.52}] 3.5
    paint_box via1 [expr {$x + 1.02}] 2.5 [expr {$x + 1.52}] 3.0
    pin repbase metal2 [expr {$x + 1.02}] 2.5 [expr {$x + 1.52}] 3.5

    # Place the dummy, every terminal on vss
    set x 38.22
    lna_input_place lna_npn3 xqdummy 3 $x $y
    paint_box metal1 [expr {$x - 1.46}] 10.0 [expr {$x - 1.02}] 15.0
    paint_box metal1 [expr {$x - 3.43}] 14.5 [expr {$x - 1.02}] 15.0
    paint_box metal1 [expr {$x - 3.43}] 12.0 [expr {$x - 3.23}] 15.0
    paint_box metal1 [expr {$x + 1.02}] 1.0 [expr {$x + 1.52}] 5.6
    paint_box metal2 [expr {$x - 0.4}] 0.2 [expr {$x + 0.4}] 6.0
    paint_box via1 [expr {$x - 0.4}] 0.2 [expr {$x + 0.4}] 1.3

    # Paint the leads, base bus and vss rail
    paint_box metal6 0 9.8 2.0 19.8
    paint_box metal6 0 12.8 23.2 16.8
    paint_box metal7 0 27.0 28.7 37.0
    paint_box metal7 26.5 0 28.7 27.0
    paint_box metal3 6.8 2.5 29.8 3.0
    paint_box metal1 0 0 42.0 1.5
    foreach via {via1 via2 via3 via4} {
        paint_box $via 8.0 0 12.0 1.5
    }

    # Label the ports
    pin tank metal7 0 27.0 2.0 37.0
    pin rf_in metal6 0 9.8 2.0 19.8
    pin base metal3 6.8 2.5 8.8 3.0
    pin vss metal1 0 0 2.0 1.5
    save lna_input
}

# Draw lna_divider below lna_input: C1 from collector to base and C2b from base
# to the drain of S1
proc draw_lna_divider {} {
    set c2b_size 22.6
    cellname create lna_divider
    load lna_divider

    # Draw C2b in the lower left corner with its bottom plate on c2b
    # The plate's right edge stays at x 24.4, where S1's drain stack meets it.
    set x [expr {24.4 - $c2b_size - 1.2}]
    box values ${x}um -27.8um ${x}um -27.8um
    magic::gencell sg13g2::cap_cmim xc2b w $c2b_size l $c2b_size

    # Draw C1 under the generator's 2 um default minimum
    # At 1.5 um the generator leaves no room for a Vmim cut and the top plate floats,
    # so 1.6 um is the smallest square that connects.
    box values 26.2um -6.0um 26.2um -6.0um
    magic::gencell sg13g2::cap_cmim xc1 w 1.6 l 1.6 wmin 1.6 lmin 1.6

    # Join the C1 top plate to the collector spur
    paint_box metal6 26.78 -3.9 28.42 -2.2
    paint_box via6 26.5 -2.2 28.7 0
    paint_box metal7 26.5 -2.2 28.7 0.5

    # Join the C1 bottom plate to the C2b top plate and to the base bus
    paint_box metal5 26.2 -9.5 30.0 -3.2
    paint_box via5 26.4 -9.0 28.0 -7.6
    paint_box metal6 23.0 -9.5 28.5 -7.1
    paint_box via4 29.0 -5.0 29.8 -4.2
    paint_box via3 29.0 -5.0 29.8 -4.2
    paint_box metal3 29.0 -5.0 29.8 3.0

    # Label the ports
    pin c metal7 26.5 -1.0 28.7 0.5
    pin b metal3 29.0 -1.0 29.8 0.5
    pin c2b metal5 23.4 -18.0 24.4 -17.0
    save lna_divider
}

# Draw lna_mode in core coordinates: S1 right of C2b with its gate and hold
# resistors along the bottom edge, and Rsh, S2 and the inverter in the band
# between C2b and the input row, under the first emitter
proc draw_lna_mode {} {
    set s1_w 5
    set s1_nf 20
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
    open_cell lna_mode

    # Lay the gate and hold units along the bottom edge
    # From the top they are the S1 gate feed, the hold unit on c2b and the hold
    # unit on vss. Their left ends line up under S1's first finger.
    set left 25.81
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

    # Join the sources on a Metal1 comb above the fingers and a Metal2 comb
    # across the lower contacts, both to the tie, and drop the tie to the vss
    # strap on Metal4
    paint_box metal1 [expr {$x - $half - 0.13}] $top [expr {$tie + 0.3}] [expr {$top + 0.3}]
    paint_box metal1 $tie [expr {$y + 2.5}] [expr {$tie + 0.3}] $top
    paint_box metal2 [expr {$x - $half - 0.13}] [expr {$bottom - 0.15}] [expr {$tie + 0.3}] [expr {$bottom + 0.15}]
    foreach via {via1 via2 via3} {
        paint_box $via $tie [expr {$bottom - 0.35}] [expr {$tie + 0.3}] [expr {$bottom + 0.35}]
    }
    paint_box metal4 [expr {$tie - 0.15}] 0 [expr {$tie + 0.45}] [expr {$bottom + 0.35}]

    # Tie the hold units: c2b on the middle unit into the C2b plate, vss on the
    # lower one to the strap, and the two joined at their right ends
    paint_box metal2 23.9 1.72 [expr {$left + 0.185}] 2.08
    foreach via {via2 via3 via4} {
        paint_box $via 24.0 1.6 24.7 2.2
    }
    paint_box metal2 [expr {$left - 0.185}] 0.74 27.8 1.1
    foreach via {via2 via3} {
        paint_box $via 27.2 0.62 27.8 1.22
    }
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

# Stack vias from Metal1 up to a top layer over one box
# The cuts sit 0.5 um inside the box, which covers the TopVia1 enclosure.
proc via_stack {x1 y1 x2 y2 top} {
    set layers {metal1 via1 metal2 via2 metal3 via3 metal4 via4 metal5 via5 metal6 via6 metal7}
    foreach layer [lrange $layers 0 [lsearch $layers $top]] {
        if {[string match via* $layer]} {
            paint_box $layer [expr {$x1 + 0.5}] [expr {$y1 + 0.5}] [expr {$x2 - 0.5}] [expr {$y2 - 0.5}]
        } else {
            paint_box $layer $x1 $y1 $x2 $y2
        }
    }
}

# Draw the core: blocks, the wires between them and the ports
# The input devices and the divider sit on the left edge, which faces Lt and
# Le, with the bank to their right and the bypass above them, so that the
# tank's RF loop runs from the tank port through the bank and the vss strap
# into the bypass and out at the vdd port beside the tank port.
proc draw_novalna_core {} {
    set feed_w 0.5
    set feed_l 19
    set bank_x 46
    set bank_y 9.6
    set bypass_y 69
    set lead {0 55 47 65}
    set strap {40.5 0 43.5 79}
    set foot {43.5 9.6 49 11.6}
    set vdd_port {0 84 4 94}
    open_cell novalna_core
    place lna_divider 0 28
    place lna_input 0 28
    place lna_mode 0 0
    place lna_bank $bank_x $bank_y
    place lna_bypass 0 $bypass_y
    place lna_bias 91 69

    # Join the input's tank lead to the bank's tank bar
    lassign $lead lead_x1 lead_y1 lead_x2 lead_y2
    paint_box metal7 28.7 $lead_y1 $lead_x2 $lead_y2

    # Return the bank to the bypass on a TopMetal1 strap
    lassign $strap strap_x1 strap_y1 strap_x2 strap_y2
    lassign $foot foot_x1 foot_y1 foot_x2 foot_y2
    paint_box metal6 $strap_x1 $strap_y1 $strap_x2 $strap_y2
    paint_box metal6 $foot_x1 $foot_y1 $foot_x2 $foot_y2
    via_stack 46.8 $foot_y1 $foot_x2 $foot_y2 metal6

    # List the tank current's runs for make loop
    set lead_y [expr {($lead_y1 + $lead_y2) / 2.0}]
    set bar_y [expr {$bank_y + $::tank_run(bar_y)}]
    set array_x [expr {$bank_x + $::tank_run(array_x)}]
    set vss_y [expr {$bank_y + $::tank_run(bank_vss_y)}]
    set strap_x [expr {($strap_x1 + $strap_x2) / 2.0}]
    set via_x [expr {(46.8 + $foot_x2) / 2.0}]
    set bypass_vss_y [expr {$bypass_y + $::tank_run(bypass_vss_y)}]
    set column_x $::tank_run(bypass_column_x)
    set vdd_y [expr {([lindex $vdd_port 1] + [lindex $vdd_port 3]) / 2.0}]
    set ::tank_path [list \
        lead metal7 $lead_x1 $lead_y $lead_x2 $lead_y [expr {$lead_y2 - $lead_y1}] \
        lead_drop metal7 $lead_x2 $lead_y $lead_x2 $bar_y $::tank_run(bar_width) \
        bank_bar metal7 $lead_x2 $bar_y $array_x $bar_y $::tank_run(bar_width) \
        bank metal5 $array_x $bar_y $array_x $vss_y $::tank_run(array_width) \
        bank_vss metal1 $array_x $vss_y $via_x $vss_y [expr {$foot_y2 - $foot_y1}] \
        foot metal6 $via_x $vss_y $strap_x $vss_y [expr {$foot_y2 - $foot_y1}] \
        return metal6 $strap_x $vss_y $strap_x $bypass_vss_y [expr {$strap_x2 - $strap_x1}] \
        bypass_vss stack $strap_x $bypass_vss_y $column_x $bypass_vss_y 10.0 \
        bypass stack $column_x $bypass_vss_y $column_x $vdd_y 10.0 \
        vdd_lead metal7 $column_x $vdd_y [lindex $vdd_port 0] $vdd_y [expr {[lindex $vdd_port 3] - [lindex $vdd_port 1]}]]

    # Bring the bank, S1 and the vss port together on Metal4 right of C2b
    paint_box metal4 27 0 43.5 4
    foreach via {via4 via5} {
        paint_box $via 41.0 0.5 43.0 3.5
    }
    paint_box metal5 40.5 0 43.5 4
    paint_box metal5 36 0 40 1.5
    paint_box via4 36.5 0.3 39.5 1.2

    # Tie the input row's vss rail to the strap
    via_stack 40.0 28.0 42.0 29.7 metal6

    # Join the supplies of the bypass and the bias
    foreach layer {metal5 metal6 metal7} {
        paint_box $layer 86.9 69 91.3 77
    }
    paint_box metal7 86.9 159.94 95 169.94

    # Place the main base feed upright right of S1
    # Its upper end meets the base drop under C1 on Metal3, and its lower end
    # runs on Metal3 to the gap beside the input row and up to the corner of the
    # rep track, so that the long route carries rep rather than base.
    set x 38.0
    set y [expr {24.0 - $feed_l / 2.0 - 0.24}]
    device novalna_core $x $y rppd w $feed_w l $feed_l bar 0 guard 0
    set top [expr {$y + $feed_l / 2.0 + 0.24}]
    set bottom [expr {$y - $feed_l / 2.0 - 0.24}]
    foreach end [list $top $bottom] {
        paint_box metal2 [expr {$x - 0.185}] [expr {$end - 0.21}] [expr {$x + 0.185}] [expr {$end + 0.21}]
        paint_box via2 [expr {$x - 0.1}] [expr {$end - 0.1}] [expr {$x + 0.1}] [expr {$end + 0.1}]
    }
    paint_box metal3 29.4 [expr {$top - 0.2}] [expr {$x + 0.2}] [expr {$top + 0.2}]
    paint_box metal3 [expr {$x - 0.2}] [expr {$bottom - 0.2}] 43.0 [expr {$bottom + 0.2}]
    paint_box metal3 42.6 [expr {$bottom - 0.2}] 43.0 46.6
    paint_box via3 42.6 46.2 43.0 46.6

    # Route the replica nets from the input row to the bias
    # Each net runs up a track of the gap beside the bank, across above the
    # bank and up the gap beside the bypass, on Metal4, and lands on the bias
    # pin on Metal3. A net that leaves the input lower turns further right.
    set nets {
        repbase 31.13 32.0 metal2 44.2 61.0 88.9 88.11
        repemit 29.71 44.6 metal3 43.4 62.0 88.1 90.65
        rep     28.41 46.2 metal2 42.6 63.0 87.3 79.29
    }
    foreach {net x0 y0 layer xa yb xc ypin} $nets {
        if {$layer eq "metal2"} {
            paint_box metal2 $x0 [expr {$y0 - 1.0}] [expr {$x0 + 0.5}] [expr {$y0 + 0.4}]
            paint_box via2 $x0 $y0 [expr {$x0 + 0.5}] [expr {$y0 + 0.4}]
        }
        paint_box metal3 $x0 $y0 [expr {$x0 + 0.5}] [expr {$y0 + 0.4}]
        paint_box via3 $x0 $y0 [expr {$x0 + 0.5}] [expr {$y0 + 0.4}]
        paint_box metal4 $x0 $y0 [expr {$xa + 0.4}] [expr {$y0 + 0.4}]
        paint_box metal4 $xa $y0 [expr {$xa + 0.4}] [expr {$yb + 0.4}]
        paint_box metal4 $xa $yb [expr {$xc + 0.4}] [expr {$yb + 0.4}]
        paint_box metal4 $xc $yb [expr {$xc + 0.4}] [expr {$ypin + 0.4}]
        paint_box via3 $xc $ypin [expr {$xc + 0.4}] [expr {$ypin + 0.4}]
        paint_box metal3 $xc $ypin 92 [expr {$ypin + 0.4}]
    }

    # Run iref under the bypass to the left edge
    paint_box metal3 85.5 91.79 92 92.19
    paint_box via3 85.5 91.79 86.1 92.19
    paint_box metal4 0 91.79 86.1 92.19

    # Bring vdd to the inverter from the bypass's first cap
    # TopMetal1 leaves the cap's top plate into the gap above the bypass's vss
    # strip and drops to Metal3, which runs down the left edge and along the top
    # of the tank lead. Metal2 takes it down the gap beside the bank, across
    # above S1 and up between C2b and C1, so that it crosses no base wiring.
    foreach layer {metal3 metal4 metal5} {
        paint_box $layer 1.0 80.7 3.0 82.7
    }
    foreach via {via3 via4 via5} {
        paint_box $via 1.5 81.2 2.5 82.2
    }
    paint_box metal6 1.0 80.7 3.0 84.2
    paint_box metal3 1.0 66.0 1.4 82.7
    paint_box metal3 1.0 66.0 45.95 66.4
    paint_box via2 45.75 66.1 45.95 66.3
    paint_box metal2 45.7 11.9 45.95 66.4
    paint_box metal2 25.3 11.9 45.95 12.2
    paint_box metal2 25.3 11.9 25.6 26.85

    # Run high_gain from its pin beside the code pins to the gate unit, then
    # across above S1 and up beside C2b to the inverter
    paint_box metal2 68.4 0 68.6 4.8
    paint_box metal2 46.1 4.5 68.6 4.8
    paint_box via2 46.15 4.55 46.35 4.75
    paint_box metal3 46.1 4.5 46.4 11.6
    paint_box via2 46.15 11.35 46.35 11.55
    paint_box metal2 24.7 11.3 46.4 11.6
    paint_box metal2 24.7 11.3 25.0 23.925

    # Run the code lines and rf_out to the bottom edge
    for {set bit 5} {$bit >= 0} {incr bit -1} {
        set x [expr {69.2 + $bit * 0.6}]
        paint_box metal2 [expr {$x - 0.1}] 0 [expr {$x + 0.1}] 9.8
        pin code$bit metal2 [expr {$x - 0.1}] 0 [expr {$x + 0.1}] 0.2
    }
    paint_box metal6 134.8 0 136.44 22.5

    # Label the ports
    pin rf_in metal6 0 37.8 2 47.8
    pin tank metal7 0 55 2 65
    pin rf_out metal6 134.8 0 136.44 1
    pin high_gain metal2 68.4 0 68.6 0.2
    pin iref metal4 0 91.79 1 92.19
    pin vdd metal7 {*}$vdd_port
    pin vss metal5 36 0 40 1
    save novalna_core
}

# Write the tank current's path for the loop calculation
# Each straight run of the tank's RF current is one segment along the middle of
# the strap that carries it, from Lt's tank port along the tank lead and the
# bank's bar, down the bank to its vss strap, up the TopMetal1 return and
# through the bypass to the vdd port. The bank's eight columns and rails carry
# the current side by side, so the run down the bank is one segment as wide as
# the array, at its centre. Heights are the middle of each metal above the
# substrate in the kit's layer stack.
proc write_tank_path {path segments} {
    set height {metal1 1.29 metal5 5.335 metal6 7.43 metal7 12.73 stack 9.0}
    set thickness {metal1 0.42 metal5 0.49 metal6 2.0 metal7 3.0 stack 5.49}
    set file [open $path w]
    puts $file "# novalna_core tank path, written by layout/novalna_core.tcl"
    puts $file "# segment NAME x1 y1 x2 y2 z width thickness, in um"
    foreach {name layer x1 y1 x2 y2 width} $segments {
        puts $file [format "segment %s %.3f %.3f %.3f %.3f %.3f %.3f %.3f" $name $x1 $y1 $x2 $y2 \
            [dict get $height $layer] $width [dict get $thickness $layer]]
    }
    close $file
}

# Add EXTBlock (111/0) and pSD (14/0) over every rppd in a written GDS
# Magic leaves EXTBlock out, and drops an rppd's pSD once the resistor sits in
# a parent cell, and without either LVS sees no resistor. The block grows
# 0.25 um so that neighbouring units merge, because EXTB.b asks 0.31 um.
proc add_extblock {gds} {
    set script {
import sys, klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
poly, body, block = layout.layer(5, 0), layout.layer(128, 0), layout.layer(111, 0)
implant = layout.layer(14, 0)
for cell in layout.each_cell():
    if cell.name.startswith("rppd"):
        resistor = db.Region(cell.shapes(poly)) + db.Region(cell.shapes(body))
        cell.shapes(block).insert(resistor.sized(250).merged())
        cell.shapes(implant).insert(resistor.sized(180).merged())
layout.write(sys.argv[1])
}
    exec $::env(PYTHON_EXE) -c $script $gds
}

# Draw every block and the core into a fresh folder
# Magic would read back a .mag left by an earlier run, so the folder is new.
set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build layout]
file delete -force [file join $out magic]
file mkdir [file join $out magic]
cd [file join $out magic]
drc off
crashbackups stop
units microns
snap internal
foreach block {lna_input lna_divider lna_mode lna_bank lna_bypass lna_bias novalna_core} {
    puts "layout: drawing $block"
    draw_$block
}

# Write the core and the bank alone
foreach cell {novalna_core lna_bank} {
    load $cell
    gds write [file join $out $cell.gds]
    add_extblock [file join $out $cell.gds]
    puts "layout: wrote [file join $out $cell.gds]"
}
write_tank_path [file join $out novalna_core.loop] $::tank_path
puts "layout: wrote [file join $out novalna_core.loop]"
quit -noprompt
