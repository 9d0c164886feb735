# novalna

novalna is a 5 to 6 GHz low-noise amplifier hard macro for the receive path
of a WLAN radio in IHP SG13G2. It is a common-base npn13G2 stage with a
capacitive voltage-voltage feedback divider from collector to base, so that
Zin = 1/gm + k*Zload and the gain from the source follows the load. The load
is an LC tank with a 6-bit binary-weighted cap_cmim bank switched by
sg13_lv NMOS and set by six code pins. A Tcl production procedure measures
the peak-gain frequency at codes 10 and 42, fits 1/f^2 against the code and
writes the codes that put eight 125 MHz bands on the band plan (centres
5.0625 to 5.9375 GHz). The core (input devices, divider, bank, bias and
bypass) is drawn in Magic from the kit's generators, one script a block and a
top script that places and wires them and writes the LEF abstract, and every
binding row is simulated on its extraction. A pin high_gain selects a
low-gain mode for strong signals, which lowers the gain by 10.5 to 12.1 dB and
keeps the match. A real-number SystemVerilog
model (model/novalna_model.sv) carries gain, noise and cubic distortion at
every code for chip simulations, with its parameters from block runs on the
extracted core at each corner.

```
 chip pin --+-- ESD pair (board)                   vdd (package 1 nH, 0.5 ohm)
            |                                       |
  rf_in ----+---------- e [lna_input] c ----+-------+-- Lt 1.965 nH (Q 10) + drawn loop 0.0915 nH
            |   |        3 x npn13G2   b    |
            |  [lna_mode] Rsh + S2     |    +-- [lna_divider] C1 c-b, C2b b-S1
            |   |   S1 grounds C2b ----+    |
            Le 20 nH (Q 10)            |    +-- [lna_bank] 63 unit cells, code[5:0]
            |                          |    |        +-- Cc 2 pF -- rf_out --> mixer
           vss                         |    |
                       iref --> [lna_bias] -- base (10 kohm rppd feed), replica mirror, supply bypass
                  high_gain --> [lna_mode] inverter, S1 + 7 ohm rhigh on in high gain, S2 on in low gain
            |<------------------- novalna_core (drawn, 179 x 193 um) ------------------->|
```

## Results

Every figure below is from the extracted layout (capacitance only), from
the run `signoff run signoff/novalna.toml` of this release (rows over the
four corners and eight mismatch samples at typ), except the core's range,
from `signoff run signoff/novalna_core.toml`, and the bank's own rows, from
`signoff run signoff/lna_bank.toml`. The model rows compare the model, with
its parameters from block runs on the extracted core at the corner, against
the extracted transistors. The last four rows come from `make characterize`
at typ on the schematic of each block, run on this release.

| Row | Limit | typ | Worst | Where |
|---|---|---|---|---|
| gain after trim (dB) | at least 11 | 12.06 | 11.69 | slow_hot |
| noise figure (dB) | at most 4.5 | 2.29 | 2.94 | slow_hot |
| S11 across each band (dB) | at most -9 | -11.76 | -10.66 | slow_cold |
| band error after trim (MHz) | at most 40 | 8.6 | 25.6 | slow_hot |
| band error before trim, against the schematic's band table (MHz) | printed | 550 | 698 | slow_hot |
| code 0 at the tester's conditions (GHz) | at least 6.18 (own row) | 6.18 | 6.07 | slow_hot, open |
| code 63 at the tester's conditions (GHz) | at most 4.85 (own row) | 4.67 | 4.83 | fast_cold |
| Rollett K, 0.1 to 20 GHz, 64 codes, both modes | above 1 | 1.34 | 1.32 | slow_cold |
| abs(delta), 0.1 to 20 GHz, 64 codes, both modes | below 1 | 0.73 | 0.75 | fast_cold |
| transient gain at the code 32 peak (dB) | at least 11 | 12.28 | 11.76 | slow_hot |
| supply current at 1.2 V, 27 C (mA) | at most 6 | 4.99 | | typ |
| start-up (ns) | at most 1000 | 274 | 302 | slow_cold |
| model peak against the transistors, 64 codes (MHz) | at most 25 | 12.5 | 13.4 | fast_cold |
| IIP3 from the model, trimmed band centres (dBm) | at least -10 | 8.42 | 7.31 | slow_cold |
| gain step, high gain less low gain (dB) | 10 to 14 | 10.86 to 12.11 | 10.48 | slow_hot |
| low-gain S11 (dB) | at most -10 | -13.73 | -12.44 | slow_hot |
| low-gain noise figure (dB) | at most 6 | 5.26 | 6.34 | slow_hot, open |
| mode settling (ns) | at most 100 | 27.5 | 34.7 | slow_cold |
| core peak at code 0 (GHz) | at least 6.00 | | 6.05 | slow_hot |
| bank Q at 5 GHz, every unit on | at least 12 (budget) | 16.54 | 11.78 | slow_hot, open |
| Jc,opt of one npn13G2 Nx 10 (mA per emitter) | | 0.072 | | typ |
| NFmin at Jc,opt (dB) | | 0.67 | | typ |
| Rs,opt of the 30-emitter array at 0.15 mA per emitter (ohm) | | 149 | | typ |
| bias block current with iref (mA) | 0.5 (budget) | 0.501 | | typ |

