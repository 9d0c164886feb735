Design failures
===============

Each entry is a failure met while the first whole amplifier was built, with
its cause and the fix that is now in the design. The figures come from
scratch ngspice runs of the typical corner (tt, 1.2 V, 27 C) unless a bench
is named.

Drain pull-ups loaded the bank
------------------------------

The plan gave every bank unit an rppd pull-up from the switch drain to the
supply. A unit of 6.3 fF with a 2 um switch and such a pull-up was run at
6.4 GHz with the switch off. A 10 kohm pull-up (w 0.5 um, l 20 um) gave an
off-state Q of 1.7. A 78 kohm one (l 150 um) gave a Q of 30, but the kit's
rppd model then hung 7 fF on the drain and the on/off capacitance ratio of
the unit fell from 4.1 to 1.7, far short of the swing of 4 that the tuning
range needs. Because the capacitance of rppd grows with its resistance (about
0.05 fF per kohm at w 0.5 um), no length gives both a high off-state Q and a
small drain capacitance in a unit of a few femtofarads.

The fix is to leave the drain without a resistor. With the gate at 0 V the
drain has no DC path but the switch's own channel and junction, so it sits
at 0 V. The unit (cap_cmim 1.75 um square, switch w 1.5 um) then gives 4.2
times the capacitance on as off across the whole bank, a Q of 14.6 at 5 GHz
on and 19 at 6.4 GHz off (bench bank, signoff sim at typ). The drain is not
reverse biased, so the switch starts to conduct on a drain swing below about
-0.4 V, which is far above the swing of the specified input levels but bounds
the large-signal range.

The tank returned through the package
-------------------------------------

The first top cell had no supply bypass, so the tank inductor returned to
ground through the 1 nH package and the gain peak of code 0 sat at 5.2 GHz
instead of 6.2 GHz. The bias block then added a damped decoupling leg (20 pF
in series with 6.7 ohm), which made the supply look resistive at 5.5 GHz and
put that resistance in series with the tank inductor. The fix is an undamped
10 pF cap_cmim bypass from vdd to vss beside a damped 20 pF leg of 10 ohm,
close to the square root of L/C of the bypass against the package.

Too much feedback cost the gain
-------------------------------

With C1 of 3 um and C2 of 18 um the divider ratio k, with Cmu counted, was
about 0.125. The input was then matched almost exactly (S11 of -18 to -29 dB
at the peak) but the gain from the source EMF was only 10.0 to 11.3 dB,
below the 11 dB row. The coupling cap_cmim of 1 pF also lost 0.9 dB into the
100 fF of the mixer. The fix lowers k to about 0.075 (C1 1.5 um, C2 23 um),
which sets Zin near 30 to 38 ohm at the peak, and raises the coupling
capacitor to 2 pF. The trim bench at typ then gives 12.2 dB at the lowest
band and an S11 of -12.2 dB.

The source noise was not at 290 K
---------------------------------

The fixture first held the source resistor at 290 K with an instance
parameter temp=16.85. The pad test of the noise script read 3.40 dB instead
of 3.01 dB at every circuit temperature, because this ngspice adds tnom in
degrees Celsius to the kelvin temperature of a resistor given temp=, so it
made noise at 317 K. The fix holds the source, and the pad in the test, at
290 K through dtemp, set to 16.85 minus the circuit temperature by the bench
that measures noise. A test keeps the trap in view (pad-instance-temp).

The bank's Q fell below its budget at slow_hot
----------------------------------------------

The bank's budget asks for a Q of 12 at 5 GHz at slow_hot and a swing of 4
between codes 63 and 0. With the 1.5 um switch the run `signoff run
signoff/novalna.toml` gave a Q of 10.46 at slow_hot. A 1.8 um switch raised
it to 12.76 but the swing fell to 3.72 at fast_cold (bench bank). A 2.2 um
switch with a 2.0 um unit and a 2.05 nH tank inductor held both (12.23 and
4.10), but the extra capacitance cost the gain, 11.54 dB at slow_hot, and
the band error rose to 25.9 MHz (bench trim). The cause is the switch's
figure of merit. Q*(Con/Coff - 1) of a unit is bounded by 1/(w Ron Cx), and
Ron*Cx is about 0.95 ps at slow_hot for the kit's switch with an unbiased
drain, which gives about 33 where 36 is needed. The design keeps the 1.5 um
switch, because the gain row, which the Q budget serves, is met with 0.86 dB
to spare. The row stays open with its three attempts recorded.

