# safpipe6 simulation time

## Whole run of commit 1315fd7

The whole `.ci/run` of commit 1315fd7 (refamp B unboosted, the ramp's tries two at a time) in a clean clone with
an empty HOME (started 18:16 on 2026-12-25) took 6628 s (110 minutes), exit 0: spec check 6292 s, faults 314 s;
sh spec 181 s and faults 304 s, mdac1 spec 124 s. Stopped and rerun: the ramp at every corner (typ took its second
try after its first stopped at 8.75 us and its third at 4.40 us; fast its second after 8.50 us; slow its third
after its first stopped at 13.75 us and its second at 1.90 us), typ offset samples 18 and 19, and fast model
sample 7 (its MDAC deck). Minutes of each bench from its run folders, as below (wall time with the other runs
sharing the cores):

| bench | runs | minutes in all | longest run | first start, last end (minutes) |
|---|---|---|---|---|
| offset | 60 | 418 | 12.8 | 0, 76 |
| model (30 mismatch samples and the 3 runs without mismatch) | 33 | 178 | 8.2 | 78, 105 |
| ramp (transistors in up to two tries at once, then the model on the same ramp) | 3 | 137 | 47.3 | 0, 47 |
| sine | 1 | 36 | 36.3 | 0, 36 |
| wakeup | 3 | 20 | 6.9 | 73, 82 |
| sh_linearity | 3 | 18 | 6.1 | 72, 79 |
| stability | 3 | 11 | 3.9 | 97, 105 |
| pd, power | 2 | 7 | 3.7 | 76, 80 |
| flow | 1 | 1.2 | 1.2 | 101, 103 |
| logic | 1 | under 0.1 | | 101, 101 |

The ramp's minutes count each run folder once, though two tries ran in it at a time for most of its 35 to 47
minutes: fast's third try and slow's fourth ran beside the try that was taken and were stopped when it ran through,
so the ramp took about two cores each for that time. With the sequential reruns the slow ramp had no figure (the
run of commit d307336, `doc/failures.md`); with the tries it ended at 47 of its 60 minutes. The offset runs took
54 run-minutes more than in the run of commit 9bf4e09 and ended 10 minutes later, on the same decks but for
refgen, with the ramps' extra tries sharing the cores.

## Whole run of commit d94f135

A second whole `.ci/run`, of commit d94f135 (the documents of the run below, the offset histogram's reader and the
S/H block bench's integration option set in the deck, the same circuits and decks), in a clean clone with an empty
HOME (started 01:30 on 2026-12-25), took 5771 s (96 minutes), exit 0, with the same figures: spec check 5419 s,
faults 339 s; sh spec 172 s and faults 290 s, mdac1 spec 131 s. The same five runs stopped and were rerun. Bench
minutes: offset 342 (60 runs, longest 11.0), model 182 (33, longest 7.5), ramp 109 (3, longest 45.6), sine 27,
wakeup 19, sh_linearity 16, stability 11, pd and power 6, flow 1.5; about 715 run-minutes. The run below had two
antenna-deck runs of the drawn blocks (KLayout, one thread each at nice 19, about 11 minutes together) beside its
first 22 minutes; this one ran alone, which accounts for part of the 8 minutes between them.

## Whole run of commit 9bf4e09

The whole `.ci/run` of commit 9bf4e09 in a clean clone with an empty HOME (started 23:32 on 2026-12-24) took 6259 s
(104 minutes), over the 90-minute aim: 5887 s in the converter's spec check, 360 s in its two planted faults, with
the drawn blocks' configurations beside its last runs (sh: spec 179 s and faults 319 s; mdac1: spec 129 s). The
cuts of this commit (the model's flash deck with a 2 ns largest step, the S/H and MDAC1 block benches on
trapezoidal integration, `doc/failures.md`, sixth cut) took 58 s off the faults (418 s before) and the S/H's
spec and faults from 577 and 675 s to 179 and 319 s, but the spec check took as long as in the run of commit 258d64b (5871 s): every one of the
eight cores ran a simulation from the third minute to the 96th (run folders sampled every 3 minutes), so the spec
check's time is its CPU time over eight. The same five runs as in that run stopped and were rerun (typ offset
samples 1 and 19, slow offset sample 4, fast offset sample 18, the ramp at typ): a stop falls at the same instant
of the same run each time (typ offset sample 1 at 2.552 us in this run and in a check run before it), so reruns
cost the same in every whole run. Minutes of each bench, from its run folders (from each run's command line to its
last write, so wall time with the other runs sharing the cores; report.json gives only the spec check's and the
faults' seconds, no time for each bench or run):

| bench | runs | minutes in all | longest run | runs rerun | first start, last end (minutes) |
|---|---|---|---|---|---|
| offset | 60 | 364 | 12.3 | 4 | 0, 66 |
| model (30 mismatch samples and the 3 runs without mismatch) | 33 | 207 | 8.1 | 0 | 66, 98 |
| ramp (transistors, then the model on the same ramp) | 3 | 115 | 48.4 | 1 | 0, 48 |
| sine | 1 | 27 | 27.4 | 0 | 0, 27 |
| wakeup | 3 | 21 | 6.9 | 0 | 63, 73 |
| sh_linearity | 3 | 19 | 6.7 | 0 | 60, 69 |
| stability | 3 | 12 | 4.4 | 0 | 90, 98 |
| pd, power | 2 | 7 | 3.6 | 0 | 66, 70 |
| flow | 1 | 1.5 | 1.5 | 0 | 94, 96 |
| logic | 1 | under 0.1 | | 0 | 94, 94 |

About 775 run-minutes. Under the full load of the whole run a model run took 6.3 minutes on average, against
about 5 in a check run with fewer runs beside it. Bringing CI under 90 minutes needs about 110 run-minutes less:
fewer device evaluations in the converter (14 % more per simulated microsecond than the circuits of commit
f038e84) and in the model's decks, or no stopped runs; none of the cuts tried so far reaches that without moving a
figure (`doc/failures.md`, fourth and sixth cuts).

## Whole run of commit 258d64b

The whole `.ci/run` of commit 258d64b in a clean clone with an empty HOME (started 19:15 on 2026-12-24) spent 5871 s
(98 minutes) in the converter's spec check alone, over the 90-minute aim for the whole CI: the converter's decks
now run as commands that rerun a deck whose trapezoidal run stops (`doc/failures.md`), and five runs were rerun
(typ offset samples 1 and 19, slow offset sample 4, fast offset sample 18 and the ramp at typ), each once with
its largest step 5 % shorter; none needed gear. The drawn blocks' configurations started at 93 minutes, at the
converter's stability runs. Minutes of each bench in this run, from its run folders (from each run's command line
to its last write, so wall time with the other runs sharing the cores; report.json gives the spec check's 5871 s
and the faults' 418 s, and no time for each bench):

| bench | runs | minutes in all | longest run | runs rerun |
|---|---|---|---|---|
| offset | 60 | 356 | 11.4 | 4 |
| model (30 mismatch samples and the 3 runs without mismatch) | 33 | 214 | 9.4 | 0 |
| ramp (transistors, then the model on the same ramp) | 3 | 111 | 46.7 | 1 |
| sine | 1 | 27 | 26.9 | 0 |
| wakeup | 3 | 21 | 7.2 | 0 |
| sh_linearity | 3 | 19 | 7.0 | 0 |
| stability | 3 | 14 | 5.5 | 0 |
| pd, power | 2 | 7 | 3.8 | 0 |
| flow | 1 | 1.5 | 1.5 | 0 |
| logic | 1 | under 0.1 | | 0 |

About 770 run-minutes, against about 500 in the run of commit f038e84 below: the offset runs grew from 258 to 356
minutes (the reruns, the comparators' second tail inverter, and the cores shared with longer runs), the model from
115 to 214 (its decks fed by the converter's references, MDAC3's own deck and the stage comparators' thresholds),
the ramp from 65 to 111 (one rerun). The three model runs without mismatch took the ramp bench's block-deck logs
and did not simulate. CI time stays open: bringing it back under 90 minutes needs fewer device evaluations (the
model's decks and the offset deck) or fewer reruns.

## Whole run of commit f038e84

The whole CI of commit f038e84 took 4729 s (79 minutes) on 8 cores here: the converter's spec check 4541 s, its
two planted faults 182 s. The same circuits' CI took 4832 s here (commit 5325270) and 5529 s on the landing
machine, 1.14 times as long; at that ratio this run would take about 90 minutes there, at the aim, so CI time
stays an open risk (`doc/failures.md`, fourth cut). A second whole `.ci/run` in a clean clone, of commit 36f6c44
(documents and the datasheet's table generator changed), gave the same figures in 4451 s (spec check 4230 s, faults
215 s; the sine started at 52.7 minutes), which shows how much the same run varies here. Minutes of each bench in this run, from its run folders
(from the birth of each run's log to its last write, so wall time with the other runs sharing the cores); the
run's report.json gives the spec check's time as a whole and no time for each bench:

| bench | runs | minutes in all | longest run |
|---|---|---|---|
| offset | 60 | 258 | 5.4 |
| model (30 mismatch samples and the 3 runs without mismatch) | 33 | 115 | 3.8 |
| ramp (transistors, then the model on the same ramp) | 3 | 65 | 22.5 |
| sine | 1 | 19 | 19.0 |
| wakeup | 3 | 16 | 5.6 |
| sh_linearity | 3 | 15 | 5.5 |
| pd, power | 2 | 6 | 3.0 |
| stability | 3 | 2.6 | 1.1 |
| flow | 1 | 1.3 | 1.3 |
| logic | 1 | under 0.1 | |

About 500 run-minutes in all. The sine run, the longest, starts only after the 30 model runs (the
specification's row order), here at 56.7 minutes, and ran alone for most of its 19 minutes; the drawn blocks'
configurations (up to 15 minutes on two cores each) now start with it, at the lowest priority, in the cores that it
leaves idle, and the three model runs without mismatch, the project's row, run there too. In the run of commit
5325270, where they started at once with the converter's, the sine started at 58.4 minutes. The
model's planted fault is judged on those three runs (181 s); on the 30-sample sndr row its rerun would take about
13 minutes. Integration and tolerance settings that were tried and dropped, because they stopped runs or moved
figures, are in `doc/failures.md`. The converter decks and the model's S/H and MDAC1 deck use trapezoidal
integration (side by side on the offset deck at typ, one thread each: 410 to 242 CPU-s against gear, the same codes
and offset, within 33 uV at the input; the whole CI of commit ea78e2b, on gear, had stopped at its 120-minute
limit). Every run of this whole run went through.
