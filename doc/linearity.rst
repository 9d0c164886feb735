novalna linearity
=================

The input device is a common-base stage, so its third-order distortion is
low as long as the collector keeps its headroom. At slow_cold the input
device has only about 0.24 V of Vcb. The bank adds a second limit. An off
unit's drain has no pull-up and sits at 0 V through the switch channel, so
the tank swing couples onto it through the unit capacitor. Once the swing
takes the drain below about -0.3 V, the drain junction to the substrate
forward-biases. This document gives the transistor records of both effects
on the extracted core at slow_cold, the corner with the least headroom.

Running the record
------------------

You run the record with `make linearity`, which calls::

    signoff sim signoff/novalna.toml linearity --corner slow_cold --samples 0

and copies the bench's log to build/linearity.slow_cold.log. The bench
(benches/linearity.tcl) runs on the core's extraction, which signoff makes,
and took 2344 s on one core in its last run, while other benches shared
the machine. Note that signoff stops a command after the
minutes that its bench entry gives, 60 for this one. The bench exits non-zero when a simulation or a measurement
fails, and prints no figure after the failing step.

The bench first runs the production trim at the tester's 1.2 V and 27 C on
its own ngspice session, as the trim bench does. It then opens a second
session on a tone deck, sets the corner's 1.14 V and -40 C, and holds the
trimmed code. The tone deck is the trim session's deck with the source vrf
split into two sine sources in series, because one ngspice source carries
only one sine and no element can be added to a loaded circuit.

.. list-table:: Settings of the transients
   :header-rows: 1

   * - Setting
     - Two tones
     - One tone
   * - band and code
     - band 0, code 34
     - band 0, code 34, and band 7, code 3
   * - frequencies (GHz)
     - 5.06 and 5.08
     - 5.0625 and 5.9375
   * - input per tone (dBm)
     - -40 to -1 in 3 dB steps
     - -40, -30, -20, -14, -10, -8 to -4 in 1 dB steps, -2, 0
   * - settling before the window (ns)
     - 10
     - 5
   * - window
     - 50 ns
     - 41 periods (8.10 ns) and 48 periods (8.08 ns)
   * - step, also the linearize step (ps)
     - 5
     - 4.9992 and 4.9995, a whole number of steps in the window
   * - options
     - trapezoidal, KLU, reltol=1e-4, vntol=1e-9, abstol=1e-14
     - the same

The two tones lie on the 20 MHz grid next to the band 0 centre, so the
pair is centred 7.5 MHz above it. A pair centred exactly on 5.0625 GHz would
need a 400 ns window.

Input power is the available power per tone of the 50 ohm source. Output
levels are the rf_out amplitude converted in the same way, so the output
level minus the input power is the gain from the source EMF, as in the
datasheet. The IIP3 is taken on each third-order product (5.04 and
5.10 GHz), and the lower of the two is the figure.

Results
-------

Every figure below is from the last run of `make linearity` (run 9 in the
table of runs) on the extracted core of this release, at slow_cold.

.. list-table:: Transistor linearity at slow_cold
   :header-rows: 1

   * - Figure
     - Value
     - Condition
   * - IIP3 (dBm)
     - 7.94
     - two tones at band 0, upper product (lower product 8.27)
   * - input P1dB, band 0 (dBm)
     - -5.54
     - one tone at 5.0625 GHz, code 34
   * - input P1dB, band 7 (dBm)
     - -6.34
     - one tone at 5.9375 GHz, code 3
   * - lowest off-unit drain (V)
     - -0.472
     - one tone at band 7, 0 dBm
   * - highest off-unit drain (V)
     - 2.530
     - two tones, -1 dBm per tone

Both intercepts come from the two lowest points (-40 and -37 dBm), where
the fundamental's slope is 1.000 and the product's is 2.997 (lower) and
2.991 (upper). The product keeps a slope of 3.0 up to -22 dBm per tone.

.. list-table:: Two tones at band 0, code 34 (dBm, drains in V)
   :header-rows: 1

   * - Input per tone
     - Fundamental
     - Product at 5.04 GHz
     - Product at 5.10 GHz
     - Gain (dB)
     - Lowest off drain
     - Highest off drain
   * - -40
     - -28.06
     - -124.59
     - -123.94
     - 11.94
     - -0.042
     - 0.042
   * - -34
     - -22.06
     - -106.61
     - -105.97
     - 11.94
     - -0.083
     - 0.083
   * - -28
     - -16.06
     - -88.67
     - -87.96
     - 11.94
     - -0.165
     - 0.166
   * - -22
     - -10.08
     - -70.78
     - -69.89
     - 11.92
     - -0.327
     - 0.332
   * - -19
     - -7.10
     - -61.11
     - -61.37
     - 11.90
     - -0.414
     - 0.517
   * - -16
     - -4.13
     - -52.27
     - -51.90
     - 11.87
     - -0.435
     - 0.884
   * - -13
     - -1.23
     - -41.39
     - -40.64
     - 11.77
     - -0.448
     - 1.386
   * - -10
     - 0.63
     - -21.03
     - -22.60
     - 10.63
     - -0.428
     - 1.679
   * - -4
     - 2.63
     - -12.62
     - -14.83
     - 6.63
     - -0.429
     - 2.164
   * - -1
     - 3.62
     - -11.82
     - -14.42
     - 4.62
     - -0.435
     - 2.530

