# safpipe6

safpipe6 is a 6-bit, 10 MS/s, fully differential pipelined ADC hard macro on IHP SG13G2 (sg13_lv devices, 1.2 V)
that digitises the column outputs of an analog compute-in-memory array. Its offset is held within half an LSB
without trim by an offset-cancelling closed-loop sample-and-hold, and it returns to full accuracy after a
power-down within a microsecond, so that an accelerator can switch it off between layers.

## Block diagram

```
             1 kOhm + 1 pF per side (column)
 VINP/VINN ---> [ S/H ] ---> [ MDAC1 ] ---> [ MDAC2 ] ---> [ MDAC3 ] ---> [ 3-bit flash ]
                offset-       1.5 b, x2     1.5 b, x2      1.5 b, x2       7 StrongARMs
                cancelling    2 StrongARMs  2 StrongARMs   2 StrongARMs         |
                                  | s1          | s2            | s3            | f0..f6
 CLK, PD --> [ clkgen ]  p1/p2 phases, early phases, strobes, init, run, CKO
 IBIAS ----> [ bias ]    vbn, vbp
 VREF -----> [ refgen ]  VREFP 0.8 V, VREFN 0.4 V, VCM 0.6 V, VCMI 0.3 V, taps 0.45 to 0.75 V
                raw decisions + CKO + run --> [ correct (SystemVerilog) ] --> D[5:0], VALID
```

D = 16 d1 + 8 d2 + 4 d3 + f, where dk is the thermometer count of stage k (0 to 2) and f the count of the
flash (0 to 7). One LSB is 12.5 mV; full scale is +-0.4 V differential around a 0.6 V common mode. How the
converter works, its phases, power-down and wake-up are explained in `doc/design.md`; the pins, timing and key
parameters are in the datasheet, `doc/datasheet.md`.

## Results

Every figure below comes from the whole `.ci/run` of commit 1315fd7 in a clean clone with an empty HOME (started
18:16 on 2026-12-25, CI wall time 6628 s, exit 0): SIGNOFF OPEN for safpipe6 (20 of its 21 rows met, the one miss,
output_cm, listed in `signoff/pending`; both planted faults caught), SIGNOFF PASS for mdac1 and sh. The S/H and
MDAC1 are simulated from their extracted layouts (capacitance only), every other block from its schematic with an
estimated wire load on every net, and the correction logic is co-simulated in Icarus; "schematic" in the status
column is the sign-off's word for a row on a deck in which not every block is drawn. Corners: typ (tt, 1.2 V,
27 C), slow (ss, 1.08 V, -20 C, wcs passives), fast (ff, 1.32 V, 85 C, bcs passives). Transient devices are silent
in ngspice, so SNDR on transistors is that of a noiseless transient; the model's noise is an estimate from .noise.

