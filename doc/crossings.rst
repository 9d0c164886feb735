Crossings of the ranges
=======================

The specification's corners put slow transistors with slow passives and fast
with fast. The crossings below are the other combinations that its ranges
allow, and the diagonals of the supply-temperature box, cold at the high
supply and hot at the low one, at each process. Every figure here is from
the extracted core of this release (the bank's from the extracted bank),
run outside CI by `make crossings`, which calls for each crossing and bench::

    signoff sim crossings/novalna_crossings.toml BENCH --corner CORNER
    signoff sim crossings/lna_bank_crossings.toml bank --corner CORNER
    signoff sim crossings/novalna_crossings.toml trim --corner DIAGONAL --samples 0

with `--samples 32` at ss_cold_high and at the crossing
ff_wcs_hbt_bcs_cold_high below, and `--samples 8` at the crossing
ss_bcs_hbt_wcs_hot_low. For
this release `make crossings` ran every one of these commands in turn, in
61 minutes. The input device and the divider have no bench of their
own, so the transient and stability benches of the whole circuit stand for
them.

.. list-table:: Crossings
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Passives and HBT
   * - fast_hot_low
     - ff
     - 1.14 V
     - 85 C
     - bcs
   * - ff_wcs_cold
     - ff
     - 1.2 V
     - -40 C
     - wcs
   * - ff_wcs_hot
     - ff
     - 1.2 V
     - 85 C
     - wcs
   * - ss_bcs_cold
     - ss
     - 1.2 V
     - -40 C
     - bcs
   * - ss_bcs_hot
     - ss
     - 1.2 V
     - 85 C
     - bcs

.. list-table:: Figures at the crossings
   :header-rows: 1

   * - Figure
     - fast_hot_low
     - ff_wcs_cold
     - ff_wcs_hot
     - ss_bcs_cold
     - ss_bcs_hot
   * - input device current (mA, bias bench)
     - 5.47
     - 3.35
     - 5.42
     - 3.01
     - 5.49
   * - mirror Vsd margin (V, bias bench)
     - 0.114
     - 0.143
     - 0.014
     - 0.194
     - 0.171
   * - transient gain at the code 32 peak (dB)
     - 12.22
     - 12.26
     - 11.99
     - 12.37
     - 12.24
   * - idle supply current (mA)
     - 6.07
     - 3.74
     - 6.01
     - 3.40
     - 6.09
   * - start-up (ns)
     - 257
     - 288
     - 261
     - 296
     - 266
   * - input device Vcb (V, bias bench)
     - 0.33
     - 0.30
     - 0.37
     - 0.32
     - 0.39
   * - least Rollett K, every code, both modes
     - 1.36
     - 1.33
     - 1.34
     - 1.41
     - 1.36
   * - greatest abs(delta), every code, both modes
     - 0.74
     - 0.73
     - 0.68
     - 0.75
     - 0.74
   * - bank C(0) at 5 GHz (fF)
     - 101.3
     - 103.5
     - 104.1
     - 101.8
     - 102.6
   * - bank Q at 5 GHz, every unit on
     - 15.7
     - 17.1
     - 13.9
     - 18.8
     - 15.4
   * - gain step, least (dB)
     - 10.69
     - 11.04
     - 10.79
     - 10.78
     - 10.59
   * - gain step, greatest (dB)
     - 11.96
     - 12.24
     - 12.16
     - 11.94
     - 11.89
   * - low-gain S11 (dB)
     - -14.37
     - -13.03
     - -12.56
     - -15.08
     - -14.46
   * - low-gain noise figure (dB)
     - 5.76
     - 4.49
     - 6.46
     - 4.27
     - 5.72
   * - high-gain gain at the peaks of the mode codes, least (dB)
     - 11.46
     - 11.53
     - 11.19
     - 11.64
     - 11.46
   * - mode settling, longer of the two edges (ns, mode_tran bench)
     - 21.8
     - 34.9
     - 22.0
     - 28.4
     - 22.3

Every binding row that these benches judge holds at every crossing. The
idle supply current reads 6.01 to 6.09 mA at the three crossings at 85 C,
where the PTAT current and the replica's rsil emitter resistor put it
highest, and `signoff sim` prints the supply current row as missed there.
That row is set at 1.2 V and 27 C on typical transistors, where it reads
4.99 mA. The low-gain noise figure misses its 6 dB at ff_wcs_hot
(6.46 dB), as it does at slow_hot, because at 85 C the base node's noise
and the shunt's grow and a fast HBT corner does not offset them. That row
is recorded out of reach in signoff/pending. The bank's Q clears its
budget of 12 at every crossing. The least high-gain gain of the mode bench
is taken at the peaks of codes 0, 16, 32, 48 and 63, which reach outside
the band plan, and is not the gain row, which the trim bench judges at the
band centres. The mirror's Vsd margin in the bias bench is least at
ff_wcs_hot, 0.014 V, where the fast PMOS and the slow resistors put the
replica highest. At 1.14 V at that crossing the margin reads -0.035 V and
the input current 5.20 mA, against 5.42 mA at 1.2 V (`signoff sim
crossings/novalna_crossings.toml bias --corner ff_wcs_hot --at vdd=1.14`),
so the mirror leaves saturation by about 35 mV there. No
block stopped working, so no case was added as a row.

Diagonals
---------

The trim bench trims each die at the tester's 1.2 V and 27 C and then holds
its codes at the diagonal's own supply and temperature. Two of the diagonals
are the specification's corners slow_hot and fast_cold, and a third is the
crossing fast_hot_low. Rows band_error_diagonals (at most 40 MHz) and
band_error_diagonals_aim (the 34 MHz aim, printed only) of the crossings
configuration judge them on a nominal die, and row
band_error_mismatch_cold_high holds the 40 MHz over 32 fixed-seed
mismatch samples at ss_cold_high, where the cold drift, the line's misfit
below code 10 and the rounding at the top band all push a band high. The
worst band is the one whose peak lies furthest from its centre, with its
code and the peak there.

.. list-table:: Band error at the diagonals, Lt 1.965 nH, codes 10 and 42
   :header-rows: 1

   * - Diagonal
     - Process, supply, temperature, passives and HBT
     - Band error (MHz)
     - Drift from 27 C and 1.2 V, largest band (MHz)
     - Worst band: band, code, peak (GHz)
     - Gain, least (dB)
     - NF, greatest (dB)
     - S11, greatest (dB)
   * - tt_cold_high
     - tt, 1.26 V, -40 C, typical
     - 18.0
     - 13.8
     - 2, 29, 5.3305 (+18.0 MHz)
     - 12.22
     - 1.87
     - -11.81
   * - tt_hot_low
     - tt, 1.14 V, 85 C, typical
     - 24.9
     - 17.6
     - 6, 11, 5.7876 (-24.9 MHz)
     - 11.82
     - 2.68
     - -11.75
   * - ss_cold_high
     - ss, 1.26 V, -40 C, wcs
     - 32.7
     - 13.6
     - 7, 3, 5.9702 (+32.7 MHz)
     - 12.22
     - 2.05
     - -10.62
   * - slow_hot
     - ss, 1.14 V, 85 C, wcs
     - 25.6
     - 17.4
     - 0, 34, 5.0369 (-25.6 MHz)
     - 11.69
     - 2.94
     - -11.13
   * - fast_cold
     - ff, 1.26 V, -40 C, bcs
     - 24.9
     - 14.1
     - 6, 15, 5.8374 (+24.9 MHz)
     - 12.15
     - 1.72
     - -12.39
   * - fast_hot_low
     - ff, 1.14 V, 85 C, bcs
     - 24.2
     - 16.9
     - 2, 36, 5.2883 (-24.2 MHz)
     - 11.82
     - 2.47
     - -12.06

Every diagonal holds the 40 MHz and the 34 MHz aim. Over the 32 mismatch
samples at ss_cold_high the band error is 18.3 to 33.9 MHz, the gain 11.75
to 12.45 dB and S11 -11.23 to -10.30 dB. The drift of the largest band is
13.6 to 14.1 MHz at the cold diagonals and 16.9 to 17.6 MHz at the hot
ones, where the supply's part and the replica's rsil emitter resistor add to
what S1's source resistor leaves of the temperature drift (see the
datasheet's Production trim section). At ss_cold_high band 7
takes code 3 on the nominal die. With one unit size for every bit, sample 9
took it to code 1 and missed by 41.0 MHz; the bank's unit sizes, one for
each bit, took the line's misfit at code 1 from +13 to +4 MHz.

Passives against transistors at the low supply
----------------------------------------------

With slow transistors and a slow HBT against fast resistors and capacitors
(ss_bcs_hbt_wcs_hot_low: ss, 1.14 V, 85 C, bcs resistors and capacitors, wcs
HBT), the small cap_cmim puts band 0 on code 45, eleven units more than at
slow_hot, and their switches load the tank at its lowest frequency, while
the slow HBT runs the least input current. Row gain_crossing of the
crossings configuration holds the gain row's 11 dB there on a nominal die,
and row gain_crossing_mismatch over eight fixed-seed mismatch samples
(`signoff sim crossings/novalna_crossings.toml trim --corner
ss_bcs_hbt_wcs_hot_low --samples 8`).

.. list-table:: Gain at ss_bcs_hbt_wcs_hot_low, codes 45, 38, 32, 26, 21, 16, 11 and 7 for bands 0 to 7 on the nominal die
   :header-rows: 1

   * - Figure
     - Nominal die
     - Over eight mismatch samples
   * - gain, least at a band centre (dB)
     - 11.01, band 0
     - 10.82 to 11.28, three below 11
   * - noise figure, greatest (dB)
     - 2.83
     -
   * - S11, greatest across a band (dB)
     - -14.74
     -
   * - band error after trim (MHz)
     - 25.3
     - 22.1 to 34.1

The two-finger bank switches (see the datasheet's Bank section) raised the
nominal die from 10.80 dB on an earlier release. It now meets the 11 dB by
0.01 dB, and three of the eight samples miss it, down to 10.82 dB, so row
gain_crossing_mismatch fails. The gain at
band 0 is set by Lt's Q, the bank's on switches and the coupling to the
mixer, and every change tried that raises it adds capacitance to the tank or
raises Lt, which takes code 0 at typ below the 6.18 GHz of its own range row,
or lowers 1/gm, which costs S11 at slow_cold. Three attempts are recorded in
doc/attempts/gain_crossing_1.txt to gain_crossing_3.txt, and the row stands
in signoff/pending with its best figure, 10.82 dB.

Fast transistors against slow passives at the high supply
---------------------------------------------------------

With fast transistors and a fast HBT against slow resistors and capacitors
(ff_wcs_hbt_bcs_cold_high: ff, 1.26 V, -40 C, wcs resistors and capacitors,
bcs HBT), the feedback ratio is at its least. C1 is mostly the input
devices' Ccb, which is smallest with a fast HBT, while C2b is largest with
slow capacitors, and the kit draws the area of each input device with a
standard deviation of 10%, which moves the ratio further on a die. S1's
source resistor, at its coldest, adds inductive reactance on top. The
replica's rsil emitter resistor lowers the input current at -40 C (see the
datasheet's Bias section), so 1/gm rises there. Row s11_crossing of the
crossings configuration holds the S11 row's -9 dB there on a nominal die,
and row s11_crossing_mismatch over 32 fixed-seed mismatch samples (`signoff
sim crossings/novalna_crossings.toml trim --corner ff_wcs_hbt_bcs_cold_high
--samples 32`).

.. list-table:: Figures at ff_wcs_hbt_bcs_cold_high after trim
   :header-rows: 1

   * - Figure
     - Nominal die
     - Over 32 mismatch samples
   * - S11, greatest across a band (dB)
     - -9.94
     - -10.21 to -9.22
   * - gain, least at a band centre (dB)
     - 12.85
     - 12.51 to 13.06
   * - noise figure, greatest (dB)
     - 1.84
     - 1.79 to 1.89
   * - band error after trim (MHz)
     - 18.5
     - 12.5 to 32.7

Both rows hold, the mismatch row by 0.22 dB on sample 9. That die's band 1
peaks 28.2 MHz above its centre, and at the band's lower edge its input
shows 26.7 ohm with 13.6 ohm of inductive reactance (a scratch AC run of the
trim bench's deck at that die's codes).
