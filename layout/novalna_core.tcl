# novalna core layout

# Paint a layer over a box given in um
proc paint_box {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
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
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
foreach block {lna_input lna_divider lna_mode lna_bank lna_bias} {
    source [file join $here $block.tcl]
}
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

# Write the core's abstract, every metal that is not a pin under one obstruction a layer
load novalna_core
property LEFclass BLOCK
lef write [file join $out novalna_core.lef] -hide
puts "layout: wrote [file join $out novalna_core.lef]"
quit -noprompt
