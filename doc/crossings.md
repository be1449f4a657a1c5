# Block benches at the crossings

Each block bench of `benches/blocks.toml` was run once at the crossings of the specification's ranges and, on the
same circuits, at the three sign-off corners, with `signoff sim benches/blocks.toml BENCH --corner CORNER` (the
commands of `make crossings` and `make blocks`). The circuits are those of commit ea78e2b, with the first-stage
bleed in the S/H and MDAC1 amplifiers. The S/H and MDAC1 are simulated from their extracted layouts, every other
block from its schematic, and no run includes mismatch.

| corner | process | VDD | temperature | resistors and capacitors |
|---|---|---|---|---|
| typ | tt | 1.2 V | 27 C | typical |
| slow | ss | 1.08 V | -20 C | wcs |
| fast | ff | 1.32 V | 85 C | bcs |
| ss_cold | ss | 1.08 V | -20 C | wcs |
| ss_hot | ss | 1.08 V | 85 C | wcs |
| ff_hot_low | ff | 1.08 V | 85 C | bcs |
| ff_cold_high | ff | 1.32 V | -20 C | bcs |
| ss_bcs | ss | 1.08 V | -20 C | bcs |
| ff_wcs | ff | 1.32 V | 85 C | wcs |

The ss_cold crossing has the same settings as the slow corner, and its runs give the same figures.

## What misses at the crossings

MDAC1 misses its residue gain row (+-0.5 %) at ff_hot_low, with -0.59 %. Its worst residue error there is 10.3 mV,
at the first level of the deck (input -0.35 V, residue -0.29 V), which is read at 445 ns while the output common
mode is still coming down (0.76 V, against 0.66 V at the last level). The higher output then sits at about 0.91 V,
0.17 V below the 1.08 V supply, and the residue falls short there. The other levels are within 4 mV of the ideal,
the largest of them at the last level, where the residue is still 3 mV from its final value. We think the output
stage runs out of headroom near the supply at 85 C and 1.08 V, helped by the unsettled common mode of the deck's
first levels, but this has not been confirmed by a run with the first level read later. At the three corners the
gain error is -0.21 to -0.22 %.