The log holds every 3 dB point. The off drains cross -0.3 V at about
-22 dBm per tone, and from -19 dBm on they are clamped near -0.43 V. Once
the junction conducts, the drain charges up, so its highest value climbs
past the supply at -13 dBm and reaches 2.5 V at -1 dBm. From -19 dBm the
two products part by up to 2.6 dB, and between -13 and -10 dBm they rise
by 18 to 20 dB while the gain falls 1.1 dB.

.. list-table:: One tone, gain from the source EMF (dB) and off drains (V)
   :header-rows: 1

   * - Input (dBm)
     - Gain, band 0
     - Gain, band 7
     - Lowest drain, band 0
     - Lowest drain, band 7
     - Highest drain, band 7
   * - -40
     - 11.94
     - 13.00
     - -0.021
     - -0.024
     - 0.024
   * - -20
     - 11.93
     - 12.99
     - -0.207
     - -0.234
     - 0.237
   * - -14
     - 11.89
     - 12.95
     - -0.401
     - -0.433
     - 0.529
   * - -10
     - 11.84
     - 12.91
     - -0.449
     - -0.475
     - 1.065
   * - -8
     - 11.75
     - 12.81
     - -0.456
     - -0.489
     - 1.428
   * - -6
     - 11.24
     - 11.78
     - -0.452
     - -0.480
     - 1.642
   * - -4
     - 9.88
     - 10.32
     - -0.443
     - -0.473
     - 1.785
   * - -2
     - 8.43
     - 8.89
     - -0.438
     - -0.471
     - 1.932
   * - 0
     - 7.04
     - 7.52
     - -0.436
     - -0.472
     - 2.109

P1dB is interpolated linearly between the points around it, against the
gain at -40 dBm. With one tone the off drains pass -0.3 V between -20 and
-14 dBm in both bands. The gain stays within 0.2 dB of its small-signal
value up to -8 dBm, so the clamp sets in about 10 dB before the gain
compresses.

.. list-table:: Off-unit drains at the largest drive of each sweep (V)
   :header-rows: 1

   * - Sweep
     - Code
     - Off bits
     - Lowest
     - Highest
   * - two tones, -1 dBm per tone
     - 34
     - 0, 2, 3, 4
     - -0.435
     - 2.530
   * - band 0, 0 dBm
     - 34
     - 0, 2, 3, 4
     - -0.436
     - 1.972
   * - band 7, 0 dBm
     - 3
     - 2, 3, 4, 5
     - -0.472
     - 2.109

The drain junction forward-biases at every large drive. The extremes are
taken over the window, and they depend on how long the tone has run,
because the drain's only discharge path is the off channel. With 10 ns of
settling and a 16 ns window (run 3, on the earlier core), the band 7 drain
read -0.451 V at -8 dBm and -0.440 V at 0 dBm, against -0.477 and -0.459 V
with the 5 ns settling and 8 ns window of run 5. The highest values put
about twice the 1.14 V supply across the off switch between its drain and
its grounded gate. This record does not judge that stress.

One drain is watched for each bit. The bench finds it in the extracted
netlist: a bank switch finger is an sg13_lv_nmos of l=0.13u, two to a unit
on a shared drain, whose gate meets an rppd with a code pin at its other
end, which names the bit, and its drain is the net that meets a
cap_cmim on the tank. The first drain by name is taken for each bit, and the
bench checks that each bit has its binary count of units, each with two
fingers.

Runs and failures
-----------------

Runs 1 to 5 were made on the earlier core, with one-finger bank switches,
no resistor at S1's source and a 9 nH choke, and used its trim (codes 36,
31, 26, 21, 17, 12, 8 and 5). Runs 6 and 7 are on the release before the
bank's unit sizes, whose trim at slow_cold gave codes 34, 29, 24, 19, 15,
11, 7 and 3. Run 8 is on the release before the replica's rsil emitter
resistor, and run 9 on this release, and the trim of both gives codes 34,
28, 24, 19, 15, 11, 7 and 3. Every run used the
same two-tone levels.

.. list-table::
   :header-rows: 1

   * - Run
     - Setting
     - Outcome
   * - 1
     - ngspice's default vntol and reltol
     - failed, no pair of points with a product slope of 3 +/- 0.1
   * - 2
     - reltol=1e-4, vntol=1e-9, abstol=1e-14, one tone in 2 dB steps from -20 dBm with 10 ns settling and a 16 ns window
     - IIP3 8.59 dBm, P1dB -5.39 (band 0) and -6.40 dBm (band 7), 1497 s
   * - 3
     - one tone in 1 dB steps from -10 dBm
     - IIP3 8.59 dBm, P1dB -5.36 and -6.34 dBm, 1764 s
   * - 4
     - the same as run 3
     - stopped by signoff's 30 minute limit at the last point
   * - 5
     - one tone with 5 ns settling, an 8 ns window and 12 points
     - IIP3 8.59 dBm, P1dB -5.35 and -6.34 dBm, 1306 s
   * - 6
     - the same as run 5, on this release
     - stopped by signoff's 30 minute limit at -7 dBm of the band 7 tone
   * - 7
     - the same, with the bench allowed 60 minutes
     - IIP3 8.18 dBm, P1dB -5.57 and -6.38 dBm, 1986 s
   * - 8
     - the same as run 7, on the release before the rsil emitter resistor
     - IIP3 8.22 dBm, P1dB -5.56 and -6.38 dBm, 3173 s with other benches on the machine
   * - 9
     - the same as run 7, on this release
     - the figures above, 2344 s with other benches on the machine

