# Simulation cost of each bench (reviews R11, L8, P1)

Counted, not timed: every bench prints `devices` (BSIM-CMG instances of its largest deck), `newton_iters`
(all its runs) and `device_evals_m` (devices × iterations, summed over its runs, in millions). The figures
below are from the clean-clone rehearsal of `.ci/run` on commit 61d5781 (2026-12-21, started 13:41), one
run a corner and wire load. About 10 M evaluations are one core-minute on an idle machine; under CI's full
load an evaluation takes 7 to 10 µs.

The table gives each bench's cost against the architecture's budget a corner and wire load.

| Bench | Devices | M evaluations: tt w1 / tt w2 / ss_hot w1 / ss_hot w2 / ff_cold w1 / ff_cold w2 | Budget | Within |
|---|---|---|---|---|
| dco | 115 | 29.6 / 29.6 / 28.3 / 28.2 / 31.4 / 31.2 | ≤ 30 | no at ff_cold |
| dnl (three mismatch draws, the unit carries) | 115 | 30.6 / 30.5 / 35.8 / 35.8 / stopped / stopped (24.7 at ff_cold, wire 1 with the final commit) | the dco bench's 30 | no |
| supply | 115 | 29.7 / 29.6 / 27.5 / 28.0 / 31.2 / 31.0 | ≤ 30 | no at ff_cold |
| div | 374 | 40.1 / 40.3 / 39.4 / 36.4 / 41.3 / 41.8 | div, divlat and divcnt ≤ 60 | no |
| divlat (with the divider's power) | 555 | 37.0 / 37.6 / 34.9 / 35.0 / 41.1 / 41.4 | (with div) | no |
| divcnt | 193 | 23.4 / 23.4 / 19.1 / 19.3 / 24.8 / 23.8 | (with div) | no |
| tdc (40-cycle CI read) | 420 | 59.0 / 53.2 / 47.3 / 42.8 / 76.0 / 70.1 | ≤ 200 for 1,024 cycles | no (1,024 cycles out of reach) |
| bufs | 120 | 18.8 / 18.8 / 19.1 / 19.1 / 18.2 / 18.3 | ≤ 20 | yes |
| model | 420 | 53.5 / 51.7 / 47.9 / 46.7 / 61.6 / 58.6 | ≤ 60 | no at ff_cold, wire 1 |
| lock (two-run form) | 1,124 | 123.7 / 120.3 / 118.9 / 109.1 / 141.1 (a rerun at 3.0 ps) / 126.2 | ≤ 120 | no at tt and ff_cold |
| loop (tt only, two-run form) | 1,124 | wire 1: 205.6; wire 2: 200.4 | ≤ 250 | yes |
| loop_behav, logic | 0 | no kit devices | | |
| flow (outside CI then; in CI since commit 53cc582) | 26,086 cells | 59 minutes and about 99 core-minutes on 2 cores (commit 70041a1); its layout fault 48 minutes; 15,703 cells: 31.5 minutes and 61 core-minutes, its fault 46 s (commit 53cc582, doc/notes/flow-ci.md) | about 20 minutes aimed for | no |

The divider's ratio walk and latency runs need about 150 ns of the 374- and 555-device decks at 0.45 to
0.65 M a nanosecond (doc/notes/div-bench-cost.md); the converter's active span alone costs 0.3 to 0.4 M a
cycle, above the 0.2 M that a 1,024-cycle read within 200 M needs (doc/notes/tdc-step-agreement.md, three
recorded attempts). The planted faults rerun the div bench and the model bench at every point after the
rows (about 15 minutes of wall time).

The rehearsal took 78.2 minutes of wall time and about 528 core-minutes (31,393 s of user and 291 s of
system CPU), within the 85 minutes and 540 core-minutes that the architecture allows; the flow ran outside
CI then (`make flow`), and is a CI bench since commit 53cc582 (doc/notes/flow-ci.md). For about 15 minutes of it the machine also ran the logic's bench,
unit tests and short runs of the DCO header alone (cocotb and ngspice on up to six cores). The header's bias
filters added 15 devices to every DCO deck and about 0.5 M evaluations a deck setting for the filters'
start levels (doc/notes/dco-bias-filter-decks.md); the third cut's rehearsal (commit 189ac2d) took 57.5
minutes and about 383 core-minutes on the same machine.
