Design review
=============

The plan was read against the specification before the design work, and the
faults below were found by hand calculation from the kit's model cards. A
second reading added S1 to S4. Each row gives the failing case, its
severity, the fix, and the test or run that covers it. "Not covered yet"
means that the part which would show the fault is not built.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Rs,opt of 50 ohm needs about 107 emitters and 10.7 mA, against the 6 mA row.
     - Serious
     - Three npn13G2 of Nx 10 at 4.5 mA, near Jc,opt, with Rs,opt near 150 ohm.
     - Bench npn_char prints Jc,opt, NFmin and Rs,opt. The datasheet states the trade.
   * - R2
     - From 6.35 GHz at code 0 the top band centre is out of reach at the slow corners after extraction, and the trim stops.
     - Serious
     - f(code 0) of at least 6.40 GHz on the typical schematic. The procedure clamps to codes 0 and 63, reports each residual and rejects only above 40 MHz.
     - Test trim.test (clamp cases). Trim bench figure range_code0_ghz, and band_error at slow_hot and slow_cold.
   * - R3
     - The closed-loop Q of about 3 leaves the peak blind to a search for the maximum on a tester.
     - Serious
     - The peak is a least-squares fit of 1/abs(G)^2 to A f^2 + B + C/f^2.
     - Test trim.test with 0.05 dB of seeded noise on the tester data.
   * - R4
     - A lossless bank in the model misses the peak shift of switch Ron by 26 to 40 MHz.
     - Serious
     - Each bit of the model is a complex admittance from the bank bench at the corner.
     - Not covered yet. The model is not built.
   * - R5
     - settle_ns fails with the tone on, and goes negative without it.
     - Serious
     - Counted from the start of the supply ramp, with the final value taken before the tone.
     - Bench tran, settle_ns at every corner.
   * - R6
     - Lt's Rdc, the collector-substrate network and the choke's shunt loss were left out of the gain budget.
     - Minor
     - Every loss is in the circuit, and gain is the tightest row.
     - Row gain at every corner (trim bench).
   * - R7
     - A fixed parasitic a bit bends the two-point fit by about 15 MHz at code 31.
     - Minor
     - Bit i is 2^i identical unit cells, each with its own switch finger and gate feed.
     - Trim bench figures fit_residual_16_mhz, fit_residual_31_mhz, fit_residual_47_mhz, and row band_error.
   * - R8
     - The model's input could be off by a factor of 2.
     - Minor
     - rf_in of the model is the source EMF.
     - Not covered yet. The model is not built.
   * - R9
     - A source that follows the corner's temperature passes a pad test at 27 C.
     - Minor
     - Source and pad at 290 K whatever the corner.
     - Test noise.test, pad at 27, -40 and 85 C. The instance temp= trap of this ngspice is in doc/failures.rst.
   * - R10
     - Bank Q of 20 cannot hold at slow_hot.
     - Minor
     - Bank Q budgeted at 12 at 5 GHz at slow_hot.
     - Own row bank_q (bench bank) at every corner on the schematic. It is open at 10.46 against 12 at slow_hot, with three attempts recorded (doc/failures.rst). The drawn bank's own row is not built yet.
   * - R11
     - The run-time estimate left out mismatch, faults and drawn configurations.
     - Minor
     - The recount is stated.
     - The CI log's time, recorded in the README.
   * - R12
     - The replica node and Le were mis-stated.
     - Minor
     - Replica near 0.9 V at slow_cold, Le of 9 nH.
     - Bench tran prints the operating point of the input device and the replica at every corner.
   * - S1
     - Trimming again at each corner hides the drift that a part keeps after production trim.
     - Serious
     - The trim bench trims at 1.2 V and 27 C at each process corner and mismatch sample, then holds the codes while it measures at the corner's supply and temperature. Drift is a term of the 40 MHz budget.
     - Rows band_error, gain, noise_figure and s11 at every corner (trim bench).
   * - S2
     - The core is never assembled, so the wiring between blocks is neither extracted nor estimated.
     - Serious
     - The drawn core must be one cell holding the four blocks and their interconnect, with only the inductors outside, and the binding rows run on its extraction.
     - Not covered yet. No layout is drawn. Listed in signoff/pending.
   * - S3
     - Bank pull-ups to vdd draw current in every on unit, up to 6.5 mA at code 63.
     - Serious
     - The bank has no drain pull-ups (see doc/failures.rst), so no unit draws DC current. idd is also measured at code 63.
     - Bench tran prints idd_code32_ma and idd_code63_ma, and idd_ma as the greater. Own row supply_current_code63.
   * - S4
     - A quadratic fit in f is biased by up to 15 MHz, and band_error that uses the same fit hides it.
     - Minor
     - The fit is A f^2 + B + C/f^2, and band_error comes from the maximum of a fine noiseless sweep.
     - Test trim.test (off-centre window), the trim bench's own peak search (tests/bench.test), and own row trim_fit_bias.
