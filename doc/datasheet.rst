novalna datasheet
=================

novalna amplifies the 5 to 6 GHz WLAN band from a 50 ohm antenna path into
a mixer input of 2 kohm in parallel with 100 fF. The input device is a
common-base stage of three npn13G2 (Nx 10) at 4.5 mA. A cap_cmim divider
feeds a fraction k of the collector voltage back to the base, so the input
impedance is 1/gm + k*Zload and the gain from the source EMF is
Zload/(Rs + Zin). The tank inductor (2.05 nH, with 0.04 nH of drawn loop in
series) resonates with the divider, the device's collector capacitance, the
mixer load through a 2 pF coupling capacitor and a 6-bit bank of 63
identical switched units. Trimming the bank moves the peak gain, the match
and the noise together.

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

Gain, noise and S11 are taken after the production trim, which runs at
1.2 V and 27 C at each process corner. The codes are then held while the
part is measured at the corner's own supply and temperature, so the drift
of a shipped part counts against the band error.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - typ
     - slow_hot
     - slow_cold
     - fast_cold
   * - least gain at a band centre (dB)
     - at least 11
     - 11.98
     - 11.66
     - 12.02
     - 12.18
   * - greatest noise figure at a band centre (dB)
     - at most 4.5
     - 1.57
     - 2.02
     - 1.35
     - 1.16
   * - greatest S11 across a band (dB)
     - at most -9
     - -12.21
     - -11.93
     - -11.92
     - -12.15
   * - greatest band error after trim (MHz)
     - at most 40
     - 17.8
     - 26.1
     - 25.2
     - 22.6
   * - greatest band error before trim (MHz)
     - printed
     - 556
     - 698
     - 680
     - 404
   * - drift from the trim conditions (MHz)
     -
     - 0
     - 19.2
     - 11.5
     - 13.9
   * - peak of code 0 at 1.2 V, 27 C (GHz)
     -
     - 6.23
     - 6.13
     - 6.13
     - 6.33
   * - peak of code 63 at 1.2 V, 27 C (GHz)
     -
     - 4.70
     - 4.56
     - 4.56
     - 4.86
   * - transient gain at the code 32 peak (dB)
     - at least 11
     - 12.32
     - 11.80
     - 12.15
     - 12.65
   * - idle supply current (mA)
     - at most 6 at typ
     - 5.04
     - 5.91
     - 3.92
     - 3.91
   * - start-up (ns)
     - at most 1000
     - 268
     - 263
     - 296
     - 278
   * - least Rollett K, 0.1 to 20 GHz, every code
     - above 1
     - 1.54
     - 1.58
     - 1.57
     - 1.50
   * - greatest abs(delta), 0.1 to 20 GHz, every code
     - below 1
     - 0.81
     - 0.79
     - 0.81
     - 0.82
   * - core peak at code 0, corner's own supply and temperature (GHz)
     - at least 6.00
     - 6.23
     - 6.11
     -
     - 6.35
   * - core peak at code 63, corner's own supply and temperature (GHz)
     - printed
     - 4.70
     - 4.55
     -
     - 4.86
   * - bank C(0) at 5 GHz (fF)
     - at most 123
     - 108.0
     - 111.9
     -
     - 104.5
   * - bank Q at 5 GHz, every unit on
     - at least 12 (budget)
     - 14.5
     - 10.4
     -
     - 19.0

The band error before trim is taken against the band table that `make trim`
writes from the typical schematic of the core with no wiring at all, so it
shows how far the drawn core pulls the band plan: about 9% in frequency.
The configurations of the core and the bank run at typ, slow_hot and
fast_cold only.

The eight mismatch samples at typ give a band error of 13.1 to 21.2 MHz, a
gain of 11.80 to 12.07 dB, an S11 of -13.02 to -11.80 dB and a noise figure
of 1.53 to 1.60 dB. The supply current follows iref, which is PTAT, so it
is 5.9 mA at 85 C. The row of 6 mA holds at 1.2 V and 27 C.

