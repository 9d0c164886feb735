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

with `--samples 32` at ss_cold_high, and the trim bench with `--samples 8` at
the crossings ss_bcs_hbt_wcs_hot_low and ff_wcs_hbt_bcs_cold_high below. For
this release `make crossings` ran every one of these commands in turn, in
67 minutes. The input device and the divider have no bench of their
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
     - 5.21
     - 3.59
     - 5.24
     - 3.36
     - 5.23
   * - mirror Vsd margin (V, bias bench)
     - 0.121
     - 0.136
     - 0.024
     - 0.187
     - 0.178
   * - transient gain at the code 32 peak (dB)
     - 12.19
     - 12.31
     - 11.96
     - 12.45
     - 12.20
   * - idle supply current (mA)
     - 5.81
     - 3.98
     - 5.84
     - 3.75
     - 5.83
   * - start-up (ns)
     - 256
     - 288
     - 260
     - 298
     - 265
   * - input device Vcb (V, bias bench)
     - 0.34
     - 0.29
     - 0.38
     - 0.31
     - 0.40
   * - least Rollett K, every code, both modes
     - 1.38
     - 1.30
     - 1.35
     - 1.36
     - 1.38
   * - greatest abs(delta), every code, both modes
     - 0.73
     - 0.73
     - 0.68
     - 0.76
     - 0.73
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
     - 10.68
     - 11.06
     - 10.78
     - 10.82
     - 10.58
   * - gain step, greatest (dB)
     - 11.95
     - 12.26
     - 12.15
     - 11.98
     - 11.88
   * - low-gain S11 (dB)
     - -14.34
     - -13.05
     - -12.55
     - -15.15
     - -14.43
   * - low-gain noise figure (dB)
     - 5.77
     - 4.48
     - 6.44
     - 4.22
     - 5.73
   * - high-gain gain at the peaks of the mode codes, least (dB)
     - 11.43
     - 11.58
     - 11.17
     - 11.73
     - 11.42
   * - mode settling, longer of the two edges (ns, mode_tran bench)
     - 22.5
     - 33.5
     - 22.6
     - 28.6
     - 23.1

Every binding row that these benches judge holds at every crossing. The
idle supply current reads up to 5.84 mA at 85 C, where the PTAT current is
highest, while the 6 mA row is set at 1.2 V and 27 C. The low-gain noise
figure misses its 6 dB at ff_wcs_hot (6.44 dB), as it does at slow_hot,
because at 85 C the base node's noise and the shunt's grow and a fast HBT
corner does not offset them; the row is recorded out of reach in
signoff/pending. The bank's Q clears its budget of 12 at every crossing.
The least high-gain gain of the mode bench is taken at the peaks of codes
0, 16, 32, 48 and 63, which reach outside the band plan, and is not the gain
row, which the trim bench judges at the band centres. The mirror's Vsd
margin in the bias bench is least at ff_wcs_hot, 0.024 V, where the fast
PMOS and the slow resistors put the replica highest, and the replica's
emitter sits at 45 mV over the 20 nH choke's 10 ohm. At 1.14 V at that
crossing the margin reads -0.027 V and the input current 5.06 mA, against
5.24 mA at 1.2 V (`signoff sim crossings/novalna_crossings.toml bias
--corner ff_wcs_hot --at vdd=1.14`), so the mirror leaves saturation by a
few millivolts there. No block stopped working, so no case was added as a
row.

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
     - 16.3
     - 11.3
     - 2, 29, 5.3288 (+16.3 MHz)
     - 12.29
     - 1.84
     - -11.48
   * - tt_hot_low
     - tt, 1.14 V, 85 C, typical
     - 23.6
     - 16.1
     - 6, 11, 5.7889 (-23.6 MHz)
     - 11.79
     - 2.69
     - -11.91
   * - ss_cold_high
     - ss, 1.26 V, -40 C, wcs
     - 30.5
     - 11.3
     - 7, 3, 5.9680 (+30.5 MHz)
     - 12.27
     - 2.03
     - -10.40
   * - slow_hot
     - ss, 1.14 V, 85 C, wcs
     - 25.0
     - 16.5
     - 0, 34, 5.0375 (-25.0 MHz)
     - 11.67
     - 2.95
     - -11.22
   * - fast_cold
     - ff, 1.26 V, -40 C, bcs
     - 22.2
     - 11.5
     - 6, 15, 5.8347 (+22.2 MHz)
     - 12.23
     - 1.68
     - -11.96
   * - fast_hot_low
     - ff, 1.14 V, 85 C, bcs
     - 23.2
     - 15.1
     - 2, 36, 5.2893 (-23.2 MHz)
     - 11.78
     - 2.49
     - -12.24