The band error row also holds at the six diagonals of the supply-temperature
box (-40 C at 1.26 V and 85 C at 1.14 V at each process), which `make
crossings` runs with the trim bench (doc/crossings.rst): 32.7 MHz at worst,
at ss, -40 C and 1.26 V, and 18.3 to 33.9 MHz over 32 mismatch samples
there. Its least margin over these runs is 5.9 MHz, on a mismatch sample at
ss with fast passives and a slow HBT at 1.14 V and 85 C (34.1 MHz, from
`signoff sim crossings/novalna_crossings.toml trim --corner
ss_bcs_hbt_wcs_hot_low --samples 8`; the sign-off run takes its mismatch
samples at typ only). S1's source resistor, whose fall with temperature
cancels much of the drift, the two-finger bank switches and the bank's unit
sizes, one for each bit, hold the band plan across the box; the largest band
drifts 13.6 to 14.1 MHz at the cold diagonals and 16.9 to 17.6 MHz at the
hot ones, and the datasheet's Production trim section gives the parts and
the error budget. At ff with a fast HBT against slow passives at 1.26 V and
-40 C, where the feedback ratio is least, S11 holds its -9 dB over 32
mismatch samples with 0.22 dB to spare, because the replica's rsil emitter
resistor lowers the input current when cold. The gain row has 0.69 dB to spare at slow_hot and S11 1.66 dB at
slow_cold. The open items are listed in signoff/pending, which CI prints:
code 0's range row, the low-gain noise figure at slow_hot and the bank's Q,
each recorded out of reach after three or more attempts; the gain over
mismatch samples at ss with fast passives and a slow HBT at 1.14 V and 85 C
(10.82 dB against 11), after three attempts; the drift at the hot diagonals
against the plan's 15 MHz; the wiring of the tank, base and bank drains and
the tank loop, each over the plan's budget; the off state, which is not
built; and the model's low-gain mode, which is not built.

## Use

You need ngspice 45, Magic, Icarus Verilog, tclsh 8.6, GNU make, a Python with the klayout
module ($PYTHON_EXE), the ihp-sg13g2 kit under $PDK_ROOT and `signoff`, the
project's sign-off tool. `make plots` also needs gnuplot. Only a `signoff run` whose last line reads SIGNOFF
PASS is signed off. This release ends SIGNOFF OPEN, because the items in
signoff/pending are still open.

```
make test        # the measurement tests, the layout and its own rule check, then
                 # signoff run on every configuration in signoff/ and the wiring report
make layout      # build/layout/novalna_core.gds, lna_bank.gds and novalna_core.lef from layout/*.tcl
make loop        # the tank loop's inductance from the path that the layout script drew
make trim        # the production procedure on the typical schematic: band table and results
make crossings   # the bias, mode, mode_tran, tran, stability and bank benches at the crossings,
                 # and the trim bench at the diagonals of supply and temperature and at the
                 # crossings of slow transistors with fast passives and the reverse, outside CI
make linearity   # transistor two-tone and compression records at slow_cold, outside CI
make linearity-model  # the model's IIP3 at every code and corner, after make signoff
make plots       # the datasheet curves, after make signoff
```

| Configuration | Kind | Judges |
|---|---|---|
| signoff/novalna.toml | models | every row of the specification on the extracted core with Lt and Le, the gain-mode rows, and the planted faults loop_term_unconnected and s1_gate_inverted |
| signoff/novalna_core.toml | analog | the core's DRC, LVS, extraction and LEF, its range at code 0, and the planted faults |
| signoff/lna_bank.toml | analog | the bank alone: DRC, LVS, its C(0) and its Q |

`make trim` rewrites benches/nominal_table.tcl, the untrimmed band codes that
the trim bench compares against, from the typical schematic of the core
without any wiring. The untrimmed error on the extraction therefore shows
how far layout pulls the band plan. `make characterize` runs the device,
bias and bank benches at typ, and `make plots` redraws the datasheet curves
from the extracted core and the last sign-off's model runs, and the picture
of the core.

Four faults are planted, each a patch in tests/faults that signoff applies
to a copy. Three are circuit slips: Lt left at its value from before the core
was drawn (lt_not_recentred, caught by the core's range row), Lt wired
straight to the tank so that the series term of the drawn loop hangs free
(loop_term_unconnected, which moves the model's peak error past its row), and
S1's gate resistor fed from the inverted mode signal in both the schematic and
the drawing (s1_gate_inverted, caught by the gain-step row of the mode bench).
One is a layout slip: the bank's substrate ties left out (bank_ties_left_out,
caught by DRC). The macro holds no logic, because the chip's digital drives
the code and mode pins, so no logic fault is planted.
The design is described in doc/datasheet.rst, the review of the plan in
doc/design_review.rst, the runs at the crossings in doc/crossings.rst, the
linearity records in doc/linearity.rst and the failures met on the way in
doc/failures.rst.

CI (.ci/run) installs what is missing, prints signoff/pending and calls
`make test`, which runs the three configurations side by side. On a clean
clone of this release (commit a4a8a1c) with 8 cores and an empty HOME,
`make test` took 716 s of wall time (12 minutes), most of it in `signoff
run signoff/novalna.toml` on the extracted core: 535 s for the rows (the trim
at four corners and eight mismatch samples at typ, and the stability, tran,
mode_tran, model and mode benches at four corners) and 151 s for the two
planted faults, which rerun the model and mode benches at every corner. The
mode toggle has its own short deck, the transient and S-parameter decks use
KLU, and the operating points go straight to gmin stepping, where the direct
Newton iteration fell back every time at 27 and 85 C (doc/failures.rst). In that
run signoff/novalna_core.toml ends SIGNOFF PASS with its lef check passed,
signoff/novalna.toml ends SIGNOFF OPEN on code 0's range row and the
low-gain noise figure at slow_hot, and signoff/lna_bank.toml SIGNOFF OPEN on
the bank's Q, each recorded out of reach and listed in signoff/pending.
