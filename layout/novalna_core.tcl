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

# Label a child's pin again as a port of the parent, with the child placed at x y
proc port_from {parent child name layer x y} {
    load $child
    select top cell
    findlabel $name
    lassign [box values] x1 y1 x2 y2
    load $parent
    pin $name $layer [expr {$x1 + $x}] [expr {$y1 + $y}] [expr {$x2 + $x}] [expr {$y2 + $y}]
}

# Open a new empty cell
proc open_cell {cell} {
    cellname create $cell
    load $cell
}

# Stack vias from a bottom metal (Metal1 unless given) up to a top metal over one box
# The cuts sit 0.5 um inside the box, which covers the TopVia1 enclosure.
proc via_stack {x1 y1 x2 y2 top {bottom metal1}} {
    set layers {metal1 via1 metal2 via2 metal3 via3 metal4 via4 metal5 via5 metal6 via6 metal7}
    foreach layer [lrange $layers [lsearch $layers $bottom] [lsearch $layers $top]] {
        if {[string match via* $layer]} {
            paint_box $layer [expr {$x1 + 0.5}] [expr {$y1 + 0.5}] [expr {$x2 - 0.5}] [expr {$y2 - 0.5}]
        } else {
            paint_box $layer $x1 $y1 $x2 $y2
        }
    }
}

# Draw the core: blocks, the wires between them and the ports
# The input row sits at the left edge, which faces Lt and Le, with the bank to
# its right and the bias band with every decap across the top. The bypass
# strips lie right over the bank, so the tank's RF current runs from the tank
# port along the lead to the bank's bar, down to the units and back up the vss
# rails into the bypass, and returns on the band's TopMetal2 vdd strip to the
# vdd port beside the tank port.
proc draw_novalna_core {} {
    set feed_w 0.5
    set feed_l 19
    set bank_x 59
    set band_y 65
    open_cell novalna_core
    place lna_divider 0 28
    place lna_input 0 28
    place lna_mode 0 0
    place lna_bank $bank_x 0
    place lna_bias 0 $band_y

    # Join the input's tank lead to the bank's tank bar
    set bar_low [expr {$::tank_run(bar_y) - $::tank_run(bar_width) / 2.0}]
    set bar_high [expr {$::tank_run(bar_y) + $::tank_run(bar_width) / 2.0}]
    paint_box metal7 28.7 55.0 [expr {$bank_x + 1.0}] 60.0
    paint_box metal7 [expr {$bank_x - 2.0}] [expr {min(55.0, $bar_low)}] [expr {$bank_x + 1.0}] [expr {max(60.0, $bar_high)}]

    # Bring S1's tie, the hold unit and the vss port together on Metal4 right of C2b
    paint_box metal4 27 0 43.5 4
    paint_box metal5 36 0 40 1.5
    paint_box via4 36.5 0.3 39.5 1.2

    # Tie the input row's vss rail down to the strap
    via_stack 40.0 28.0 42.0 29.7 metal4
    paint_box metal4 40.0 0 42.0 29.7

    # Lay the main base feed along x between S1 and the input row
    # Its left end meets the base riser under C1, so the base carries no long
    # lead, and its right end rises to the rep pin of the bias band.
    set feed [magic::gencell_makecell sg13g2::rppd w $feed_w l $feed_l bar 0 guard 0]
    load novalna_core
    set y 26.3
    set x [expr {30.2 + $feed_l / 2.0 + 0.24}]
    place $feed $x $y 90
    set west [expr {$x - $feed_l / 2.0 - 0.24}]
    set east [expr {$x + $feed_l / 2.0 + 0.24}]
    foreach end [list $west $east] {
        paint_box metal2 [expr {$end - 0.21}] [expr {$y - 0.185}] [expr {$end + 0.21}] [expr {$y + 0.185}]
        paint_box via2 [expr {$end - 0.1}] [expr {$y - 0.1}] [expr {$end + 0.1}] [expr {$y + 0.1}]
    }
    paint_box metal3 26.4 [expr {$y - 0.2}] [expr {$west + 0.2}] [expr {$y + 0.2}]
    paint_box via3 26.5 [expr {$y - 0.1}] 26.8 [expr {$y + 0.1}]

    # Bring vdd down to the inverter from the band's TopMetal2 strip
    # Only TopMetal2 enters the band, where the damped plates lie on Metal5.
    via_stack 23.5 61.6 27.5 65.1 metal6
    paint_box via6 24.0 62.5 27.0 64.6
    paint_box metal7 23.5 62.0 27.5 [expr {$band_y + 1.0}]
    paint_box metal2 25.3 26.35 25.6 62.5

    # Route the replica nets up to the band's pins
    # rep leaves the collector on Metal2 and crosses on Metal3 above the input
    # row to the Metal4 line that also takes the main feed's far end; repbase
    # rises on Metal4 and crosses higher; repemit turns left below both.
    paint_box metal2 28.5 45.0 29.2 62.0
    paint_box via2 28.6 61.65 29.1 61.95
    paint_box metal3 28.5 61.6 51.57 62.0
    paint_box via3 50.9 61.65 51.4 61.95
    paint_box metal3 49.5 26.1 51.57 26.5
    paint_box via3 50.9 26.2 51.4 26.4
    paint_box metal4 50.77 26.1 51.57 [expr {$band_y + 0.5}]
    paint_box via2 31.23 30.6 31.53 31.4
    paint_box metal3 31.13 30.5 31.63 31.5
    paint_box via3 31.23 30.6 31.53 31.4
    paint_box metal4 31.13 30.5 31.63 63.0
    paint_box via3 31.2 62.65 31.55 62.95
    paint_box metal3 31.13 62.6 53.5 63.0
    paint_box metal3 53.0 62.6 53.5 [expr {$band_y + 0.5}]
    paint_box metal3 29.71 45.0 30.51 61.0
    paint_box metal3 21.0 60.6 30.51 61.0
    paint_box metal3 21.0 60.6 21.5 [expr {$band_y + 0.5}]

    # Join the input row's vss to the bypass plates over the bank
    paint_box metal4 43.5 0 58.5 4
    paint_box metal4 57.0 0 58.5 64.5
    paint_box via4 57.2 64.0 58.3 64.4
    paint_box metal5 57.0 63.9 61.0 [expr {$band_y + 0.5}]

    # Run high_gain from its pin to the gate unit, then across below S1 and up
    # beside C2b to the inverter
    # It keeps clear of the band above S1, where S1's source resistor lies.
    paint_box metal2 54.0 0 54.2 4.8
    paint_box metal2 24.95 4.5 57.0 4.8
    paint_box via2 25.0 4.55 25.2 4.75
    paint_box metal3 24.95 4.5 25.25 11.6
    paint_box via2 25.0 11.35 25.2 11.55
    paint_box metal2 24.7 11.3 25.25 11.6
    paint_box metal2 24.7 11.3 25.0 23.925

    # List the tank current's runs for make loop
    # The bank's units sit between their tank straps and vss rails across the
    # whole array, so the run down to the units and back up is drawn as two
    # legs side by side, each half the array wide. The rails rise into the
    # bypass plates across the array's width.
    set lead_y 57.5
    set bar_y $::tank_run(bar_y)
    set half [expr {$::tank_run(array_width) / 2.0}]
    set down_x [expr {$bank_x + $::tank_run(array_x) - $half / 2.0}]
    set up_x [expr {$bank_x + $::tank_run(array_x) + $half / 2.0}]
    set unit_y $::tank_run(unit_y)
    set vss_y $::tank_run(vss_y)
    set vdd_y [expr {$band_y + 4.0}]
    set ::tank_path [list \
        lead metal7 0 $lead_y $bank_x $lead_y 5.0 \
        bank_bar metal7 $bank_x $bar_y $down_x $bar_y $::tank_run(bar_width) \
        bank_down metal5 $down_x $bar_y $down_x $unit_y $half \
        bank_units metal1 $down_x $unit_y $up_x $unit_y 1.0 \
        bank_up metal1 $up_x $unit_y $up_x $vss_y $half \
        bypass stack $up_x $vss_y $up_x $vdd_y $::tank_run(array_width) \
        vdd_return metal7 $up_x $vdd_y 0 $vdd_y 8.0]

    # Label the ports
    pin rf_in metal6 0 37.8 2 47.8
    pin tank metal7 0 55 2 60
    pin high_gain metal2 54.0 0 54.2 0.2
    pin vss metal5 36 0 40 1
    foreach bit {5 4 3 2 1 0} {
        port_from novalna_core lna_bank code$bit metal2 $bank_x 0
    }
    port_from novalna_core lna_bank rf_out metal6 $bank_x 0
    port_from novalna_core lna_bias vdd metal7 0 $band_y
    port_from novalna_core lna_bias iref metal4 0 $band_y
    save novalna_core
}