The trim ran at the corner's temperature
----------------------------------------

The trim bench set 27 C with an interactive ``option temp`` and then reset
the session before every sweep to change the code. In ngspice 45 a reset
goes back to the header's ``.temp``, so at slow_hot the procedure trimmed at
85 C and at slow_cold at -40 C, and the printed drift held only the step in
supply. The fix sets the supply and the code by ``alter`` on their sources
(vsup and vcode) and never resets the session. The tester checks the
temperature of every analysis against the one it set, and a test reads a
temperature probe and a source-only noise figure at -40, 27 and 85 C after
the conditions are set and after a sweep. With the trim at 27 C the drift to
the corner's own conditions is 19.3 MHz at slow_hot, 10.9 MHz at slow_cold
and 13.7 MHz at fast_cold, and the band error is 34.9, 9.9 and 13.3 MHz
(`signoff sim signoff/novalna.toml trim` at each corner on the schematic
with estimated wire loads, against 22.1, 24.9 and 14.7 MHz before).

A die far from its nominal peak failed the fit
----------------------------------------------

The procedure swept each measured code over plus or minus 0.5 GHz around
its nominal peak. A tank with Lt 4.5% high and 25 fF more, which layout and
the slow process allow, put the peak of code 8 outside that window, and the
part got a fit error instead of a trim or a reject. The procedure now finds
each measured code by a coarse sweep of 46 points over the tester's range
(3.5 to 8 GHz), centres the fit window on the coarse maximum and rejects a
part whose maximum sits at an end of the range, with the reason.

C1 drew no top-plate contact at 1.5 um
--------------------------------------

Magic's cap_cmim generator leaves no room for a Vmim cut in a square of
1.5 um, so the top plate of C1 floated and LVS reported a missing top plate
on the tank. 1.6 um is the smallest square that connects. C1 goes from 3.6
to 4.1 fF in the kit's model, beside 55 fF of Cmu, so k moves by less
than 1%.

A TopMetal2 plane over the bank added to C(0)
---------------------------------------------

The plan put a TopMetal2 tank plane over the bank. In the first drawing it
added 4.6 fF to the bank's C(code 0) at typ, and a 4 um tank bar 0.85 fF
more than a 2 um one. The bank now joins the bottom plates by Metal5 strips
down each column and lifts them through TopVia1 to a 2 um TopMetal1 and
TopMetal2 bar along its top edge.

The core's code 0 fell below 6 GHz at slow_hot
----------------------------------------------

With Lt at 2.2 nH, the extracted core put code 0 at 5.98 GHz at slow_hot
(`signoff run signoff/novalna_core.toml`), below the 6.00 GHz that keeps the
top band in reach. Extraction added about 32 fF to the bank at code 0, most
of it the fringe of the Metal5 bottom plates, and 18 fF on the input devices'
collector leads. Lt is now 2.05 nH with the drawn loop's 0.04 nH beside it,
which puts code 0 at 6.15 GHz at slow_hot and code 63 at 4.86 GHz at
fast_cold.

The transient bench lost its probes
-----------------------------------

The tran bench probed the base and the replica nodes by their schematic
names (xdut.base, xdut.xbias.rep). In the flat extraction of the core these
are xdut.xcore.base and xdut.xcore.xbias_rep, so every tran run ended with
"no such vector" and the rows function, supply_current and startup had no
value. The bench now probes the extracted names.

The drawn bank bent C(code) and the band error missed its row
-------------------------------------------------------------

On the first drawing of the bank the band error at slow_hot was 48.6 MHz
against the 40 MHz row, and 36.5 MHz at typ (`signoff run
signoff/novalna.toml`). A sweep of all 64 codes at typ showed a step at the
bit 4 transition: bit 4 weighed 17.8 code steps instead of 16, so codes 16
to 19 sat 17 to 21 MHz below the line through codes 8 and 56. The TopMetal1
pads over neighbouring plates faced each other across 2.2 um and coupled
0.72 fF from each drain to its neighbours, and an off unit beside an on one
gains capacitance, so the excess depended on how many on and off neighbours
a code made. Measuring at codes 16 and 56 instead only moved the error to
other bands (39.0 MHz at slow_hot). The fix redraws the bank: wider gaps
where bit 4 meets its neighbours, empty slots at the bit boundaries in the
outer columns, the bit 4 columns shifted half a row so that no pad faces
another bit's, and the ptap strips split at Metal1 rails. The greatest
departure from the line through codes 0 and 63 fell from 0.77 to 0.44 of a
step, C(0) rose from 103.9 to 108.0 fF, and the band error is 26.1 MHz at
slow_hot and 17.8 MHz at typ.

