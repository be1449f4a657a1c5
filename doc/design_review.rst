Design review
=============

The plan of safpipe6 was reviewed twice before any circuit existed, and the first transistor cut was reviewed
against its whole sign-off run. This table keeps every finding with its severity, what the design does about it,
the test or run that covers it, and its status. A status names the run it rests on; "open" means that no run shows
the finding closed yet. The README's figures come from the whole sign-off run of commit 1315fd7. "Check runs" of
the first reviews are ``signoff sim`` runs of one converter bench at a corner on the circuits of commit 297dfb3; "make blocks"
and "design runs" are the block-bench runs kept in ``doc/blocks.md``.

Commits 2ddc6df, 4591200, 822da5b, 8d8dc9d, 9398479, 96c68b1, c2b6601, c3cac9a, f2432f2, 356af20 and 258d64b,
named in these documents, were made on a working history that was not kept: their changes are all in commit
a985f55, whose tree is that of 258d64b with later edits to the documents. The runs named by them were made on
those revisions as stated.

Review of the plan
------------------

Findings R1 to R9 were serious; R10 to R14 are lesser ones that the plan states.

.. list-table::
   :header-rows: 1
   :widths: 5 22 8 25 20 20

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - Status
   * - R1
     - References cannot restart in time from all-zero (27.6 pC from class-A amplifiers, 200 to 480 ns).
     - serious
     - Reference amplifiers with a pass device and a start-up sense; decaps on VREFP and VREFN; start-up
       printed by the reference block bench.
     - ``refgen_block.sp`` (start-up); ``wakeup`` at every corner
     - closed in the benches: VREFP up to 2 mV in 225 / 316 / 443 ns with the real init load (typ / slow / fast, design runs of ``refgen_block.sp``); wake-up met at every corner, 910 ns worst (``wakeup`` check runs)
   * - R2
     - A switched-capacitor CMFB needs 5 to 15 cycles from discharged caps.
     - serious
     - Init presets every CMFB cap to VCM - Vbias and ties the amplifier outputs to VCM; the amplifiers are held
       off during init.
     - ``wakeup`` prints each amplifier's output CM error over the cycle after init (cm_error_*_mv)
     - open: codes are within 1 LSB before VALID at every corner, but over the cycle after init the S/H and MDAC1 output CM is 0.19 V (typ) and 0.29 V (fast) high on average, so the first code after init is wrong (``wakeup`` check runs print cm_error_*_mv)
   * - R3
     - The S/H amplifier can stay stuck with every node at 0 V.
     - serious
     - Init ties the S/H top plates and outputs to VCM and holds the amplifier off until init ends.
     - ``wakeup`` from all-zero at every corner; ``wakeup_stopped`` (CLK stopped high, then low, before
       the release)
     - closed in design runs: both wake-ups of ``wakeup`` and both stopped-clock wake-ups of ``wakeup_stopped`` convert at every corner with final error 0 (circuits of 652f43c); ``wakeup_stopped`` now runs outside CI (``make wakeup-stopped``)
   * - R4
     - Refamp A's loop held the tap decaps, and no bench measured it.
     - serious
     - Refamp A senses VREFP through a divider of its own, so the taps are outside its loop.
     - ``stability`` (refamps A and B, each running and with boost high); ``ramp`` prints VREFP - VREFN at the end of amplify
       phases (vref_spread_mv)
     - closed: refamps A and B, running and with boost high, 72.3 / 75.5 / 68.0 deg worst (typ / slow / fast, A boosted; whole run of commit 1315fd7, refamp B's boost input tied low, see the design failures); VREFP - VREFN at the end of amplify spreads by 2.11 / 1.75 / 2.99 mV over the ramp (typ / slow / fast, same run), over the plan's 2 mV at typ and fast, with no missing code
   * - R5
     - The wake-up figure was optimistic by a cycle.
     - serious
     - The figure is the arrival of the first code after the last bad one, or VALID if later.
     - ``tests/test_meas.py::test_wakeup_ends_at_the_next_good_code``
     - closed (pytest)
   * - R6
     - MDAC2 had no comparator strobe.
     - serious
     - Every stage strobes: MDAC1 and MDAC3 on cmpa, MDAC2 and the flash on cmpb.
     - ``ramp`` prints the swing of every stage decision over the ramp (swing_s*_*)
     - closed: every stage decision swings 1.2 V over the ramp (``swing_s*_*``, ramp check runs)
   * - R7
     - The offset budget left out the MDAC noise gain.
     - serious
     - Superseded by R15.
     - ``offset``, 20 samples at each corner
     - see R15
   * - R8
     - The power-down budget left out live current and sized leakage too loosely.
     - serious
     - Leakage per um measured; amplifiers, comparators and references cut in PD; CLK gated at its input; clock
       drivers behind PD-gated headers and footers.
     - ``leakage.sp`` (block bench); ``pd`` at fast
     - closed: 2.98 uA with CLK running and 2.80 uA with CLK stopped (``pd`` check run, fast)
   * - R9
     - CI time did not fit.
     - serious
     - The model comparison runs inside the ramp bench; decks save only what they measure; KLU for the
       transients; the drawn blocks use few, tall fingers.
     - CI wall time and each bench's minutes in the README
     - open, over the aim: the whole .ci/run of commit 1315fd7 in a clean clone took 6628 s here (spec check 6292 s; the ramp's tries ran two at a time, see the design failures); that of commit 9bf4e09 took 6259 s (spec check 5887 s, every core busy to its 96th minute; bench minutes in ``doc/simulation_time.md``), as the run of commit 258d64b (6302 s); a second whole run, of commit d94f135, took 5771 s with the same figures; against 4729 s for commit f038e84: the converter costs 14 % more CPU per simulated microsecond, the model's decks fed by the real blocks 1.6 times more, and five runs stop and are rerun each time. The sixth cut (flash deck's step, trapezoidal block benches) took minutes off the faults and the drawn blocks' configurations but not off the spec check. The landing CI of commit a353ec4 took 1.14 times as long as here; the run of commit ea78e2b had passed the 120-minute limit
   * - R10
     - Refamp A could not reach 0.8 V.
     - lesser
     - A second stage drives the pass device.
     - ``refgen_block.sp`` at slow (VREFP error)
     - closed in the block bench: VREFP error -1.28 mV at slow (design run)
   * - R11
     - Transmission gates at slow, cold, 1.08 V.
     - lesser
     - Long L only (0.5 um unit, NMOS 4u, PMOS 8u); units in parallel where a lower Ron is needed.
     - ``ron.sp`` at every corner and the crossings
     - closed: unit 3.60 kOhm at slow and ss_cold, 2.91 kOhm at ss, 85 C (``make blocks`` and ``make crossings``, ``doc/crossings.md``)
   * - R12
     - Flash outer thresholds of a 4-input StrongARM.
     - lesser
     - Gates isolated on switches with hold caps; thresholds printed.
     - ``flash_block.sp`` at every corner, with the converter's own references
     - closed in the block bench: worst threshold error 2.66 mV (slow, design run of ``flash_block.sp``)
   * - R13
     - Settling targets were inconsistent.
     - lesser
     - Per-stage targets (0.2 / 0.4 / 1 / 2 % of full scale in ~38 ns at slow), shown by transients.
     - ``sh_block.sp``, ``mdac1_residue.sp``, ``mdac23_settle.sp`` (block benches, transients)
     - S/H 0.41 mV at slow and MDAC1 0.16 % at 38 ns (``make blocks``); open for MDAC2/3, whose deck measures before the output CM has settled
   * - R14
     - A PD entry with CLK stopped, and clock gaps under VALID.
     - lesser
     - PD entry is asynchronous; CLK must run whenever PD is low (a stated constraint of the macro).
     - ``pd`` with CLK held high before PD rises
     - closed: 2.80 uA with CLK held high before PD rises (``pd`` check run, fast); CLK running whenever PD is low is stated in the README's port table

Cases from a second reading of the plan
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 10 35 25

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - A converter that never starts passes the wake-up row, because "final" is its own last code: a stuck
       S/H gives code 31 for both DC inputs and only VALID's rise is reported.
     - serious
     - The wake-up measurement compares the last code with the ideal code of the known DC input and prints
       final_error_lsb; the project's row wakeup_final fails above 2 LSB.
     - ``wakeup`` at every corner; ``tests/test_meas.py::test_a_converter_that_never_starts_is_caught``
   * - VALID can rise before the codes are accurate and no row fails.
     - serious
     - The wake-up measurement counts codes presented under VALID that lie outside +-1 LSB of the final code
       (valid_bad_codes); the project's row wakeup_valid requires zero at every corner.
     - ``wakeup`` at every corner; ``tests/test_meas.py::test_wakeup_ends_at_the_next_good_code``
   * - Reference rails float up in a long power-down, and the all-zero wake-up does not show the slower
       recovery.
     - serious
     - In power-down VREFP and VREFN are clamped to VSS. The wake-up bench's second wake-up follows a 1 us
       power-down from normal operation.
     - ``refgen_block.sp``; ``wakeup``, second wake-up, at every corner
   * - The VALID counter and the analog macro can see the PD release in different cycles.
     - moderate
     - The clock generator exports its synchronised release after a second flop (``run``); the correction logic
       counts from it and uses PD only as its asynchronous reset.
     - ``wakeup`` (VALID from ``run``); the netlist of safpipe6 and ``rtl/correct.sv``

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 22 8 25 20 20

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - Status
   * - R15
     - Offset 3x its budget: the MDAC amplifier's loads had gm_load/gm_pair = 1.18 and its 40 um2 pair set beta
       to 0.30 and 0.21.
     - serious
     - MDAC1 stores its own offset (ota_m1, NMOS input, summing nodes on its outputs while sampling, dummy
       switches for the residual charge); MDAC2/3 amplifier with degenerated loads (0.22 to 0.26) and an 18 um2
       pair (beta 0.32 to 0.33). Each block's offset measured alone first (budget in ``doc/blocks.md``).
     - ``ota_mdac_offset.sp`` and ``mdac1_offset.sp``, 20 samples at each corner; ``offset``, 20 samples at
       each corner
     - closed: the slow corner's drift was the S/H amplifier resting with its outputs at 0.17 V after init, mended by a first-stage bleed in ota_sh and ota_m1 (``doc/failures.md``); whole run of commit ea78e2b, 20 samples a corner: \|mean\| + 3 sigma 3.35 / 2.96 / 3.69 mV (typ / slow / fast)
   * - R16
     - Comparators decided while their input moved: codes 13, 29, 45 and 53 missing at typ, 11 at fast.
     - serious
     - Strobes on the early phases; the late phases, which hold the read stage in amplify, end an RC extension
       later (3.06 / 3.90 / 5.53 ns at fast / typ / slow); the next phase starts after the late edge plus the
       non-overlap.
     - ``clkgen_block.sp`` prints the decision margin at every corner; ``ramp`` at every corner
     - closed in the block bench: decision margin 2.06 / 2.73 / 3.80 ns (fast / typ / slow, design run of ``clkgen_block.sp``); no missing code at any corner and DNL 0.5 LSB, the ramp's resolution (ramp check runs)
   * - R17
     - MDAC1 with offset storage can stick at 0 V when init ties its summing nodes to VCMI.
     - serious
     - Init ties MDAC1's summing nodes and outputs to VCM.
     - ``wakeup`` and ``wakeup_stopped`` at every corner
     - closed in design runs, as R3
   * - R18
     - A VCM dip at the strobe was stored by the CMFBs.
     - serious
     - The middle comparator's reference gates are isolated; every comparator holds its gates on switches
       during the strobe; the CMFB capacitors refresh on the early phases.
     - ``flash_block.sp`` and ``refgen_block.sp`` (tap movement) at every corner; ``ramp`` DNL
     - closed in the block benches: taps move 6.4 mV at most at a strobe and the flash thresholds sit within 2.66 mV, with the converter's own references (design runs); ramp DNL 0.5 LSB at every corner (check runs)
   * - R19
     - MDAC1's unity loop is heavier than the S/H's.
     - serious
     - 10 switch units a side on the summing-node switch and a 1.5 x second stage (ota_m1).
     - ``stability``, MDAC1 sampling loop, every corner
     - closed: MDAC1 sampling loop 63.3 / 68.6 / 74.7 deg (fast / typ / slow, ``stability`` check runs)
   * - R20
     - The stability bench missed loops and loads.
     - serious
     - Decks for MDAC1 sampling and amplify, MDAC2 and MDAC3 built from the blocks' own netlists, refamp A in
       boost; the S/H hold deck loaded with MDAC1's 8 units a side.
     - ``stability`` at every corner
     - closed: every loop 61.6 deg worst (S/H sampling loop at fast) and every CM loop 54.4 deg worst (slow), ``stability`` check runs; the 65 deg aim is missed by the S/H and MDAC1 sampling loops at fast
   * - R21
     - Loads were missing on most nets, on the raw decisions and RUN, and CKO was the S/H's p1 itself.
     - serious
     - Wire-load estimates on the clock generator's, the MDACs' and the references' nets; the drawn S/H and
       MDAC1 carry their extracted capacitance; 6 fF on every raw decision and RUN and 120 fF of clock tree on
       CKO in the fixture; CKO has its own buffer.
     - the netlists; the converter benches
     - closed with R27: every net of a schematic block has an estimate or its extraction, except the inner nets of
       strongarm, dacsel, cmfb and tgate (a few um), which the sign-off's LVS of the drawn blocks keeps bare
   * - R22
     - The first code under VALID was never checked.
     - serious
     - Codes count as presented under VALID from their read instant.
     - ``tests/test_meas.py::test_a_bad_code_read_after_valid_rises_counts``
     - closed (pytest)
   * - R23
     - A stopped simulation was a lost sample.
     - serious
     - A run that stops fails its row; the node and cause of each stop are found and mended.
     - every sample and corner of the whole run
     - closed: every run of the whole .ci/run of commit f8d8f3a (60 offset samples, 30 model runs, every corner of every bench) gave its figures and none stopped in ngspice, nor did any run of the whole .ci/run of commit f038e84; the runs of the earlier whole run of commit ea78e2b on gear read before 15:00 had not stopped either
   * - R24
     - Documents claimed more than was run.
     - serious
     - Each status here names its run; R2, R3, R4 and R6 now rest on figures that the benches print; R13 on
       transients; the README says that SNDR comes from a noiseless transient and names its run.
     - this table and the README, read against the whole run's report
     - closed for this revision's documents: every status here names its run
   * - R25
     - The wake-up was tested at one release phase.
     - serious
     - The first release of the wakeup bench comes 2 ns after a rising CLK edge (the synchroniser's worst phase),
       the second 2 ns before one.
     - ``wakeup`` at every corner
     - closed: the release 2 ns after an edge wakes in 906 to 910 ns and the one 2 ns before in 810 to 814 ns, final error 0 and no bad code under VALID (``wakeup`` check runs, three corners)

Review of the drawn blocks and the model
----------------------------------------

The landed converter was read again: the netlists, the benches and measurement code, the two layouts from their
GDS and extraction, and the converter where its sign-off never runs it. "Check runs" here are ``signoff sim``
runs of one bench on the circuits of commit 9398479 (S/H and MDAC1 extracted, every other block schematic).

.. list-table::
   :header-rows: 1
   :widths: 5 22 8 25 20 20

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - Status
   * - R26
     - The stability row for the drawn blocks was met on hand-made decks; with the extraction's capacitance the
       S/H sampling loop falls under 60 deg at fast.
     - serious
     - Every S/H and MDAC1 loop is cut in the extracted netlist (``benches/cut.py`` moves the input-pair and
       cmfb gates to new ports, and fails unless it finds exactly the expected devices); ota_sh gets a 7 um
       nulling resistor and half the CM sense resistance.
     - ``stability`` at every corner; ``tests/test_cut.py``
     - closed on the check runs of the stability bench (commit c2b6601): 68.3 / 71.5 / 62.9 deg worst and CM
       53.6 / 48.3 / 56.6 deg (typ / slow / fast, extracted); the 65 deg aim is missed by MDAC1's sampling loop
       at fast (62.9 deg); in the whole run of commit 1315fd7 68.0 / 74.2 / 62.7 deg worst and CM 53.2 / 47.9 /
       56.2 deg
   * - R27
     - Wire loads missing on most schematic nets.
     - serious
     - An estimate from a stated floorplan at 0.15 fF/um on every net of every schematic block; strongarm,
       dacsel, cmfb and tgate carry none inside, because the sign-off's LVS of the drawn blocks refuses a
       ``cparasitic``, and their parents load their ports.
     - the netlists; ramp, reference, flash and clock-generator benches at typ
     - closed: ramp at typ 0 missing codes, INL 0.475 LSB; reference start-up 227 ns after a trim of its
       divider; the figures of every converter bench in the README come from the whole run with the loads
   * - R28
     - Antenna violations in both drawn blocks.
     - serious
     - Diodes or short gate nets, and an antenna step in ``make test``, with the redrawn blocks.
     - antenna step of ``make test``
     - open: listed in ``signoff/pending`` (antenna-drawn-blocks)
   * - R29
     - The drawn blocks are three to five times their devices' area.
     - serious
     - Compact floorplans within the plan's budgets, with the redrawn blocks.
     - each drawn block's area from the sign-off
     - open: listed in ``signoff/pending`` (area-drawn-blocks)
   * - R30
     - The S/H array has no dummies on its spine side, and tracks run under its plates.
     - serious
     - A full ring of dummies and no foreign wire under a plate, with the redrawn S/H.
     - the layout and its extracted couplings
     - open
   * - R31
     - Switch fingers are contacted over 30 % of their height.
     - serious
     - Fully contacted fingers, with the redrawn blocks.
     - the layout
     - open
   * - R32
     - ota_mdac is out of headroom at the bottom of its swing at ss and ff, 1.08 V, 85 C (48 dB).
     - serious
     - Lower the drop of the NMOS stack.
     - gain at +-0.4 V at every crossing; MDAC2 settling at the crossings
     - open: first-stage output 0.1 V lower and the cascode bias lowered; gain at +-0.4 V 53.2 to 63.0 dB at the
       three corners and five crossings (46.4 to 60.1 before), the stack in saturation at the cold ones and 41 to
       125 mV into triode at the others (``ota_mdac_headroom``, schematic, ``doc/blocks.md``); MDAC2 settling at
       38 ns 0.169 % (ss, 1.08 V, 85 C) and 0.229 % (ff, 1.08 V, 85 C), within its 0.4 % (``mdac23_settle``);
       MDAC2/3 phase margins 74.1 to 85.8 deg, CM 102.1 to 107.4 deg (stability bench, schematic); the rest
       needs another topology (``signoff/pending``, mdac-amplifier-headroom)
   * - R33
     - A DAC select does not wait for its comparator.
     - serious
     - Gate the select with the comparator's decided signal.
     - ``dacsel_block`` (the comparator 1 uV from its threshold after an opposite decision, strobe 1.8 ns before
       amplify)
     - open: the bench shows the fault at slow (the old level on for 1.32 ns of amplify, 1.23 ns when rerun on commit 46bf459; 0 ns at typ and fast,
       schematic, with the StrongARM tail of R34); a select gated by each comparator's decided output and an enable latch cleared 0 ns in a side
       copy at every corner but is not landed (``signoff/pending``, dac-select-wait)
   * - R34
     - The StrongARM's gate isolation opens after its tail turns on.
     - serious
     - Turn the tail on one inverter later.
     - tap move at the strobe in the reference block bench; ``comparator_block``; the drawn MDAC1's sign-off
     - closed: the tail turns on from a second inverter after clkb (strongarm and strongarm_mid; MDAC1's layout in
       step, its sign-off passed with LVS, residue gain error -0.210 to -0.216 %); the tap move is unchanged
       (5.03 / 3.90 / 6.38 mV against 4.96 / 3.83 / 6.40, typ / slow / fast, ``refgen_block``, schematic) and the
       decision 0.12 to 0.19 ns slower. A first whole run with it (commit 8d8dc9d) lost its sine and slow offset
       sample 11 to "timestep too small", stops that come with the co-simulation's XSPICE devices and do not
       follow the tail change (runs without it stopped too; see the design failures); the converter's decks now
       run again with gear where trapezoidal integration stops, and a sine at typ with the tail change and the
       extracted S/H and MDAC1 ran through at 36.29 dB (``signoff sim``, sine, typ)
   * - R35
     - Output common mode far from VCM and never printed in steady state.
     - serious
     - The ramp bench prints every amplifier's output CM against the converter's VCM at the end of amplify, and
       the project's row output_cm holds it to 30 mV.
     - ``ramp`` at every corner (row output_cm)
     - open: printed, and missed at every corner (whole run of commit 1315fd7: MDAC1 57.9 / 31.3 / 93.5 mV, S/H
       33.8 / 18.1 / 55.5 mV, typ / slow / fast; ``signoff/pending``); ``cm_block`` (block
       deck, extracted) splits it into about 10 mV static, 13 to 35 mV of CMFB switch charge and vbn kick, and a
       charge-like remainder that larger CMFB capacitors halve (``doc/failures.md``)
   * - R36
     - The model's MDAC deck ran in an ideal setting, MDAC3 borrowed MDAC2's figures and the stage comparators'
       offsets were not simulated.
     - serious
     - The MDAC deck is fed by refgen, bias and clkgen; MDAC2 and MDAC3 each run with their own load and are
       fitted apart; each stage comparator's threshold comes from its own StrongARM at the sample; settling from
       two read times; MDAC1's amplify-phase noise is in the estimate.
     - ``model`` at every corner; ``tests/test_model.py``
     - closed for the three pending rows they replace; one narrower row stays (model-gain-split: the finite-gain
       part of each MDAC's gain is not a measurement yet); SNDR in the README from the whole run
   * - R37
     - Documents describe other circuits than the netlists.
     - serious
     - The design description says that the feedback switch opens 3 to 5.5 ns before the input switch and why;
       every figure names schematic or extracted; the datasheet shows its plots.
     - the README, ``doc/design.md`` and the datasheet read against the netlists and records
     - closed for this revision's documents: the README and datasheet give the figures of the whole run of
       commit 1315fd7, the datasheet its plots, the charge taken from the column per sample and the input
       capacitance (sine), and the model's input-referred noise with the terms it holds
   * - R38
     - Two layout scripts, one copied into the other.
     - lesser
     - The shared drawing steps once, with the redrawn blocks.
     - the scripts
     - open
   * - R39
     - The model-against-transistor rows could not resolve their limit on a 0.5 LSB ramp.
     - serious
     - Both converters' offset and gain come from the codes extended by the flash input at its strobe; the
       coarse figures are printed beside them.
     - ``ramp`` at every corner; ``tests/test_meas.py`` and ``tests/test_model.py`` (known offset and gain
       recovered within 0.01 LSB)
     - closed on the check runs of the ramp bench (fine offset and gain differences 0.016 / 0.009 / 0.022 and
       0.030 / 0.012 / 0.044 LSB, typ / slow / fast); whole-run figures in the README
