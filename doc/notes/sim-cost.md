# Simulation cost of each bench (reviews R11, L8, P1)

Counted, not timed: every bench prints `devices` (BSIM-CMG instances of its largest deck), `newton_iters`
(all its runs) and `device_evals_m` (devices × iterations, summed over its runs, in millions). The figures
below are from the clean-clone rehearsal of `.ci/run` on commit 189ac2d (2026-12-21, started 07:13), one
run a corner and wire load. About 10 M evaluations are one core-minute on an idle machine; under CI's full
load an evaluation takes 7 to 10 µs.

The table gives each bench's cost against the architecture's budget a corner and wire load.

| Bench | Devices | M evaluations: tt w1 / tt w2 / ss_hot w1 / ss_hot w2 / ff_cold w1 / ff_cold w2 | Budget | Within |
|---|---|---|---|---|
| dco | 100 | 24.8 / 24.8 / 23.7 / 23.6 / 26.1 / 26.0 | ≤ 30 | yes |
| dnl (three mismatch draws, the unit carries) | 100 | 24.9 / 25.0 / 29.4 / 29.4 / 20.0 / 20.0 | the dco bench's 30 | yes |
| supply | 100 | 25.3 / 25.1 / 22.6 / 22.3 / 26.5 / 26.4 | ≤ 30 | yes |
| div | 374 | 39.3 / 39.6 / 38.7 / 35.6 / 40.5 / 40.8 | div, divlat and divcnt ≤ 60 | no |
| divlat (with the divider's power) | 555 | 37.0 / 37.6 / 34.9 / 35.0 / 41.1 / 41.4 | (with div) | no |
| divcnt | 193 | 23.4 / 23.4 / 19.1 / 19.3 / 24.8 / 23.8 | (with div) | no |
| tdc (40-cycle CI read) | 420 | 59.0 / 53.2 / 47.3 / 42.8 / 76.0 / 70.1 | ≤ 200 for 1,024 cycles | no (1,024 cycles out of reach) |
| bufs | 120 | 18.8 / 18.8 / 19.1 / 19.1 / 18.2 / 18.3 | ≤ 20 | yes |
| model | 420 | 49.1 / 47.2 / 43.5 / 42.3 / 56.6 / 53.6 | ≤ 60 | yes |
| lock (two-run form) | 1,109 | 119.1 / 115.8 / 114.1 / 104.8 / 158.9 (a rerun at 3.0 ps) / 121.3 | ≤ 120 | no at ff_cold |
| loop (tt only, two-run form) | 1,109 | wire 1: 199.8; wire 2: 194.8 | ≤ 250 | yes |
| loop_behav, logic | 0 | no kit devices | | |
| flow (outside CI) | 26,086 cells | 59 minutes and about 99 core-minutes on 2 cores (commit 70041a1); its layout fault 48 minutes | about 20 minutes aimed for | no |

The divider's ratio walk and latency runs need about 150 ns of the 374- and 555-device decks at 0.45 to
0.65 M a nanosecond (doc/notes/div-bench-cost.md); the converter's active span alone costs 0.3 to 0.4 M a
cycle, above the 0.2 M that a 1,024-cycle read within 200 M needs (doc/notes/tdc-step-agreement.md, three
recorded attempts). The planted faults rerun the div bench and the model bench at every point after the
rows (about 15 minutes of wall time).

The rehearsal took 57.5 minutes of wall time and about 383 core-minutes (22,746 s of user and 224 s of
system CPU), within the 75 minutes and 420 core-minutes that the architecture allows; the flow runs
outside CI (`make flow`, pending `logic_flow`). Nothing else ran on the machine during the run.
