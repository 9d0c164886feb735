Crossings of the ranges
=======================

The specification's corners put slow transistors with slow passives and fast
with fast. The crossings below are the other combinations that its ranges
allow. Each block's shortest bench ran once at each of them, outside CI, on
the extracted core (the bank bench on the extracted bank) with `make
crossings`, which calls, for each corner and bench::

    signoff sim crossings/novalna_crossings.toml BENCH --corner CORNER
    signoff sim crossings/lna_bank_crossings.toml bank --corner CORNER
    signoff sim crossings/novalna_crossings.toml trim --corner fast_hot_low --samples 0

The input device and the divider have no bench of their own, so the
transient and stability benches of the whole circuit stand for them. The
figures of the bias, tran, stability, bank and trim benches below are from
the release before the gain mode (Lt 2.05 nH, no lna_mode), and were not run
again on this core. The mode bench's figures, under Gain modes, are from this
release.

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
     - 5.29
     - 3.62
     - 5.40
     - 3.44
     - 5.30
   * - mirror Vsd margin (V, bias bench)
     - 0.18
     - 0.19
     - 0.19
     - 0.21
     - 0.24
   * - transient gain at the code 32 peak (dB)
     - 12.22
     - 12.36
     - 12.01
     - 12.51
     - 12.24
   * - idle supply current (mA)
     - 5.90
     - 4.01
     - 6.01
     - 3.83
     - 5.91
   * - start-up (ns)
     - 251
     - 282
     - 252
     - 293
     - 260
   * - input device Vcb (V)
     - 0.37
     - 0.31
     - 0.40
     - 0.33
     - 0.43
   * - least Rollett K, every code
     - 1.52
     - 1.56
     - 1.58
     - 1.51
     - 1.52
   * - greatest abs(delta), every code
     - 0.81
     - 0.81
     - 0.79
     - 0.82
     - 0.81
   * - bank C(0) at 5 GHz (fF)
     - 105.8
     - 107.6
     - 109.0
     - 106.8
     - 108.4
   * - bank Q at 5 GHz, every unit on
     - 13.6
     - 14.9
     - 12.0
     - 16.6
     - 13.6

The trim bench at fast_hot_low gives a least gain of 11.67 dB, a greatest
noise figure of 1.78 dB, a greatest S11 of -12.01 dB and a band error of
27.0 MHz after trim, with 14.8 MHz of drift from the trim conditions.

Every binding row holds at every crossing. The idle supply current reads
6.01 mA at ff_wcs_hot, and the transient bench judges it against the 6 mA
row. That row is set at 1.2 V and 27 C on typical transistors, and the
current is PTAT, so the reading at 85 C lies outside the row's conditions
and is recorded here, not counted as a miss. No block stopped working, so no
case was added as a row.

Gain modes
----------

The mode bench ran once at each crossing on the extracted core of this
release, with `signoff sim crossings/novalna_crossings.toml mode --corner
CORNER`. The step rows and the low-gain S11 hold at every crossing. The
low-gain noise figure misses its 6 dB at ff_wcs_hot, as it does at slow_hot,
because at 85 C the base node's noise and the shunt's grow and a fast HBT
corner does not offset them. That row is recorded out of reach in
signoff/pending. The tran and stability benches were not run at the
crossings on this core.

.. list-table::
   :header-rows: 1

   * - Corner
     - Step, least (dB)
     - Step, greatest (dB)
     - Low-gain S11 (dB)
     - Low-gain NF (dB)
   * - fast_hot_low
     - 10.59
     - 12.00
     - -15.20
     - 5.75
   * - ff_wcs_cold
     - 11.03
     - 12.40
     - -13.16
     - 4.46
   * - ff_wcs_hot
     - 10.67
     - 12.21
     - -12.83
     - 6.39
   * - ss_bcs_cold
     - 10.80
     - 12.08
     - -15.91
     - 4.21
   * - ss_bcs_hot
     - 10.47
     - 11.89
     - -15.35
     - 5.70
