# Design failures

Each entry is a failure met while designing safpipe6: what was seen, why, and what changed.

Figures quoted with a deck name come from that deck in `benches/`; figures in the converter entries without
one come from debug runs of the whole converter at typ (the sign-off fixture with more nodes saved), made in a
scratch folder and not kept.

Commits 2ddc6df, 4591200, 822da5b, 8d8dc9d, 9398479, 96c68b1, c2b6601, c3cac9a, f2432f2, 356af20 and 258d64b,
named in these documents, were made on a working history that was not kept: their changes are all in commit
a985f55, whose tree is that of 258d64b with later edits to the documents. The runs named by them were made on
those revisions as stated.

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

**Refamp B's loop in boost had 47.5 deg at fast.** Boost shortens the input pair's degeneration in both reference
amplifiers, which adds about 8 dB of loop gain around the crossover. Refamp A reads the 1:1 divider meanwhile, so
its crossover stays near 5.5 MHz, but refamp B is in unity feedback and crossed at about 11 MHz with 57.5 / 63.9 /
47.5 deg (typ / slow / fast) and 46.3 deg at ff, 1.08 V, 85 C. The stability bench had cut B only unboosted, so it
never saw this. A slower lead network (RN and CN at 2 and 1.5 times) gave 68.6 deg at fast, but in both amplifiers
it doubled VREFP's start-up at typ, and switched in only while boosted it slowed VREFN to 314 to 330 ns and VREFP to
467 to 491 ns at slow. A longer boost shunt or that lead on B alone needs a parameter per instance, which the leaf
netlists cannot carry (xschem writes none on the .subckt line of a cell netlisted as its own top). Refamp B's boost
input is now tied low, so its loop in init is its running loop (73.7 / 76.1 / 69.2 deg, stability check runs of
commit ed71f78). VREFN then reaches 2 mV in 271 / 234 / 297 ns instead of 137 / 131 / 211 ns, still ahead of VCM at
every corner and crossing, and the wake-up is unchanged (`refgen_block.sp`, `wakeup`).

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

## Second cut: timing, comparators and references

**The timing extension was too short at fast.** A 36 kOhm RC extension of the late phases gave 2.35 ns, a margin
of only 0.90 ns over the reader's decision at fast. The resistor is now 48 kOhm: 3.06 to 5.53 ns of extension and
2.06 to 3.80 ns of margin (`clkgen_block.sp`, fast and slow).

**Tap decaps could not hold the taps.** With 2 to 4 pF on each tap the taps still moved 17 to 27 mV at a strobe at
fast; charge over capacitance asked for about 50 pF, which would also have slowed the wake-up. The comparators now
disconnect their four input gates on switches while the strobe is high, and hold caps of about four times the
pair's gate capacitance supply the gate charge. The taps move 3.8 to 6.4 mV (`refgen_block.sp`).

**Floating gates made the comparator slow.** With the gate switches alone the gates followed the tail at the strobe
and a decision took 3.5 ns at fast. The hold caps fixed it (0.77 to 1.53 ns at 1 mV, `comparator_block.sp`).

**Short gate switches gave 17 mV of hysteresis at slow.** L = 0.13 um devices barely conduct mid-rail at ss,
1.08 V, so the gates never caught up with the input. L = 0.5 um devices (1.5u/3u) bring it to 1.3 mV.

**The reference sense divider.** A 2 pF compensation cap across each half of refamp A's own divider left a 120 ns
tail at the hand-over from the start-up sense; 0.2 pF removed it. A 2 x 150 kOhm divider doubled the start-up
time, so the divider is 2 x 60 kOhm, and the start-up sense stays: without it the input pair's coupling pushed the
sense node by +118/-32 mV during the ramp.

**Block benches that measured nothing.** The reference start-up `meas cross=last` failed whenever VREFP never
crossed the upper band, and the clock generator's PD entry was taken on p2 while the clock was in p1. Both decks
now measure an absolute error and p1. The comparator and flash decks gave the hold caps 10 ns between the input
step and the strobe where the converter gives a whole phase; they now give 50 ns.

## Second cut: amplifiers

**MDAC2/3 amplifier at 27 deg with long degenerated loads.** Loads of 8u/4u made the second-stage devices (four
times the load) put about 0.9 pF on the first-stage output. Shorter loads (6u/1.5u, about 6 kOhm of rppd each in the
source) and a 12 kOhm nulling resistor give 73.8 to 78.5 deg in MDAC2 (`stab_mdac2.sp`).

**Degenerated second stage in triode.** The second-stage device's source sits about 0.13 V up, so the old cascode
bias left it no Vds. About 40 kOhm in the bias diode's source lifts the cascode bias by the same drop.