The bank drawn alone lost its resistors
---------------------------------------

Magic drops the pSD layer of an rppd once the resistor sits inside a parent
cell, and the kit's LVS needs pSD as well as EXTBlock to find the resistor.
The core kept its resistors, but the bank written alone had none, so its
gates floated and C(63) equalled C(0). The script now paints pSD and
EXTBlock over every rppd of each GDS it writes.

The bank's new vss strap left the core's via stack on its code buses
--------------------------------------------------------------------

The redrawn bank's vss strap is 2 um tall instead of 10 um. The core's via
stack from the bank's strap to the TopMetal1 return still covered the old
height, so its Metal2 and Metal3 pads shorted three code buses to vss and
LVS failed. The stack now covers the 2 um strap only.

The first model missed the transistors' peak by 150 MHz
-------------------------------------------------------

The first model took Lt's far end as an ideal ground and put each peak 140
to 180 MHz below the transistors' at typ. The tank current returns through
the core's supply decoupling and the package, about 0.8 - j2.7 ohm at 5.5
GHz, which acts as a capacitor in series with Lt and raises the resonance.
The model bench now measures the impedance of the core's vdd with its
package and puts it in series with Lt. The vdd swing that this return
makes also reaches the core's bias, which a two-port of the emitter and the
collector cannot hold. That leaves 5 to 9 MHz of error at every corner,
against the model agreement's 25 MHz.

The block runs counted the choke's end capacitance twice
--------------------------------------------------------

The emitter's DC feed in the first block deck was the choke's own model
straight on rf_in, so its 45 fF end capacitance sat in the measured input
admittance, and the model's choke added it again. The error was 50 to 80
MHz. The DC feeds now pass through 1 mH before the inductor models, so that
no part of Lt or Le hangs on a port.

Ports of 1 F and 1 H gave a wrong AC solution
---------------------------------------------

With the block runs' ports behind 1 F and the feeds through 1 H, the core's
admittances came out 1 to 2 degrees wrong near 6 GHz, and the model, built
from them, sat 35 MHz above the transistors at code 0 although both
described the same circuit. The same deck with 1 uF and 1 mH agrees with a
direct simulation of the composed circuit to 1e-4 in magnitude and 0.01
degree, and those values stay.

The first transistor two-tone record found no intercept
-------------------------------------------------------

At ngspice's default vntol and reltol, the third-order products of the
slow_cold record at -40 dBm per tone sat on a numerical floor near -120
dBm, so no pair of neighbouring levels had a slope of 3 within 0.1 and the
record stopped without an IIP3. The tone deck now sets reltol=1e-4,
vntol=1e-9 and abstol=1e-14, and tighter settings move the product by less
than 0.01 dB (doc/linearity.rst).

The linearity record ran into signoff's time limit
--------------------------------------------------

signoff stops a bench command after 30 minutes. A version of the record
with 16 single-tone levels and 16 ns windows took 1764 s alone, and a
repeat on a loaded machine was stopped at its last level. The single-tone
sweeps now have 12 levels, 5 ns of settling and an 8 ns window of whole
periods, and the record takes about 22 minutes. Its gains agree with the
longer runs within 0.02 dB.

The drawn loop was a factor of pi low
-------------------------------------

The loop term beside Lt came from the rectangle formula with a leading factor
of 4e-7/pi instead of mu0/pi = 4e-7 H/m, so it read 0.04 nH. The loop is now
computed by measure/loop.tcl from the tank current's path that the layout
script writes (make loop), which gives 0.1095 nH. With that figure Lt at
2.05 nH put code 0 at 5.88 GHz at slow_hot, below the 6.00 GHz row, so Lt is
now 1.96 nH.

The mode sized on the schematic lost its step on the drawn core
-----------------------------------------------------------------

S1 (w 100 um), C2a of 19 fF and Rsh of 110 ohm gave a step of at least 10.6
dB at slow_hot on the schematic. On the first drawing of lna_mode the base
carried 20.9 fF and S1's drain (c2b) 23.9 fF to vss, about 15 fF of it S1's
finger metal, and the step fell to 8.49 dB at slow_hot (signoff sim mode on
the extraction). C2a is gone, and S1's drain is contacted in the middle of
each strip only, which brings c2b to 7.9 fF to vss and the step to 10.36 dB
at slow_hot.

