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

The same commands were run in four copies of the project side by side,
one crossing each. The input device and the divider have no bench of their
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
     - 5.31
     - 3.55
     - 5.23
     - 3.46
     - 5.35
   * - mirror Vsd margin (V, bias bench)
     - 0.148
     - 0.157
     - 0.054
     - 0.204
     - 0.205
   * - transient gain at the code 32 peak (dB)
     - 12.05
     - 12.18
     - 11.80
     - 12.35
     - 12.07
   * - idle supply current (mA)
     - 5.92
     - 3.94
     - 5.83
     - 3.85
     - 5.95
   * - start-up (ns)
     - 254
     - 286
     - 258
     - 296
     - 263
   * - input device Vcb (V)
     - 0.37
     - 0.31
     - 0.41
     - 0.33
     - 0.43
   * - least Rollett K, every code, both modes
     - 1.40
     - 1.39
     - 1.42
     - 1.38
     - 1.40
   * - greatest abs(delta), every code, both modes
     - 0.80
     - 0.80
     - 0.78
     - 0.82
     - 0.80
   * - bank C(0) at 5 GHz (fF)
     - 101.9
     - 103.4
     - 104.9
     - 102.9
     - 104.6
   * - bank Q at 5 GHz, every unit on
     - 13.6
     - 14.8
     - 12.0
     - 16.5
     - 13.5
   * - gain step, least (dB)
     - 10.57
     - 10.98
     - 10.66
     - 10.76
     - 10.48
   * - gain step, greatest (dB)
     - 11.98
     - 12.35
     - 12.20
     - 12.04
     - 11.91
   * - low-gain S11 (dB)
     - -15.28
     - -13.26
     - -12.89
     - -16.02
     - -15.39
   * - low-gain noise figure (dB)
     - 5.76
     - 4.45
     - 6.40
     - 4.20
     - 5.71
   * - high-gain gain at the peaks of the mode codes, least (dB)
     - 11.21
     - 11.37
     - 10.91
     - 11.57
     - 11.22
   * - mode settling, longer of the two edges (ns, mode_tran bench)
     - 22.8
     - 35.0
     - 22.8
     - 30.4
     - 23.5

Every binding row that these benches judge holds at every crossing. The
idle supply current reads up to 5.95 mA at 85 C, where the PTAT current is
highest, while the 6 mA row is set at 1.2 V and 27 C. The low-gain noise
figure misses its 6 dB at ff_wcs_hot (6.40 dB), as it does at slow_hot,
because at 85 C the base node's noise and the shunt's grow and a fast HBT
corner does not offset them; the row is recorded out of reach in
signoff/pending. The bank's Q is below its budget of 12 at ff_wcs_hot
(11.96), as at slow_hot. The least high-gain gain of the mode bench is taken
at the peaks of codes 0, 16, 32, 48 and 63, which reach outside the band
plan, and is not the gain row, which the trim bench judges at the band
centres. The mirror's Vsd margin in the bias bench is least at ff_wcs_hot,
0.054 V, where the fast PMOS and the slow resistors put the replica highest.
No block stopped working, so no case was added as a row.

Diagonals
---------

The trim bench trims each die at the tester's 1.2 V and 27 C and then holds
its codes at the diagonal's own supply and temperature. Two of the diagonals
are the specification's corners slow_hot and fast_cold, and a third is the
crossing fast_hot_low. Rows band_error_diagonals (at most 40 MHz) and
band_error_diagonals_aim (the 34 MHz aim, printed only) of the crossings
configuration judge them, on a nominal die. The worst band is the one whose
peak lies furthest from its centre, with its code and the peak there.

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
     - 27.7
     - 21.0
     - 7, 9, 5.9652 (+27.7 MHz)
     - 12.04
     - 1.47
     - -11.96
   * - tt_hot_low
     - tt, 1.14 V, 85 C, typical
     - 26.5
     - 23.7
     - 3, 27, 5.4110 (-26.5 MHz)
     - 11.46
     - 2.33
     - -11.82
   * - ss_cold_high
     - ss, 1.26 V, -40 C, wcs
     - 37.7
     - 24.0
     - 6, 9, 5.8502 (+37.7 MHz)
     - 12.05
     - 1.59
     - -11.68
   * - slow_hot
     - ss, 1.14 V, 85 C, wcs
     - 30.2
     - 27.0
     - 3, 22, 5.4073 (-30.2 MHz)
     - 11.39
     - 2.51
     - -11.61
   * - fast_cold
     - ff, 1.26 V, -40 C, bcs
     - 27.1
     - 18.6
     - 7, 13, 5.9646 (+27.1 MHz)
     - 12.00
     - 1.38
     - -11.91
   * - fast_hot_low
     - ff, 1.14 V, 85 C, bcs
     - 33.3
     - 20.6
     - 6, 18, 5.7792 (-33.3 MHz)
     - 11.48
     - 2.20
     - -11.79

Every diagonal holds the 40 MHz. The aim of 34 MHz is missed at ss_cold_high
(37.7 MHz), where a band whose code rounds high at the tester lands a
further 24 MHz high at -40 C and 1.26 V. The drift at the diagonals is 21 to
27 MHz at band 7 against the plan's 15 MHz. Its parts and the three attempts
to bring it down are in the datasheet's Production trim section and
doc/attempts/drift_1.txt to drift_3.txt, and the aim stands in
signoff/pending.