**MDAC2/3 output CM drifting in amplify.** With 600 kOhm CM sense resistors the first stage's own CM loop rang at a
few MHz, and the output CM fell from 0.63 to 0.27 V during amplify (settling 9 %). Back at 150 kOhm it settles to
0.03 % (`mdac23_settle.sp`, slow), at the cost of about 2.5 dB of gain (57.5 to 60.3 dB).

**Offset storage in MDAC1 left 39 % of the amplifier's offset.** The charge that the summing-node switch leaves
behind depends on the node voltage, so it carries a copy of the stored offset, and the switch's two devices add
here rather than cancel (seen with an ideal 3 mV offset). Dummy switches on the summing nodes cancel it: five
units cancelled it fully but slowed settling from 0.17 to 0.37 %, so there are three, which leave about 16 %
(stage sigma 0.56 to 0.34 mV at typ, `mdac1_offset.sp`).

**MDAC1 loop decks found no operating point at slow.** Gmin and source stepping and the transient fallback all
failed or railed. A shunt of 1 GOhm on every node (not 1 TOhm), and the sampling and amplify loops in decks of their
own, with the summing nodes taking their DC from the outputs through 1 GH, converge.

**An all-zero start that was not all-zero.** The MDAC1 bench's 5 uA bias sources forced vbn to 0.42 V at t = 0; they
now ramp with the supply.

## Second cut: the drawn S/H

**Gate contacts on 0.13 um poly.** Cnt.g failed 18 times: the contact did not fit on the bar. The poly bar now
reaches at least 0.15 um past each side of the contact.

**Wide Metal5 beside a top-plate post.** A 28 um capacitor plate next to its top-plate post broke M5.f, and a top
stub broke TM1.b beside the next plate. The post moved out and the capacitor pitch is the size plus 4 um.

**A bent resistor read long in LVS.** The 290 um rppd drawn as 16 legs of 18.1 um read 307.3 um, because LVS and
the model count a bend differently (1.18 and 0.73 um). Eight legs of 35.42 um keep both within 0.6 %.

**A one-sided spine.** The first floorplan passed DRC and LVS, but the extracted S/H had a gain of 0.953, 3.1 mV of
offset, 84 mV of CM error and 3.2 mV of settling error: the cmfb net coupled 26 fF to outp and 3 fF to outn, and
the summing nodes saw 170 and 191 fF. The halves are now mirrored about the spine.

**2.4 % of gain lost to 9.7 fF.** In sampling the feedback switch shorts each summing node to its output, so a
capacitance between them holds no charge, and in hold it sits across the flipped Cs: gain = Cs/(Cs + C) = 0.976.
Most of it was the full-height source and drain metal of the feedback switch facing itself across every gate
(about 0.05 fF per um of width), the rest adjacent routing tracks. Each finger is now contacted on part of its
height only, drain at the top and source at the bottom, and the track order keeps the summing nodes away from the
outputs: 0.77 fF, gain within 0.12 % of the schematic's (`sh_block.sp` on the extracted S/H, three corners).

**An offset from unequal neighbours.** After the track reorder tn ran beside vbn, which the CMFB capacitors kick at
every phase, while tp ran beside vss: 0.41 mV of offset at typ and 0.86 mV at fast. A vss shield track in the
input-pair row and a second vss spine line bring it to 0.12 and 0.25 mV.

**A stale PCell variant.** Deleting a kit PCell variant after copying it let KLayout hand out the stale variant
later, and LVS found 38 of 40 PMOS. Variants are now kept until the end and unplaced top cells removed before
writing.

**Latch-up rule LU.a with 24 um fingers.** Well taps of 1 x 1 um were too far from the tops of the fingers; they are
now as tall as the row's tallest finger.

**Each finger a transistor.** Magic extracts every finger as its own device, and the first drawn S/H had 279
transistors against 126 in the schematic, which slowed every converter bench. The switches are now one or two tall
fingers each: 141 transistors.

## Second cut: the drawn MDAC1

**Cf wiring heavier than Cs wiring.** The summing node's track ran beside the Cf plate net, so xp coupled 57 fF to
it and 35 fF to the Cs plate net, which predicts a gain error of about -2.5 %. A vss shield on both sides of each
summing-node track brings both to 6.3 fF.

**176 fF from a summing node to vss.** The spine was 124 um wide across the capacitor array and the shields sat
right beside the summing nodes. The spine is now packed into slots with empty tracks next to xp and xn: 140 fF.

**Wrong comparator decisions in the drawn stage.** One and then two of eight decisions were wrong: 17 fF from the
clock's complement to one latch node against 1 fF to the other, and 11.5 fF from a held reference gate to a latch
node. The held gate nets are now grouped between quiet nets, and every net that swings at the strobe runs between
vss shields.