A larger base feed took the mirror out of saturation
----------------------------------------------------

The low-gain NF at slow_hot was 6.2 to 6.4 dB with a 10 kohm base feed, and
0.65 of F came from the feed. A 20 kohm feed cut that to 0.26, but the base
current of about 14 uA at slow_hot drops 0.28 V across it. The replica's
collector rose to 1.05 V, the PMOS mirror was left 0.09 V, each input device
fell from 1.77 to 1.35 mA and the gain after trim fell to 10.98 dB on the
schematic. The feed stays at 10 kohm, which leaves the mirror 0.18 V at
slow_hot (doc/attempts/low_gain_nf_2.txt).

A smaller S1 moved the trimmed peaks with temperature
-----------------------------------------------------

S1's Ron in series with C2b pulls the high-gain peak down, and Ron rises from
27 C to 85 C. With S1 halved to 50 um for more step, each trimmed peak at
slow_hot sat 17 to 47 MHz below its band centre, and the band error missed
its row at 46.6 MHz (trim bench at slow_hot). S1 is back at 100 um, where the
drift from 27 C is 29 MHz and the band error 32.8 MHz at slow_hot.

Resistor lengths changed in the schematic alone passed LVS
----------------------------------------------------------

The kit's LVS does not compare resistor bodies, so when the feed units went
from 38.5 um to 19 um and Rsh from 3.6 um to 4.5 um in the schematic, LVS
still matched while the extraction simulated the old lengths. The extracted
netlist's rppd lines are now read after each such change. Setting the
layout's feed length to 19 um then broke LVS, because Tcl's `$feed_l / 2`
divides integers, and the drawing now divides by 2.0.

A 20-finger S1 ran into C2b
---------------------------

S1 was placed by its centre, so doubling its fingers moved its first strip
over C2b's plate and shorted c2b to vss. S1 is now placed from its left edge,
and the main base feed moved 4 um to the right of it.

The compact floorplan left the tank loop at 266 um
--------------------------------------------------

The plan's loop of about 100 um needs the bank at the RF edge beside Lt's
port, with the undamped bypass between the tank and vdd ports. The compact
core puts the input row at that edge instead, because rf_in and the base
must stay short, and the bank beside it, so the tank current runs along a
59 um lead to the bank's bar and returns on the bias band's 96 um vdd strip.
`make loop` gives 0.0915 nH over 266 um, against 0.1095 nH over 272 um on the
first drawn core. The figure stands beside Lt, and the miss stands in
signoff/pending.

The redrawn bank took little off the tank
-----------------------------------------

