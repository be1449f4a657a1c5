# Design failures

Each entry is a failure met while designing safpipe6: what was seen, why, and what changed.

Figures quoted with a deck name come from that deck in `benches/`; figures in the converter entries without
one come from debug runs of the whole converter at typ (the sign-off fixture with more nodes saved), made in a
scratch folder and not kept.

## Bias and references

**IBIAS mirror 22 % high.** At L = 1 um in weak inversion, DIBL made the mirror track its drain voltage
(0.25 V at the diode, 0.6 V at the output). The mirror devices now have L = 4 um and a ratio of 17.

**Bias lines too slow.** With 10 uA branches the lines took 330 to 380 ns to settle after power-down release.
20 uA branches bring this to 100 to 163 ns.

**A decap-dominant single-stage reference amplifier cannot hold 2 mV.** Against the 40 kOhm ladder its DC loop
gain equals its unity-gain frequency over about 200 kHz, so 2 mV would need about 80 MHz. The reference amplifier
became a two-stage design.

**Integrator (lag) compensation started too slowly.** Its integrator capacitor slews slowly and winds up. The
variant was dropped.

**62 uA in power-down.** With the pass gate pulled to VDD, the input pair conducted in reverse into the mirror. A
power-down cut switch in the mirror sources brought this to 3 nA.

**Tap loads in reference amplifier A's loop.** The 0.5 pF tap loads put a pole near 4.5 MHz in the loop
(the failing case of R4). The 0.4 V sense tap became a compensated divider (2 pF across each half).

**Reference amplifier first stage out of saturation at the fast corner.** At ff, 1.32 V the PMOS pass gate must sit
near 0.85 V, above the input pair's source, so VREFP was 99 mV high; at slow the mirror's drain mismatch left
VREFP 5.6 mV low and start-up overshot to about 1 V. The pass device is now driven through a second stage.

**Bias lines slow after an all-zero start.** The ibias node charges at 1 uA, so at release it sat at 0.30 V at slow;
vbp then slewed at 17 uA and vbn was up only about 220 ns after release. A start-up kick inside the bias cell now
charges ibias through a long-L follower and pulls vbp down until vbn comes up (50 to 60 ns at slow).

**The kick overshot at fast.** Through a short follower, ibias reached 0.66 V (final 0.25 V) and vbn stayed twice its
value for 300 ns. The follower is 4 um long, and a 4 um pull-down on vbn ends the kick earlier.

**Reference amplifier A's slow tail at start-up.** Its 0.4 V sense tap lags VREFP (compensation cap, loaded ladder),
so the 2 MHz loop settled slowly; making the tap exactly compensated during start-up made VREFP overshoot to
0.878 V. During boost (init) amplifier A now reads a separate 1:1 capacitive divider of VREFP that power-down
discharges, its input pair runs at 4.5 times the transconductance, and a 0.12 pF cap on the tap sets up the hand-over.
Start-up to 2 mV went from 666 to 257 ns at slow (`refgen_block.sp`).

**Boosting the gain device stepped both rails.** A boosted copy of the gain device made the slew fast, but switching
it off moved VREFP and VREFN by 25 mV. It was dropped.

**Operating point failed at -20 C.** The divider and switch nodes float outside boost; any discharge path fast enough
for the operating point pulled VREFP by millivolts. Off-transistor leaks in the netlist and a 1 TOhm shunt option in
the loop-gain deck solve it.

**Unit switch useless at mid-rail at slow.** The first unit switch (NMOS 2u/0.2u, PMOS 4u/0.2u) measured 10.8 kOhm
at ss, 1.08 V, -20 C over 0.4 to 0.8 V, because the 0.2 um NMOS is nearly off there. The unit now uses L = 0.5 um,
whose threshold is lower (reverse short-channel effect): 3.6 kOhm, and users parallel two or more.

## Comparators and clocks

**The held decision moved the threshold.** The SR latch took the comparator node on the upper NMOS of each NAND, so
the load on the comparator depended on the held state: +-17 mV hysteresis. The node now drives the grounded NMOS
(under 1.4 mV after sizing).

**Comparator offset too high.** With 2.4 um2 input pairs and a 1u/0.2u latch, sigma was 8.6 mV; the latch NMOS
reached the input at 0.65 times its own offset. A weaker tail, a 4u/0.5u latch and 6u/1u pairs give 5.0 mV.

**Too little non-overlap.** The first clock generator gave 0.79 ns at typ, and p1eb switched 84 ps after p1 fell.
Two inverters were added to the late path, p1eb is driven from a NAND of the internal phase and p1, and the delay is
set by an RC of 16 kOhm and 100 fF.

**A decision time that was too good.** The bench started the latch half-way from its operating point (0.23 ns). The
bench now sets the opposite decision on a first strobe.

**Flash thresholds pushed outwards by kickback.** With a 200 Ohm and 250 fF source the outer thresholds moved by
up to 100 mV at the flash input (limit 20 mV, R12). At the strobe each input pair's forming channel draws a gate
charge in proportion to its gate voltage; seven comparators draw it from the shared input, which drooped by 28 %,
and only two from each ladder tap (11 %), so the flash had a gain error. Cross-coupled neutralisation cannot cancel
a charge proportional to the input, and smaller pairs would break the offset budget. Each comparator gate is now fed
through its own 20 kOhm rppd, so every gate takes the charge from its own capacitance and signal and reference
gates move alike. The worst threshold error is 7.5 mV at slow (`flash_block.sp`).

