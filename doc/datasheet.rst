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
lowers the gain by 10.5 to 12.1 dB for strong signals and keeps the input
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
     - RF input at the emitter, 50 ohm. The board blocks DC, and the pin sits at about 45 mV.
   * - rf_out
     - output
     - to the mixer input through the 2 pF coupling cap_cmim
   * - code5 .. code0
     - input
     - bank code, 1.2 V CMOS, static. Code 0 turns every bit off and gives the highest frequency.
   * - high_gain
     - input
     - gain mode, 1.2 V CMOS. High selects high gain, low the low-gain mode. It may change between packets, and the gain settles within 35 ns. The same band codes serve both modes.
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
     - 12.06
     - 11.69
     - 11.97
     - 12.15
     - 0.69
     - extracted, trim bench
   * - noise figure, greatest at a band centre (dB)
     - at most 4.5
     - 2.29
     - 2.94
     - 2.10
     - 1.72
     - 1.56
     - extracted, trim bench
   * - S11, greatest across a band (dB)
     - at most -9
     - -11.76
     - -11.13
     - -10.66
     - -12.39
     - 1.66
     - extracted, trim bench
   * - band error after trim, greatest (MHz)
     - at most 40
     - 8.6
     - 25.6
     - 19.4
     - 24.9
     - 14.4
     - extracted, trim bench
   * - band error before trim, greatest (MHz)
     - printed
     - 550
     - 698
     - 686
     - 391
     -
     - extracted, trim bench
   * - code 0 at the tester's 1.2 V and 27 C (GHz)
     - at least 6.18 at slow_hot (own row)
     - 6.18
     - 6.07
     - 6.07
     - 6.30
     - -0.11, out of reach
     - extracted, trim bench
   * - code 63 at the tester's 1.2 V and 27 C (GHz)
     - at most 4.85 at fast_cold (own row)
     - 4.67
     - 4.53
     - 4.53
     - 4.83
     - 0.02
     - extracted, trim bench
   * - Rollett K, least from 0.1 to 20 GHz over every code in both modes
     - above 1
     - 1.34
     - 1.34
     - 1.32
     - 1.42
     - 0.32
     - extracted, stability bench
   * - abs(delta), greatest from 0.1 to 20 GHz over every code in both modes
     - below 1
     - 0.73
     - 0.67
     - 0.73
     - 0.75
     - 0.25
     - extracted, stability bench
   * - transient gain after power-up, at the code 32 peak (dB)
     - at least 11
     - 12.28
     - 11.76
     - 12.04
     - 12.51
     - 0.76
     - extracted, tran bench
   * - idle supply current (mA)
     - at most 6 at typ
     - 4.99
     - 5.73
     - 3.65
     - 3.48
     - 1.01
     - extracted, tran bench
   * - start-up (ns)
     - at most 1000
     - 274
     - 271
     - 302
     - 282
     - 698
     - extracted, tran bench
   * - model peak against the transistors, greatest over 64 codes (MHz)
     - at most 25
     - 12.5
     - 11.7
     - 12.1
     - 13.4
     - 11.6
     - model against extracted, model bench
   * - IIP3 of the model, cubic term at code 32 alone, least over the trimmed band centres (dBm)
     - at least -10
     - 8.42
     - 7.60
     - 7.31
     - 8.19
     - 17.3
     - model, cubic term from the extracted core, model bench
   * - production fit against the sweep maximum (MHz)
     - at most 7
     - 2.8
     - 3.1
     - 3.1
     - 2.6
     - 3.9
     - extracted, trim bench
   * - gain step, least over codes 0, 16, 32, 48 and 63 (dB)
     - at least 10
     - 10.86
     - 10.48
     - 10.72
     - 11.04
     - 0.48
     - extracted, mode bench
   * - gain step, greatest over the same codes (dB)
     - at most 14
     - 12.11
     - 12.01
     - 12.09
     - 12.08
     - 1.89
     - extracted, mode bench
   * - low-gain S11, greatest across 125 MHz at each peak (dB)
     - at most -10
     - -13.73
     - -12.44
     - -12.91
     - -15.20
     - 2.44
     - extracted, mode bench
   * - low-gain noise figure, greatest at the peaks (dB)
     - at most 6
     - 5.26
     - 6.34
     - 4.44
     - 4.32
     - -0.34, out of reach
     - extracted, mode bench
   * - mode settling, longer of the two edges (ns)
     - at most 100
     - 27.5
     - 22.6
     - 34.7
     - 28.4
     - 65.3
     - extracted, mode_tran bench
   * - core peak at code 0, corner's own supply and temperature (GHz)
     - at least 6.00
     -
     - 6.05
     -
     -
     - 0.05
     - extracted, core_range bench of signoff/novalna_core.toml
   * - bank C(0) at 5 GHz (fF)
     - at most 123
     - 103.0
     - 105.6
     -
     - 100.7
     - 17.4
     - extracted bank, bank bench of signoff/lna_bank.toml
   * - bank Q at 5 GHz, every unit on
     - at least 12
     - 16.54
     - 11.78
     -
     - 21.99
     - -0.22, out of reach
     - extracted bank, bank bench of signoff/lna_bank.toml