The tank reaches the bank's bottom plates by straps over a row of landing
dummies instead of a TopMetal2 plane over the array, which the plan expected
to cut most of the bank's fringe. The compact core with the redrawn bank
carries 82.8 fF on the tank (`make wiring` on this release's core
extraction) against 85.8 fF on the first drawn core (the compact-core
issue's clean-clone run), about 3 fF less. The plates' own fringe to the
substrate and the vss rails stays wherever the tank reaches them from. The range rows stay short of
their limits (doc/attempts/range_1.txt).

The base stayed above its budget
--------------------------------

The base carries 17.5 fF of wiring against 10 fF on the compact core. About
8.6 fF is the input devices' own base metal, and C2b's plate edge, C1's
plate and the base riser take most of the rest, so the divider and feed
leads cannot share the remaining 1.4 fF as drawn. The low-gain NF's trade of
R31 was therefore not available (doc/attempts/low_gain_nf_4.txt).

The trim codes 8 and 56 put every band low at slow_hot
------------------------------------------------------

On the compact core the peaks of codes 12 to 47 lie up to 12 MHz below the
line through codes 8 and 56 at every corner, so every trimmed band sat low
before any drift, and the hot drift added to it: the band error at slow_hot
was 49.8 MHz against 40 (trim bench at slow_hot, Lt 1.96 nH). Fitting on
codes 10 and 42 brings the line within -4 to +6 MHz over codes 12 to 46, and
the band error at slow_hot to 30.8 MHz (38.5 MHz over the mismatch samples).
The drift itself, 28.6 MHz at slow_hot, is unchanged and is what leaves the
row with little margin.

The mode toggle made the tran bench the long pole of CI
-------------------------------------------------------

The tran bench toggled high_gain for 120 ns after its 1.2 us start-up, at
steps of about 3 ps on the extracted core, and took 500 to 790 s at each
corner, so a clean-clone CI run took 22 minutes. The toggle now runs in
benches/mode_tran.sp from the operating point at a 10 ps limit with the
default trtol, and the tran bench returns to its start-up and tone. KLU
halves the transients and cuts the stability bench's S-parameters to about
0.6 of the time (runs at typ of each deck with and without it, same figures).

Every operating point at 27 and 85 C fell back to gmin stepping
---------------------------------------------------------------

On the extracted core the direct Newton iteration of the operating point
fails at 27 and 85 C and succeeds at -40 C, so each AC sweep at slow_hot
took 2.5 to 9 s against 0.15 to 0.3 s at slow_cold, and the model and
trim benches at slow_hot ran three to five times as long as at slow_cold.
With `.option noopiter` the stepping runs at once and gives the same gain to
seven digits at six codes at slow_hot, in a quarter of the time. The node
that stalls the iteration was not found.

Binary bit weights made the band error worse
--------------------------------------------

The bank's bit 0 weighed 4.7% light and bit 1 1.9% heavy per unit (fit of
the 64 extracted peaks with the bow taken out, model bench at typ). A
drawing that moved bits 0 to 3 to other slots of the outer columns made
every weight binary within 0.3%, with C(0) and the unit step unchanged and
DRC, LVS and both configurations' verdicts as before. The trim bench then
gave a worse band error: at slow_hot 32.8 MHz on the nominal die and 44.4
MHz on the worst of eight mismatch samples, three of them above 40 (38.5
before), 39.7 MHz at ss, -40 C and 1.26 V (38.8 before), and 21.6 MHz over
the samples at typ (15.0 before). Codes 10 and 42 both hold the heavy bits
1 and 3, so the old weights moved the fitted line, and the band codes then
landed where they partly offset the hot drift. Fitting on codes 10 and 33
or 13 and 46 instead chose the same band codes at typ and gave 44.4 and
44.8 MHz over the slow_hot samples (trim bench with the procedure's codes
changed, on copies of the project). The bank keeps its drawing, and the trim
codes stay 10 and 42. Once the drift was cut, a binary drawing was taken
(see The band error missed on mismatch dies at ss, -40 C and 1.26 V).

The wider S1 put a band 41 MHz off at slow_hot
----------------------------------------------

The 120 um S1 with its drain held in low gain raised every peak a little and
took about 1.6 MHz off the drift, but at Lt 1.96 nH it moved band 6 to code
10, 41.1 MHz below its centre at slow_hot (trim bench at slow_hot), against
30.8 MHz before. Rounding to the code decides how the drift adds at each
band, so Lt was swept from 1.95 to 1.97 nH in 5 pH steps on copies of the
project with the trim bench at the corners, the diagonals and the slow_hot
samples. The worst band error was 44.7, 42.9, 41.1, 37.7 and 40.2 MHz, and
Lt is 1.965 nH.

The mode toggle's states were too short for the held drain
----------------------------------------------------------

With S1's drain held at vdd in low gain, the 40 kohm hold charges C2b's node
with a time constant of about 45 ns, and at slow_cold it had reached only
0.66 V when a 40 ns low-gain state ended. The return to high gain then
started from a part-charged node and read 28 ns, and the mean amplitude was
still moving by 13 dB over the last 20 ns of the state (mode_tail_db). Low
gain now lasts 200 ns and high gain 100 ns, and the same corner reads
35.3 ns with the tail flat within 0.01 dB (mode_tran bench at slow_cold).

The band error missed on mismatch dies at ss, -40 C and 1.26 V
---------------------------------------------------------------

The mismatch rows ran at typ alone and the diagonals on a nominal die, so
no run put samples at the cold diagonal. There the trim bench gave 51.5 MHz
on sample 7, with four of eight samples above 40 MHz, against 37.7 MHz on
the nominal die (`signoff sim crossings/novalna_crossings.toml trim
--corner ss_cold_high --samples 8`). A scan of all 64 codes at the tester's
conditions and at the diagonal, on the same extraction with a scratch copy
of the trim bench, split the worst band's error into about 25 MHz of drift,
9 to 15 MHz of misfit of the line below code 10, and half a code step of
about 18 MHz. Bit 0 light and bits 1 and 3 heavy made about 5 MHz of the
misfit.