Every diagonal holds the 40 MHz and the 34 MHz aim. Over the 32 mismatch
samples at ss_cold_high the band error is 14.3 to 31.3 MHz, the gain 12.06
to 12.63 dB and S11 -11.13 to -9.92 dB. The drift of the largest band is
11 MHz at the cold diagonals and 15 to 16.5 MHz at the hot ones, where the
supply's part adds to what S1's source resistor leaves of the temperature
drift (see the datasheet's Production trim section). At ss_cold_high band 7
takes code 3 on the nominal die. With one unit size for every bit, sample 9
took it to code 1 and missed by 41.0 MHz; the bank's unit sizes, one for
each bit, took the line's misfit at code 1 from +13 to +4 MHz.

Passives against transistors at the low supply
----------------------------------------------

With slow transistors and a slow HBT against fast resistors and capacitors
(ss_bcs_hbt_wcs_hot_low: ss, 1.14 V, 85 C, bcs resistors and capacitors, wcs
HBT), the small cap_cmim puts band 0 on code 44, ten units more than at
slow_hot, and their switches load the tank at its lowest frequency, while
the slow HBT runs the least input current. Row gain_crossing of the
crossings configuration holds the gain row's 11 dB there on a nominal die,
and row gain_crossing_mismatch over eight fixed-seed mismatch samples
(`signoff sim crossings/novalna_crossings.toml trim --corner
ss_bcs_hbt_wcs_hot_low --samples 8`).

.. list-table:: Gain at ss_bcs_hbt_wcs_hot_low, codes 44, 38, 32, 26, 21, 16, 11 and 7 for bands 0 to 7 on the nominal die
   :header-rows: 1

   * - Figure
     - Nominal die
     - Over eight mismatch samples
   * - gain, least at a band centre (dB)
     - 11.02, band 0
     - 10.82 to 11.21, four below 11
   * - noise figure, greatest (dB)
     - 2.83
     -
   * - S11, greatest across a band (dB)
     - -14.34
     -
   * - band error after trim (MHz)
     - 24.6
     - 21.9 to 34.4

The two-finger bank switches (see the datasheet's Bank section) raised the
nominal die from 10.80 dB on an earlier release. It now meets the 11 dB by
0.02 dB, and four of the eight samples miss it, down to 10.82 dB, so row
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
bcs HBT), the input of mismatch sample 1 shows 26 to 33 ohm with 6 to
15 ohm of inductive reactance across the bands (an AC run of the trim
bench's deck at that die's codes), against 32 to 40 ohm at typ, and S1's
source resistor is at its coldest. Row
s11_crossing of the crossings configuration holds the S11 row's -9 dB there
on a nominal die, and row s11_crossing_mismatch over eight fixed-seed
mismatch samples (`signoff sim crossings/novalna_crossings.toml trim
--corner ff_wcs_hbt_bcs_cold_high --samples 8`).

.. list-table:: Figures at ff_wcs_hbt_bcs_cold_high after trim
   :header-rows: 1

   * - Figure
     - Nominal die
     - Over eight mismatch samples
   * - S11, greatest across a band (dB)
     - -9.64
     - -9.87 to -9.08
   * - gain, least at a band centre (dB)
     - 12.93
     - 12.74 to 13.10
   * - noise figure, greatest (dB)
     - 1.81
     - 1.80 to 1.87
   * - band error after trim (MHz)
     - 16.1
     - 11.2 to 29.6

Both rows hold, the mismatch row by 0.08 dB on sample 1, where S11 lies
between -9.9 and -9.1 dB in every band. With one unit size for every bank
bit the same sample gave -8.97 dB. A 24 nH choke, 40 fF from rf_in to vss
and 6 ohm of rhigh at S1's source each left less than 0.25 dB more margin
there and cost code 0 at slow_hot or the gain at ss with fast passives and
a slow HBT (doc/attempts/s11_crossing_1.txt to s11_crossing_3.txt), so none
was taken.

