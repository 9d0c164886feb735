novalna linearity
=================

The input device is a common-base stage, so its third-order distortion is
low as long as the collector keeps its headroom. At slow_cold the input
device has only about 0.25 V of Vcb. The bank adds a second limit. An off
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
and took 1306 s on one core. Note that signoff stops a command after
30 minutes. The bench exits non-zero when a simulation or a measurement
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
     - band 0, code 36
     - band 0, code 36, and band 7, code 5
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

Every figure below is from the last run of `make linearity` (run 5 in the
table of runs) on the extracted core of this release, at slow_cold.

.. list-table:: Transistor linearity at slow_cold
   :header-rows: 1

   * - Figure
     - Value
     - Condition
   * - IIP3 (dBm)
     - 8.59
     - two tones at band 0, upper product (lower product 8.75)
   * - input P1dB, band 0 (dBm)
     - -5.35
     - one tone at 5.0625 GHz, code 36
   * - input P1dB, band 7 (dBm)
     - -6.34
     - one tone at 5.9375 GHz, code 5
   * - lowest off-unit drain (V)
     - -0.459
     - one tone at band 7, 0 dBm
   * - highest off-unit drain (V)
     - 2.475
     - two tones, -1 dBm per tone

Both intercepts come from the two lowest points (-40 and -37 dBm), where
the fundamental's slope is 1.000 and the product's is 3.001 (lower) and
2.998 (upper). The product keeps a slope of 3.0 up to -22 dBm per tone.

.. list-table:: Two tones at band 0, code 36 (dBm, drains in V)
   :header-rows: 1

   * - Input per tone
     - Fundamental
     - Product at 5.04 GHz
     - Product at 5.10 GHz
     - Gain (dB)
     - Lowest off drain
     - Highest off drain
   * - -40
     - -28.01
     - -125.50
     - -125.19
     - 11.99
     - -0.040
     - 0.040
   * - -34
     - -22.01
     - -107.52
     - -107.20
     - 11.99
     - -0.080
     - 0.080
   * - -28
     - -16.01
     - -89.57
     - -89.22
     - 11.99
     - -0.159
     - 0.160
   * - -22
     - -10.03
     - -71.60
     - -71.23
     - 11.97
     - -0.314
     - 0.320
   * - -19
     - -7.05
     - -61.85
     - -63.16
     - 11.95
     - -0.408
     - 0.488
   * - -16
     - -4.07
     - -53.13
     - -53.86
     - 11.93
     - -0.432
     - 0.839
   * - -13
     - -1.18
     - -42.49
     - -42.47
     - 11.82
     - -0.441
     - 1.326
   * - -10
     - 0.85
     - -21.41
     - -21.93
     - 10.85
     - -0.421
     - 1.621
   * - -4
     - 3.22
     - -11.77
     - -12.54
     - 7.22
     - -0.423
     - 2.118
   * - -1
     - 4.32
     - -10.20
     - -11.19
     - 5.32
     - -0.429
     - 2.475

The log holds every 3 dB point. The off drains cross -0.3 V at about
-22 dBm per tone, and from -19 dBm on they are clamped near -0.43 V. Once
the junction conducts, the drain charges up, so its highest value climbs
past the supply at -13 dBm and reaches 2.5 V at -1 dBm. From -19 dBm the
two products part by up to 1.3 dB, and between -13 and -10 dBm they rise
by 21 dB while the gain falls 1 dB.