Three changes went in together. S1's source returns through 7 ohm of
rhigh, whose fall with temperature cancels S1's Ron rise and part of the
rest. The bank's switch has two fingers on a shared drain, which took the
bank's part of the drift down by about a third. The outer columns were
redrawn so that every bit weighs within 0.2% of binary. Over the same
samples the band error is now 28.5 MHz at most, with 11 MHz of drift at
band 7.

S1's source resistor cost the input match
-----------------------------------------

The 7 ohm in series with C2b adds an inductive part to the input impedance,
about 8 ohm at 5 GHz at -40 C, and S11 reached -9.87 dB on a mismatch sample
at ss, -40 C and 1.26 V (trim bench with 8 samples there). A shunt
capacitor of 250 to 300 fF at rf_in restored it to -13 dB, but the
emitter's capacitance is seen at the tank, so code 0 fell 130 MHz, and the
low-gain S11 rose to -8.9 dB. With a switch to take it out in low gain the
switch's resistance added 0.8 dB of noise figure (both on edited copies of
the extracted netlist). The fix is a 20 nH choke in place of 9 nH, which
takes less susceptance from the emitter. On the nominal die at slow_cold S11
reads -10.77 dB with it and -9.65 dB with the 9 nH choke, and over the
samples there -10.33 dB at worst.

A larger choke moved the bias
-----------------------------

The lumped choke carries 0.5 ohm of DC resistance per nH, and the replica's
emitter resistor was ten times the 9 nH choke's 4.5 ohm. With a 12 nH choke
the input current fell 5%, and with 18 nH 14%, because the input emitter sat
above the replica's (operating points on edited copies of the extracted
netlist). The replica's emitter resistor is now 100 ohm, ten times the
20 nH choke's 10 ohm. The replica node sits 25 mV higher, which leaves the
mirror 0.024 V of Vsd margin at ff_wcs_hot (bias bench of the crossings).

The two-finger switch kept its C(0) on the extraction
------------------------------------------------------

On the schematic a two-finger switch of 1.8 um on a shared drain took C(0)
from 72.3 to 65.1 fF at typ. On the extraction it took only 104.0 to
102.6 fF (`signoff sim signoff/lna_bank.toml bank`). Magic extracts two
one-finger devices, which the kit's model gives more edge capacitance than
one two-finger device, and the term was not traced further. The drain
junction still halves, so
the bank's Q rose from 14.4 to 16.5 at typ and from 10.35 to 11.78 at
slow_hot, and its part of the drift fell.

The gain missed at slow transistors against fast passives
---------------------------------------------------------

doc/crossings.rst paired the HBT with the passives, so the slow MOS and the
slow HBT never met fast capacitors, and the trim bench, which judges the
gain row, ran at no crossing of the passives. At ss, 1.14 V and 85 C with
bcs resistors and capacitors and a wcs HBT, the gain after trim was 10.80 dB
in band 0 (code 48) on the release before the two-finger bank switches, and
11.00 dB now (code 45), because band 0 needs eleven more bank units than at
slow_hot and their switches load the tank. Over eight mismatch samples it
is 10.80 to 11.22 dB. The crossing and its rows are now in the crossings
configuration. A larger Cc, wider switches, a larger Lt and more input
current were tried (doc/attempts/gain_crossing_1.txt to gain_crossing_3.txt),
and each took code 0 at typ below its range row or cost S11, so the
mismatch row stands in signoff/pending.

The band error missed on a mismatch die whose band 7 took code 1
----------------------------------------------------------------

