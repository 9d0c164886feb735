# novalna

novalna is a 5 to 6 GHz low-noise amplifier hard macro for the receive path
of a WLAN radio in IHP SG13G2. It is a common-base npn13G2 stage with a
capacitive voltage-voltage feedback divider from collector to base, so that
Zin = 1/gm + k*Zload and the gain from the source follows the load. The load
is an LC tank with a 6-bit binary-weighted cap_cmim bank switched by
sg13_lv NMOS and set by six code pins. A Tcl production procedure measures
the peak-gain frequency at codes 8 and 56, fits 1/f^2 against the code and
writes the codes that put eight 125 MHz bands on the band plan (centres
5.0625 to 5.9375 GHz). This release holds the whole amplifier as
hand-written SPICE on the kit's devices. It is not drawn yet, and the
real-number model is not built yet.

```
 chip pin --+-- ESD pair (board)                   vdd (package 1 nH, 0.5 ohm)
            |                                       |
  rf_in ----+---------- e [lna_input] c ----+-------+-- Lt 2.2 nH (Q 10)
            |            3 x npn13G2   b    |
            Le 9 nH (Q 10)  Nx 10      |    +-- [lna_divider] C1 c-b, C2 b-vss
            |                          |    |
           vss                         |    +-- [lna_bank] 63 unit cells, code[5:0]
                                       |    |        +-- Cc 2 pF -- rf_out --> mixer
                       iref --> [lna_bias] -- base (rppd feed), replica mirror, supply bypass
```

## Results

Every figure below is from the schematic with estimated wire loads, from the
run `signoff run signoff/novalna.toml` (rows over the four corners and eight
mismatch samples), except the last four rows, which come from
`make characterize` at typ. No layout is extracted yet.

| Row | Limit | typ | Worst | Where |
|---|---|---|---|---|
| gain after trim (dB) | at least 11 | 12.22 | 11.86 | slow_hot |
| noise figure (dB) | at most 4.5 | 1.56 | 2.01 | slow_hot |
| S11 across each band (dB) | at most -9 | -12.22 | -11.45 | typ, mismatch sample 7 |
| band error after trim (MHz) | at most 40 | 14.5 | 24.9 | slow_cold |
| band error before trim (MHz) | printed | 14.5 | 198 | fast_cold |
| Rollett K, 0.1 to 20 GHz, 64 codes | above 1 | 1.55 | 1.51 | fast_cold |
| abs(delta), 0.1 to 20 GHz, 64 codes | below 1 | 0.81 | 0.82 | fast_cold |
| transient gain at the code 32 peak (dB) | at least 11 | 12.65 | 12.13 | slow_hot |
| supply current at 1.2 V, 27 C (mA) | at most 6 | 5.04 | | typ |
| start-up (ns) | at most 1000 | 263 | 289 | slow_cold |
| bank Q at 5 GHz, every unit on | at least 12 (budget) | 14.6 | 10.5 | slow_hot, open |
| Jc,opt of one npn13G2 Nx 10 (mA per emitter) | | 0.072 | | typ |
| NFmin at Jc,opt (dB) | | 0.67 | | typ |
| Rs,opt of the 30-emitter array at 0.15 mA per emitter (ohm) | | 149 | | typ |
| bias block current with iref (mA) | 0.5 (budget) | 0.504 | | typ |

The model rows (peak-gain agreement and IIP3) are not measured yet. The open
items are listed in signoff/pending, which CI prints.

## Use

You need ngspice 45, tclsh 8.6, GNU make, the ihp-sg13g2 kit under
$PDK_ROOT and `signoff`, the project's sign-off tool. Only a `signoff run`
whose last line reads SIGNOFF PASS is signed off. This release ends SIGNOFF
OPEN, because the items in signoff/pending are still open.

```
make trim    # the production procedure on the typical schematic: band table and results
make test    # the measurement tests, then signoff run on every configuration in signoff/
```

`make trim` rewrites trim/nominal_table.tcl, the untrimmed band codes that
the trim bench compares against. `make characterize` runs the device, bias
and bank benches at typ, and `make plots` redraws the datasheet curves
after `make trim`. The design is described in doc/datasheet.rst, the review
of the plan in doc/design_review.rst and the failures met on the way in
doc/failures.rst.

CI (.ci/run) installs what is missing, prints signoff/pending and calls
`make test`. On a clean clone with 8 cores, `make test` took 72 to 78 s of wall
time in two runs and about 8 CPU-minutes, nearly all of it in the spec check of
`signoff run`.