MDAC1 also misses its settling budget (0.4 % of full scale in the amplify window, safpipe6 architecture, section 4)
at 85 C with the wcs capacitors. Its settling error at 38 ns is 0.81 % at ss_hot and 0.75 % at ff_wcs, against 0.19
to 0.33 % at the three corners and 0.39 % at ff_hot_low (85 C with bcs capacitors). The worst residue error at the
end of the window is 5.6 mV at ss_hot (2.8 mV at the converter input, above the budget's 2 mV), and the gain error
there is -0.44 %, inside the row by 0.06 %. We think the amplifier's lower bandwidth at 85 C and the heavier load
of the wcs MIM capacitors add up here, and neither is at its worst in any one of the three corners. This has not
been confirmed with an AC run of the MDAC1 loop at these crossings.

MDAC2 met its budget (1 % of full scale) at every crossing that was rerun once its deck had three
sample-and-amplify cycles ahead of the measured phase (commit 9398479, wire loads on every schematic net). The
first version of the deck had a single sampling phase after init, so its output common mode had not settled
(about 0.72 V at ss_hot) and it gave 2.25 % at ss_hot and 2.15 % at ff_hot_low:

| figure | typ | slow | fast | ss_hot | ff_hot_low |
|---|---|---|---|---|---|
| residue settling error at 38 ns (% of full scale) | 0.15 | -0.005 | 0.30 | 0.05 | 0.37 |
| settled residue against the ideal (% of full scale) | 0.71 | 0.61 | 0.67 | 0.39 | 0.49 |
| output CM against VCM at 38 ns (mV) | -22.8 | -8.5 | -19.5 | -41.3 | -36.5 |

The converter's wake-up bench was run at ss_hot on the same circuits (`signoff sim signoff/safpipe6.toml wakeup
--corner slow --at temp=85`, S/H and MDAC1 extracted): 909.5 ns for the release 2 ns after a CLK edge and 813.3 ns
for the one before, final error 0 and no bad code under VALID, so it holds there too, although the reference deck finds VCM 63 mV low when init ends there (587 ns from all-zero). One cycle after init the
output CM is 27 mV low (S/H), and 75, 95 and 33 mV high (MDAC1, MDAC2, MDAC3).

The MDAC1 figures above were rerun on the same circuits (commit 9398479) at ss_hot, ff_hot_low and ff_wcs and
are unchanged to the printed digit.

Every other figure is within its target at every crossing, or no worse there than at the three corners. The closest
are the non-overlap at ss_cold (2.94 ns, at most 3 ns at slow) and the decision margin at ff_hot_low (1.90 ns, at
least 1 ns).

## Switches and leakage (`ron.sp`, `leakage.sp`)

| figure | typ | slow | fast | ss_cold | ss_hot | ff_hot_low | ff_cold_high | ss_bcs | ff_wcs |
|---|---|---|---|---|---|---|---|---|---|
| unit switch Ron, worst over 0.4 to 0.8 V (kOhm) | 1.68 | 3.60 | 1.03 | 3.60 | 2.91 | 1.66 | 0.87 | 3.60 | 1.03 |
| NMOS off leakage, L = 0.13 um (nA/um) | 0.063 | 0.00024 | 3.7 | 0.00024 | 0.076 | 3.2 | 0.043 | 0.00024 | 3.7 |
| NMOS off leakage, L = 1 um (nA/um) | 0.75 | 0.011 | 23 | 0.011 | 2.2 | 21 | 0.3 | 0.011 | 23 |
| PMOS off leakage, L = 0.13 um (nA/um) | 0.035 | 0.00021 | 3.3 | 0.00021 | 0.05 | 2.7 | 0.039 | 0.00021 | 3.3 |
| PMOS off leakage, L = 1 um (nA/um) | 0.0029 | 0.00015 | 0.15 | 0.00015 | 0.016 | 0.14 | 0.0035 | 0.00015 | 0.15 |

## Bias (`bias_block.sp`)

| figure | typ | slow | fast | ss_cold | ss_hot | ff_hot_low | ff_cold_high | ss_bcs | ff_wcs |
|---|---|---|---|---|---|---|---|---|---|
| unit current, NMOS (uA) | 5.32 | 4.68 | 5.87 | 4.68 | 4.87 | 5.43 | 5.85 | 4.68 | 5.87 |
| unit current, PMOS (uA) | 5.05 | 4.61 | 5.44 | 4.61 | 4.75 | 5.08 | 5.41 | 4.61 | 5.44 |
| active current (uA) | 43.3 | 38.9 | 47.1 | 38.9 | 39.8 | 43.0 | 47.5 | 38.9 | 47.1 |
| PD current (uA) | 1.09 | 1.07 | 1.13 | 1.07 | 1.08 | 1.10 | 1.10 | 1.07 | 1.13 |
| lines settled after release (ns) | 38 | 48 | 33 | 48 | 58 | 43 | 26 | 48 | 33 |

## Clock generator (`clkgen_block.sp`)

| figure | typ | slow | fast | ss_cold | ss_hot | ff_hot_low | ff_cold_high | ss_bcs | ff_wcs |
|---|---|---|---|---|---|---|---|---|---|
| non-overlap (ns) | 1.96 | 2.94 | 1.46 | 2.94 | 2.79 | 1.78 | 1.46 | 2.43 | 1.87 |
| late-phase extension after the strobe, shorter one (ns) | 3.84 | 5.51 | 2.99 | 5.51 | 5.06 | 3.13 | 2.99 | 3.99 | 4.28 |
| reader's decision behind 20 kOhm, slower one (ns) | 1.17 | 1.74 | 1.00 | 1.74 | 1.88 | 1.29 | 0.80 | 1.72 | 1.00 |
| decision margin (ns) | 2.73 | 3.80 | 2.06 | 3.80 | 3.24 | 1.90 | 2.24 | 2.29 | 3.35 |
| DAC select wait (ns) | 0.49 | 0.84 | 0.36 | 0.84 | 0.82 | 0.51 | 0.33 | 0.84 | 0.36 |
| amplify window left (ns) | 43.6 | 40.6 | 45.1 | 40.6 | 41.2 | 44.5 | 45.2 | 42.6 | 43.4 |
| active current (uA) | 94 | 75 | 120 | 75 | 81 | 94 | 111 | 73 | 125 |
| PD current, CLK running (uA) | 0.31 | 0.25 | 0.87 | 0.25 | 0.28 | 0.67 | 0.39 | 0.24 | 0.87 |

## Comparator and flash (`comparator_block.sp`, `flash_block.sp`)

| figure | typ | slow | fast | ss_cold | ss_hot | ff_hot_low | ff_cold_high | ss_bcs | ff_wcs |
|---|---|---|---|---|---|---|---|---|---|
| comparator decision at 1 mV (ns) | 0.91 | 1.53 | 0.77 | 1.53 | 1.51 | 0.90 | 0.64 | 1.53 | 0.76 |
| comparator threshold error at 100 mV (mV) | 0.006 | 0.037 | 0.011 | 0.037 | -0.008 | 0.003 | 0.009 | 0.003 | 0.017 |
| comparator hysteresis (mV) | 0.78 | 1.32 | 1.55 | 1.32 | 1.87 | 1.80 | 0.69 | -0.56 | 2.17 |
| flash: worst threshold error at its input (mV) | 1.09 | 2.66 | 2.34 | 2.66 | 1.41 | 2.34 | 1.41 | 1.72 | 2.03 |
| flash: slowest decision (ns) | 0.96 | 1.52 | 0.85 | 1.52 | 1.56 | 0.99 | 0.68 | 1.52 | 0.85 |

## References (`refgen_block.sp`)

| figure | typ | slow | fast | ss_cold | ss_hot | ff_hot_low | ff_cold_high | ss_bcs | ff_wcs |
|---|---|---|---|---|---|---|---|---|---|
| largest tap move at the strobes (mV) | 5.0 | 3.8 | 6.4 | 3.8 | 4.4 | 6.3 | 5.7 | 4.6 | 5.4 |
| VREFP error against 2 x VREF (mV) | -1.30 | -1.28 | -1.61 | -1.28 | -2.04 | -2.59 | -0.87 | -1.71 | -1.18 |
| VCM error, settled (mV) | -0.97 | -0.96 | -1.06 | -0.96 | -1.52 | -1.84 | -0.64 | -1.28 | -0.70 |
| VREFP start-up from all-zero (ns) | 225 | 316 | 443 | 316 | 301 | 269 | 178 | 192 | 318 |
| VCM start-up from all-zero (ns) | 313 | 569 | 473 | 569 | 587 | 487 | 480 | 492 | 542 |
| VCM error when init ends (mV) | -4.5 | -58.5 | 52.8 | -58.5 | -63.2 | -49.0 | 51.5 | -56.7 | 46.9 |
| current, running (uA) | 161 | 143 | 178 | 143 | 148 | 167 | 177 | 149 | 172 |
| current in PD (uA) | 0.13 | 0.13 | 0.50 | 0.13 | 0.14 | 0.39 | 0.16 | 0.11 | 0.51 |

The reference benches were run again on commit ed71f78, in which refamp B runs unboosted, at the three corners and
the six crossings (`signoff sim benches/blocks.toml refgen_block refgen_initload --corner ...`). Nothing misses,
and VREFN reaches 2 mV ahead of VCM everywhere, with no overshoot:

| figure | typ | slow | fast | ss_cold | ss_hot | ff_hot_low | ff_cold_high | ss_bcs | ff_wcs |
|---|---|---|---|---|---|---|---|---|---|
| VREFN start-up from all-zero (ns) | 271 | 234 | 297 | 234 | 296 | 284 | 238 | 215 | 325 |
| VREFP start-up from all-zero (ns) | 227 | 309 | 445 | 309 | 303 | 298 | 182 | 198 | 314 |
| VCM start-up from all-zero (ns) | 317 | 575 | 473 | 575 | 593 | 491 | 479 | 497 | 542 |
| init load on VCM (`refgen_initload.sp`, pF) | 23.3 | 24.2 | 23.1 | 24.2 | 24.6 | 23.2 | 21.8 | 21.1 | 26.3 |

The init load measured here is above the 22 pF that `refgen_block.sp` connects at every point but ss_bcs and
ff_cold_high (26.3 pF at ff_wcs); the reference deck has not been rerun with the larger load.

## S/H (`sh_block.sp`, extracted)

| figure | typ | slow | fast | ss_cold | ss_hot | ff_hot_low | ff_cold_high | ss_bcs | ff_wcs |
|---|---|---|---|---|---|---|---|---|---|
| held-value deviation from a line (mV) | 0.017 | 0.104 | 0.032 | 0.104 | 0.220 | 0.033 | 0.062 | 0.072 | 0.028 |
| gain | 0.9966 | 0.9976 | 0.9968 | 0.9976 | 0.9972 | 0.9962 | 0.9960 | 0.9971 | 0.9978 |
| offset (mV) | 0.19 | 0.14 | 0.31 | 0.14 | 0.20 | 0.24 | 0.29 | 0.10 | 0.29 |
| settling error at the end of hold (mV) | 0.27 | 0.42 | 0.23 | 0.42 | 0.45 | 0.28 | 0.11 | 0.30 | 0.47 |
| output CM error (mV) | 38.7 | 23.1 | 62.1 | 23.1 | 23.2 | 44.6 | 53.6 | 24.1 | 59.9 |

## MDAC1 (`mdac1_residue.sp`, extracted)

| figure | typ | slow | fast | ss_cold | ss_hot | ff_hot_low | ff_cold_high | ss_bcs | ff_wcs |
|---|---|---|---|---|---|---|---|---|---|
| residue gain error (%) | -0.21 | -0.21 | -0.22 | -0.21 | -0.44 | -0.59 | -0.13 | -0.17 | -0.37 |
| worst residue error at the window's end (mV) | 2.76 | 2.51 | 3.32 | 2.51 | 5.58 | 10.27 | 2.20 | 2.29 | 4.93 |
| settling error at 38 ns (% of full scale) | 0.23 | 0.19 | 0.33 | 0.19 | 0.81 | 0.39 | 0.05 | 0.04 | 0.75 |
| wrong stage decisions | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| output CM error (mV) | 121 | 86 | 175 | 86 | 89 | 162 | 166 | 128 | 113 |
| first residue after init, error (mV) | 250 | 245 | 259 | 245 | 251 | 249 | 241 | 248 | 261 |
| current (uA) | 517 | 499 | 529 | 499 | 495 | 503 | 532 | 500 | 528 |

## MDAC2 (`mdac23_settle.sp`, schematic)

| figure | typ | slow | fast | ss_cold | ss_hot | ff_hot_low | ff_cold_high | ss_bcs | ff_wcs |
|---|---|---|---|---|---|---|---|---|---|
| residue settling error at 38 ns (% of full scale) | 1.01 | 0.26 | 0.94 | 0.26 | 2.25 | 2.15 | 0.31 | 0.55 | 0.53 |
| settled residue against the ideal (% of full scale) | -0.72 | -0.38 | -0.57 | -0.38 | -2.05 | -1.50 | -0.26 | -0.38 | -0.59 |
| positive output at 38 ns (V) | 0.847 | 0.856 | 0.850 | 0.856 | 0.905 | 0.826 | 0.834 | 0.840 | 0.863 |