Row band_error_mismatch_cold_high ran eight samples, and none of them put
band 7 below code 2. Over 32 samples at ss, -40 C and 1.26 V, sample 9 took
band 7 to code 1 and missed by 41.0 MHz, with half a code step from
rounding, +13.3 MHz of the line's misfit at code 1 and +11.6 MHz of drift,
of which +7.2 MHz is the supply's part. The drains of neighbouring bank
units couple by about 0.26 fF through their TopMetal1 straps, and the
coupling loads an off unit only while its neighbour is on, so units among
other bits stepped further than those among their own bit (bits 0 and 1
about 9% over bit 5 per unit in a fit over all 64 codes, bits 2 to 4 about
3%). With the drain-to-drain capacitors taken out of the extracted netlist,
the misfit at code 1 fell to +8.3 MHz, and the rest is the smooth bow of
the peaks. Each bit now has its own unit, cap side and switch width scaled
together so that every unit keeps its Q, at the sizes that a scratch search
over scans of all 64 codes on 90 dies left with the least band error after
trim. The misfit at code 1 is now +4 MHz at ss, 27 C and 1.2 V, and over
the same 32 samples the worst band error is 31.3 MHz. The sizes cost
+13 to +14 MHz of line error at code 31, 3.7 MHz of code 0 at slow_hot,
0.34 dB of S11 at slow_cold (-10.43 dB) and 0.17 dB at typ (-11.75 dB).
The least margin of every band error row run is now 5.6 MHz, over eight
samples at ss, 1.14 V and 85 C with fast passives (see the datasheet's
Production trim section).

S11 missed at fast transistors against slow passives
----------------------------------------------------

The crossings paired the HBT with the passives, and the crossing added for
the gain row had no mirror with fast transistors and HBT against slow
passives, so the trim bench never judged S11 there. At ff, 1.26 V and
-40 C with wcs resistors and capacitors and a bcs HBT, sample 1 gave
-8.97 dB with one unit size for every bank bit (nominal die -9.36 dB). On the
present drawing its input shows 26 to 33 ohm with 6 to 15 ohm of inductive
reactance, where
the reactance that S1's source resistor adds at -40 C comes on top of a low
input resistance. The crossing and its rows are now in the
crossings configuration. With the bank's unit sizes the sample gives
-9.08 dB, met by 0.08 dB. Three changes tried for more margin are recorded
in doc/attempts/s11_crossing_1.txt to s11_crossing_3.txt, and none was
taken, because each cost code 0 at slow_hot or the gain at the opposite
crossing.


S11 missed on mismatch dies at fast transistors against slow passives
---------------------------------------------------------------------

Row s11_crossing_mismatch ran eight samples, whose worst gave -9.08 dB. Over
32 samples (`signoff sim crossings/novalna_crossings.toml trim --corner
ff_wcs_hbt_bcs_cold_high --samples 32`) it missed at -8.84 dB on sample 12,
with four samples outside. The unit sizes of the bank had moved the band
codes of sample 1, not the match. The cause is the feedback ratio. Its C1
side is mostly the input devices' Ccb, which is least with a fast HBT, while
C2b is greatest with slow capacitors, and the kit draws each input device's
area with a standard deviation of 10%. On sample 12 the ratio was 0.055
against 0.063 on the nominal die, and with that die's HBT mismatch taken out
it was 0.063 again. Its input sat at 25 to 28 ohm with 5 to 11 ohm of
inductive reactance at the bands' lower edges (scratch AC runs of the trim
bench's deck at the die's codes).

The replica's emitter resistor is now four rsil units, whose 3100 ppm/K
lowers the input current at -40 C, so that 1/gm rises where the ratio is
least. Over the same 32 samples the worst is -9.22 dB, on sample 9. The rsil
adds drift, +2.9 and -1.7 MHz at code 32 on the typical schematic (drift
bench), and the largest band now drifts 13.6 to 14.1 MHz at the cold
diagonals and 16.9 to 17.6 MHz at the hot ones (make crossings), against
11.3 to 11.5 and 15.1 to 16.5 MHz before. The worst band error at ss, -40 C
and 1.26 V rose from 31.3 to 33.9 MHz over its 32 samples, and the idle
current at the 85 C crossings from 5.81 to 5.84 mA to 6.01 to 6.09 mA, past
the 6 mA that the specification sets at 27 C. The gain at ss with
fast passives and a slow HBT at 1.14 V and 85 C moved from 11.02 to 11.01 dB
on the nominal die, where band 0 now takes code 45.

Two other changes were judged over the same 32 samples, with the trim bench
run on edited copies of the previous extraction, and set aside. S1's source
resistor at 4.5 ohm took the reactance down and gave -9.07 dB, but the gain
at ss with fast passives and a slow HBT at 1.14 V and 85 C fell to 10.995 dB
on the nominal die, below a row that holds, and the largest band's drift at
the hot diagonals rose to 19.2 MHz. C2b at 22.0 um raised the ratio and gave
-9.25 dB, but that gain fell to 10.88 dB. The three changes in
doc/attempts/s11_crossing_1.txt to s11_crossing_3.txt had been judged on
sample 1 alone.