**A CMFB kick at the end of init.** 29 fF from the cmfb net to init moved the output CM at the first read to
0.748 V; shielding cmfb brought it to 0.677 V at typ.

**0.32 mV of systematic offset.** The early sampling phase and its complement each ran on one side of the spine
only, so the two summing nodes saw different kicks when their switch opened. Every phase and DAC line that switches
while the summing nodes float now has a line on each side (-0.12 mV, `mdac1_offset.sp` on the extraction).

## Second cut: wake-up

**The second wake-up never converted.** With the references of the second cut, the wakeup bench's second release
(2 ns before a rising CLK edge, after a 1 us power-down) left the S/H stuck near 0.1 V and the codes at 31 to 35
for an input of -0.33 V (typ). VCM, a ladder tap of about 8 kOhm, had to charge the 20 to 22 pF that init ties to
it (every amplifier output, summing node and CMFB capacitor, `refgen_initload.sp`) plus its 1 pF decap, a time
constant of about 200 ns, and init ended 202 ns after the release with VCM at 0.38 V: the S/H's NMOS pair came
out of init without headroom, the failing case of R3. The first wake-up passed only because its release waited a
cycle more in the synchroniser. While boost is high, VCM and VCMI are now held at VDD/2 and VDD/4 by dividers from
VDD (about 240 and 120 uA, cut when init ends), and init lasts one cycle more, so it ends at least 302 ns after
the release with VREFP within 3 mV at slow. Both wake-ups, and both stopped-clock wake-ups, then pass at every
corner (wakeup_ns 806 to 912 ns in the design runs).

**A VCM buffer that did worse.** A single-stage amplifier copying the 0.6 V point of refamp A's sense divider onto
VCM left VCM 89 mV low (slow) and 35 mV low (fast) when init ended; it was dropped for the dividers.

**The wake-up deck read internal ports by the wrong name.** A debug copy saved `xdut.run`, which is a port of the
macro and so has the fixture's name `run`; ngspice stopped at the save and the run gave nothing.

## Third cut: the NMOS-input amplifiers at slow

**The S/H rested with its outputs at 0.17 V at slow.** The offset check run at slow (commit 297dfb3) found no
mid-scale step in three of four samples: codes fell from 31 to 29 while the input rose. A debug copy of the offset
deck that saved every residue (ss, 1.08 V, -20 C, no mismatch and samples 1 and 2) showed the S/H's output CM
falling from 0.54 V to 0.17 V within 200 ns of the end of init and staying there, in every run. The S/H then
passed its input on with a lag of about a microsecond, which is what looked like a drift. When init releases
the amplifier its second-stage sinks pull the outputs down before the first stage has brought o1 down from VDD;
in unity feedback the inputs follow, the NMOS pair is cut off, and nothing is left to lift the outputs: the CMFB
can only ease the sinks, and M6's current with the pair starved is a leakage, so the loop rests there. The
ramp, wake-up and sh_linearity benches at slow had passed with the amplifier in this state, because they allow
an LSB or measure the S/H against its own line. Three attempts, each with the debug deck at slow:
1. The amplifier held off in PD only, so it runs through init: it started while VCM was still low and pulled the
   VCM tap, the references and MDAC1 down with it (VREFP - VREFN 0.25 V at 1.3 us). Dropped.
2. The amplifier enabled by RUN, one cycle or more before init ends: the S/H came back to 0.6 V only at 1.2 us,
   and the swing it made on the way tipped MDAC1's amplifier, which has the same input stage, into the same
   state at 1.5 us. Dropped.
3. A bleed of about 2.5 uA from each first-stage output (0.5/1 um NMOS on vbn, cut in PD with the tail), in
   ota_sh and ota_m1, so that with the pair starved M6 still sources several microamperes and the outputs
   rise. The S/H's output CM is back at 0.63 V by 0.9 us and every residue is steady from then on (no
   mismatch and samples 1 and 2 at slow), and the offset at typ, the wake-up at slow and fast and the stability at fast keep their figures (check runs). Kept; both layouts carry the two
   devices, and DRC and LVS pass.

The bleed has a cost at one crossing: MDAC1's residue gain error at ff, 1.08 V, 85 C went from -0.30 % to -0.59 %
(`doc/crossings.md`), past its +-0.5 % row, with the output near the supply at the deck's first level. It stays
listed in the pending list.

The offset deck's ramp now starts at 1.0 us instead of 1.2 us: every residue is steady from 0.9 us at slow.

## Third cut: the model and the logic