Of the stretch rows at typ, the noise figure is met (2.29 dB against 3.3 dB)
and S11 is missed: -11.76 dB against -12 dB, where the first drawn core gave
-12.09 dB. It stands in signoff/pending. The core's and the bank's own
configurations run at typ, slow_hot and fast_cold only. The supply current
follows iref, which is PTAT, and rises a little faster through the replica's
emitter resistor (see Bias), so it is 5.7 mA at slow_hot, and the row of
6 mA holds at 1.2 V and 27 C.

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
     - 10.0 to 19.7
   * - gain (dB)
     - at least 11
     - 11.86 to 12.28
   * - S11 (dB)
     - at most -9
     - -12.16 to -11.19
   * - noise figure (dB)
     - at most 4.5
     - 2.26 to 2.35

Curves
~~~~~~

The curves are from the extracted compact core at typ in high gain, with the
codes that its trim chose (40, 34, 29, 24, 19, 15, 11 and 7 for bands 0 to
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
the model's IIP3 follows only the gain. The least is 7.58 dBm at slow_cold,
where the input device has only about 0.24 V of Vcb (tran bench). The plot shows the
model's two-tone sweep at typ in the band with the least IIP3.

Note that the model's figures are no bound on the chip's IIP3 at the top
band. On the transistors the upper third-order product grows towards the
low codes, so at band 7 the chip's IIP3 falls below the model's figure.

.. image:: plots/iip3.png

The transistor records at slow_cold (`make linearity`, doc/linearity.rst)
give an IIP3 of 7.94 dBm in band 0, 0.6 dB above the model, and an input
1 dB compression point of -5.5 dBm in band 0 and -6.3 dBm in band 7. Above
about -20 dBm per tone the tank swing takes the drains of the off bank
units below -0.3 V, where their junctions to the substrate conduct and
clamp them near -0.44 V. The gain holds to within 0.2 dB up to -8 dBm, but
the third-order products rise faster than a slope of 3 from about -13 dBm
per tone. Once the junctions conduct, the off drains also charge up, to
2.5 V at -1 dBm per tone, so an off switch then sees about twice the supply
from drain to gate. The model does not hold the clamp, so use the
transistor records for drives above -20 dBm. Over every code and corner the
model's IIP3 lies between 7.4 and 9.0 dBm (`make linearity-model`, on the
model bench's parameter files, doc/linearity.rst), with the cubic term of
code 32 at every code, so this range is the model's and not the chip's.

Gain modes
----------

In high gain (high_gain at 1.2 V) S1, an sg13_lv_nmos of 120 um, grounds
C2b (0.77 pF) through 7 ohm of rhigh, and the divider sets k near 0.07. In
low gain S1 is off, and
only its off capacitance and the base wiring (19 fF) stay between the base
and ground, so k rises to about 0.4. The device's own input
impedance 1/gm + k*Zload then rises to about 150 ohm, and a shunt of Rsh
(100 ohm of rppd) and S2 (w 40 um, 15 ohm) at rf_in brings the match back.
The gain from the EMF falls to Zload/(2 Zd), about 1 dB, nearly independent
of the tank, so the same band codes serve both modes. At the four corners
the low-gain peak sits within 53 MHz of the high-gain one (-48 to +53 MHz
over codes 0, 16, 32, 48 and 63, mode bench), above it when cold and below
it at fast_cold. One inverter drives S2, and
S1's gate is fed through its own 20 kohm rppd, so the pin's driver neither
loads C2b nor adds its noise. A 40 kohm rppd from S1's drain to the
inverter's output holds the drain at 0 V in high gain and at vdd in low
gain. The reverse bias takes about a fifth off S1's off capacitance, which
pays for the wider S1 in the step. Its Ron of about 5.2 ohm at typ rises
with temperature and moves the tank's peak, because the resistance in
series with C2b makes the feedback reactive. The rhigh in S1's source falls
2300 ppm/K, from 8.2 ohm at -40 C to 6.1 ohm at 85 C, and more than cancels
that rise, so it takes part of the rest of the drift too (see Production
trim). The same reactive feedback adds about 8 ohm of inductive reactance
to the input at -40 C, which the 20 nH emitter choke offsets. Neither mode
draws DC current of its own.

The main base feed is 10 kohm and the replica's 100 kohm. In low gain the
base node carries only about 90 fF, so the feed's noise current and the
base shot noise are a large part of the noise figure. A larger feed would
help, but the base current then drops too much voltage for the PMOS mirror,
which keeps 0.15 V at slow_hot and 0.20 V at slow_cold (mirror_headroom_v,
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
     - 10.86
     - 10.48
     - 10.72
     - 11.04
   * - step, greatest (dB)
     - at most 14
     - 12.11
     - 12.01
     - 12.09
     - 12.08
   * - low-gain S11 (dB)
     - at most -10
     - -13.73
     - -12.44
     - -12.91
     - -15.20
   * - low-gain noise figure (dB)
     - at most 6
     - 5.26
     - 6.34
     - 4.44
     - 4.32
   * - settling after an edge of high_gain (ns)
     - at most 100
     - 27.5
     - 22.6
     - 34.7
     - 28.4

The low-gain noise figure misses its 6 dB at slow_hot by 0.34 dB. At 85 C
every change that lowers it (a larger Rsh, more capacitance at the base, a
larger hold resistor) lowers the step by about as much, and the step keeps
0.48 dB over its 10 dB there: on the compact core a 4.4 um Rsh gave 6.02 dB
with the step at 10.05 dB (mode bench at slow_hot). Four attempts are
recorded in doc/attempts, and the row stands in signoff/pending. The
high-gain noise figure pays for S1's Ron and its source resistor, whose
noise sits on the base like base resistance, with about 0.9 dB at slow_hot
(2.94 dB against 2.02 dB before the mode was added, and 2.51 dB before the
source resistor). The low-gain figures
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

A bank unit is a square cap_cmim in series with an sg13_lv_nmos switch of
two fingers (l 0.13 um) on a shared drain, whose gates are fed from the code
pin through a short rppd. Sharing the drain halves its junction, which is
most of an off unit's capacitance that changes with temperature. Bit i holds
2^i units. Each bit has its own unit, whose cap side and switch width scale
together, so that every unit has the same Q and the same ratio of on to off
capacitance.

.. list-table:: Bank units
   :header-rows: 1

   * - Bit
     - Units
     - cap_cmim side (um)
     - Switch width, two fingers (um)
   * - 0
     - 1
     - 1.69
     - 1.68
   * - 1
     - 2
     - 1.735
     - 1.77
   * - 2
     - 4
     - 1.725
     - 1.75
   * - 3
     - 8
     - 1.735
     - 1.77
   * - 4
     - 16
     - 1.745
     - 1.79
   * - 5
     - 32
     - 1.765
     - 1.83

The drain has no bias resistor. The switch's own channel holds it at 0 V,
because an rppd pull-up either loads the off unit or adds several
femtofarads to its drain (doc/failures.rst). A unit draws no DC current in
either state. The unbiased drain bounds the large-signal range, because the
off switch starts to conduct when its drain swings below about -0.4 V.

On the extraction of the drawn bank, with rf_out at AC ground and the
coupling capacitor's own transfer capacitance taken out, every unit on
gives 362 fF at a Q of 16.5 at 5 GHz at typ, and every unit off gives
103 fF (106 fF at slow_hot). The schematic gives 306 and 65 fF, so the
drawing adds about 38 fF at code 0. The bank's row holds C(0) to 123 fF, the
value at which code 0 of the drawn core would fall to the 6.00 GHz of the
range row at slow_hot. Its Q falls to 11.78 at slow_hot, below the budget of
12 (`signoff run signoff/lna_bank.toml`). For such a switch,
Q*(Con/Coff - 1) of a unit is bounded by 1/(w Ron Cx), where Cx is the off
switch's own capacitance, so Q trades against range: a switch of 2.0 um gave
13.23 at slow_hot and took code 0 of the core 48 MHz lower (trim bench on an
extraction of that drawing). The gain at slow_hot clears its row by
0.69 dB.

Each unit's drain carries 1.41 fF of extracted wiring on average (1.52 fF at
most, `make wiring`) against the plan's 0.15 fF: 0.44 fF on average to the
tank (0.75 fF at most) and 0.97 fF to everything else. Only the part that
differs between bits bends C(code). The bank bench prints that bend over
all 64 codes: the greatest departure from the line through codes 0 and 63 is
0.87 of a code step at typ (bank_inl_codes), because the unit sizes above
bend C(code) on purpose so that the peaks follow the trim line. To meet the
drain budget would take a top-plate connection no larger than the via and a
switch whose drain contact sits under the plate, which the kit's generators
do not draw.

Bits 4 and 5 fill whole columns, and bits 0 to 3 share the two outer ones.
Bit 0 and the two units of bit 1 on either side of it sit in the middle of
the east column, bit 2 takes the two lowest slots of the west column and the
two top slots of the east one, and bit 3 the rest.

The drains of units one above the other couple by 0.26 fF through their
TopMetal1 straps, and by 0.10 to 0.17 fF across a column gap. The coupling
loads an off unit only while its neighbour is on, so a unit among other bits
steps further than one among its own bit. With one unit size for every bit,
bits 0 to 4 stepped 1.090, 1.089, 1.038, 1.029 and 1.026 times bit 5 per
unit, from a least-squares fit of 1/f^2 over all 64 codes to the six bits
and their pairwise products, and the peak of code 1 sat 13 MHz above the
line through codes 10 and 42. The peaks came from a scan of all 64 codes of
the extracted core at ss, 27 C and 1.2 V, run with a scratch deck beside the
project's benches. The unit sizes above were chosen by a scratch search
over a model fitted to such scans of 90 dies (the four corners, the
diagonals, the crossings and mismatch samples), for the least band error
after trim, and were then drawn and run with the project's benches. The
same fit on the drawn bank gives 1.004, 1.055, 0.996, 0.997, 1.004 and
1.000.

Bias
----

A PMOS mirror multiplies iref by nine into a replica npn13G2 of Nx 3 at the
same current density as the input device. The replica's base feed and
emitter resistor (100 ohm at 27 C) are ten times the input device's base
feed and the 20 nH choke's DC resistance (10 ohm), so the input device runs
at ten times the replica current at 27 C.

The emitter resistor is four rsil units in series. rsil rises 3100 ppm/K
while the choke's resistance stays put, so the input current runs below PTAT
when cold and above it when hot. The tran bench of `signoff run
signoff/novalna.toml` gives an input current of 4.48 mA at typ, 5.16 mA at
slow_hot and 3.27 mA at slow_cold. The lower current raises 1/gm where a
fast HBT against slow capacitors leaves the feedback ratio, and with it the
input resistance, at its least (see doc/crossings.rst). It costs some drift
of the band peaks, which Drift below gives.

The bias block draws 0.501 mA with iref at typ (`make characterize`). The
input device's base feed is 10 kohm (see Gain modes), and it sits beside the
input row, so that the long route to the bias block carries the replica's DC
node rather than the base. A 10 pF bypass (lna_bypass) holds the tank's
supply return at RF ground, and a 20 pF leg through 10 ohm damps the package
resonance.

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
the typical schematic of the core with no wiring) holds the codes 62, 56,
50, 44, 39, 35, 30 and 26 for bands 0 to 7.