| row | limit | result | bench | status |
|---|---|---|---|---|
| main function (function_typ) | SNDR >= 34 dB | 36.40 dB (SFDR 45.7 dB, ENOB 5.75), 7 % margin | sine, typ | met |
| missing codes 1 to 62 | 0 | 0 at typ, slow and fast; DNL 0.5 / 1 / 0 LSB and INL 0.47 / 0.55 / 0 LSB (typ / slow / fast; the ramp steps by 0.5 LSB, so errors under 0.25 LSB flip no code) | ramp | met |
| offset, \|mean\| + 3 sigma | <= 6 mV | 4.42 / 4.01 / 5.53 mV (typ / slow / fast; mean 0.03 / 0.13 / -0.06 mV, sigma 1.46 / 1.29 / 1.82 mV over 20 samples each; the ramp steps by 0.64 mV); 8 % margin at fast | offset | met |
| S/H deviation from a line | <= 1.5 mV | 0.328 / 0.235 / 0.330 mV (typ / slow / fast); 78 % margin | sh_linearity | met |
| wake-up | <= 1000 ns | 907 / 910 / 906 ns (typ / slow / fast, release 2 ns after an edge), 811 / 814 / 810 ns for the release before one; 9 % margin | wakeup | met |
| wake-up, stretch | <= 500 ns | as above | wakeup | missed (stretch) |
| power-down current | <= 5 uA | 2.86 uA (CLK stopped before PD), 3.07 uA with CLK running; 39 % margin | pd, fast | met |
| active power | <= 2.5 mW | 2.02 mW (1.68 mA); 19 % margin | power, typ | met |
| loop phase margin | >= 60 deg | 68.0 / 74.2 / 62.7 deg worst (typ / slow / fast; the S/H and MDAC1 loops cut in their extracted netlists), 4 % margin; reference amplifiers A and B, each running and with boost high, 72.3 / 75.5 / 68.0 deg worst (A boosted), B with boost high 73.7 / 76.1 / 69.2 deg (its boost input is tied low) | stability | met |
| CM loop phase margin | >= 45 deg | 53.2 / 47.9 / 56.2 deg worst (typ / slow / fast), 7 % margin | stability | met |
| wake-up, final code against the input | <= 2 LSB | 0 at every corner, both wake-ups | wakeup | met |
| wake-up, codes under VALID outside +-1 LSB | 0 | 0 at every corner | wakeup | met |
| output CM of every amplifier at the end of amplify (output_cm, the project's row) | within 30 mV of VCM | 57.9 / 31.3 / 93.5 mV (typ / slow / fast, MDAC1 the worst; S/H 33.8 / 18.1 / 55.5 mV, MDAC2 and MDAC3 within 14.4 mV) | ramp | missed (`signoff/pending`) |
| S/H alone, held-value deviation (signoff/sh.toml) | <= 1.5 mV | 0.022 to 0.064 mV (0.064 at slow); both planted faults caught (phases swapped: 4.41 to 4.80 mV; a unit drawn as a dummy: LVS) | sh_block | met (SIGNOFF PASS) |
| MDAC1 alone, residue gain error (signoff/mdac1.toml) | within +-0.5 % | -0.208 to -0.214 % (-0.214 at fast) | mdac1_residue | met (SIGNOFF PASS) |
| SNDR, model (sndr) | >= 34 dB | 35.46 to 37.82 / 34.66 to 37.43 / 35.73 to 37.63 dB (typ / slow / fast, 10 samples each); 2 % margin at slow sample 5 | model | met |
| SNDR, model, no mismatch (sndr_nominal, the project's row) | >= 34 dB | 36.87 / 36.72 / 36.96 dB (typ / slow / fast); the planted fault (MDAC2 and MDAC3 with one feedback unit a side) caught | model | met |
| SNDR, model, stretch | >= 36 dB | 3 of the 30 samples below 36 dB | model | missed (stretch) |
| model against transistors, offset and gain | <= 0.25 LSB | offset 0.018 / 0.011 / 0.017 LSB, gain 0.035 / 0.023 / 0.031 LSB (typ / slow / fast, on the codes extended by the flash input) | ramp | met |
| correction logic, self-checking bench | 0 failures | 0 failures over 1194 checked codes | logic | met |
| correction logic, reset test | 0 unknown outputs | 0 | logic | met |
| correction logic, setup slack | >= 0 ns | 9.01 ns (slow), 9.60 ns (fast), 5 % derate | flow | met |
| correction logic, hold slack | >= 0 ns | 0.375 ns (slow), 0.127 ns (fast) | flow | met |
| correction logic, routing DRC and antenna violations | 0 | 0 | flow | met |

Static figures of the ramps: offset -0.015 / -0.023 / 0.001 LSB and gain error -0.079 / -0.033 / -0.012 LSB
(typ / slow / fast). VREFP - VREFN at the end of amplify phases spreads by 2.11 / 1.75 / 2.99 mV over the ramp,
over the 2 mV that the plan allows at typ and fast. The column sees 184 fC rms (267 fC at most) taken from each
input pin per sample and an input capacitance of 669 fF per side (sine, typ). `doc/datasheet_figures.md` has every
printed figure of the run (`make datasheet`), and `doc/plots/` its plots (`make plots`): the ramp with DNL and INL,
the transistor and model spectra, the offset histogram and the wake-up. The layouts are in
`doc/plots/sh_layout.png` (S/H, 175 x 278 um) and `doc/plots/mdac1_layout.png` (MDAC1, 293 x 522 um).

## Commands

| command | what it does |
|---|---|
| `make typ` | builds the netlists, the drawn blocks' layouts and the co-simulated logic, digitises a ramp and a coherent sine at the typical corner (`signoff sim`, about 30 minutes), and writes `build/ramp.png` (codes with DNL and INL) and `build/sine_spectrum.png` |
| `make test` | runs the measurement tests (pytest), then `signoff run` whole on every configuration in `signoff/`: the converter in the foreground, the drawn S/H and MDAC1 from the converter's stability runs on, on three cores each (their output printed once they end), then prints `signoff/pending` |
| `make pytest` | the measurement tests alone |
| `make logic` | the correction logic's self-checking bench around the model and its reset test, in Icarus |
| `make flow` | the correction logic through the kit's stock OpenROAD flow, timed at slow and fast, and its plot |
| `make datasheet` | the datasheet's table of every printed figure from the last whole sign-off run |
| `make layout` | draws the S/H and MDAC1 into `build/gds/` |
| `make blocks` | the block benches at the three corners, outside CI (`benches/blocks.toml`); their logs go to `build/blocks/` and their figures are kept in `doc/blocks.md` |
| `make block-offsets` | the blocks' own offsets over 20 fixed-seed mismatch samples at each corner |
| `make crossings` | the block benches once at the crossings of the specification's ranges (slow and cold, slow and hot, fast and hot at 1.08 V, fast and cold at 1.32 V, passives against transistors) |
| `make wakeup-stopped` | the converter's wake-ups with CLK stopped high and then low in power-down, at the three corners, outside CI |
| `make plots` | the plots in `doc/plots/` from the typical-corner records of the last whole sign-off run |

`signoff` is the project's sign-off command and a tool that the project needs (it is installed on the
development machines and in CI). Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every
failing item is listed in `signoff/pending`, and CI passes on it while the design is incomplete.

The other tools are ngspice 45 (with d_cosim and Icarus Verilog), xschem, KLayout with the kit's PCells (run by the
Python in `PYTHON_EXE`), Magic and netgen (used by `signoff` for extraction and LVS), and the IHP SG13G2 kit under
`PDK_ROOT`. The Python packages are in `requirements.txt`; `.ci/run` installs them.