.. list-table:: One tone, gain from the source EMF (dB) and off drains (V)
   :header-rows: 1

   * - Input (dBm)
     - Gain, band 0
     - Gain, band 7
     - Lowest drain, band 0
     - Lowest drain, band 7
     - Highest drain, band 7
   * - -40
     - 11.99
     - 13.19
     - -0.020
     - -0.023
     - 0.023
   * - -20
     - 11.98
     - 13.19
     - -0.199
     - -0.231
     - 0.235
   * - -14
     - 11.95
     - 13.15
     - -0.388
     - -0.431
     - 0.512
   * - -10
     - 11.90
     - 13.10
     - -0.445
     - -0.467
     - 1.035
   * - -8
     - 11.82
     - 13.02
     - -0.451
     - -0.477
     - 1.389
   * - -6
     - 11.38
     - 11.99
     - -0.447
     - -0.465
     - 1.593
   * - -4
     - 10.12
     - 10.59
     - -0.441
     - -0.462
     - 1.728
   * - -2
     - 8.75
     - 9.17
     - -0.438
     - -0.460
     - 1.870
   * - 0
     - 7.40
     - 7.80
     - -0.437
     - -0.459
     - 2.036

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
     - 36
     - 0, 1, 3, 4
     - -0.429
     - 2.475
   * - band 0, 0 dBm
     - 36
     - 0, 1, 3, 4
     - -0.437
     - 1.929
   * - band 7, 0 dBm
     - 5
     - 1, 3, 4, 5
     - -0.459
     - 2.036

The drain junction forward-biases at every large drive. The extremes are
taken over the window, and they depend on how long the tone has run,
because the drain's only discharge path is the off channel. With 10 ns of
settling and a 16 ns window (run 3), the band 7 drain read -0.451 V at
-8 dBm and -0.440 V at 0 dBm, against -0.477 and -0.459 V here. The highest
values put about twice the 1.14 V supply across the off switch between its
drain and its grounded gate. This record does not judge that stress.

One drain is watched for each bit. The bench finds it in the extracted
netlist: a bank switch is an sg13_lv_nmos of w=1.5u and l=0.13u, its gate
meets an rppd whose other end is a code pin, which names the bit, and its
drain is the net that meets a cap_cmim on the tank. The first drain by name
is taken for each bit, and the bench checks that each bit has its binary
count of switches.

Runs and failures
-----------------

Every run used the same trim (codes 36, 31, 26, 21, 17, 12, 8 and 5) and
the same two-tone levels.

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
     - the figures above, 1306 s

In run 1, below -13 dBm per tone the pair slopes ranged from 2.07 to 3.62,
and at -40 dBm per tone the products read -121.0 and -119.2 dBm, on a
numerical floor. Hand runs of the same circuit at code 36 and -40 dBm per
tone then checked the settings. With reltol=1e-4, vntol=1e-9 and
abstol=1e-14 the lower product reads -125.52 dBm. Tighter settings
(reltol=1e-5, vntol=1e-10) move it by less than 0.01 dB and a 2.5 ps step
by less than 0.05 dB. Runs 2 to 5 printed the same two-tone values at
every level that was compared, and run 4 repeated run 3's single-tone
values. The single-tone gains of run 5 differ from run 3's by at most
0.02 dB.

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
     - 8.28 (code 63)
     - 8.77 (code 0)
     - -46.7
   * - slow_hot
     - 7.32 (code 63)
     - 7.91 (code 0)
     - -46.3
   * - slow_cold
     - 7.35 (code 63)
     - 7.80 (code 0)
     - -52.9
   * - fast_cold
     - 8.62 (code 63)
     - 9.06 (code 0)
     - -49.0

IIP3 falls toward code 63, where the tank's impedance and the gain to v_be
are highest. Every code clears the specification's -10 dBm by more than
17 dB at every corner. The figures come from the runs of `signoff run
signoff/novalna.toml` on this release, which wrote the parameter files.

At slow_cold and code 36, band 0's trimmed code, the model gives 7.98 dBm
at its peak (5.067 GHz) and 7.97 dBm at the band centre (the model bench's
row), against the transistors' 8.59 dBm above. The model reads 0.6 dB low
there. Its cubic term comes from one transistor two-tone run at code 32 and
-20 dBm per tone, just where the off drains reach the clamp (-0.31 V at -22
dBm and -0.41 V at -19 dBm per tone at code 36 above). The model's cubic
does not follow the clamp, which bends the transistors' products from
about -20 dBm per tone, nor the compression above the P1dB. Use it for the
small-signal intercept, and the transistor records above for drives near
the compression point.