**A post script can't read the sign-off header.** The ramp's post saw SIGNOFF_HEADER set but its file gone, so the
model's block decks could not run there; the ramp became a command bench that runs the same deck and post, then
the block decks and the model.

**The model's parameter path was cut at 64 characters.** Icarus read `+params` into a short buffer and opened a
truncated path; the buffer is 1024 characters and a test covers a long path.

**.noise stopped with "ac input not found".** The noise decks now set the source's AC magnitude with `alter`.

**A failed measure kept its old value.** The S/H deck's last residue measure fell after the end of the transient and
reported the previous point; the transient was lengthened and model.sh fails on any `Error:` line.

**A flash staircase too narrow for a mismatch sample.** +-14 mV around each threshold missed one comparator; the
staircase spans +-33 mV. That still missed one comparator in 2 of the 30 model runs of the whole run of commit
ea78e2b (typ and slow sample 5: the lowest comparator's threshold sits 44 mV above its nominal, found once the
staircase was wider). The deck now drives one staircase across the whole flash range (-0.356 to +0.356 V in 8 mV
steps, 90 levels) and reads every comparator at every level, so each threshold is found within +-56 mV of its
nominal at the cost of 60 ns more transient; check runs at typ and slow, samples 1 to 5, and all 30 model runs of
the whole run of commit f8d8f3a: every threshold found.

**The flow's timing script stopped with RCX-0004.** `adjust_rc` before `extract_parasitics` finds no design; it
is called after extraction.

**Registers stayed unknown at time 0 in Icarus.** `pd = 1'b1` at declaration gives no `posedge pd`; the reset test
drives PD unknown and then high.

## Third cut: CI time

**The whole CI ran past its 120-minute limit.** The converter's check alone took 6243 s in the whole run of commit
ea78e2b, and the S/H's configuration, run after it, was stopped at the limit. Cause: 60 offset runs of about
400 CPU-s each (more than half of all CPU), 30 model runs whose S/H and MDAC1 deck took about 150 CPU-s each,
and the single 30-minute sine run, which the specification's row order puts after every model run, so that it ran
alone at the end; the drawn blocks' configurations then ran one after the other. Attempts, each side by side on
the offset deck at typ, one thread each: TRTOL 20 with gear, 1.8 times faster with the same codes, but it
stopped a ramp run and one of two offset samples at slow with "timestep too small"; trapezoidal integration, 1.7
times faster, within 33 uV at the input, every check run through. Fix: trapezoidal integration in the converter
decks and the model's S/H and MDAC1 deck, and the drawn blocks' configurations run beside the converter's on two
cores each.

## Fourth cut: CI time on the landing machine

**The landing CI took 5529 s, past the 90-minute aim**, for the 4832 s that the same circuits took in a clean clone
here. Cause, read from the run folders' file times of the whole run of commit 5325270: the sine run, the longest
single run (about 20 minutes), is started only after the 30 model runs (the specification's row order), at 58
minutes, and runs alone at the end for most of its time, while the drawn blocks' configurations ran beside the
converter's from the start, up to 12 processes on 8 cores for 12 minutes. The model's planted fault, judged on the 30-sample sndr row, would add about 13 minutes after the
spec check. Attempts that were measured and dropped (side by side, one thread each, on the offset deck at typ
unless named):
- RELTOL 2e-3 in place of 1e-3: 1.48 times faster with the same codes on typ sample 1, but typ sample 2 stopped
  with "timestep too small" at 702 ns; on the ramp at slow the INL moved from 0.561 to 0.536 LSB and on the sine
  at typ 5 of 128 codes moved (SNDR 36.405 to 36.411 dB, SFDR 45.7 to 46.9 dB). RELTOL 3e-3 moved 9 codes of the
  sine (35.48 dB); 5e-3 stopped the sine with "timestep too small". RELTOL 1.5e-3: 1.15 times, same codes on
  samples 1 and 2. The model's decks at 2e-3 moved SNDR by up to 0.026 dB (typ samples 1 and 2); their time was not
  compared side by side.
- CHGTOL 1e-13: 2.5 times faster, but the codes ran 30 to 31 with no mid-scale step (wrong).
- XSPICE TRTOL 10 (xtrtol): 1.19 times, the same codes on sample 1 (not pursued: gear with TRTOL 20 had stopped runs).
  With RELTOL 1.5e-3 as well (both set in the deck), 1.22 times, but sample 1 stopped early with no mid-scale step
  in its record (codes 30 to 31). A 5 ns maximum step: no faster (226 against 225 CPU-s); 10 ns: codes ran
  30 to 31 (wrong).
- Starting from the operating point instead of from zero: the operating point finds init high and VREFP at
  0.23 V (with boost high, refamp A reads the capacitive divider sd, which has no DC level), needs gmin stepping, and the run was slower over the same
  1.5 us (121 against 97 CPU-s).
- The offset ramp from 0.6 us instead of 1.0 us (0.4 us less pre-roll, 12 %): the same offsets on the four samples
  that were run, but their first samples, taken before full accuracy, read 31 where the settled converter reads 30.
- The model's flash staircase strobed every 6 ns instead of 10 ns: 23 % faster, but one threshold of typ sample 1
  moved by one step (-0.200 to -0.192 V).
Fix: the drawn blocks' configurations start once the converter's sine run has started, at the lowest priority,
so that they run in the cores that the sine leaves idle; and the model's fault is judged on a project row of the
model's SNDR without mismatch at each corner (three runs, started after the sine), where a check run (`signoff sim`
on a patched copy of commit f038e84) also shows the 30-sample row failing (samples 1 and 2 at each corner: 19.04 to
19.27 dB). Every deck keeps its figures. Result, the whole `.ci/run` of commit f038e84 in a clean clone: 4729 s here
(spec check 4541 s, the two planted faults 182 s), the sine started at 56.7 minutes (58.4 before) and ran 19 minutes, every figure
as in the run of commit 5325270; a second whole run, of commit 36f6c44 (documents changed), took 4451 s with the
same figures. Still open: at the landing machine's ratio seen so far (5529 against 4832 s) that
is about 90 minutes there, at the aim and not under it. What is left to try: a faster wake-up (the converter reaches full
accuracy about 0.9 us after release, and every converter deck starts with that pre-roll of 1 us or more), or fewer
devices in the clock generator (190) and the flash (217).

