# Block benches

Each block of safpipe6 has a short deck in `benches/` that characterises it alone, with its real load. They run
outside CI through `signoff sim` and `benches/blocks.toml` (`make blocks`, `make block-offsets`, `make crossings`),
which simulates the drawn S/H and MDAC1 from their extracted layouts as the converter's configuration does. Every
figure here is from one run per corner without mismatch unless a sample count is given. Corners: typ (tt, 1.2 V,
27 C), slow (ss, 1.08 V, -20 C, wcs passives), fast (ff, 1.32 V, 85 C, bcs passives).

Two sets of runs stand here. The first is `make blocks` on commit 0566a43 for the benches that it names below. The
second is the runs made while the blocks were designed, with the same decks and circuits as commit b0b0a53 (the
reference and init rows as commit 652f43c), through a scratch copy of the configuration that is not kept; `make blocks` has not been run on those benches for this
revision, and their figures are marked "design run".

## Switches, leakage and bias (`make blocks`, 0566a43)

| figure | typ | slow | fast |
|---|---|---|---|
| unit switch Ron, worst over 0.4 to 0.8 V (`ron.sp`) | 1.68 kOhm | 3.60 kOhm | 1.03 kOhm |
| NMOS off leakage, L = 0.13 / 1 um (`leakage.sp`) | 0.063 / 0.75 nA/um | 0.0002 / 0.011 nA/um | 3.7 / 22.8 nA/um |
| PMOS off leakage, L = 0.13 / 1 um | 0.035 / 0.003 nA/um | 0.0002 / 0.0002 nA/um | 3.3 / 0.15 nA/um |
| bias: unit currents, NMOS / PMOS (`bias_block.sp`) | 5.32 / 5.05 uA | 4.68 / 4.61 uA | 5.87 / 5.44 uA |
| bias: active current, PD current | 43.3 uA, 1.09 uA | 38.9 uA, 1.07 uA | 47.1 uA, 1.13 uA |
| bias: lines settled after release | 38 ns | 48 ns | 33 ns |

Long NMOS leaks about six times more than short NMOS at fast (its threshold is lower), so power-down cut devices
are short or stacked.

## Comparators, clock generator, flash and references

| figure | typ | slow | fast | run |
|---|---|---|---|---|
| comparator decision at 1 mV behind its gate isolation (`comparator_block.sp`), tail one inverter after clkb | 1.05 ns | 1.72 ns | 0.89 ns | `signoff sim` with the tail change (0.91 / 1.53 / 0.77 ns before it, `make blocks`) |
| comparator threshold error at 100 mV, hysteresis | 0.005 mV, 0.78 mV | 0.04 mV, 1.33 mV | 0.01 mV, 1.56 mV | `signoff sim` with the tail change |
| late-phase extension after the strobe (`clkgen_block.sp`) | 3.90 ns | 5.53 ns | 3.06 ns | design run |
| reader's decision behind 20 kOhm, in the clock bench | 1.17 ns | 1.74 ns | 1.00 ns | design run |
| decision margin (extension less decision; at least 1 ns) | 2.73 ns | 3.80 ns | 2.06 ns | design run |
| non-overlap (at least 1 ns at fast, at most 3 ns at slow) | 1.96 ns | 2.94 ns | 1.46 ns | design run |
| amplify window left | 43.6 ns | 40.6 ns | 45.1 ns | design run |
| DAC select wait | 0.49 ns | 0.84 ns | 0.36 ns | design run |
| clock generator PD current, CLK running | 0.27 uA | 0.21 uA | 0.82 uA | design run |
| flash: worst threshold error at its input, own references (`flash_block.sp`) | 1.02 mV | 2.66 mV | 2.03 mV | design run |
| taps: largest move at the strobes (`refgen_block.sp`; at most 10 mV) | 5.0 mV | 3.8 mV | 6.4 mV | design run |
| VREFP start-up to 2 mV from all-zero, 22 pF of init load on VCM | 225 ns | 316 ns | 443 ns | design run |
| VREFN start-up to 2 mV from all-zero, refamp B unboosted | 271 ns | 234 ns | 297 ns | `signoff sim` on commit ed71f78 |
| VCM start-up to 5 mV, same load | 313 ns | 569 ns | 473 ns | design run |
| VCM error when init ends | -4.5 mV | -58.5 mV | +52.8 mV | design run |
| VREFP error against 2 x VREF | -1.30 mV | -1.28 mV | -1.61 mV | design run |
| references' current: running, during boost, in PD | 161, 516, 0.13 uA | 143, 437, 0.13 uA | 178, 604, 0.50 uA | design run |
| init load on VCM (`refgen_initload.sp`) | 21.3 pF | 22.4 pF | 20.4 pF | design run |

## Amplifying stages

