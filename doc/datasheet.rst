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
     - 11.98
     - 11.66
     - 12.02
     - 12.18
     - 0.66
     - extracted, trim bench
   * - noise figure, greatest at a band centre (dB)
     - at most 4.5
     - 1.57
     - 2.02
     - 1.35
     - 1.16
     - 2.48
     - extracted, trim bench
   * - S11, greatest across a band (dB)
     - at most -9
     - -12.21
     - -11.93
     - -11.92
     - -12.15
     - 2.92
     - extracted, trim bench
   * - band error after trim, greatest (MHz)
     - at most 40
     - 17.8
     - 26.1
     - 25.2
     - 22.6
     - 13.9
     - extracted, trim bench
   * - band error before trim, greatest (MHz)
     - printed
     - 556
     - 698
     - 680
     - 404
     -
     - extracted, trim bench
   * - Rollett K, least from 0.1 to 20 GHz over every code
     - above 1
     - 1.54
     - 1.58
     - 1.57
     - 1.50
     - 0.50
     - extracted, stability bench
   * - abs(delta), greatest from 0.1 to 20 GHz over every code
     - below 1
     - 0.81
     - 0.79
     - 0.81
     - 0.82
     - 0.18
     - extracted, stability bench
   * - transient gain after power-up, at the code 32 peak (dB)
     - at least 11
     - 12.32
     - 11.80
     - 12.15
     - 12.65
     - 0.80
     - extracted, tran bench
   * - idle supply current (mA)
     - at most 6 at typ
     - 5.04
     - 5.91
     - 3.92
     - 3.91
     - 0.96
     - extracted, tran bench
   * - idle supply current at code 63 (mA)
     - at most 6 at typ
     - 5.05
     -
     -
     -
     - 0.95
     - extracted, tran bench
   * - start-up (ns)
     - at most 1000
     - 268
     - 263
     - 296
     - 278
     - 704
     - extracted, tran bench
   * - model peak against the transistors, greatest over 64 codes (MHz)
     - at most 25
     - 7.8
     - 7.1
     - 6.7
     - 8.6
     - 16.4
     - model against extracted, model bench
   * - IIP3, least over the trimmed band centres (dBm)
     - at least -10
     - 9.90
     - 8.51
     - 7.97
     - 10.16
     - 18.0
     - model, cubic term from the extracted core, model bench
   * - production fit against the sweep maximum (MHz)
     - at most 7
     - 3.3
     - 3.6
     - 3.6
     - 2.9
     - 3.4
     - extracted, trim bench
   * - core peak at code 0, corner's own supply and temperature (GHz)
     - at least 6.00
     - 6.23
     - 6.11
     -
     - 6.35
     - 0.11
     - extracted, core_range bench of signoff/novalna_core.toml
   * - core peak at code 63, corner's own supply and temperature (GHz)
     - printed
     - 4.70
     - 4.55
     -
     - 4.86
     -
     - extracted, core_range bench of signoff/novalna_core.toml
   * - bank C(0) at 5 GHz (fF)
     - at most 123
     - 108.0
     - 111.9
     -
     - 104.5
     - 11.1
     - extracted bank, bank bench of signoff/lna_bank.toml
   * - bank Q at 5 GHz, every unit on
     - at least 12
     - 14.5
     - 10.4
     -
     - 19.0
     - -1.6, out of reach
     - extracted bank, bank bench of signoff/lna_bank.toml

The stretch rows at typ are met: the noise figure is 1.57 dB against 3.3 dB
and S11 is -12.21 dB against -12 dB. The core's and the bank's own
configurations run at typ, slow_hot and fast_cold only. The supply current
follows iref, which is PTAT, so it is 5.9 mA at 85 C, and the row of 6 mA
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
     - 13.1 to 21.2
   * - gain (dB)
     - at least 11
     - 11.80 to 12.07
   * - S11 (dB)
     - at most -9
     - -13.02 to -11.80
   * - noise figure (dB)
     - at most 4.5
     - 1.53 to 1.60

Curves
~~~~~~

The curves are from the extracted core at typ with the codes that its trim
chose (43, 37, 31, 26, 21, 16, 12 and 8 for bands 0 to 7). The thick part of
each curve is its own band. `make plots` draws them after `make signoff`.

.. image:: plots/gain.png

.. image:: plots/s11.png

.. image:: plots/nf.png

Linearity
~~~~~~~~~

IIP3 is judged on the model, at each band centre with its trimmed code,
with the model's cubic term taken from a transistor two-tone run of the
extracted core at the same corner. The least is 7.97 dBm at slow_cold,
where the input device has only about 0.25 V of Vcb. The plot shows the
model's two-tone sweep at typ in the band with the least IIP3.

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
model bench's parameter files, doc/linearity.rst).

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
that sets Q = 10 at 5.5 GHz, its end capacitances and the 0.04 nH of drawn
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
base's shot noise and resistance are not counted, so the model's noise
figure is an estimate: at code 32 the model bench reads 1.18 dB against
the transistors' 1.54 dB at typ, and 1.52 against 2.01 dB at slow_hot. Use the transistors'
figure, not the model's, to judge a noise budget.

In the model bench of `signoff run signoff/novalna.toml`, against the
transistors of the extracted core, the model's peak-gain frequency agrees
within 8.6 MHz at every code and corner, and its gain at code 32 within
0.06 dB. About 7 MHz of the error is the supply's swing,
which the tank current makes on the core's vdd and which reaches the
core's bias, and which a model of the emitter and the collector alone
cannot hold. The residual of the transistors' peaks from the line through
codes 8 and 56 is at most 14.5 MHz over all 64 codes (slow_cold).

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

The bank's Q is 10.4 at slow_hot against its budget of 12, as described
under Bank. It is recorded out of reach after three attempts
(doc/attempts), and the gain row that the budget serves is met. The
low-gain mode for strong-signal linearity is not built. Both stand in
signoff/pending. Above about -20 dBm per tone the off bank switches' drains
leave their rails (down to -0.46 V and up to 2.5 V at slow_cold), which
bends the third-order products and stresses the switches. No row judges
that stress, and the low-gain mode is the part meant for such inputs.