## Fifth cut: extracted loops, wire loads, the model's blocks

**The S/H loops fell short once cut in the extraction.** Cut in its extracted netlist instead of the hand-made
decks, the S/H sampling loop had 58.3 deg at fast (row 60) and its CM loop 43.3 deg at slow (row 45), from the
stability bench at each corner. The differential loop's cause was the 4.3 um (about 1.1 kOhm) nulling resistor,
which left the amplifier's zero near 300 MHz, above its output pole: the amplifier took 25 deg beyond its dominant
pole at the crossover, of which the extracted load caps took about 3 deg and the feedback switch 2 deg. The CM
loop's cause was the 150 kOhm CM sense resistors with the first stage's CM node (228 fF of gates and 63 fF
extracted), a pole at 6.6 MHz, at the CM crossover. Fix: a 7 um nulling resistor (a sweep at fast gave 58.3 deg at
4.3 um, 67.1 at 7, 69.3 at 8, but 8 um pushed the slow crossover to 105 MHz) and sense resistors of half the
length. Loops 73.0 / 74.2 / 67.7 deg and CM loops 69.6 / 66.5 / 71.1 deg (typ / slow / fast, extracted), for 3 dB
less DC loop gain; the drawn S/H's sign-off passes with it.

**Wire loads inside cells that are also drawn.** A kit `cparasitic` inside tgate passed the match that
`signoff extract` runs, but the LVS of `signoff run` refuses it as an ideal element, and the S/H's sign-off failed.
Fix: strongarm, dacsel, cmfb and tgate carry no load inside (their internal nets are a few um); the blocks that
wire their ports load them, and in the drawn blocks the extraction carries them.

**The reference start-up divider moved with its wire loads.** 9 fF of wire on the divider node and on refamp A's
sense node changed the capacitive divider's ratio by 0.2 %, so VREFP stood 1.5 mV high through boost and settled
only at the hand-over to the resistive divider (reference block bench, typ: start-up 224.5 to 316.1 ns). Fix: the
bottom capacitor from 39 to 38.9 um square, which gives 227.2 ns and 0.05 mV at the end of init.

**The model-against-transistor rows could not resolve their limit.** On the 0.5 LSB ramp every level sat 0.25 LSB
from a code edge, so an error under 0.25 LSB flipped no code: the model returned an ideal converter's codes at
every corner and the rows printed the transistors' quantised errors. Fix: both are fitted on the codes extended by
the flash's input (MDAC3's residue before the flash strobe), and the coarse figures stay beside them.

**The model's MDAC deck stopped at slow sample 2** once it was fed by refgen and clkgen ("timestep too small" on
VREF at 303 ns, a singular matrix at t65). Its refgen nodes rest on leakage alone, as in the flash deck. Fix:
rshunt = 1e12, as the flash deck has; the slow figure without mismatch is unchanged.

## Sixth cut: CI time after the fifth cut

