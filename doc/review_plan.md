# Review table

The plan was reviewed before any circuit existed; the findings R1 to R14 below come from that review of the plan,
and the cases found by a second reading of the plan are in the design review (doc/design_review.rst). Each row names the test or run that shows the finding closed, and its status
as of the runs named in the README. "Open" means no run shows it closed yet.

| id | finding | what the design does | test or run | status |
|---|---|---|---|---|
| R1 | references could not restart in time from all-zero | reference amplifiers with a pass device and about 50 uA of drive; decaps on VREFP and VREFN only; start-up printed by the reference block bench | `refgen_block.sp` (refgen_startup_ns); `wakeup` bench at every corner | closed for the wake-up row: reference start-up 270 / 257 / 299 ns (typ / slow / fast, `refgen_block.sp`) against 150 ns planned; wake-up 908 ns worst |
| R2 | SC CMFB needs 5 to 15 cycles from discharged caps | init presets every CMFB cap to VCM - Vbias and ties the OTA outputs to VCM; the OTAs are held off during init | `wakeup` bench from all-zero | closed: codes within 1 LSB before VALID at every corner (`wakeup`, sign-off run) |
| R3 | S/H OTA stuck with every node at 0 V | init ties the S/H top plates and outputs to VCM, and the OTA stays off until init ends | `wakeup` bench from all-zero at every corner | closed: final code equals the input's code at typ, slow and fast |
| R4 | refamp A's loop held the tap decaps | taps carry no added capacitance; the 0.4 V sense tap is a compensated divider | `stability` bench (refamps A and B with ladder and decaps) | closed: 69.6 deg worst (refamp B at fast) |
| R5 | wake-up figure optimistic by a cycle | the figure is the arrival of the first code after the last bad one, or VALID if later | `tests/test_meas.py::test_wakeup_ends_at_the_next_good_code` | closed |
| R6 | MDAC2 had no strobe | every stage strobes: MDAC1 and MDAC3 on cmpa, MDAC2 and the flash on cmpb | `ramp` at every corner; stage decisions read in a debug run | closed for the strobes: every stage's comparators change state over a ramp; the first converter runs found MDAC2's comparators stuck by kickback (see failures), mended with gate isolation |
| R7 | offset budget missed the MDAC noise gain | MDAC1 with 4 x 100 fF caps, PMOS pair of 40 um2 a side; flash middle comparator with a 16u/1.2u pair | `offset` bench, 20 samples at each corner | open: 10.5 to 11.7 mV against 6 mV |
| R8 | power-down budget missed live current | leakage per um measured; OTAs, comparators and references cut in PD; CLK gated at its input | `leakage.sp` at fast; `pd` bench at fast | closed: 2.40 uA at fast |
| R9 | CI time did not fit | model comparison inside the ramp bench; decks save only what they measure; reltol 1e-3 | CI wall time in the README | closed: about 65 minutes on 8 cores |
| R10 | refamp A could not reach 0.8 V | a second stage sets the pass-device gate | `refgen_block.sp` at slow (vrefp_err_mv) | closed in the block bench: -0.85 mV at slow |
| R11 | switches at slow, cold, 1.08 V | unit switch of L = 0.5 um (NMOS 4u, PMOS 8u); the S/H input uses five in parallel | `ron.sp` at slow and at ss, 85 C | unit 3.6 kOhm at slow; five units for the S/H input |
| R12 | flash outer thresholds | 20 kOhm isolation on every comparator gate | `flash_block.sp` at every corner; `ramp` | open: 7.5 mV worst in the block bench, but the converter's ramp misses codes with a pattern of the flash |
| R13 | settling targets | A0 >= 60 dB; per-stage settling printed by the block benches | `sh_block.sp`, `stab_mdac1.sp` | S/H 0.0006 % at 42 ns at slow (`sh_block.sp`) |
| R14 | PD entry and clock gaps | PD entry is asynchronous in the clock generator; the datasheet states that CLK must run whenever PD is low | `pd` bench with CLK held high before PD rises | closed: 2.13 uA with CLK stopped, 2.40 uA running |

## Records for R8 and R11

These two decks were run while the blocks were designed, in a scratch folder and not in CI; their figures are
those printed by the decks kept in `benches/`.

Off-state leakage with full VDD across the device, ff, 1.32 V, 85 C, gate leakage included (`leakage.sp`):

| device | L = 0.13 um | L = 1 um |
|---|---|---|
| NMOS | 3.71 nA/um | 22.8 nA/um |
| PMOS | 3.25 nA/um | 0.15 nA/um |

Long NMOS leaks about six times more than short NMOS here (its threshold is lower), so power-down cut devices are
short or stacked.

Worst on-resistance of the unit switch over 0.4 to 0.8 V (`ron.sp`):

| unit | typ | ss, 1.08 V, -20 C | ss, 1.08 V, 85 C |
|---|---|---|---|
| NMOS 2u/0.2u, PMOS 4u/0.2u (first cut) | 2.25 kOhm | 10.8 kOhm | 4.9 kOhm |
| NMOS 4u/0.5u, PMOS 8u/0.5u (used) | 1.68 kOhm | 3.60 kOhm | 2.91 kOhm |

The S/H input uses five units in parallel (0.7 kOhm at slow); the MDACs use one unit per switch, which is above the
3 kOhm planned for their input and DAC switches at slow and is accepted here because their sampling time constant
(3.6 kOhm with 400 fF, 1.4 ns) is far inside the 42 ns phase.