# Write the tank current's path for the loop calculation
# Each straight run of the tank's RF current is one segment along the middle of
# the strap that carries it, from Lt's tank port along the tank lead and the
# bank's bar, down the bank to its units, up the vss rails and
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

# Add EXTBlock (111/0) and pSD (14/0) over every rppd and rhigh in a written
# GDS, and nSD (7/0) over every rhigh
# Magic leaves EXTBlock and rhigh's nSD out, and drops an rppd's pSD once the
# resistor sits in a parent cell, and without them LVS sees no resistor. The
# block grows 0.25 um so that neighbouring units merge, because EXTB.b asks
# 0.31 um. Rhi.b asks an rhigh's nSD to be its pSD exactly.
proc add_extblock {gds} {
    set script {
import sys, klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
poly, body, block = layout.layer(5, 0), layout.layer(128, 0), layout.layer(111, 0)
implant, n_implant = layout.layer(14, 0), layout.layer(7, 0)
for cell in layout.each_cell():
    if cell.name.startswith(("rppd", "rhigh")):
        resistor = db.Region(cell.shapes(poly)) + db.Region(cell.shapes(body))
        cell.shapes(block).insert(resistor.sized(250).merged())
        doping = (resistor.sized(180) + db.Region(cell.shapes(implant))).merged()
        cell.shapes(implant).clear()
        cell.shapes(implant).insert(doping)
        if cell.name.startswith("rhigh"):
            cell.shapes(n_implant).clear()
            cell.shapes(n_implant).insert(doping)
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
foreach block {lna_input lna_divider lna_mode lna_bank lna_bias novalna_core} {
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
