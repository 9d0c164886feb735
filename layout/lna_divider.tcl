# lna_divider layout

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

    # Join the C1 bottom plate to the C2b top plate and rise to the base bus
    # Every pad is the least that its cuts allow, because the base budget is
    # mostly taken by the devices' own metal.
    paint_box metal5 26.4 -9.1 27.6 -5.0
    paint_box via5 26.6 -8.6 27.4 -7.8
    paint_box metal6 23.0 -9.1 27.9 -7.35
    paint_box via4 26.4 -5.4 26.9 -4.9
    paint_box metal4 26.4 -5.4 26.9 5.6

    # Label the ports
    pin c metal7 26.5 -1.0 28.7 0.5
    pin b metal4 26.4 -1.0 26.9 0.5
    pin c2b metal5 23.4 -18.0 24.4 -17.0
    save lna_divider
}