The two trim codes are 10 and 42. The specification fixes two codes and a
1/f^2 line, not which two. The peaks bow against any line: with codes 8 and
56 every band at slow_hot sat on the low side of its centre before any
drift, and the band error reached 49.8 MHz there (trim bench at slow_hot on
an earlier drawing). Code 10 lies near the codes that band 7 takes at the
four corners (3 to 11). Against the line through 10 and 42 the peaks of
codes 0 to 26 lie -5 to +8 MHz off, codes 27 to 31 +9 to +16 MHz, codes 32
to 46 -7 to +5 MHz, and the curve rises to +14 MHz at code 52 and +29 MHz at
code 63 (a scan of all 64 codes of the extracted core at ss, 27 C and
1.2 V, run with a scratch copy of the trim bench). The rise at codes 27 to 31
is the price of the bank's unit sizes, which took code 1 from +13 to
+4 MHz. The trim bench prints the line's error at codes 16, 31 and 47
(fit_residual figures, -6.1 to +14.2 MHz over the four corners). The model
bench prints each single-bit code's step in 1/f^2 per unit against the mean
slope (bit0_step to bit5_step), 1.05, 1.10, 1.04, 1.04, 1.04 and 1.04 at
typ (see Bank).

.. list-table:: Band error after trim, Lt 1.965 nH, codes 10 and 42 (nominal die and drift: trim bench of `signoff run signoff/novalna.toml`; samples: at typ the same run, at the other corners `signoff sim signoff/novalna.toml trim --corner CORNER`)
   :header-rows: 1

   * - Corner
     - Band error (MHz)
     - Over eight mismatch samples (MHz)
     - Drift from 27 C and 1.2 V, largest band (MHz)
   * - typ
     - 8.6
     - 10.0 to 19.7
     - 0
   * - slow_hot
     - 25.6
     - 19.6 to 30.0
     - 17.4
   * - slow_cold
     - 19.4
     - 10.2 to 20.0
     - 0.3
   * - fast_cold
     - 24.9
     - 19.0 to 31.8
     - 14.1

