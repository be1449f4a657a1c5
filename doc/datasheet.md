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
(`make datasheet`). The specification's limits and where each stands:

| parameter | limit | bench | where |
|---|---|---|---|
| missing codes 1 to 62 | 0 | ramp (128 samples, 0.5 LSB steps) | every corner |
| offset, abs(mean) + 3 sigma | <= 6 mV | offset (40 samples across +-1 LSB) | 20 mismatch samples at each corner |
| S/H held-value deviation from a line | <= 1.5 mV | sh_linearity | every corner |
| wake-up from power-down | <= 1000 ns | wakeup (DC input at +0.27 V and -0.33 V) | every corner |
| power-down current | <= 5 uA | pd | fast |
| active power at 10 MS/s | <= 2.5 mW | power | typ |
| SNDR, near-Nyquist tone | >= 34 dB | sine (transistors, typ), model (10 samples a corner) | |
| model against transistors, offset and gain | <= 0.25 LSB | ramp | every corner |
| amplifier phase margin | >= 60 deg | stability | every corner |
| CM loop phase margin | >= 45 deg | stability | every corner |

What is not met is listed in `signoff/pending` with its best figure, and the README's results table names the
run of each figure.

## Area

| block | size | area |
|---|---|---|
| S/H (drawn) | 175 x 278 um | 0.049 mm2 |
| MDAC1 (drawn) | 283 x 519 um | 0.147 mm2 |
| correction logic (routed) | 112 x 112 um | 0.012 mm2 |

The other blocks are not drawn yet.

## Plots

| plot | generator |
|---|---|
| `doc/plots/sh_layout.png`, `doc/plots/mdac1_layout.png` | `make plots` (layout/plot.py on the drawn blocks) |
| `doc/plots/correct_layout.png` | `make flow` |
| `doc/plots/ramp.png` (codes, DNL and INL), `doc/plots/sine_spectrum.png`, `doc/plots/wakeup.png`, `doc/plots/offset_histogram.png` | `make plots` (meas/plots.py) from the last whole run's records, at the typical corner where a plot has one corner |
