Design review
=============

The plan was read against the specification before the design work, and the
faults R1 to R12 were found by hand calculation from the kit's model cards. A
second reading added S1 to S4. R13 to R19 came from a reading of the first
whole circuit, its benches and scripts, and of the layout plan. R20 to R26 came
from a reading of the drawn core and of the low-gain plan, and R27 to R31 from a reading of the
low-gain mode as built and of the crossings and off-state plan, and R32
to R34 from runs of the crossings. Each row gives the failing case, its
severity, the fix, and the test or run that covers it.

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
     - Each bit of the model is the complex admittance that it adds at the tank, from block runs on the extracted core at the corner at each single-bit code.
     - Row model_agreement at every corner over all 64 codes (model bench). The bench prints fpeak_error_code63_mhz, and test model.test checks code 63 at slow_hot against the transistors.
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
     - The model bench prints model_gain_db, transistor_gain_db and gain_error_db at code 32. Test model.test checks the model's gain at code 32 against the transistors' 12.33 dB.
   * - R9
     - A source that follows the corner's temperature passes a pad test at 27 C.
     - Minor
     - Source and pad at 290 K whatever the corner.
     - Test noise.test, pad at 27, -40 and 85 C. The instance temp= trap of this ngspice is in doc/failures.rst.
   * - R10
     - Bank Q of 20 cannot hold at slow_hot.
     - Minor
     - Bank Q budgeted at 12 at 5 GHz at slow_hot.
     - Row bank_q of signoff/lna_bank.toml on the drawn bank's extraction at every corner. It is open at slow_hot, with three attempts recorded (doc/failures.rst and doc/attempts).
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
     - The trim bench trims at 1.2 V and 27 C at each process corner and mismatch sample, then holds the codes while it measures at the corner's supply and temperature. Drift is a term of the 40 MHz budget. Until R13 was mended the trim ran at the corner's own temperature, so the drift printed then (4.2 MHz at most) held only the supply step.
     - Rows band_error, gain, noise_figure and s11 at every corner (trim bench), with drift_mhz printed. Test conditions-temperature in tests/bench.test.
   * - S2
     - The core is never assembled, so the wiring between blocks is neither extracted nor estimated.
     - Serious
     - The core is one drawn cell, novalna_core, with the four blocks, the bypass and their wiring. Only the inductors lie outside.
     - signoff/novalna.toml simulates every row on the core's extraction. signoff/novalna_core.toml checks its DRC, LVS and range.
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
   * - R13
     - The trim bench reset the session after setting 27 C, so it trimmed at the corner's temperature.
     - Serious
     - The session is never reset. Supply and code are set by alter on vsup and vcode, and the tester checks the temperature of every analysis.
     - Test conditions-temperature (tests/bench.test) at -40, 27 and 85 C after the conditions and after a sweep. Rows band_error at every corner, with drift_mhz printed.
   * - R14
     - A die more than 0.5 GHz from its nominal peak ends in a fit error.
     - Serious
     - A coarse sweep over the tester's range finds each measured code first, and a part with no peak in range is rejected with the reason.
     - Tests procedure-shift-up, procedure-shift-down, procedure-no-peak-above and procedure-no-peak-below (tests/trim.test). Row band_error on the extracted core at the slow corners.
   * - R15
     - A swing of 4 cannot hold with any drain wiring, and the plan's plate order fails LVS.
     - Serious
     - The schematic's plate order is kept (top plate on the drain). The bank is held by its C(0) in its own configuration instead of a swing ratio.
     - signoff/lna_bank.toml (DRC, LVS, row bank_c0) and row core_range_top in signoff/novalna_core.toml. The drain wiring is measured by measure/wiring.tcl in make test.
   * - R16
     - Model parameters from schematic blocks miss the extracted peak by about 200 MHz.
     - Serious
     - The model bench characterises the extracted core, at code 0 and at each single-bit code.
     - Row model_agreement at every corner over all 64 codes, on the netlist that the rows judge.
   * - R17
     - Capacitance-only extraction hides the tank loop and any shared return of C2.
     - Serious
     - The drawn loop's inductance was estimated by hand and written beside Lt in circuits/novalna.spice (replaced by the computed figure of R20). C2 and the input devices' ties reach the vss port on a strap of their own.
     - A trim run at slow_hot with twice the estimate, recorded in the datasheet. Rows core_range_top and gain on the extraction.
   * - R18
     - An interleaved bank bends C(code) between codes 0 and 63.
     - Minor
     - Each bit's units sit in one contiguous, mirrored block with at least 2 um between plates.
     - Trim bench figures fit_residual_16_mhz, fit_residual_31_mhz and fit_residual_47_mhz on the extraction, row band_error, and the model bench's fit_residual_max_mhz over all 64 codes.
   * - R19
     - The measurement tests let slips through, and the runner counted unnamed failures wrongly.
     - Minor
     - A test for each slip, and the runner's count mended.
     - Tests judge-at-limit, judge-above-limit, procedure-window-centre, fit-window-order, procedure-code-63, procedure-code-64, band-s11-rising, band-s11-falling, parabola-off-grid, fine-peak-sub-step, rollup-order and the overflow cases (tests/trim.test, tests/bench.test).
   * - R20
     - The drawn loop's inductance beside Lt was a factor of about pi low, and with 0.12 nH in series code 0 at slow_hot falls to the 6.00 GHz row.
     - Serious
     - measure/loop.tcl sums the partial self and mutual inductances of the tank current's path, which the layout script writes from its own coordinates (make loop). It gave 0.1095 nH over 272 um of path on the first drawn core and gives 0.0915 nH over 266 um on the compact core. That figure stands beside Lt, which is 1.96 nH.
     - Tests of tests/loop.test (a bar, two parallel bars both ways, an offset pair in both orders, a rectangle against the rectangle formula, a 100 um loop, and missing or garbled paths). Row core_range_top at every corner. The trim at slow_hot with twice the figure, recorded in the datasheet.
   * - R21
     - The range holds only about 2.6% at each end, and a die 5% low misses the top band.
     - Serious
     - The compact core (tank wiring 82.8 fF against 85.8, loop 0.0915 nH) and rows of the project's own, range_code0 at least 6.18 GHz at slow_hot and range_code63 at most 4.85 GHz at fast_cold, at the tester's conditions with the computed loop beside Lt. The ratio of the two ends is 1.2625 against the 1.2742 that both rows need. Lt stays at 1.96 nH, where the gain row keeps 0.37 dB and the band error row holds over the mismatch samples at slow_hot; code 0 then sits at 6.1735 GHz and code 63 at 4.890 GHz. A larger bank unit widens the ratio but costs the gain row its margin (doc/attempts/range_1.txt to range_3.txt).
     - Rows range_code0 and range_code63 of signoff/novalna.toml (trim bench at every corner), both missed and recorded out of reach after three attempts, listed in signoff/pending with their figures. Row core_range_top of signoff/novalna_core.toml. The shifted die of R14 (Lt 4.5% high, 2.048 nH, and 25 fF more from tank to vss, on a copy of this release, trim bench with no mismatch samples) now misses band 7 by 12.8 MHz at typ, within the row, and still by 133 MHz at slow_hot, where code 0 sits at 5.834 GHz at the tester's conditions; the R21 failure is reduced at typ and stands at slow_hot.
   * - R22
     - Off bank drains leave the supply range at strong inputs, in both modes.
     - Minor
     - Covered by later work: the low-gain linearity record, with the off drains printed up to +5 dBm. The high-gain record is in doc/linearity.rst.
     - Not covered in low gain yet (pending row low_gain_model).
   * - R23
     - A 3 ohm S1 leaves too much off capacitance for a 10 dB step at slow_hot.
     - Serious
     - S1 is sized from its off capacitance (w 100 um, about 64 fF, Ron 6.2 ohm), C2a is left out, and S1's drain is contacted in the middle of each strip so that c2b carries 7.9 fF to vss. The base wiring is 17.5 fF against its 10 fF budget on the compact core (19.1 fF on the first drawn core), about 8.6 fF of it the input devices' own base metal; the miss stands in signoff/pending.
     - Rows mode_step_min and mode_step_max at every corner (mode bench), and the high-gain row noise_figure.
   * - R24
     - The base node's noise takes the low-gain NF past 6 dB.
     - Serious
     - Main base feed 10 kohm and replica feed 100 kohm, S1's gate through its own 20 kohm rppd, a 40 kohm hold. The low-gain NF is still 6.34 dB at slow_hot. A 20 kohm feed met it on the schematic but took the mirror out of saturation at slow_hot, and a 4.4 um Rsh gave 6.02 dB with the step at 10.05 dB (doc/attempts, four attempts).
     - Row low_gain_noise_figure at every corner, met at three and recorded out of reach at slow_hot. The tran bench prints mirror_headroom_v at every corner.
   * - R25
     - S1's channel charge steps the base at a mode change.
     - Minor
     - The gate rppd slows the edge, and the 40 kohm hold returns the drain. Since the hold returns to the inverter's output, which puts S1's drain at vdd in low gain, the return to high gain steps C2b's node by the supply and the bias takes 23 to 35 ns to recover.
     - Row mode_settling at every corner (mode_tran bench, both directions, 200 ns in low gain so that the hold has charged the drain).
   * - R26
     - A low-gain transistor run inside the model bench would run eight times under the planted model fault.
     - Minor
     - The low-gain figures are on a short bench of their own, benches/mode.sp, which the planted fault s1_gate_inverted reruns at every corner, and the mode toggle is on another, benches/mode_tran.sp. The model's part of the mode is covered by later work.
     - The clean-clone CI time, stated in the README.
   * - R27
     - Band error at the supply-temperature diagonals, mismatch dies included.
     - Serious
     - 7 ohm rhigh at S1's source, two-finger bank switches, a unit size for each bit, 20 nH choke.
     - Rows band_error_diagonals and band_error_mismatch_cold_high, make crossings.
   * - R28
     - The off state draws about 100 times the reference's leakage.
     - Serious
     - Covered by later work: the enable pin and its off state. Not built.
     - Not covered yet; listed in signoff/pending.
   * - R29
     - A transmitter leak turns an unbiased input device on.
     - Serious
     - Covered by later work: the enable pin holds the base at vss. Not built.
     - Not covered yet; listed in signoff/pending.
   * - R30
     - Choosing the two trim codes cannot meet a 3 MHz chord budget.
     - Minor
     - On the compact core the bow against codes 8 and 56 grew to -12 MHz over codes 12 to 47 and took the band error at slow_hot to 49.8 MHz. The trim codes are 10 and 42: 10 lies near band 7's codes at the four corners (3 to 11), and the line follows the curve within -7 to +16 MHz over codes 12 to 46 (+9 to +16 MHz at codes 27 to 31). The tester's error grows up to 1.6 times at code 52 and 2.3 times at code 63. Each bit's unit size straightens the curve at the lowest codes (see R33).
     - Trim bench figures fit_residual_16_mhz, fit_residual_31_mhz and fit_residual_47_mhz, model bench figures bit0_step to bit5_step (tests bit-steps-line, bit-steps-heavy, bit-steps-short and bit-steps-garbled in tests/model.test), and row band_error at the four corners; tests procedure-known, procedure-noise, procedure-shift-up, procedure-shift-down and procedure-other-codes (tests/trim.test).
   * - R31
     - A lighter base gives back only about 0.2 dB of low-gain NF.
     - Minor
     - The base was not brought within its budget (17.6 fF), so the trade was not available; a longer Rsh alone was tried.
     - Attempt 4 of low_gain_noise_figure (doc/attempts/low_gain_nf_4.txt).
   * - R32
     - Gain at ss with fast passives and a slow HBT, 1.14 V, 85 C.
     - Minor
     - Two-finger bank switches. Mismatch samples still miss, three attempts recorded.
     - Rows gain_crossing and gain_crossing_mismatch, make crossings.
   * - R33
     - Band error on a mismatch die whose band 7 takes code 1, at ss, -40 C, 1.26 V.
     - Serious
     - A unit size for each bit offsets the drains' coupling between bits.
     - Row band_error_mismatch_cold_high over 32 samples, make crossings.
   * - R34
     - S11 on mismatch dies at ff with a fast HBT against slow passives, 1.26 V, -40 C.
     - Serious
     - An rsil replica emitter resistor lowers the input current when cold, raising 1/gm.
     - Row s11_crossing_mismatch over 32 samples, make crossings.
