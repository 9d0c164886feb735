novalna datasheet
=================

novalna amplifies the 5 to 6 GHz WLAN band from a 50 ohm antenna path into
a mixer input of 2 kohm in parallel with 100 fF. The input device is a
common-base stage of three npn13G2 (Nx 10) at 4.5 mA. A cap_cmim divider
feeds a fraction k of the collector voltage back to the base, so the input
impedance is 1/gm + k*Zload and the gain from the source EMF is
Zload/(Rs + Zin). The tank inductor (1.965 nH, with 0.0915 nH of drawn loop in
series) resonates with the divider, the device's collector capacitance, the
mixer load through a 2 pF coupling capacitor and a 6-bit bank of 63
identical switched units. Trimming the bank moves the peak gain, the match
and the noise together. A low-gain mode, selected by the high_gain pin,
lowers the gain by 10.3 to 12.2 dB for strong signals and keeps the input
matched (see Gain modes).

The core, which holds every device but the two inductors, is drawn (see
Layout). Every figure in this document is from its extraction
(capacitance only) unless it says otherwise. The corner figures come from
the run `signoff run signoff/novalna.toml`, the core's range from `signoff
run signoff/novalna_core.toml`, the bank's figures from `signoff run
signoff/lna_bank.toml`, and the device and bias figures from `make
characterize` at typ on the schematic.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - rf_in
     - input
     - RF input at the emitter, 50 ohm. The board blocks DC, and the pin sits at about 20 mV.
   * - rf_out
     - output
     - to the mixer input through the 2 pF coupling cap_cmim
   * - code5 .. code0
     - input
     - bank code, 1.2 V CMOS, static. Code 0 turns every bit off and gives the highest frequency.
   * - high_gain
     - input
     - gain mode, 1.2 V CMOS. High selects high gain, low the low-gain mode. It may change between packets, and the gain settles within 36 ns. The same band codes serve both modes.
   * - iref
     - input
     - PTAT reference, 50 uA at 27 C, sunk by the chip's bias generator. The pin sits one PMOS Vsg below vdd.
   * - vdd
     - supply
     - 1.2 V plus or minus 5%, through the package
   * - vss
     - ground
     - ground and substrate

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Passives and HBT
   * - typ
     - tt
     - 1.2 V
     - 27 C
     - typical
   * - slow_hot
     - ss
     - 1.14 V
     - 85 C
     - wcs
   * - slow_cold
     - ss
     - 1.14 V
     - -40 C
     - wcs
   * - fast_cold
     - ff
     - 1.26 V
     - -40 C
     - bcs

Performance
-----------

Every row of the specification is judged at the four corners on the
extraction of the drawn core, by `signoff run signoff/novalna.toml`. Gain,
noise and S11 are taken after the production trim, which runs at 1.2 V and
27 C at each process corner. The codes are then held while the part is
measured at the corner's own supply and temperature, so the drift of a
shipped part counts against the band error. The margin is the worst
corner's distance from the limit. The source column says where each figure
comes from: the extracted core (transistors), or the real-number model with
its parameters from block runs on the extracted core at the same corner.

.. list-table::
   :header-rows: 1
   :widths: 30 10 8 8 8 8 8 20

   * - Row
     - Limit
     - typ
     - slow_hot
     - slow_cold
     - fast_cold
     - Margin
     - Source
   * - gain, least at a band centre (dB)
     - at least 11
     - 11.78
     - 11.39
     - 11.78
     - 12.00
     - 0.39
     - extracted, trim bench
   * - noise figure, greatest at a band centre (dB)
     - at most 4.5
     - 1.91
     - 2.51
     - 1.65
     - 1.38
     - 1.99
     - extracted, trim bench
   * - S11, greatest across a band (dB)
     - at most -9
     - -11.94
     - -11.61
     - -11.49
     - -11.91
     - 2.49
     - extracted, trim bench
   * - band error after trim, greatest (MHz)
     - at most 40
     - 9.8
     - 30.2
     - 26.0
     - 27.1
     - 9.8
     - extracted, trim bench
   * - band error before trim, greatest (MHz)
     - printed
     - 532
     - 682
     - 658
     - 373
     -
     - extracted, trim bench
   * - code 0 at the tester's 1.2 V and 27 C (GHz)
     - at least 6.18 at slow_hot (own row)
     - 6.28
     - 6.17
     - 6.17
     - 6.38
     - -0.01, out of reach
     - extracted, trim bench
   * - code 63 at the tester's 1.2 V and 27 C (GHz)
     - at most 4.85 at fast_cold (own row)
     - 4.73
     - 4.59
     - 4.59
     - 4.89
     - -0.04, out of reach
     - extracted, trim bench
   * - Rollett K, least from 0.1 to 20 GHz over every code in both modes
     - above 1
     - 1.40
     - 1.42
     - 1.39
     - 1.38
     - 0.38
     - extracted, stability bench
   * - abs(delta), greatest from 0.1 to 20 GHz over every code in both modes
     - below 1
     - 0.80
     - 0.78
     - 0.80
     - 0.82
     - 0.18
     - extracted, stability bench
   * - transient gain after power-up, at the code 32 peak (dB)
     - at least 11
     - 12.14
     - 11.58
     - 11.95
     - 12.49
     - 0.58
     - extracted, tran bench
   * - idle supply current (mA)
     - at most 6 at typ
     - 5.01
     - 5.66
     -
     -
     - 0.99
     - extracted, tran bench
   * - start-up (ns)
     - at most 1000
     - 271
     - 270
     - 300
     - 282
     - 700
     - extracted, tran bench
   * - model peak against the transistors, greatest over 64 codes (MHz)
     - at most 25
     - 12.9
     - 12.0
     - 12.8
     - 14.0
     - 11.0
     - model against extracted, model bench
   * - IIP3 of the model, cubic term at code 32 alone, least over the trimmed band centres (dBm)
     - at least -10
     - 8.78
     - 8.40
     - 8.03
     - 8.65
     - 18.0
     - model, cubic term from the extracted core, model bench
   * - production fit against the sweep maximum (MHz)
     - at most 7
     - 2.8
     - 3.0
     - 3.0
     - 2.5
     - 4.0
     - extracted, trim bench
   * - gain step, least over codes 0, 16, 32, 48 and 63 (dB)
     - at least 10
     - 10.77
     - 10.35
     - 10.66
     - 11.01
     - 0.35
     - extracted, mode bench
   * - gain step, greatest over the same codes (dB)
     - at most 14
     - 12.16
     - 12.05
     - 12.20
     - 12.19
     - 1.80
     - extracted, mode bench
   * - low-gain S11, greatest across 125 MHz at each peak (dB)
     - at most -10
     - -14.27
     - -12.76
     - -13.11
     - -16.18
     - 2.76
     - extracted, mode bench
   * - low-gain noise figure, greatest at the peaks (dB)
     - at most 6
     - 5.23
     - 6.30
     - 4.40
     - 4.25
     - -0.30, out of reach
     - extracted, mode bench
   * - mode settling, longer of the two edges (ns)
     - at most 100
     - 27.9
     - 23.1
     - 35.3
     - 30.1
     - 64.7
     - extracted, mode_tran bench
   * - core peak at code 0, corner's own supply and temperature (GHz)
     - at least 6.00
     -
     - 6.14
     -
     -
     - 0.14
     - extracted, core_range bench of signoff/novalna_core.toml
   * - bank C(0) at 5 GHz (fF)
     - at most 123
     - 104.0
     - 107.8
     -
     - 100.6
     - 15.2
     - extracted bank, bank bench of signoff/lna_bank.toml
   * - bank Q at 5 GHz, every unit on
     - at least 12
     - 14.40
     - 10.35
     -
     - 18.95
     - -1.65, out of reach
     - extracted bank, bank bench of signoff/lna_bank.toml

Of the stretch rows at typ, the noise figure is met (1.91 dB against 3.3 dB)
and S11 is missed: -11.94 dB against -12 dB, where the first drawn core gave
-12.09 dB. It stands in signoff/pending. The core's and the bank's own
configurations run at typ, slow_hot and fast_cold only. The supply current
follows iref, which is PTAT, so it is 5.7 mA at 85 C, and the row of 6 mA
holds at 1.2 V and 27 C.

The band error before trim is taken against the band table that `make trim`
writes from the typical schematic of the core with no wiring at all, so it
shows how far the drawn core pulls the band plan: about 9% in frequency.

Mismatch
~~~~~~~~

Eight fixed-seed mismatch samples of the trim bench at typ give:

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Spread over eight samples
   * - band error after trim (MHz)
     - at most 40
     - 8.3 to 16.4
   * - gain (dB)
     - at least 11
     - 11.53 to 11.93
   * - S11 (dB)
     - at most -9
     - -12.82 to -11.23
   * - noise figure (dB)
     - at most 4.5
     - 1.86 to 1.94

Curves
~~~~~~

The curves are from the extracted compact core at typ in high gain, with the
codes that its trim chose (44, 38, 32, 27, 22, 17, 13 and 9 for bands 0 to
7), drawn by `make plots` after a `signoff run signoff/novalna.toml` of this
release. Low-gain curves are not drawn yet. The thick part of
each curve is its own band. `make plots` draws them after `make signoff`.

.. image:: plots/gain.png

.. image:: plots/s11.png

.. image:: plots/nf.png

Linearity
~~~~~~~~~

IIP3 is judged on the model, at each band centre with its trimmed code,
with the model's cubic term taken from a transistor two-tone run of the
extracted core at code 32 alone, at the same corner. At every other code
the model's IIP3 follows only the gain. The least is 8.03 dBm at slow_cold,
where the input device has only about 0.25 V of Vcb. The plot shows the
model's two-tone sweep at typ in the band with the least IIP3.

Note that the model's figures are no bound on the chip's IIP3 at the top
band. On the transistors the upper third-order product grows towards the
low codes, so at band 7 the chip's IIP3 falls below the model's figure.

.. image:: plots/iip3.png

The transistor records at slow_cold (`make linearity`, doc/linearity.rst)
give an IIP3 of 8.59 dBm in band 0, 0.6 dB above the model, and an input
1 dB compression point of -5.4 dBm in band 0 and -6.3 dBm in band 7. Above
about -20 dBm per tone the tank swing takes the drains of the off bank
units below -0.3 V, where their junctions to the substrate conduct and
clamp them near -0.44 V. The gain holds to within 0.2 dB up to -8 dBm, but
the third-order products rise faster than a slope of 3 from about -13 dBm
per tone. Once the junctions conduct, the off drains also charge up, to
2.5 V at -1 dBm per tone, so an off switch then sees about twice the supply
from drain to gate. The model does not hold the clamp, so use the
transistor records for drives above -20 dBm. Over every code and corner the
model's IIP3 lies between 7.7 and 10.8 dBm (`make linearity-model`, on the
model bench's parameter files, doc/linearity.rst), with the cubic term of
code 32 at every code, so this range is the model's and not the chip's.

Gain modes
----------

In high gain (high_gain at 1.2 V) S1, an sg13_lv_nmos of 120 um, grounds
C2b (0.77 pF) and the divider sets k near 0.07. In low gain S1 is off, and
only its off capacitance and the base wiring (19 fF) stay between the base
and ground, so k rises to about 0.4. The device's own input
impedance 1/gm + k*Zload then rises to about 150 ohm, and a shunt of Rsh
(100 ohm of rppd) and S2 (w 40 um, 15 ohm) at rf_in brings the match back.
The gain from the EMF falls to Zload/(2 Zd), about 1 dB, nearly independent
of the tank, so the same band codes serve both modes. The low-gain peak
sits above the high-gain one, by an amount that falls as the code rises. One inverter drives S2, and
S1's gate is fed through its own 20 kohm rppd, so the pin's driver neither
loads C2b nor adds its noise. A 40 kohm rppd from S1's drain to the
inverter's output holds the drain at 0 V in high gain and at vdd in low
gain. The reverse bias takes about a fifth off S1's off capacitance, which
pays for the wider S1 in the step, and its Ron of about 5.2 ohm at typ
drifts less with temperature than the 6.2 ohm of the earlier 100 um S1.
Neither mode draws DC current of its own.

The main base feed is 10 kohm and the replica's 100 kohm. In low gain the
base node carries only about 90 fF, so the feed's noise current and the
base shot noise are a large part of the noise figure. A larger feed would
help, but the base current then drops too much voltage for the PMOS mirror,
which keeps 0.18 V at slow_hot and 0.22 V at slow_cold (mirror_headroom_v,
tran bench).

The mode bench (benches/mode.sp) finds the high-gain peak of codes 0, 16,
32, 48 and 63 and takes the step, the low-gain S11 across the 125 MHz
centred on each peak and the low-gain noise figure at each peak. The
mode_tran bench (benches/mode_tran.sp) starts from the high-gain operating
point with a -30 dBm tone at the code 32 peak, toggles high_gain to low gain
at 20 ns and back 200 ns later, and times each edge until the amplitude of
every tone period stays within 0.5 dB of its final value, the mean of the
state's last 20 periods. Low gain lasts about four time constants of the
drain hold, which charges C2b's node to vdd with a time constant of about
45 ns. The return to high gain is the slow edge: the held drain steps C2b's
node by the supply, which kicks the base, and the bias takes 23 to 35 ns to
recover. Figures are from `signoff run signoff/novalna.toml`, on the
extracted core.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - typ
     - slow_hot
     - slow_cold
     - fast_cold
   * - step, least (dB)
     - at least 10
     - 10.77
     - 10.35
     - 10.66
     - 11.01
   * - step, greatest (dB)
     - at most 14
     - 12.16
     - 12.05
     - 12.20
     - 12.19
   * - low-gain S11 (dB)
     - at most -10
     - -14.27
     - -12.76
     - -13.11
     - -16.18
   * - low-gain noise figure (dB)
     - at most 6
     - 5.23
     - 6.30
     - 4.40
     - 4.25
   * - settling after an edge of high_gain (ns)
     - at most 100
     - 27.9
     - 23.1
     - 35.3
     - 30.1

The low-gain noise figure misses its 6 dB at slow_hot by 0.30 dB. At 85 C
every change that lowers it (a larger Rsh, more capacitance at the base, a
larger hold resistor) lowers the step by about as much, and the step keeps
0.35 dB over its 10 dB there: on the compact core a 4.4 um Rsh gave 6.02 dB
with the step at 10.05 dB (mode bench at slow_hot). Four attempts are
recorded in doc/attempts, and the row stands in signoff/pending. The
high-gain noise figure pays for S1's Ron with about 0.5 dB at slow_hot
(2.51 dB against 2.02 dB before the mode was added). The low-gain figures
at the crossings are in doc/crossings.rst.

The model has no mode input yet, so its parameters and rows describe high
gain, and the low-gain linearity is not recorded. Both stand in
signoff/pending.

Input device
------------

Bench npn_char runs one npn13G2 of Nx 10 in common emitter at 5.5 GHz and
extracts its noise parameters from .noise at several source impedances.
Jc,opt is 0.072 mA per emitter with an NFmin of 0.67 dB and an Rs,opt of
399 ohm. Rs,opt of 50 ohm would take about 80 emitters and 5.8 mA at that density,
which leaves no room in the 6 mA row for the bias, and their 150 fF of Cmu
would leave no tuning range. The 30 emitters of lna_input are as many as
the 70 fF collector budget allows, and they run at 0.15 mA each (4.5 mA),
2.1 times Jc,opt, so that 1/gm is near 6 ohm and the feedback term k*Zload
sets most of Zin. NFmin there is 0.69 dB against 0.67 dB at Jc,opt, and
Rs,opt of the array is 149 ohm. The feedback sets Zin, not the noise match,
so the cost of the mismatch is paid in noise figure, which is 1.6 dB at typ.

Bank
----

A bank unit is a cap_cmim of 1.75 um square in series with one
sg13_lv_nmos finger of 1.5 um by 0.13 um, whose gate is fed from the code
pin through a short rppd. Bit i holds 2^i units, so every parasitic scales
with the bit. The drain has no bias resistor. The switch's own channel
holds it at 0 V, because an rppd pull-up either loads the off unit or adds
several femtofarads to its drain (doc/failures.rst). A unit draws no DC
current in either state. The unbiased drain bounds the large-signal range,
because the off switch starts to conduct when its drain swings below about
-0.4 V.

On the extraction of the drawn bank, with rf_out at AC ground and the
coupling capacitor's own transfer capacitance taken out, every unit on
gives 360 fF at a Q of 14.4 at 5 GHz at typ, and every unit off gives
104 fF. The schematic gives 305 and 72 fF, so the drawing adds about 32 fF
at code 0. The bank's row
holds C(0) to 123 fF, the value at which code 0 of the drawn core would fall
to the 6.00 GHz of the range row at slow_hot. Its Q falls to 10.35 at
slow_hot, below the budget of 12. For this switch, Q*(Con/Coff - 1) of a
unit is bounded by 1/(w Ron Cx), about 33 at slow_hot, so a Q of 12 and the
range cannot both hold. The gain at slow_hot still clears its row by
0.39 dB.

Each unit's drain carries 1.40 fF of extracted wiring on average (1.50 fF at
most, `make wiring`) against the plan's 0.15 fF: 0.45 fF on average to the
tank (0.75 fF at most) and 0.95 fF to everything else. Only the part that
differs between bits bends C(code). The bank bench prints that bend over
all 64 codes: the greatest departure from the line through codes 0 and 63 is
0.68 of a code step at typ (bank_inl_codes) on the redrawn array, against
0.44 on the first drawn core. To meet the drain budget would take a
top-plate connection no larger than the via and a switch whose drain contact
sits under the plate, which the kit's generators do not draw.

The bits' weights were read from the peaks of all 64 codes on the extracted
core (model bench at typ and slow_hot), by a least-squares fit of 1/f^2 to
the six bits plus a term in the square of the code, which takes the smooth
bow out. Per unit and against bit 5, bits 0 to 5 weigh 0.953, 1.019, 0.992,
1.010, 0.998 and 1.000 at typ (0.956, 1.017, 0.993, 1.009, 0.998 and 1.000 at
slow_hot). Bits 4 and 5 fill whole columns, and bits 0 to 3 share the two
outer ones, whose slots are not alike: a unit at the bottom of the west
column steps 4.5% light, because its plate's fringe reaches vss, and one in
the top row or above the dummy 5 to 7% heavy, because it faces the landing
dummies' TopMetal1 on the tank. A drawing with bits 0 and 1 in the middle
of the east column and bits 2 and 3 each on light and heavy slots brought
every weight within 0.3% and left C(0) and the unit step unchanged, but it
was not taken (doc/failures.rst).

Bias
----

A PMOS mirror multiplies iref by nine into a replica npn13G2 of Nx 3 at the
same current density as the input device. The replica's base feed and
emitter resistor are ten times the input device's base feed and the choke's
DC resistance, so the input device runs at ten times the replica current.
The bias block draws 0.504 mA with iref at typ (`make characterize` on the
release before the feeds were raised). The input device's base feed is
10 kohm (see Gain modes), and it sits beside the input row, so that the long
route to the bias block carries the replica's DC node rather than the base. A 10 pF bypass (lna_bypass)
holds the tank's supply return at RF ground, and a 20 pF leg through 10 ohm
damps the package resonance.

Production trim
---------------

The procedure first sweeps each of codes 10 and 42 over the tester's range
(3.5 to 8 GHz, 46 points), because a die pulled by layout and process can
sit 0.5 GHz or more from its nominal peak. It then asks for a 41-point gain
sweep of plus or minus 0.5 GHz around the coarse maximum, fits
1/abs(G)^2 to A f^2 + B + C/f^2 by least squares, which is exact for a
parallel tank, and takes the peak at (C/A)^(1/4). A line
1/f^2 = a + b*code through the two peaks gives each band's code, rounded and
clamped to 0 and 63, and its predicted residual. The part is rejected when
its coarse maximum sits at an end of the tester's range, when a residual
exceeds 40 MHz, when b has the wrong sign, or when the tester data are
missing, garbled or not finite. The tester stand-in never resets its ngspice
session, because a reset restores the header's temperature, and it checks
the temperature of every analysis against the one it set.

The nominal band table (benches/nominal_table.tcl, written by `make trim` from
the typical schematic of the core with no wiring) holds the codes 63, 58,
52, 47, 42, 37, 32 and 28 for bands 0 to 7.

The two trim codes are 10 and 42. The specification fixes two codes and a
1/f^2 line, not which two. On the compact core the peaks of codes 12 to 47
lie up to 12 MHz below the line through codes 8 and 56, and code 0 about
20 MHz above it, at every corner (the peak of each code against that line,
from a scan of all 64 codes at the tester's conditions on the extraction,
run with a copy of the trim bench). With codes 8 and 56 every band at
slow_hot sat on the low side of its centre before any drift, and the band
error reached 49.8 MHz there (trim bench at slow_hot). Code 10 is among the
codes that band 7 takes at the four corners (6 to 13), and the line through
10 and 42 follows the curve within -4 to +6 MHz over codes 12 to 46, where
most bands land, and bends up to +10 MHz at code 6 and +13 MHz at code 52.
At code 6, band 7's code at slow_hot, the bend sets the band high against
the hot drift; at code 52, band 0's code at fast_cold, it adds to the cold
drift, which is about 12 MHz at that end of the bank. Beyond the
pair the tester's error grows: at code 52, the highest band code at
fast_cold, up to 1.6 times its value at a measured code.

The bank's bit weights add to that pattern (see Bank), but a drawing with
binary weights gave a worse band error, 44.4 MHz over the mismatch samples
at slow_hot, and fitting on codes 10 and 33 or 13 and 46 chose the same band
codes (doc/failures.rst). The pair therefore stays at 10 and 42. The model
bench prints each single-bit code's step in 1/f^2 per unit against the mean
slope (bit0_step to bit5_step), 1.03, 1.12, 1.07, 1.06, 1.05 and 1.02 at
typ. They carry the bow as well as the weights.

.. list-table:: Band error after trim, Lt 1.965 nH, codes 10 and 42 (nominal die and drift: trim bench of `signoff run signoff/novalna.toml`; samples: at typ the same run, at the other corners `signoff sim signoff/novalna.toml trim --corner CORNER`)
   :header-rows: 1

   * - Corner
     - Band error (MHz)
     - Over eight mismatch samples (MHz)
     - Drift from 27 C and 1.2 V, largest band (MHz)
   * - typ
     - 9.8
     - 8.3 to 16.4
     - 0
   * - slow_hot
     - 30.2
     - 23.8 to 33.4
     - 27.0
   * - slow_cold
     - 26.0
     - 16.5 to 38.8
     - 11.6
   * - fast_cold
     - 27.1
     - 24.6 to 30.8
     - 18.6

The trim bench also runs at the six diagonals of the supply-temperature box
in `make crossings`, with rows of the crossings configuration that hold the
40 MHz there and print the 34 MHz aim. The worst is 37.7 MHz at ss, -40 C
and 1.26 V, with 24.0 MHz of drift, and doc/crossings.rst gives each one.
The least margin of the band error row is therefore 1.2 MHz, on the worst
mismatch sample at slow_cold, and 2.3 MHz on a nominal die at the diagonals.

.. list-table:: Error budget of the band error row at 40 MHz, on the extraction
   :header-rows: 1

   * - Term
     - Allowance
     - Seen
   * - half a code step at the top band
     - 17 MHz
     - up to about 20 MHz (steps of 27 to 39 MHz over codes 4 to 14)
   * - bow of 1/f^2 against the code
     - 8 MHz
     - against codes 10 and 42, -4 to +6 MHz over codes 12 to 46 and up to +10 MHz at code 6 and +13 MHz at code 52 (against 8 and 56: up to -12 MHz over codes 12 to 47)
   * - mismatch
     - 8 MHz
     - up to 12.7 MHz more than the nominal die over eight samples (slow_cold)
   * - drift from the trim conditions
     - 5 MHz
     - up to 27.0 MHz at slow_hot and 24.0 MHz at the diagonals
   * - bias of the peak fit
     - 2 MHz
     - up to 3.0 MHz at slow_hot

The row holds only because the terms do not add at one band. Where the band
centres fall between codes decides how they add, so a small change of Lt
moves the worst band error by several MHz: over 1.95 to 1.97 nH in 5 pH
steps, the worst over the corners, the diagonals and the slow_hot samples
was 44.7, 42.9, 41.1, 37.7 and 40.2 MHz with this core, and Lt is 1.965 nH
(trim bench on copies of the project at each value).

Drift
~~~~~

The trim runs at the tester's 27 C and 1.2 V and the codes are then held, so
every band moves with the peak's drift to the die's own temperature and
supply. The drift bench holds one block at a time at 27 C, through each
device's dtemp (trise for the PSP and r3_cmc models, which ignore dtemp, and
the kit's transit-time factor for the HBT, whose tf follows the circuit
temperature whatever its dtemp), while the rest runs at -40 or 85 C. A block's
part is the whole drift less the drift with that block held. Holding every
block leaves no shift, so no device with a temperature term is missed.

.. list-table:: Drift of the code 32 peak from 27 C and 1.2 V, typical schematic, high gain (`signoff sim crossings/novalna_crossings.toml drift --corner typ --schematic`, peak 5.8196 GHz)
   :header-rows: 1

   * - Case
     - -40 C (MHz)
     - 85 C (MHz)
   * - whole circuit at 1.2 V
     - +13.99
     - -14.99
   * - part of S1 (its Ron, 5.6, 6.2 and 7.0 ohm at -40, 27 and 85 C)
     - +3.80
     - -4.79
   * - part of the iref's PTAT slope (input current 3.53, 4.50 and 5.34 mA)
     - +3.43
     - -3.19
   * - part of the bank (its off switches' drain capacitance)
     - +2.82
     - -3.46
   * - part of the input devices with the replica
     - +1.65
     - -2.73
   * - part of the chip pin's ESD pair
     - +1.40
     - -1.01
   * - part of the rest of the bias
     - +0.35
     - -0.28
   * - part of the HBTs' transit time alone
     - -0.33
     - +0.27
   * - part of the rest of lna_mode, the divider and the inductors
     - -0.09
     - +0.11

.. list-table:: Drift of the code 32 peak with the supply, same run
   :header-rows: 1

   * - Case
     - Shift (MHz)
   * - 1.14 V at 27 C
     - -6.25
   * - 1.26 V at 27 C
     - +5.54
   * - -40 C at 1.26 V
     - +19.29
   * - 85 C at 1.14 V
     - -21.63

The parts add to +13.4 and -15.4 MHz, close to the whole. About half of the
supply term is the gate drive of S1 and of the bank's on switches, which
follow vdd, and the rest is the input devices' Ccb, since their Vcb is 0.31,
0.37 and 0.43 V at 1.14, 1.2 and 1.26 V (side runs on the same netlist).
Holding the input devices alone, or the bias alone, breaks the replica's
tracking and moves the input current, so those two are held together. The
same run at slow_hot gives the same shares within 0.2 MHz.

The table was taken with the earlier 100 um S1 and Lt 1.96 nH. With the
120 um S1, its drain held at vdd in low gain, and Lt 1.965 nH, the same run
gives +13.37 and -14.23 MHz at -40 and 85 C, S1's part +3.17 and -3.99 MHz,
-5.77 and +5.15 MHz for the supply, and +18.29 and -20.36 MHz at the
diagonals. On the extraction the drift is larger at the low codes, where
the input devices' capacitance is the larger share of the tank, and it
reaches 27.0 MHz at slow_hot at band 7 and 21 to 24 MHz at the other
diagonals (trim bench), against the 15 MHz that the plan gives it. Three
attempts to bring it down are recorded in doc/attempts/drift_1.txt to
drift_3.txt. The wider S1 is the first, and it took about 1.6 MHz off. A
gate drive for S1 that rises with temperature would halve the drift at
code 32 on the schematic, but it needs a reference that the macro does not
have.

Real-number model
-----------------

model/novalna_model.sv is a SystemVerilog model of the macro for chip
simulations. It covers gain, noise and cubic distortion at every code. It
works on the complex envelope of the RF signal about a carrier that you set,
one sample a rising edge of clk, and evaluates the macro's linear response at
the carrier from the equations of the circuit. Across a 20 to 40 MHz channel
the gain of the tank changes by less than 0.01 dB, which the model leaves
out.

.. list-table::
   :header-rows: 1

   * - Port
     - Type
     - Description
   * - clk
     - logic
     - one envelope sample a rising edge
   * - carrier_hz
     - real
     - the carrier in Hz, within the model's band of 3.5 to 7.5 GHz; 0 keeps the output at 0
   * - code
     - logic [5:0]
     - the bank code, as on the pins
   * - emf_i, emf_q
     - real
     - the peak EMF of the 50 ohm source, as a complex envelope (not the pin voltage)
   * - out_i, out_q
     - real
     - the peak voltage at the mixer input, as a complex envelope

.. list-table::
   :header-rows: 1

   * - Parameter
     - Default
     - Description
   * - SAMPLE_RATE
     - 1e9
     - envelope sample rate in Hz, which sets the bandwidth of the noise
   * - SEED
     - 1
     - seed of the noise generator
   * - NOISE
     - 1
     - 0 turns the noise off

The model reads its parameters from the file that you name with
`+novalna_parameters=FILE`. The model bench writes that file,
novalna_model.par, into its run folder at each corner, for example
build/signoff/novalna/spec/model/slow_hot/novalna_model.par after `make
signoff`. Take the file of the corner that you simulate, because nothing in
it carries over between corners. A missing, garbled or truncated file stops
the simulation with $fatal.

The model solves, at the carrier, the tank made of Lt (with its Rdc, the Rp
that sets Q = 10 at 5.5 GHz, its end capacitances and the 0.0915 nH of drawn
loop in series) returned through the measured impedance of the core's
supply decoupling, the fixed admittance of the core at code 0, and the
complex admittance that each bit adds when it is on. With ye and gm the
core's input and forward admittances and k its feedback ratio, Zin = 1/ye +
(gm/ye) k Zload, which is 1/gm + k Zload, and the gain from the source EMF
is n gm Zload/(1 + gm k Zload) times the emitter's share of the EMF, where
the board's DC block, the ESD pair and the choke load the source. n is the
coupling from the tank to the mixer input. Every one of these admittances
comes from AC runs of the extracted core at the corner, and the inductor
values from circuits/novalna.spice.

The cubic term acts on the device's v_be as v_be (1 + 3/4 (a3/a1)
abs(v_be)^2), with a3/a1 taken from one transistor two-tone run of the
extracted core at -20 dBm per tone at code 32. It is -35 per V^2 at typ,
-42 at slow_hot, -51 at slow_cold and -37 at fast_cold. Above the amplitude
where the cubic's slope reaches zero, the output is held, so a large input
saturates. That output
above the 1 dB compression point is an estimate, because the circuit's own
large-signal limits (the off switches' drains and the collector's headroom)
are not in the model.

The noise is a seeded Gaussian EMF added at the input, sized for the noise
factor that the same network gives from the collector's shot noise and the
thermal noise of the tank's loss and of the choke and the ESD pair. The
base's shot noise and resistance and S1's channel noise are not counted, so
the model's noise figure is an estimate: at code 32 the model bench reads
1.23 dB against the transistors' 1.95 dB at typ, and 1.61 against 2.57 dB at
slow_hot. Use the transistors'
figure, not the model's, to judge a noise budget.

In the model bench of `signoff run signoff/novalna.toml`, against the
transistors of the extracted core, the model's peak-gain frequency agrees
within 13.9 MHz at every code and corner (fast_cold; 7.1 MHz on the first
drawn core), and its gain at code 32 within 0.06 dB. On the first drawn core
about 7 MHz of the error was the supply's swing, which the tank current
makes on the core's vdd and which reaches the core's bias, and which a model
of the emitter and the collector alone cannot hold; what the compact core
adds to it has not been traced. The residual of the transistors' peaks from
the line through the trim codes 10 and 42 is at most 23.1 MHz over all 64
codes (slow_cold), the largest at the ends of the bank, outside the codes
that the bands use.

.. image:: plots/model_error.png

To see the model's response at one code, run Icarus with the model's
testbench::

    iverilog -g2012 -o novalna_model.vvp model/novalna_model.sv model/novalna_model_tb.sv
    echo "32 5.3e9" > tones.job
    vvp -n novalna_model.vvp +mode=tones +job=tones.job +out=tones.out \
        +novalna_parameters=build/signoff/novalna/spec/model/typ/novalna_model.par

Each line of tones.out gives the code, the frequency, the gain from the EMF
in dB, the gain to v_be in dB and the noise figure in dB.

Layout
------

.. image:: plots/layout.png

The core, novalna_core, is 179 by 193 um (34,547 um2, the area figure of
`signoff run signoff/novalna_core.toml`, against the plan's 0.035 mm2). It
is drawn in Magic from the kit's generators, with the npn13G2 devices taken
from the kit's KLayout PCell, one script a block: layout/lna_input.tcl,
lna_divider.tcl, lna_mode.tcl, lna_bank.tcl and lna_bias.tcl each draw their
block's devices, its matching and its pins, and layout/novalna_core.tcl
places them, wires them, labels the ports, and writes the tank loop's path
and the LEF abstract. `make layout` writes build/layout/novalna_core.gds,
lna_bank.gds and novalna_core.lef. DRC and LVS are clean for the core and
the bank (`signoff run signoff/novalna_core.toml` and
`signoff/lna_bank.toml`), and the core's lef check passes.

.. list-table:: Pins of novalna_core, as in build/layout/novalna_core.lef (CLASS BLOCK, each pin on its own metal, the rest of each layer an obstruction)
   :header-rows: 1

   * - Port
     - Layer
     - Place (um from the lower left corner)
   * - rf_in
     - TopMetal1
     - left edge, y 37.8 to 47.8
   * - tank
     - TopMetal2
     - left edge, y 55 to 60
   * - vdd
     - TopMetal2
     - left edge, y 65 to 73
   * - iref
     - Metal4
     - left edge, y 124.1 to 124.9
   * - vss
     - Metal5
     - bottom edge, x 36 to 40
   * - high_gain
     - Metal2
     - bottom edge, x 54.0 to 54.2
   * - code0 .. code5
     - Metal2
     - bottom edge, x 82.0 to 85.2 in steps of 0.6
   * - rf_out
     - TopMetal1
     - bottom edge, x 148.2 to 149.84

The left edge faces Lt and Le, with the tank, vdd and rf_in ports beside one
another. The input row (the three input devices, the bias replica and a
dummy npn) sits at that edge from y 28 up. Below it lie the divider, C1 under
the row and C2b in the lower left corner, and the mode row: S1 against C2b's
plate with its drain contacted in the middle of each strip only, S1's gate
and hold resistors along the bottom edge, and Rsh, S2 and the inverter
between C2b and the input row. The main base feed lies along the input row between S1
and the devices, its base end at the base riser under C1, so that the long
route to the bias band carries the replica's node, not the base. The bank
stands to the right of both rows, each bit's units in one contiguous block
mirrored about the array's centre with dummies around it, its tank bar along
the top over a row of landing dummies, and its vss strap and rail returns
above the bar. The bias band runs across the whole top: the supply bypass
and the damped decap as six MIM strips, the two bypass strips over the bank,
and the PMOS mirror in eight interdigitated rows under the damped strips,
with its rppd feeds and 16 dummies.

Magic extracts no inductance, so the drawn tank loop is computed. The
layout script writes the path of the tank current, from the tank port along
the TopMetal2 lead and the bank's bar, down the bank's units and up its vss
rails, through the bypass plates over the bank and back on the bias band's
TopMetal2 vdd strip to the vdd port, as straight segments with their widths,
thicknesses and heights (build/layout/novalna_core.loop). `make loop` sums
the segments' partial self and mutual inductances and prints loop_nh =
0.0915 over 266 um of path (152 pH of self inductance and -60 pH of
mutuals). That figure is simulated in series with Lt, which is 1.965 nH
(see Production trim). The loop misses the plan's 100 um of
perimeter: closing it there needs the bank at the RF edge beside Lt's port,
with the bypass between the tank and vdd ports, and this floorplan puts the
input row there instead. The item stands in signoff/pending.

.. list-table:: Extracted wiring against the plan's budgets (`make wiring` on the extraction of `signoff run signoff/novalna_core.toml`)
   :header-rows: 1

   * - Net
     - Budget
     - Extracted
   * - tank, beyond the devices
     - about 70 fF
     - 82.8 fF (32.6 to vss, 6.8 to rf_out, 4.8 to vdd, 4.8 to rf_in)
   * - one bank unit's drain, in all
     - 0.15 fF
     - 1.40 fF on average, 1.50 fF at most
   * - one bank unit's drain, to the tank
     -
     - 0.45 fF on average, 0.75 fF at most
   * - one bank unit's drain, to everything else
     -
     - 0.95 fF on average, 1.06 fF at most
   * - base
     - 10 fF
     - 17.5 fF (1.9 fF of it across C2b)
   * - rf_in
     - 20 fF
     - 19.9 fF
   * - tank loop perimeter
     - 100 um
     - 266 um (0.0915 nH)

The base misses its budget by 7.5 fF. About 8.6 fF is the input devices' own
base metal, and the rest is C2b's plate edge, the base riser and C1's plate,
which the divider and the feed's base end share. In low gain it adds to S1's
off capacitance. The tank misses its budget by 12.8 fF and the drains theirs
by a factor of ten; the drains' coupling to the tank is part of C(63) and
widens the range, while the rest adds to the off units. Each of these stands
in signoff/pending. Resistance is not extracted. The tank lead is 5 um wide
on TopMetal2 (0.011 ohm per square) over about 59 um, 11.8 squares or about
0.13 ohm in series with Lt. Lt's own series loss at Q 10 is
2 pi x 5.5 GHz x 1.965 nH / 10, about 6.8 ohm, so the lead lowers the tank's
Q by about 2%, which no simulation here includes; the bank's bar, the vdd
strip and the bypass add to it.

The project's own rule script (measure/layout_rules.py, `make layout-rules`) measures
LU.b and the wide-metal spacing rules on the core's GDS. Every N+ area outside
a well lies within 11 um of a substrate tie, and no wide-metal space is
short.

Known limits
------------

The bank's Q is 10.35 at slow_hot against its budget of 12, as described
under Bank, recorded out of reach after three attempts (doc/attempts); the
gain row that the budget serves is met. The low-gain noise figure is 6.30 dB
at slow_hot against 6 dB, recorded out of reach after four attempts. The
range rows of the project's own miss at both ends (code 0 at 6.17 GHz at
slow_hot against 6.18, code 63 at 4.89 GHz at fast_cold against 4.85),
recorded out of reach after three attempts, and a die 5% low still misses
the top band at slow_hot (doc/design_review.rst, R21). The tank loop, the
tank, the base and the bank drains are over the plan's wiring budgets (see
Layout). The gain row keeps 0.39 dB at slow_hot, and the band error row
1.2 MHz on the worst mismatch sample at slow_cold and 2.3 MHz at the
diagonals of supply and temperature, both thin. The drift of the trimmed
peaks, 21 to 27 MHz at band 7 at the diagonals against the plan's 15 MHz,
is the reason for the second, and the band error's aim of 34 MHz at the
diagonals is missed. S11 at typ misses its stretch row. The model has no mode input,
and the low-gain linearity is not recorded. Each of these stands in
signoff/pending.
Above about -20 dBm per tone the off bank switches' drains leave their rails
in high gain (down to -0.46 V and up to 2.5 V at slow_cold on the first drawn
core, doc/linearity.rst), which bends the
third-order products and stresses the switches. No row judges that stress,
and the low-gain mode is the part meant for such inputs, but its record is
not made yet.
