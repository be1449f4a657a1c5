# safpipe6 datasheet

safpipe6 is a 6-bit, 10 MS/s, fully differential pipelined ADC hard macro for IHP SG13G2 (sg13_lv devices,
1.2 V). It digitises one column of an analog compute-in-memory array. Its offset stays within half an LSB
without trim, because the sample-and-hold and the first stage store their own amplifier offsets, and it is back
at full accuracy within 1 us of a power-down release, so the array can switch it off between layers.

## Block diagram

```
             1 kOhm + 1 pF per side (column)
 VINP/VINN ---> [ S/H ] ---> [ MDAC1 ] ---> [ MDAC2 ] ---> [ MDAC3 ] ---> [ 3-bit flash ]
                offset-       1.5 b, x2     1.5 b, x2      1.5 b, x2       7 comparators
                cancelling        | s1          | s2            | s3            | f0..f6
 CLK, PD --> [ clock generator ]  phases, strobes, init, RUN, CKO
 IBIAS ----> [ bias ]             VREF --> [ references ] VREFP, VREFN, VCM, VCMI, taps
                raw decisions + CKO + RUN --> [ correction logic ] --> D[5:0], VALID
```

The analog macro (`spice/safpipe6.spice`) and the correction logic (`rtl/correct.sv`, a synthesisable
SystemVerilog block placed and routed with the kit's standard cells) are delivered together. The drawn S/H and
MDAC1 are in `layout/`, and the logic's routed block is produced by `flow/run.sh`.

## Pins

| pin | direction | description |
|---|---|---|
| VDD, VSS | supply | 1.2 V nominal, 1.08 to 1.32 V |
| VINP, VINN | in | differential input, common mode 0.6 V, full scale +-0.4 V differential |
| VREF | in | 0.4 V reference; it sees only gates |
| IBIAS | in | 1 uA bias current, sunk by the macro from a source at VDD |
| CLK | in | 10 MHz, 50 % duty cycle |
| PD | in | power-down, active high |
| D[5:0] | out | output code, offset binary (32 is mid-scale) |
| VALID | out | high while D carries converted samples |
| CKO, RUN, s1_1 .. s3_0, f0 .. f6 | internal | between the analog macro and the correction logic |

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| VDD | 1.08 | 1.2 | 1.32 | V |
| temperature | -20 | 27 | 85 | C |
| input common mode | | 0.6 | | V |
| input range (differential) | -0.4 | | 0.4 | V |
| source impedance per side (as simulated) | | 1 kOhm with 1 pF | | |
| VREF | | 0.4 | | V |
| IBIAS | | 1 | | uA |
| CLK frequency | | 10 | | MHz |

The corners simulated are typ (tt, 1.2 V, 27 C), slow (ss, 1.08 V, -20 C, worst-case passives) and fast (ff,
1.32 V, 85 C, best-case passives).

## Timing

The input is sampled on the falling CLK edge. The code of that sample appears on D at the third rising CLK edge
after it (latency 2.5 cycles, D changes on rising edges). One LSB is 12.5 mV, and an input between
(k - 32) LSB and (k - 31) LSB gives code k; inputs beyond full scale give 0 or 63.

PD entry is asynchronous: the amplifiers, comparators, clock drivers and references are cut at once, and VALID
falls. PD release is synchronised to CLK; RUN rises at the second rising edge after the release, and VALID rises
on the eighth rising edge that sees RUN, so 0.9 to 1.0 us after the release. CLK must run whenever PD is low.
PD must be held high while VDD comes up and released only once VDD and CLK are stable, because PD is the
correction logic's only reset and the init phase follows only a PD release. Powered up with PD low, the converter
starts without init and VALID can rise while the codes are wrong.
Codes shown while VALID is low must be ignored; the first code after the internal init phase is wrong by design
(see the design review's finding on the output common mode after init).

## Key parameters

Every figure below comes from a simulation. Transistor figures come from the whole converter in ngspice with the
drawn S/H and MDAC1 simulated from their extracted layouts (capacitance only) and every other block from its
schematic with estimated wire loads; the correction logic is co-simulated in Icarus. SNDR on transistors is that
of a noiseless transient, because ngspice's devices are silent in transient. Model figures come from the
real-number model with parameters from block simulations at the same corner; its noise is an estimate from
.noise.

The table of every printed figure, with its least, typical and greatest value over the corners and the mean and
sigma of the mismatch runs, is generated from the last whole sign-off run into `doc/datasheet_figures.md`
(`make datasheet`). The specification's limits and where each stands, all from the whole `.ci/run` of commit
1315fd7 in a clean clone (SIGNOFF OPEN: every row met but the project's output_cm; transistors with the S/H and
MDAC1 extracted and every other block from its schematic with estimated wire loads, unless the bench says model):

| parameter | limit | result: slow / typ / fast | bench | where |
|---|---|---|---|---|
| missing codes 1 to 62 | 0 | 0 / 0 / 0 | ramp (128 samples, 0.5 LSB steps) | every corner |
| DNL, INL | | DNL 1 / 0.5 / 0 LSB, INL 0.55 / 0.47 / 0 LSB (the ramp steps by 0.5 LSB, so errors under 0.25 LSB flip no code) | ramp | every corner |
| offset error, gain error (least squares) | | -0.023 / -0.015 / 0.001 LSB; -0.033 / -0.079 / -0.012 LSB | ramp | every corner |
| offset, abs(mean) + 3 sigma | <= 6 mV | 4.01 / 4.42 / 5.53 mV (mean 0.13 / 0.03 / -0.06 mV, sigma 1.29 / 1.46 / 1.82 mV; the ramp steps by 0.64 mV) | offset (40 samples across +-1 LSB) | 20 mismatch samples at each corner |
| S/H held-value deviation from a line | <= 1.5 mV | 0.235 / 0.328 / 0.330 mV | sh_linearity | every corner |
| wake-up from power-down | <= 1000 ns | 910 / 907 / 906 ns (release just after an edge); 814 / 811 / 810 ns (release just before one) | wakeup (DC input at +0.27 V and -0.33 V) | every corner |
| power-down current | <= 5 uA | 2.86 uA with CLK stopped, 3.07 uA with CLK running | pd | fast |
| active power at 10 MS/s | <= 2.5 mW | 2.02 mW (1.68 mA) | power | typ |
| SNDR, near-Nyquist tone, transistors | >= 34 dB | 36.40 dB, SFDR 45.7 dB, ENOB 5.75 (noiseless transient) | sine (128 samples) | typ |
| SNDR, near-Nyquist tone, model | >= 34 dB | 34.66 to 37.43 / 35.46 to 37.82 / 35.73 to 37.63 dB (mean 36.63 / 36.96 / 36.91); SFDR 49.8 to 54.1 dB; ENOB 5.47 to 5.99; noise an estimate from .noise | model (1024 samples) | 10 mismatch samples at each corner |
| SNDR, model, without mismatch | >= 34 dB (the project's row) | 36.72 / 36.87 / 36.96 dB | model | every corner |
| model against transistors, offset and gain | <= 0.25 LSB | offset 0.011 / 0.018 / 0.017 LSB, gain 0.023 / 0.035 / 0.031 LSB | ramp | every corner |
| amplifier phase margin | >= 60 deg | worst 74.2 / 68.0 / 62.7 deg (S/H and MDAC1 loops cut in their extraction); reference amplifiers A and B, running and with boost high, worst 75.5 / 72.3 / 68.0 deg (A boosted), B with boost high 76.1 / 73.7 / 69.2 deg | stability | every corner |
| CM loop phase margin | >= 45 deg | worst 47.9 / 53.2 / 56.2 deg | stability | every corner |
| output CM at the end of amplify, worst amplifier | within 30 mV of VCM (the project's row) | 31.3 / 57.9 / 93.5 mV (MDAC1; S/H 18.1 / 33.8 / 55.5 mV) | ramp | every corner; missed |
| correction logic | 0 failures, 0 unknowns, slack >= 0, 0 violations | 0 failures over 1194 codes, 0 unknown outputs, setup 9.01 / 9.60 ns and hold 0.375 / 0.127 ns (slow / fast), 0 violations | logic, flow | once |

What is not met is listed in `signoff/pending` with its best figure, and the README's results table names the
run of each figure. The stretch goals are missed: wake-up 910 ns against 500 ns, and model SNDR 34.66 dB at worst
against 36 dB (3 of the 30 samples below 36 dB).

## Input network and noise

Each sample takes charge from the column through the input pins: 184 fC rms and 267 fC at most per pin per sample
on the near-Nyquist sine, and a straight line of that charge against the pin's step between samples gives an input
capacitance of 669 fF per side (sine, typ, with the bench's 1 kOhm and 1 pF column; `meas/kickback.py`).

The model's input-referred noise, estimated from .noise of the model's block decks without mismatch, is
0.35 / 0.39 / 0.54 mV rms (slow / typ / fast): the S/H's sampled noise with the column's 1 kOhm (0.14 / 0.22 /
0.25 mV rms) and MDAC1's terms at its input, the S/H's hold-phase noise that MDAC1 samples with MDAC1's
amplify-phase noise that MDAC2 samples referred back by its gain (0.32 / 0.32 / 0.48 mV rms), against 3.6 mV rms of
quantisation noise. MDAC1's sampling-phase noise, MDAC2, MDAC3, the comparators, the references and clock jitter
are not in the model.

## Area

| block | size | area |
|---|---|---|
| S/H (drawn) | 175 x 278 um | 0.049 mm2 |
| MDAC1 (drawn) | 293 x 522 um | 0.153 mm2 |
| correction logic (routed) | 112 x 112 um | 0.012 mm2 |

The other blocks are not drawn yet.

## Plots

The curves below are drawn by `make plots` (meas/plots.py) from the records of the whole sign-off run of commit
1315fd7, at the
typical corner where a plot has one corner, and the layouts by layout/plot.py (`make plots`) and `make flow`.

![Ramp at the typical corner: codes against input, DNL and INL](plots/ramp.png)

![Spectrum of the coherent near-Nyquist sine through the transistor converter, typical corner](plots/sine_spectrum.png)

![Spectrum of the model's 1024-sample tone, typical corner, first mismatch sample](plots/model_spectrum.png)

![Wake-up from all-zero at the typical corner: D and VALID after the power-down release](plots/wakeup.png)

![Offset over the mismatch samples at the three corners](plots/offset_histogram.png)

![Drawn S/H](plots/sh_layout.png)

![Drawn MDAC1](plots/mdac1_layout.png)

![Correction logic, placed and routed](plots/correct_layout.png)