The curves below are from the typical schematic of the core without wiring
(`make trim`, then `make plots`), so their peaks sit about 9% higher than
on the extracted core.

.. image:: plots/gain.png

.. image:: plots/s11.png

.. image:: plots/nf.png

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
gives 361 fF at a Q of 14.5 at 5 GHz at typ, and every unit off gives
108 fF. The schematic gives 305 and 72 fF, so the drawing adds about 36 fF
at code 0, most of it the fringe of the Metal5 bottom plates. The bank's row
holds C(0) to 123 fF, the value at which code 0 of the drawn core would fall
to the 6.00 GHz of the range row at slow_hot. Its Q falls to 10.4 at
slow_hot, below the budget of 12. For this switch, Q*(Con/Coff - 1) of a
unit is bounded by 1/(w Ron Cx), about 33 at slow_hot, so a Q of 12 and the
range cannot both hold. The gain at slow_hot still clears its row by
0.66 dB.

Each unit's drain carries 1.34 fF of extracted wiring on average (1.53 fF at
most, `make wiring`) against the plan's 0.15 fF. Half of it couples to
neighbouring drains and a third to the tank, through the TopMetal1 pad of
the top plate and the drain's via stack. Only the part that differs between
bits bends C(code). The bank bench prints that bend over all 64 codes: the
greatest departure from the line through codes 0 and 63 is 0.44 of a code
step at typ (bank_inl_codes), against 0.77 in the first drawing, whose
facing plate pads coupled bit 4 to its neighbours. To meet the drain budget
would take a top-plate connection no larger than the via and a switch
whose drain contact sits under the plate, which the kit's generators do not
draw.

Bias
----

A PMOS mirror multiplies iref by nine into a replica npn13G2 of Nx 3 at the
same current density as the input device. The replica's base feed and
emitter resistor are ten times the input device's base feed and the choke's
DC resistance, so the input device runs at ten times the replica current.
The bias block draws 0.504 mA with iref at typ. A 10 pF bypass (lna_bypass)
holds the tank's supply return at RF ground, and a 20 pF leg through 10 ohm
damps the package resonance.

Production trim
---------------

The procedure first sweeps each of codes 8 and 56 over the tester's range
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

The nominal band table (trim/nominal_table.tcl, written by `make trim` from
the typical schematic of the core with no wiring) holds the codes 63, 58,
52, 47, 42, 37, 32 and 28 for bands 0 to 7.

.. list-table:: Error budget of the band error row at 40 MHz, on the extraction
   :header-rows: 1

   * - Term
     - Allowance
     - Seen
   * - half a code step at the top band
     - 17 MHz
     - about 18 MHz at typ (steps of 35 to 44 MHz near codes 0 to 9)
   * - bow of 1/f^2 against the code
     - 8 MHz
     - up to 8.8 MHz at codes 16, 31 and 47 (slow_hot)
   * - mismatch
     - 8 MHz
     - plus 3.4 and minus 4.7 MHz over eight samples
   * - drift from the trim conditions
     - 5 MHz
     - up to 19.2 MHz at slow_hot
   * - bias of the peak fit
     - 2 MHz
     - up to 3.6 MHz at slow_hot

The drift to 85 C and 1.14 V, 19.2 MHz at slow_hot, is four times its
allowance, and the row holds only because the terms do not add at one band:
the worst band error is 26.1 MHz at slow_hot. The drift is largest at the
low codes (22 MHz at code 0 against 6 MHz at code 63 at slow_hot), where the
device's capacitance is the larger share of the tank.

Layout
------

.. image:: plots/layout.png