| figure | typ | slow | fast | run |
|---|---|---|---|---|
| S/H held-value deviation from a line, 9 levels (`sh_block.sp`, extracted) | 0.020 mV | 0.110 mV | 0.030 mV | `make blocks` |
| S/H gain, offset | 0.9968, 0.11 mV | 0.9978, 0.10 mV | 0.9970, 0.19 mV | `make blocks` |
| S/H settling error at the end of hold | 0.30 mV | 0.41 mV | 0.26 mV | `make blocks` |
| S/H output CM error | 16.3 mV | 6.1 mV | 31.1 mV | `make blocks` |
| MDAC1 residue gain error (`mdac1_residue.sp`, extracted; ideal gain 2) | -0.21 % | -0.20 % | -0.20 % | `make blocks` |
| MDAC1 worst residue error at the window's end | 2.47 mV | 2.31 mV | 2.97 mV | `make blocks` |
| MDAC1 settling error at 38 ns | 0.21 % | 0.16 % | 0.30 % | `make blocks` |
| MDAC1 first residue after init, error | 242 mV | 221 mV | 248 mV | `make blocks` |
| MDAC1 current | 486 uA | 473 uA | 493 uA | `make blocks` |
| MDAC2 residue settling error at 38 ns (`mdac23_settle.sp`) | 1.01 % | 0.26 % | 0.94 % | `make blocks` |

The MDAC2 settling deck has a single sampling phase after init, so its output CM has not settled when it measures
(its positive output is at 0.85 V at the three corners); its figure overstates the settling error of a running converter, and a deck with a
few cycles ahead of the measured phase is still to be written. The first MDAC1 residue after init is wrong
because its output CM overshoots to 0.94 V when init lets its amplifier go; it recovers within the next cycle, and
VALID's count covers the pipeline's first samples.

## Offsets of the blocks alone

Each block's input-referred offset over 20 fixed-seed mismatch samples (`make block-offsets` decks), referred to
the converter input through the noise gain of the stages before it. These are design runs; `make block-offsets`
has not been run for this revision.

| source | typ sigma | slow sigma | fast sigma | at the converter input (typ) |
|---|---|---|---|---|
| MDAC2/3 amplifier (`ota_mdac_offset.sp`; 20 samples, after the headroom change) | 0.99 mV | 0.95 mV | 1.03 mV | MDAC2 0.75 mV, MDAC3 0.38 mV (beta 0.33) |
| MDAC1 stage with offset storage (`mdac1_offset.sp`, schematic) | 0.34 mV | 0.25 mV | 0.44 mV | 0.34 mV |

The kit's PMOS pair mismatch came out near 3.9 mV um/sqrt(WL) in these runs, against the 3.1 that the budget
assumed, so the 18 um2 pair of the MDAC2/3 amplifier gives 0.93 mV instead of 0.73 mV.

## After the wire loads

The estimated wire loads on every schematic net (commit 2ddc6df for the references, f2432f2 for the rest) moved
these figures at typ, schematic, from a copy of the tree before them to the tree after them. The other tables
above are from the earlier circuits and have not been rerun.

| figure | before | after |
|---|---|---|
| VREFP start-up (ns), `refgen_block` | 224.5 | 227.2 (after the divider's trim; 316.1 before it) |
| VREFP error at the end of init (mV) | 0.59 | 0.05 |
| tap move at the strobes (mV) | 4.96 | 4.99 |
| flash threshold error, worst (mV), `flash_block` | 1.09 | 0.78 |
| flash decision (ns) | 0.96 | 1.05 |
| decision margin (ns), `clkgen_block` | 2.73 | 2.66 |
| clock generator current (uA) | 93.8 | 98.4 |

## MDAC2/3 amplifier headroom

`ota_mdac_headroom.sp` holds ota_mdac's outputs by a DC servo (open at 1 Hz) at 0, +-0.2 and +-0.4 V differential
around the CM and prints the open-loop gain at each and the vds - vdsat margin of each NMOS cascode and driver
(schematic; the worse side at +-0.4 V). Runs through `signoff sim benches/blocks.toml`, before the change (commit
b57d809) and after it:

| corner | gain at 0 (dB) | gain at +-0.4 V (dB) | cascode margin (mV) | driver margin (mV) |
|---|---|---|---|---|
| typ | 59.49 -> 61.87 | 55.17 -> 59.58 | -81.5 -> -40.8 | 6.0 -> 32.2 |
| slow (ss, 1.08 V, -20 C) | 57.46 -> 60.07 | 54.22 -> 57.35 | -29.9 -> +16.2 | 6.5 -> 19.5 |
| fast | 60.33 -> 62.67 | 52.58 -> 57.81 | -135.9 -> -104.1 | -7.9 -> 37.7 |
| ss, 1.08 V, 85 C | 54.93 -> 58.92 | 46.43 -> 53.22 | -133.0 -> -97.2 | -22.9 -> 24.6 |
| ff, 1.08 V, 85 C | 56.23 -> 59.12 | 48.74 -> 53.68 | -128.3 -> -97.8 | -9.1 -> 35.1 |
| ff, 1.32 V, -20 C | 61.94 -> 63.97 | 60.13 -> 62.99 | -33.3 -> +8.3 | 18.5 -> 32.4 |
| ss, bcs passives | 58.11 -> 60.48 | 55.23 -> 57.80 | +1.2 -> +40.0 | 3.6 -> 22.6 |
| ff, wcs passives | 59.20 -> 62.49 | 49.60 -> 56.83 | -162.5 -> -124.8 | -23.1 -> 24.9 |