**The whole CI took 105 minutes** (commit 258d64b, 6302 s here, `doc/simulation_time.md`), against 79 for the
circuits of commit f038e84. Cause, measured side by side (four runs at once, one thread each, `signoff sim` and
hand runs of the same run folders with `rusage`):
- The converter costs 14 % more CPU per simulated microsecond: typ offset sample 2 took 326 CPU-s to 3.75 us
  (8068 time points, 38862 iterations) against 255 s to 3.35 us (6650, 31435) on commit 8f44a73, that is 8 % more
  time points per microsecond and 3 % more time per iteration, from the fifth cut's circuits (the StrongARMs'
  second tail inverter, the wire loads, the amplifiers' new sizes); what each of them costs was not measured.
  rshunt = 1e12 costs nothing (326.8 against 326.2 s).
- The model costs 353 CPU-s a sample against 215 (typ sample 1): flash deck 141 s (65), MDAC deck 100 s (41), S/H
  deck 108 s (109). The flash deck now holds the six stage comparators and strobes on two phases, and it ran with
  a 0.1 ns largest step, which TSTEP sets when no TMAX is given; the MDAC deck now has the clock generator, bias
  and references and MDAC3's own run.
- Reruns of stopped runs: five in the whole run, each costing the stopped part and a whole second run.