The core, novalna_core, is 300 by 206 um and holds lna_input, lna_divider,
lna_bank, lna_bias and lna_bypass with the wires between them.
layout/novalna_core.tcl draws it in Magic from the kit's generators, with
the npn13G2 devices taken from the kit's KLayout PCell, and `make layout`
writes build/layout/novalna_core.gds and lna_bank.gds. DRC and LVS are clean
for both (`signoff run signoff/novalna_core.toml` and `signoff/lna_bank.toml`).

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Place (um from the lower left corner)
   * - rf_in
     - TopMetal1
     - left edge, y 37.8 to 47.8
   * - tank
     - TopMetal2
     - left edge, y 55 to 65
   * - vdd
     - TopMetal2
     - left edge, y 84 to 94
   * - iref
     - Metal4
     - left edge, y 91.8 to 92.2
   * - vss
     - Metal5
     - bottom edge, x 8 to 12
   * - code0 .. code5
     - Metal2
     - bottom edge, x 69.2 to 72.2 in steps of 0.6
   * - rf_out
     - TopMetal1
     - bottom edge, x 134.8 to 136.4

The input devices, the bias replica and a dummy npn stand in one row on the
left edge, which faces Lt and Le, with the divider below them. C2 and the
devices' substrate ties reach the vss port through a Metal5 strap of their
own, so the tank's return does not share it. The bank sits to the right of
the input row, each bit's units in one contiguous block mirrored about the
array's centre with at least 2 um between plates, and the bypass above the
input row. The bank returns to the bypass on a TopMetal1 strap, and the bias
with its mirror (two interdigitated rows with the diode at the centre and
dummies at the ends), its rppd feeds and its damped decap fills the upper
right. The replica and base nets run from the input row to the bias on
Metal4.

The drawn tank loop, from the tank port through the bank and the bypass to
the vdd port, is about 240 um long. Magic extracts no inductance, so the
loop is estimated by hand at 0.04 nH (two rectangles of opposite sense, the
calculation is beside Lt in circuits/novalna.spice) and simulated in series
with Lt. A trim at slow_hot with twice the estimate (`signoff sim
signoff/novalna.toml trim --corner slow_hot`, loop 0.08 nH, with the first
drawing of the bank) still put code 0 at 6.12 GHz, with a gain of 11.82 dB.
The plan's figure of 0.12 nH for 100 um of isolated strap would give
0.29 nH for the same path, as an upper bound. The loop misses the plan's
50 um. It would take the bypass placed between the tank and vdd ports with
the bank's vss strap on its edge.

.. list-table:: Extracted wiring against the plan's budgets (`make wiring`)
   :header-rows: 1

   * - Net
     - Budget
     - Extracted
   * - tank, beyond the devices
     - about 70 fF
     - 86 fF
   * - one bank unit's drain
     - 0.15 fF
     - 1.34 fF on average, 1.53 fF at most
   * - base
     - 10 fF
     - 36 fF
   * - rf_in
     - 20 fF
     - 19 fF

The base misses its budget by 26 fF. About 13 fF lies in the input cell
(the PCells' own metal and C2's top plate), and the rest is the Metal4 route
from the main base feed in the bias block to the input row. It adds about
4% to C2, and k falls by about as much. Putting the main feed resistor beside
the input row would move the long route to the replica's node, which is
DC only. Resistance is not extracted. The tank lead is 10 um wide on
TopMetal2 (0.011 ohm per square) over 47 um, about 0.05 ohm, and the rf_in
lead 10 um on TopMetal1 (0.018 ohm per square) over 23 um, about 0.04 ohm,
against a tank resistance near 400 ohm and a 50 ohm source, so their cost
in Q is below 0.1%. The bank's tank bar is 2 um wide on TopMetal1 and
TopMetal2 together, about 0.3 ohm end to end and a third of that for current
spread along it, against the bank's roughly 7 ohm of series resistance.

The project's own rule script (measure/layout_rules.py, `make layout-rules`) measures
LU.b and the wide-metal spacing rules on the core's GDS. Every N+ area outside
a well lies within 2.3 um of a substrate tie, and no wide-metal space is
short.

Known limits
------------

The real-number model, its agreement row and IIP3 are not built. The bank's
Q misses its budget at slow_hot, as described above. The open items are
listed in signoff/pending.