**Flash bench read a slow decision too early.** With isolated gates a decision takes 1.4 to 2 ns, and the first
bench read the output 1 ns after the strobe, so every bisection ended at its window. The bench now reads the SR latch
after the strobe has fallen.

## Amplifiers and S/H

**Floating resistor body.** The rppd body node was local to the subcircuit, which gave a singular matrix. The
body is tied to VSS.

**Inverted output polarity.** The first S/H OTA drove its output stage from the wrong first-stage side; the AC phase
showed positive feedback. The output stage now takes the other side.

**Output CM lost at ss, 85 C.** Only 10 of 26 output sink units were under CM control, and with about 0.15 V across
the sinks their current mismatch needed more range than that: the output CM fell by more than 60 mV and the S/H gain
dropped to 0.41. All sink units are now on the CMFB, and the sink is 8 % under the driver.

**Loop-gain operating point in the all-off state.** The S/H in unity feedback has a solution with every node at
0 V (the case of R3), and the loop-gain bench found it. In the converter init prevents it; the bench uses a nodeset.

**Loop-gain decks would not converge together.** Three loops in one deck left CMFB nodes with no DC path. Each loop
has its own deck, with 1 GH inductors as DC paths and a shunt of 1 TOhm on every node.

**Phase wrapped past 360 degrees.** The unwrapped phase gave a CM phase margin of 421 degrees. The margin is now
wrapped into +-180 degrees.

## Converter

**MDAC output CM at 1.05 V.** The MDACs' CMFB was given vbn as its bias reference, but the MDAC OTA's common-mode
control acts on PMOS sources, whose reference is vbp. With vbp the MDAC outputs sit at 0.60 V.

**VCM pulled to ground during init.** During init the OTA outputs are tied to VCM, a tap of the reference ladder.
With its inputs also near the discharged VCM, the S/H OTA's input pair was off and its output sinks pulled VCM down
(0.12 V while VREFP was already at 0.69 V). When init ended the S/H was stuck at 0.05 V for about 400 ns. The
OTAs are now held off (their PD input) for as long as init is high.

**Stage-2 comparators never fired (R6 in another form).** In the first converter runs the MDAC2 decisions were
stuck at the middle level and codes saturated near 39 over part of the ramp. At the strobe the comparators kicked the
shared ladder taps by +200 mV and the stage input's common mode fell by 80 mV as p1 ended; a 4-input StrongARM
weighs each pair by its own overdrive, so the reference pair outweighed a 200 mV input. The MDAC comparators now
have the flash's 20 kOhm gate isolation.

**DAC levels could overlap.** The DAC select used both outputs of each comparator's SR latch; while a slow decision
holds both high, the up and middle switches closed together and shorted VREFP to VCM. The select now derives its
complements from s1 and s0 alone, so exactly one level is chosen and the correction logic reads the same decision
that drove the DAC.

**The correction logic was clocked twice per edge.** The analog-to-digital bridges of the co-simulation had an
unknown band between 0.45 and 0.65 V, so every clock edge reached the logic as 0 to unknown to 1: two posedges. The
VALID counter ran twice as fast (VALID rose 500 ns after release at typ and never at fast), and the output register
took stage 1 from the next sample at every stage-1 transition (codes 16 too high). The bridges now switch at one
threshold, 0.6 V.

**Two wake-ups in one deck.** The wake-up deck first ran its second DC input after `reset`, but a co-simulated
Icarus run cannot be restarted in the same ngspice session. Both wake-ups now share one transient: from all-zero at
+0.27 V, then after a 1 us power-down at -0.33 V.

## Open failures

**Missing codes at typ and fast.** The ramp misses 4 codes at typ and 11 at fast (none at slow); the missing codes
repeat every 8 codes (13, 29, 45, 53 at typ), which points at the flash. A diagnostic run at typ with a DC input
showed the reference taps swinging by up to 60 mV for a few ns after the flash strobe while the MDAC3 output
collapses into its reset. Removing the MDAC output reset (so that the residue holds after the strobe) made it worse:
9 missing codes at typ (`signoff sim ramp --corner typ` on a copy). Not mended yet.

**Offset three times its budget.** |mean| + 3 sigma is 10.5 to 11.7 mV at the three corners (sigma 3.3 to 3.7 mV)
against a 4.8 mV plan. The unit switch grew to 4u/0.5u and 8u/0.5u for its on-resistance at slow, so the charge
injected by the MDAC top-plate switches, and its mismatch, grew with it; that is the first suspect. Not mended yet.

**Timestep too small.** With mismatch, 4 of 60 offset runs stop in ngspice (at 21 ns, 150 ns and 300 ns, around the
supply ramp, the release and the first init edge), and the slow sh_linearity run stops at 2.8 us at node vref. A
10 ns supply ramp also stopped the slow wake-up run; the benches now ramp the supply over 50 ns. Not mended yet.