Fix, in part, each with the same figures: the flash deck's largest step 2 ns (119 to 100 CPU-s at typ, the same 13
thresholds at typ, slow and fast sample 1); the S/H's block bench on trapezoidal integration (145 to 79 s at typ,
deviation 0.0246 and 0.0286 mV; 0.022 to 0.064 mV at the three corners; the phases-swapped fault still caught, at
4.41 to 4.80 mV); MDAC1's residue bench on trapezoidal integration with a 2 ns largest step (142 to 53 s, gain error
-0.210 and -0.208 %; -0.208 to -0.214 % at the three corners). Dropped: the MDAC deck without the flash as MDAC3's
load (97 to 61 s, but MDAC3's residues moved by up to 5.7 mV). Result: the whole run of commit 9bf4e09 took
6259 s, its spec check as long as before (5887 s), because its eight cores stay busy to the end and these cuts
are a few percent of its 775 run-minutes; the stopped runs are the same five each time. Not mended: CI time
stays over its aim (`doc/simulation_time.md`).

## Open failures

**The first code after init is wrong.** When init lets the S/H and MDAC1 amplifiers go, their output CM overshoots
by 0.19 V (typ) to 0.28 V (fast) for a cycle, so the first code from a sample taken after init is wrong at typ and
fast. VALID's count covers it, with one cycle of margin.

**Timestep too small.** The first cut lost 4 of 60 offset runs and the slow sh_linearity run this way. No run of
the whole runs of commits f8d8f3a, 5325270 and f038e84 has stopped in ngspice, but looser tolerances bring it back
(RELTOL 2e-3 stopped offset sample 2 at typ, see the fourth cut): the circuit converges with little to spare.

**Output common mode high in the NMOS-input amplifiers.** The ramp bench now prints each amplifier's output CM
against the converter's VCM at the end of its amplify phase: S/H 40 / 22 / 65 mV and MDAC1 58 / 31 / 94 mV high
(typ / slow / fast, worst over the ramp, commit 96c68b1), against 2 to 13 mV for MDAC2 and MDAC3, so the
project's row output_cm (30 mV) is missed at every corner. What was measured: the S/H amplifier alone, with its
CMFB as the charge balance that it settles to (operating point of the stability deck's circuit), is 9 mV (typ) and
12 mV (fast) high, from the ratio of its second-stage sink to its first-stage loads with the bleed; in the
converter on a 2 us run at fast the S/H is 44 mV and MDAC1 43 mV high with both from their schematics, and 57 and
91 mV with both extracted. So about 10 mV is static, 20 to 30 mV comes from the switching, and the layout adds the
rest in MDAC1 (its cmfb node carries 170 fF to ground).

A block deck, `cm_block` (the S/H and MDAC1 extracted, with clock generator, bias, references and MDAC2's
sampling network; output CM 1 ns before the end of amplify at nine levels), reads 32.3 / 18.8 / 54.5 mV (S/H) and
53.6 / 29.2 / 89.2 mV (MDAC1) at typ / slow / fast. Variants of the extracted netlists edited by hand (typ, not
kept): the 170 fF on MDAC1's cmfb node accounts for about 2 mV; the CMFB capacitors' bottom plates on an ideal
source in place of vbn leave 5.9 and 28.8 mV, because at vbn (about 0.42 V) the switches' PMOS halves are off, the
NMOS channel charge stays on the 50 fF capacitors, and vbn, with no decoupling, dips 18 to 25 mV at the same edge;
CMFB switches of an eighth of a tgate unit (0.5/0.5 and 1/0.5 um, drawn in both layouts, LVS and DRC passed) leave
19.5 / 13.1 / 30.1 mV and 36.2 / 24.6 / 54.0 mV, and 21.0 and 38.2 mV on the ramp at typ, at 1 to 2.5 deg less
margin in every CM loop (MDAC1's sampling-phase CM loop at slow 46.6 deg against 45); doubling the CMFB capacitors
on top halves what is left (25.0 mV in MDAC1), so the remainder is charge, most likely the amplifier's own large
switches opening on the early-phase edge that also ends the CMFB capacitors' connection. The smaller switches
are not landed: they miss the row all the same, cost CM margin, and the S/H's planted fault patch needs redoing
for the changed layout. Not mended yet.

**MDAC3 overshoots at the end of its window.** The model's MDAC deck (schematic MDAC3 with the flash as its load)
reads MDAC3's residue 1.9 to 2.2 % of a 0.3 V residue past its settled value at typ, slow and fast, above the 1 %
budget of MDAC2 and MDAC3. Not mended yet.

**MDAC3's output moves just before the flash strobes.** About 0.8 ns before the strobe crosses mid-supply, the early
phase's fall moves MDAC3's output by 11 % of the residue (typ transistor ramp). The flash decides on the value
before the move (3 of 128 flash counts disagree with the flash deck's thresholds on that value, 17 on the value at
the crossing), so the fine output of the ramp bench reads 2 ns before the strobe. It is a hazard if the flash's
isolation timing changes.

**A DAC select applies last cycle's level after a slow decision.** dacsel decodes up and dn from the comparators'
SR latches, which hold the previous decision until the new one lands. With the input 1 uV below the upper
threshold after an "up" cycle, the up level is on for 1.32 ns of MDAC2's amplify phase at slow (`dacsel_block`,
schematic, with the strobe 1.8 ns before amplify). A gate on each comparator's decided output (a latch node low
and the SR latch already holding it) with an enable latch cleared when pa falls removes it at every corner in a
side copy, but it adds a port to strongarm and dacsel that six decks instantiate, and it is not landed yet.

**Whole-converter runs stopped with "timestep too small" after the wire loads.** With the StrongARM's tail driven
from a second minimum inverter after clkb (so that the pair conducts only once the NMOS halves of its gate
isolation are open), the comparator's block bench, the reference block bench and the drawn MDAC1's sign-off
passed, but the whole run of commit 8d8dc9d stopped its sine at 1.25 us and slow offset sample 11 at 2.40 us. The
tail change was taken back, and the whole run of commit 822da5b, without it, still stopped typ offset sample 16 at
302 ns, in init. So the tail change is not shown to be the cause; both runs had the new wire loads and the S/H's new
compensation, and a `signoff sim` sine at typ on commit 9398479 (the same circuits without the tail change) ran
through. The converter decks then carried rshunt = 1e12, the remedy that had let the model's MDAC deck, fed by the
same references, run past 303 ns, and the whole run of commit 356af20 still stopped slow offset sample 2 at 2.35 us.

What was found: each of the four stopped runs, rerun alone from its own run folder, stopped at the same instant,
as a StrongARM (the flash's or MDAC3's) began to regenerate, with the step cut from 0.16 ns to 2.5e-21 s. ITL4 = 50
left the stop where it was; trapezoidal damping (XMU 0.45) moved slow sample 2's stop from 2.35 to 1.15 us; 10 aF
from every node to ground (cshunt) carried all four past their stops, but a sine at typ with it (a fresh clone's
`make typ`, commit c3cac9a) then stopped at 4.55 us, and 100 aF or 1 fF carried that one on. With the logic's XSPICE
parts taken out (bridges and co-simulation), typ sample 16's time points stayed within 1e-15 s of the stopped run up
to 302 ns and the run went on; with only one adc_bridge left, on a node that holds still at 1.2 V, it stopped at the
same instant. So that stop came with the XSPICE devices' presence, at marginal instants that any small change moves,
and no setting was found that removes it; gear carried the two runs tried, at 1.7 times the CPU.

Fix: the converter's decks run from commands (`benches/deck.sh`, `ramp.sh`, `model.sh`, sharing
`benches/spice.sh`), which build each deck from the sign-off header and netlist as the sign-off did. A trapezoidal
run that ngspice stops with "timestep too small" runs once more, whole, with its largest step 5 % shorter (the
stops move with any small change), and after a second stop with gear, the sign-off header's method, which is 1.7
times slower and would take a long deck past its minutes; each stopped log is kept beside the run and a line in
the bench's output says what ran; a third stop fails the run. Typ offset sample 16 of commit 822da5b, built this
way, stopped with trapezoidal integration at 302 ns and ran through on gear, and a ramp at typ with the MDAC2/3
amplifier's headroom change stopped at 8.75 us, 14 minutes into its run, and on gear had reached 4.2 of 14.4 us
12 minutes later, which puts a late stop of a long deck past its minutes; hence the shorter step first. cshunt is not kept. The StrongARM tail change is back in; a sine at typ with it ran through (36.29 dB,
`signoff sim`, extracted S/H and MDAC1).

