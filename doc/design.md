# safpipe6 design

The S/H samples in p1 (CLK high) with its OTA in unity feedback, so the OTA's offset is stored on the sampling
capacitors (4 x 100 fF a side) together with the input. The feedback switch opens on the early phase p1e, and the
input switch on the late phase p1, 3 to 5.5 ns later (3.06 ns at fast, 3.90 ns at typ, 5.53 ns at slow; design
runs of the clock generator's block bench, schematic). Once the feedback switch is open the top plates float, so
the sampled charge is fixed at the early edge and the charge that the feedback switch injects sees the same
summing-node voltage whatever the input; the input switch, opening later, only moves the bottom plates, which
the flip then drives from the output. The late phase is the one that holds every stage in amplify until the
comparators reading it have latched, and the clock generator stretches it by an RC delay for that, which is why
the gap is several nanoseconds and not one inverter. In p2 the capacitors are flipped to the output. Three flip-around 1.5-bit MDACs (gain 2, thresholds at +-0.1 V differential) and a 3-bit
flash follow. MDAC1 stores its own offset the same way: while it samples, its amplifier (NMOS input, like the
S/H's) is in unity feedback with the summing nodes on its outputs. MDAC2 and MDAC3 use a PMOS-input amplifier with
degenerated loads and a small pair, so its offset reaches the input divided by 4 and 8 times its feedback factor.

Each comparator strobes on an early phase, when the stage it reads has just been sampled by the next one, and the
stage it reads stays in amplify for an RC extension of 3 to 5.5 ns more, so that every decision is complete at
least 2 ns before its input moves (design runs of `clkgen_block.sp` at the three corners, schematic;
figures in `doc/blocks.md`). While deciding, a comparator holds its four gates on switches and local caps,
so the reference taps see only the switches' charge; its tail turns on from a second inverter after the one that
opens the NMOS halves of those switches, so the pair draws current only once its gates are isolated. Each
decision leaves on its own SR latch and is registered by
the correction logic half a cycle after it is made. The logic adds the overlapping bits, so a stage decision may
be wrong by up to +-0.1 V without a code error.

The S/H and MDAC1 are drawn (`layout/sh.py`, `layout/mdac1.py`): their capacitors are common-centroid arrays with a
ring of dummies (the S/H's array has none on its spine side yet), their amplifier input pairs interdigitated, and
every converter bench simulates their extracted netlists. The stability bench cuts their loops in the same
extracted netlists: `benches/cut.py` moves the amplifier's input-pair gates and cmfb gates to new ports for
Middlebrook's double injection. The other blocks are simulated from their schematics with an estimated wire load
on every net, from a floorplan stated in `spice/safpipe6.spice` (the blocks in one 650 um row along the signal
path, references, bias, clock generator and logic in a second row) at 0.15 fF/um. The inner nets of strongarm,
dacsel, cmfb and tgate carry none, because those cells are drawn in the S/H and MDAC1, whose LVS refuses a
wire-load element in the schematic; their parents load their ports.

The real-number model (`model/`, SystemVerilog run in Icarus) has one module a block: the S/H with its gain,
offset, bow and sampled noise, each MDAC with its fitted Cs/Cf, finite gain, settling, offset and DAC levels, and
each comparator's threshold. The model bench (`benches/model.sh`) runs short block decks (`benches/model_*.sp`)
at the corner and mismatch sample, fed by the converter's own references, bias and clock generator: the S/H with
MDAC1, MDAC2 with MDAC3 as its load and MDAC3 with the flash as its load, each fitted on its own, and the flash
and the six stage comparators, each a StrongARM read on a staircase. It fits the parameters (`meas/model.py`) and
converts a 1024-point near-Nyquist tone through `rtl/correct.sv`. The model's noise is an estimate from .noise:
the S/H's sampled noise with the column's 1 kOhm, the S/H's hold-phase noise that MDAC1 samples and MDAC1's
amplify-phase noise that MDAC2 samples; MDAC1's sampling-phase noise, MDAC2 and MDAC3, the comparators, the
references and jitter are not in it.

The ramp bench runs the model on the transistors' ramp and compares offset and gain error on a fine output that
the quantiser does not hide: each sample's code less its flash count (16 d1 + 8 d2 + 4 d3), plus MDAC3's residue
at the flash strobe in flash LSBs (0.1 V, one LSB at the input), less the flash's offset from the flash deck, plus
3.5, so that an ideal converter gives a straight line of one code per LSB. For the transistors the residue is read
2 ns before the strobe crosses mid-supply, because the early phase's fall moves MDAC3's output just before it
(see the design failures); for the model it is its own residue. Offset and gain come from a least-squares line
through the levels whose ideal code lies within 1 to 62. On the 0.5 LSB ramp the codes alone cannot resolve the
0.25 LSB limit (every level sits 0.25 LSB from a code edge), so their figures are printed beside the fine ones as
offset_diff_coarse_lsb and gain_diff_coarse_lsb.
The correction logic has a self-checking bench around the model and a reset test (`benches/logic.sh`), and goes
through the kit's stock OpenROAD flow (`flow/run.sh`).

| port | direction | what it is |
|---|---|---|
| VINP, VINN | in | differential input, 0.6 V common mode, +-0.4 V full scale |
| VREF | in | 0.4 V reference (gates only) |
| IBIAS | in | 1 uA bias current, sunk from a source at VDD |
| CLK | in | 10 MHz, 50 % duty; must run whenever PD is low |
| PD | in | power-down, active high; entry is asynchronous, release is synchronised to CLK; must be held high while VDD comes up and released once VDD and CLK are stable, because it is the logic's only reset and init follows only its release |
| s1_1 .. s3_0, f0 .. f6 | out | raw stage and flash decisions (to the correction logic) |
| CKO | out | the logic's clock, buffered from the p1 phase |
| RUN | out | PD release after two flops on CLK; the logic counts VALID from it |
| D[5:0], VALID | out (logic) | output code and its valid flag |

The sampling instant is the falling CLK edge. D for that sample appears on the third rising CLK edge after it and
stays for one period. After a PD release, VALID rises eight CKO rising edges after RUN (about 900 ns after the
release at 10 MHz), and every code shown under VALID is within 1 LSB of its settled value in the wake-up bench
(every corner of the whole run named under Results).

In power-down the OTAs, comparators, clock drivers and reference amplifiers are cut, VREFP and VREFN are clamped to
VSS, and only the bias diode (the 1 uA of IBIAS) and leakage remain. After release, init holds every OTA off with
its outputs and summing nodes tied to VCM and its CMFB capacitors preset, for two clock cycles after the
synchronised release, while the references start up. Refamp A (VREFP) starts boosted, with its input pair's
degeneration shortened, while refamp B (VREFN) runs unboosted because in unity feedback a boosted loop would cross
too high for its phase margin. With the references of this revision, VCM is up before init ends. Each NMOS-input amplifier (S/H and MDAC1) bleeds about 2.5 uA from each first-stage
output, so that it can never rest with its outputs low: without it the S/H came out of init at slow with its
outputs at 0.17 V and stayed there (see the design failures).