In run 1, below -13 dBm per tone the pair slopes ranged from 2.07 to 3.62,
and at -40 dBm per tone the products read -121.0 and -119.2 dBm, on a
numerical floor. Hand runs of the earlier circuit at code 36 and -40 dBm per
tone then checked the settings. With reltol=1e-4, vntol=1e-9 and
abstol=1e-14 the lower product reads -125.52 dBm. Tighter settings
(reltol=1e-5, vntol=1e-10) move it by less than 0.01 dB and a 2.5 ps step
by less than 0.05 dB. Runs 2 to 5 printed the same two-tone values at
every level that was compared, and run 4 repeated run 3's single-tone
values. Run 6 printed the same values as run 7 up to the point where it
stopped. In run 7 the two-tone points took 75 to 154 s each, so the bench
has 60 minutes. In run 8 they took 118 to 240 s and in run 9 79 to 194 s,
with other benches sharing the machine.

Measurement procedures
----------------------

The figures come from the procedures of the linearity namespace
(measure/linearity.tcl), which the model's bench uses too. Levels are in
dBm and frequencies in Hz.

.. list-table::
   :header-rows: 1

   * - Procedure
     - Returns
   * - tone_phasors path frequencies t_start t_stop
     - one {re im} peak phasor for each frequency, from the samples with
       t_start <= t < t_stop of a one-vector wrdata file
   * - dbm_from_emf amplitude
     - the available power of a source EMF of that peak amplitude behind 50 ohm
   * - emf_from_dbm dbm
     - the peak EMF for that available power
   * - iip3 points ?tolerance?
     - a dict of iip3_dbm, pin_dbm, im3_slope and fund_slope from
       {pin fund im3} points, taken on the lowest pair with slopes of
       3 +/- tolerance and 1 +/- tolerance/3 (tolerance 0.1)
   * - p1db points
     - the input at which the gain from {pin pout} points has fallen 1 dB
       from the gain at the lowest input

tone_phasors refuses a step that departs from the mean step by more than
1e-6 of it. Write the file with `set numdgt=15` before `wrdata`, because
the default nine digits leave a 1 ps step at 50 ns good to only about
1e-4. The window must hold a whole number of periods of every frequency
within 1e-6, at least 8 samples and no frequency at or above Nyquist.

Model
-----

The model's IIP3 at every code and corner is recorded by `make
linearity-model`, which runs model/iip3_codes.tcl on the parameter files
and peak tables of the last `make signoff`. At each code it sweeps two
tones from -40 to +10 dBm per tone in 2 dB steps about the model's own
peak-gain frequency, and takes IIP3 with the same procedure as the model
bench. The figures below are from the model bench's runs of this release at
each corner (`signoff sim signoff/novalna.toml model --corner CORNER`),
which wrote the parameter files, and a run of model/iip3_codes.tcl on them.
The tables of every code are left in build/linearity.

.. list-table:: Model IIP3 over the 64 codes (dBm)
   :header-rows: 1

   * - Corner
     - Lowest
     - Highest
     - a3/a1 from the transistors (per V^2)
   * - typ
     - 8.29 (code 63)
     - 8.79 (code 0)
     - -46.4
   * - slow_hot
     - 7.40 (code 63)
     - 7.97 (code 0)
     - -47.3
   * - slow_cold
     - 7.18 (code 63)
     - 7.64 (code 0)
     - -50.2
   * - fast_cold
     - 8.15 (code 63)
     - 8.60 (code 0)
     - -46.3

IIP3 falls toward code 63, where the tank's impedance and the gain to v_be
are highest. Every code clears the specification's -10 dBm by more than
17 dB at every corner. The figures come from the runs of `signoff run
signoff/novalna.toml` on this release, which wrote the parameter files.

At slow_cold and code 34, band 0's trimmed code, the model gives 7.37 dBm
at its peak (5.053 GHz) and 7.31 dBm at the band centre (the model bench's
row), against the transistors' 7.94 dBm above. The model reads 0.6 dB low
there. Its cubic term comes from one transistor two-tone run at code 32 and
-20 dBm per tone, just where the off drains reach the clamp (-0.33 V at -22
dBm and -0.42 V at -19 dBm per tone at code 34 above). The model's cubic
does not follow the clamp, which bends the transistors' products from
about -20 dBm per tone, nor the compression above the P1dB. Use it for the
small-signal intercept, and the transistor records above for drives near
the compression point.
