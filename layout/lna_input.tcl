# lna_input layout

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

        # Lift the base to the base bus at the foot of its bar
        paint_box metal1 [expr {$x + 1.02}] 5.1 [expr {$x + 1.52}] 5.6
        foreach via {via1 via2 via3} {
            paint_box $via [expr {$x + 1.02}] 5.1 [expr {$x + 1.52}] 5.6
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

    # Paint the leads and vss rail
    paint_box metal6 0 9.8 2.0 19.8
    paint_box metal6 0 12.8 23.2 16.8
    paint_box metal7 0 27.0 28.7 32.0
    paint_box metal7 26.5 0 28.7 27.0
    # The base bus runs on Metal4 over the bars' feet rather than past the
    # rings' ties, which takes about 1 fF off the base.
    paint_box metal4 6.8 5.1 26.9 5.6
    paint_box metal1 0 0 42.0 1.5
    foreach via {via1 via2 via3 via4} {
        paint_box $via 8.0 0 12.0 1.5
    }

    # Label the ports
    pin tank metal7 0 27.0 2.0 32.0
    pin rf_in metal6 0 9.8 2.0 19.8
    pin base metal4 6.8 5.1 8.8 5.6
    pin vss metal1 0 0 2.0 1.5
    save lna_input
}