## Documents

`doc/datasheet.md` is the datasheet, with `doc/datasheet_figures.md` generated from the last whole sign-off run
(`make datasheet`). `doc/design.md` explains how the converter works, its phases, power-down and wake-up, and
`doc/simulation_time.md` keeps the time of each bench in the whole runs. `doc/design_review.rst` keeps every review finding (R1 to R39 and the cases of the second
reading of the plan) with its test or run and status; `doc/failures.md` the design failures met so far, each with
its cause and fix; `doc/blocks.md` the figures of the block benches, and `doc/crossings.md` those at the crossings
of the specification's ranges, with what misses there.

## Open work

`signoff/pending` lists every open item with its reason: the model's split of each MDAC's finite gain from its
capacitor ratio, MDAC1's gain error and settling at two crossings of the specification's ranges, the output
common mode of the S/H and MDAC1 (the project's row output_cm), MDAC3's overshoot, the MDAC2/3 amplifier's
headroom at the bottom of its swing, the DAC select's wait for its comparator, and the drawn blocks' antenna
ratios and areas. The review findings that are still open are marked so in `doc/design_review.rst`. CI time is
over its 90-minute aim: the whole runs of commits 9bf4e09, d94f135 and 1315fd7 took 104, 96 and 110 minutes here,
98, 90 and 105 of them in the converter's spec check, with all eight cores busy until its last runs; the time of each bench in the whole runs, and what was cut,
is in `doc/simulation_time.md`.