The trim bench also runs at the six diagonals of the supply-temperature box
in `make crossings`, with rows of the crossings configuration that hold the
40 MHz there, print the 34 MHz aim, and hold the 40 MHz over 32 mismatch
samples at ss, -40 C and 1.26 V. The worst nominal die is at that diagonal,
32.7 MHz with 13.6 MHz of drift, and its samples give 18.3 to 33.9 MHz
(doc/crossings.rst gives each diagonal). At ss with fast passives and a slow
HBT at 1.14 V and 85 C the nominal die gives 25.3 MHz and eight samples 22.1
to 34.1 MHz, and at ff with a fast HBT against slow passives at 1.26 V and
-40 C the nominal die gives 18.5 MHz and 32 samples 12.5 to 32.7 MHz. The
least margin of the band error row over the runs above is therefore
5.9 MHz, on sample 3 at ss with fast passives and a slow HBT.

.. list-table:: Error budget of the band error row at 40 MHz, on the extraction
   :header-rows: 1

   * - Term
     - Allowance
     - Seen
   * - half a code step at the top band
     - 17 MHz
     - up to about 21 MHz (steps of 27 to 43 MHz over codes 0 to 14 at ss)
   * - bow of 1/f^2 against the code
     - 8 MHz
     - against codes 10 and 42, -5 to +8 MHz over codes 0 to 26, +9 to +16 MHz over codes 27 to 31, -7 to +5 MHz over codes 32 to 46 and +14 MHz at code 52
   * - mismatch
     - 8 MHz
     - up to 14.2 MHz more than the nominal die over 32 samples (ff with a fast HBT against slow passives, 1.26 V, -40 C)
   * - drift from the trim conditions
     - 5 MHz
     - up to 17.6 MHz at the hot diagonals, 20.6 MHz at ss with fast passives and a slow HBT at 1.14 V and 85 C, and 14.1 MHz at the cold diagonals
   * - bias of the peak fit
     - 2 MHz
     - up to 3.1 MHz at slow_hot

