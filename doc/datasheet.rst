novalna datasheet
=================

novalna amplifies the 5 to 6 GHz WLAN band from a 50 ohm antenna path into
a mixer input of 2 kohm in parallel with 100 fF. The input device is a
common-base stage of three npn13G2 (Nx 10) at 4.5 mA. A cap_cmim divider
feeds a fraction k of the collector voltage back to the base, so the input
impedance is 1/gm + k*Zload and the gain from the source EMF is
Zload/(Rs + Zin). The tank inductor (2.2 nH) resonates with the divider,
the device's collector capacitance, the mixer load through a 2 pF coupling
capacitor and a 6-bit bank of 63 identical switched units. Trimming the
bank moves the peak gain, the match and the noise together.

Every figure in this document is from the schematic with estimated wire
loads. The corner figures come from the run `signoff run
signoff/novalna.toml`, the curves from `make plots` at typ, and the device
and bias figures from `make characterize` at typ.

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
part is measured at the corner's own supply and temperature.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow_hot
     - slow_cold
     - fast_cold
   * - least gain at a band centre (dB)
     - 12.22
     - 11.86
     - 12.19
     - 12.40
   * - greatest noise figure at a band centre (dB)
     - 1.56
     - 2.01
     - 1.34
     - 1.15
   * - greatest S11 across a band (dB)
     - -12.22
     - -11.91
     - -12.11
     - -12.33
   * - greatest band error after trim (MHz)
     - 14.5
     - 22.1
     - 24.9
     - 14.7
   * - greatest band error before trim (MHz)
     - 14.5
     - 193
     - 174
     - 198
   * - drift from the trim conditions (MHz)
     - 0
     - 4.2
     - 3.5
     - 2.8
   * - peak of code 0 at 1.2 V, 27 C (GHz)
     - 6.47
     - 6.31
     - 6.35
     - 6.64
   * - peak of code 63 at 1.2 V, 27 C (GHz)
     - 4.83
     - 4.65
     - 4.66
     - 5.03
   * - transient gain at the code 32 peak (dB)
     - 12.65
     - 12.13
     - 12.46
     - 13.00
   * - idle supply current (mA)
     - 5.04
     - 5.91
     - 3.92
     - 3.91
   * - start-up (ns)
     - 263
     - 258
     - 289
     - 274
   * - least Rollett K, 0.1 to 20 GHz, every code
     - 1.55
     - 1.59
     - 1.57
     - 1.51
   * - bank Q at 5 GHz, every unit on
     - 14.6
     - 10.5
     - 12.5
     - 19.2
   * - bank capacitance, code 63 over code 0
     - 4.24
     - 4.40
     - 4.52
     - 4.03

The eight mismatch samples at typ give a band error of 11.5 to 21.1 MHz, a
gain of 12.14 to 12.40 dB, an S11 of -12.59 to -11.45 dB and a noise figure
of 1.53 to 1.62 dB. The supply current follows iref, which is PTAT, so it
is 5.9 mA at 85 C. The row of 6 mA holds at 1.2 V and 27 C.

.. image:: plots/gain.png

.. image:: plots/s11.png

.. image:: plots/nf.png

Input device
------------

Bench npn_char runs one npn13G2 of Nx 10 in common emitter at 5.5 GHz and
extracts its noise parameters from .noise at several source impedances.
Jc,opt is 0.072 mA per emitter with an NFmin of 0.67 dB and an Rs,opt of
399 ohm. Rs,opt of 50 ohm would take about 80 emitters and 5.8 mA at that
density, which leaves no room in the 6 mA row for the bias, and their 150 fF
of Cmu would leave no tuning range. The 30 emitters of lna_input
therefore run at 0.15 mA each (4.5 mA), where NFmin is still 0.69 dB and
Rs,opt is 149 ohm. The feedback sets Zin, not the noise match, so the cost
of the mismatch is paid in noise figure, which is 1.5 dB at typ.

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

With every unit on, the bank holds 305 fF at a Q of 14.6 at 5 GHz at typ.
With every unit off it holds 72 fF. Its Q falls to 10.5 at slow_hot, below
the budget of 12. For this switch, Q*(Con/Coff - 1) of a unit is bounded by
1/(w Ron Cx), about 33 at slow_hot, so a Q of 12 and a swing of 4 cannot
both hold. The design keeps the swing, and the gain at slow_hot still
clears its row by 0.86 dB.

Bias
----

A PMOS mirror multiplies iref by nine into a replica npn13G2 of Nx 3 at the
same current density as the input device. The replica's base feed and
emitter resistor are ten times the input device's base feed and the choke's
DC resistance, so the input device runs at ten times the replica current.
The bias block draws 0.504 mA with iref at typ. A 10 pF bypass holds the
tank's supply return at RF ground, and a 20 pF leg through 10 ohm damps
the package resonance.

Production trim
---------------

The procedure asks the tester for a 41-point gain sweep of plus or minus
0.5 GHz around the expected peak at codes 8 and 56. It fits 1/abs(G)^2 to
A f^2 + B + C/f^2 by least squares, which is exact for a parallel tank, and
takes the peak at (C/A)^(1/4). A line 1/f^2 = a + b*code through the two
peaks gives each band's code, rounded and clamped to 0 and 63, and its
predicted residual. The part is rejected when a residual exceeds 40 MHz, when
b has the wrong sign, or when the tester data are missing or garbled.

The nominal band table (trim/nominal_table.tcl, written by `make trim` from
the typical schematic) holds the codes 50, 44, 38, 33, 28, 23, 19 and 15
for bands 0 to 7.

.. list-table:: Error budget of the band error row at 40 MHz
   :header-rows: 1

   * - Term
     - Allowance
     - Seen
   * - half a code step at the top band
     - 17 MHz
     - 16 MHz at typ, from the fitted line
   * - bow of 1/f^2 against the code
     - 8 MHz
     - up to 8.4 MHz at codes 16, 31 and 47
   * - mismatch
     - 8 MHz
     - plus 6.6 and minus 3.0 MHz over eight samples
   * - drift from the trim conditions
     - 4 MHz
     - up to 4.2 MHz at slow_hot
   * - bias of the peak fit
     - 3 MHz
     - up to 2.9 MHz at typ

Known limits
------------

The core is not drawn, so no figure includes extracted parasitics. The
real-number model, its agreement row and IIP3 are not built. The bank's Q
misses its budget at slow_hot, as described above. The open items are
listed in signoff/pending.