**The ramp at slow ran past its minutes.** In the whole run of commit d307336 all three ramps stopped on their
first try (typ at 8.75 us, fast at 8.50 us, slow at 13.75 us, 24 minutes into its run). Typ and fast ran through
with the 5 % shorter step, but slow stopped again at 1.90 us and its gear run had reached 11.2 of 14.4 us when the
bench's 60 minutes ran out, so missing_codes, model_offset, model_gain and output_cm had no figure at slow; as a
stop falls at the same instant each time a deck runs, that commit fails so every time. Tried on the typ ramp, each
a whole run from zero on one thread, against its stop at 8.75254 us: minbreak 1e-13 s and 1e-15 s (with XSPICE
devices ngspice lets breakpoints come within ten times its smallest step): the same stop; the adc_bridges' band
0.55 to 0.65 V: past 10.4 us, then stopped by hand; without the dac_bridge, or with the adc_bridges alone:
stopped at 10.75 us; without rshunt: stopped at 9.55 us; without any XSPICE device (the logic's outputs tied
off): stopped at 13.70 us, the one stop that named a node, "trouble with node vref". On the slow ramp, by hand: a
10 % and a 15 % shorter step ran through (1724 and 1750 CPU-s), XMU 0.4 stopped at 12.5 us, cshunt 1 fF at
3.4 us. So these stops are not the XSPICE devices' alone. VREF, which the bench drives through 1 kOhm onto about
24 fF of wire and the two reference amplifiers' input gates (a time constant near 24 ps, against steps of 0.1 to
2 ns, where trapezoidal integration does not damp), was also the node of the model's MDAC deck's stop at 303 ns;
that lead is not followed yet.

Fix: the ramp's deck runs in up to five tries, two at a time (as it is, with its largest step 5, 10 and 15 %
shorter, and with gear), each in its own folder; a try that stops frees its slot for the next, and the first try
in that order that runs through is taken, whatever the order in which they end (`benches/spice.sh`,
run_spice_tries). In the whole run of commit 1315fd7 the ramp took its second try at typ and fast and its third
at slow (1.8 ns largest step; the third at typ had stopped at 4.40 us), and the slow ramp bench ended 47 minutes
into the run, its model part included. The other decks keep the sequential reruns: their stops so far came early
or their decks are short.

**MDAC2/3 amplifier out of headroom at the bottom of its swing.** The second stage's NMOS stack (0.14 V of
degeneration, a 1.5 um driver with about 0.22 V of vdsat at ss and 85 C, a cascode biased 0.33 V above ground)
needed about 0.53 V, while the low output of a full-scale residue sits at 0.4 V. At ss and ff, 1.08 V, 85 C the
cascode was 128 to 133 mV into triode and the driver 9 to 23 mV (`ota_mdac_headroom`, schematic), and the gain
fell to 46 to 49 dB; the first-stage loads also left the input pair 37 mV from triode. Fix, in part: loads and
drivers 20u/0.8u and 80u/0.8u, for a first-stage output 0.1 V lower with the loads' area kept for the offset;
cascode bias resistor about 29 kOhm; nulling resistor about 10 kOhm, so that the larger driver gm leaves the loop's
crossing where it was (without it MDAC3's phase margin at slow fell from 71.8 to 56.9 deg). Gain at +-0.4 V is now
53.2 to 63.0 dB at the eight corners and crossings, 2.6 to 7.2 dB more, at 0.3 % more current. The stack still
needs more than 0.4 V at 85 C: the degeneration and the two vdsat floors (PSP's vdsat stays near 0.13 V at 85 C
even at 224 um) come to at least 0.41 V; more needs another topology (open in `signoff/pending`).

**Offset margin shrank at fast.** The whole run of commit 258d64b met the offset row at every corner, but with
mean + 3 sigma at 5.53 mV at fast against 6 mV (sigma over 20 samples 1.46 / 1.29 / 1.82 mV at typ / slow /
fast, against 1.26 / 1.16 / 1.44 mV in the whole run of commit 356af20). Between the two runs the StrongARM tail
moved one inverter later and the MDAC2/3 amplifier's first stage and cascode bias changed; which of them, or
which comparator, widened the spread is not traced yet.