The terms can add at one band. A die whose band centre falls at the edge of
a code's rounding takes the whole half step, and the misfit and the drift of
that code come on top. With one unit size for every bit, sample 9 at ss,
-40 C and 1.26 V took band 7 to code 1 and missed by 41.0 MHz, half a step
of rounding with +13.3 MHz of misfit and +11.6 MHz of drift, of which +7.2
MHz is the supply's part. With the bank's unit sizes and the replica's rsil
emitter resistor the same 32 samples give at most 33.9 MHz. No bound over
all dies was computed for this drawing.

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

.. list-table:: Drift of the code 32 peak from 27 C and 1.2 V, typical schematic, high gain (`signoff sim crossings/novalna_crossings.toml drift --corner typ --schematic`, peak 5.7469 GHz)
   :header-rows: 1

   * - Case
     - -40 C (MHz)
     - 85 C (MHz)
   * - whole circuit at 1.2 V
     - +7.43
     - -8.88
   * - part of S1's source resistor (rhigh, 8.2, 7.0 and 6.1 ohm at -40, 27 and 85 C)
     - -7.04
     - +5.49
   * - part of the iref's PTAT slope
     - +6.36
     - -5.17
   * - part of S1 (its Ron)
     - +3.06
     - -3.93
   * - part of the rest of the bias, most of it the replica's rsil emitter resistor
     - +2.88
     - -1.71
   * - part of the bank (its off switches' drain capacitance)
     - +1.33
     - -2.05
   * - part of the chip pin's ESD pair
     - +1.33
     - -0.97
   * - part of the input devices with the replica
     - -1.13
     - -1.12
   * - part of the HBTs' transit time alone
     - -0.38
     - +0.31
   * - part of the rest of lna_mode, the divider and the inductors
     - -0.09
     - +0.09

.. list-table:: Drift of the code 32 peak with the supply, same run
   :header-rows: 1

   * - Case
     - Shift (MHz)
   * - 1.14 V at 27 C
     - -6.01
   * - 1.26 V at 27 C
     - +5.35
   * - -40 C at 1.26 V
     - +12.40
   * - 85 C at 1.14 V
     - -15.38

The parts add to +6.3 and -9.1 MHz, close to the whole. About half of the
supply term is the gate drive of S1 and of the bank's on switches, which
follow vdd, and the rest is the input devices' Ccb, since their Vcb is
about 0.35 V at 1.2 V. Holding the input devices alone, or the bias alone,
breaks the replica's tracking and moves the input current, so those two are
held together.

S1's source resistor is the one part with the opposite sign. Its 7 ohm in
series with C2b makes the feedback reactive, and its fall with temperature
moves the peak up as it warms, against S1's Ron, the bank's junctions, the
PTAT current and the replica's rsil, which move it down. The rsil's part,
+2.9 and -1.7 MHz, is the price of the input match at the cold crossings
(see Bias). Before S1's source resistor, with one-finger bank
switches, the same run gave +13.37 and -14.23 MHz at -40 and 85 C and
+18.29 and -20.36 MHz at the diagonals. On the extraction the drift is
larger at the low codes, where the input devices' capacitance is the larger
share of the tank: the largest band moves 13.6 to 14.1 MHz at the cold
diagonals and 16.9 to 17.6 MHz at the hot ones (trim bench in `make
crossings`), against the 15 MHz that the plan gives it, and 21 to 27 MHz
before S1's source resistor. The supply's part is not compensated, and with
the rsil's part it takes the hot diagonals past the plan's figure.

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
extracted core at -20 dBm per tone at code 32. It is -47 per V^2 at typ,
-46 at slow_hot, -53 at slow_cold and -49 at fast_cold. Above the amplitude
where the cubic's slope reaches zero, the output is held, so a large input
saturates. That output
above the 1 dB compression point is an estimate, because the circuit's own
large-signal limits (the off switches' drains and the collector's headroom)
are not in the model.

The noise is a seeded Gaussian EMF added at the input, sized for the noise
factor that the same network gives from the collector's shot noise and the
thermal noise of the tank's loss and of the choke and the ESD pair. The
base's shot noise and resistance and the noise of S1 and its source
resistor are not counted, so the model's noise figure is an estimate: at
code 32 the model bench reads 1.25 dB against the transistors' 2.28 dB at
typ, and 1.63 against 2.94 dB at slow_hot. Use the transistors'
figure, not the model's, to judge a noise budget.

In the model bench of `signoff run signoff/novalna.toml`, against the
transistors of the extracted core, the model's peak-gain frequency agrees
within 13.3 MHz at every code and corner (fast_cold; 7.1 MHz on the first
drawn core), and its gain at code 32 within 0.05 dB. On the first drawn core
about 7 MHz of the error was the supply's swing, which the tank current
makes on the core's vdd and which reaches the core's bias, and which a model
of the emitter and the collector alone cannot hold; what the compact core
adds to it has not been traced. The residual of the transistors' peaks from
the line through the trim codes 10 and 42 is at most 19.6 MHz over all 64
codes (fast_cold), the largest at the ends of the bank, outside the codes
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
plate with its drain contacted in the middle of each strip only, S1's
source resistor as 14 rhigh segments in a row right above it, joined to its
sources by a Metal1 to Metal3 spine and to vss by a Metal4 plate, S1's gate
and hold resistors along the bottom edge, and Rsh, S2 and the inverter
between C2b and the input row. The main base feed lies along the input row between S1
and the devices, its base end at the base riser under C1, so that the long
route to the bias band carries the replica's node, not the base. The bank
stands to the right of both rows, each bit's units in one contiguous block
mirrored about the array's centre with dummies around it (the units of
bits 0 to 3 on the outer slots, see Bank), its tank bar along
the top over a row of landing dummies, and its vss strap and rail returns
above the bar. The bias band runs across the whole top: the supply bypass
and the damped decap as six MIM strips, the two bypass strips over the bank,
and the PMOS mirror in eight interdigitated rows under the damped strips,
with its rppd feeds, 16 dummies and the replica's four rsil emitter units.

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
     - 83.0 fF (32.6 to vss, 6.8 to rf_out, 4.8 to vdd, 4.8 to rf_in)
   * - one bank unit's drain, in all
     - 0.15 fF
     - 1.41 fF on average, 1.52 fF at most
   * - one bank unit's drain, to the tank
     -
     - 0.44 fF on average, 0.75 fF at most
   * - one bank unit's drain, to everything else
     -
     - 0.97 fF on average, 1.08 fF at most
   * - base
     - 10 fF
     - 17.6 fF (1.9 fF of it across C2b)
   * - rf_in
     - 20 fF
     - 19.9 fF
   * - tank loop perimeter
     - 100 um
     - 266 um (0.0915 nH)

The base misses its budget by 7.6 fF. About 8.6 fF is the input devices' own
base metal, and the rest is C2b's plate edge, the base riser and C1's plate,
which the divider and the feed's base end share. In low gain it adds to S1's
off capacitance. The tank misses its budget by 13.0 fF and the drains theirs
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
a well lies within 13.0 um of a substrate tie, and no wide-metal space is
short.

Known limits
------------

The bank's Q is 11.78 at slow_hot against its budget of 12, as described
under Bank, recorded out of reach after three attempts (doc/attempts); the
gain row that the budget serves is met. The low-gain noise figure is 6.34 dB
at slow_hot against 6 dB, recorded out of reach after four attempts. Code 0
sits at 6.07 GHz at slow_hot against the 6.18 GHz of the project's own
range row, recorded out of reach after three attempts, since S1's source
resistor and the 20 nH choke added fixed capacitance to the tank, while
code 63 meets its row at fast_cold with 0.015 GHz to spare and code 0 its
row at typ with 0.0015 GHz. A die 5% low
still misses the top band at slow_hot (doc/design_review.rst, R21). The
tank loop, the tank, the base and the bank drains are over the plan's
wiring budgets (see Layout). The drift of the largest band at the hot
diagonals, 16.9 to 17.6 MHz, is above the plan's 15 MHz. At ss with fast
passives and a slow HBT at 1.14 V and 85 C the gain after trim is 11.01 dB
on a nominal die and 10.82 dB at worst over eight mismatch samples
(doc/crossings.rst). S11 at typ misses its stretch row by 0.24 dB. The
model has no mode input, and the low-gain linearity is not recorded. Each of
these stands in signoff/pending. At ff with a fast HBT against slow passives
at 1.26 V and -40 C, S11 meets its -9 dB over 32 mismatch samples with
0.22 dB to spare (doc/crossings.rst).
Above about -20 dBm per tone the off bank switches' drains leave their rails
in high gain (down to -0.47 V and up to 2.5 V at slow_cold, doc/linearity.rst), which bends the
third-order products and stresses the switches. No row judges that stress,
and the low-gain mode is the part meant for such inputs, but its record is
not made yet.
