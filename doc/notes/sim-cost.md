# Simulation cost of each bench (reviews R11, L8, P1)

Counted, not timed: every bench prints `devices` (BSIM-CMG instances of its largest deck), `newton_iters`
(all its runs) and `device_evals_m` (devices × iterations, summed over its runs, in millions). The figures
below are from the clean-clone rehearsal of `.ci/run` on commit 4632cbf (2026-12-21, started 01:36), one
run a corner and wire load. About 10 M evaluations are one core-minute on an idle machine; under CI's full
load an evaluation takes 7 to 10 µs.

The table gives each bench's cost against the architecture's budget a corner and wire load.

| Bench | Devices | M evaluations: tt w1 / tt w2 / ss_hot w1 / ss_hot w2 / ff_cold w1 / ff_cold w2 | Budget | Within |
|---|---|---|---|---|
| dco | 108 | 26.8 / 26.7 / 25.5 / 25.4 / 28.2 / 28.2 | ≤ 30 | yes |
| dnl (three mismatch draws) | 108 | 49.2 / 49.2 / 56.1 / 56.0 / 44.2 / 44.1 | none of its own (the dco bench's 30) | no |
| supply | 108 | 27.3 / 27.2 / 24.3 / 24.1 / 28.7 / 28.5 | ≤ 30 | yes |
| div | 376 | 50.9 / 51.0 / 48.4 / 44.2 / 56.6 / 56.9 | div, divlat and divcnt ≤ 60 | no |
| divlat (with the divider's power) | 555 | 58.7 / 59.7 / 55.7 / 55.5 / 65.7 / 66.1 | (with div) | no |
| divcnt | 193 | 23.4 / 23.4 / 19.1 / 19.3 / 24.8 / 23.8 | (with div) | no |
| tdc (40-cycle CI read) | 420 | 59.0 / 53.2 / 47.3 / 42.8 / 76.0 / 70.1 | ≤ 200 for 1,024 cycles | no (1,024 cycles out of reach) |
| bufs | 120 | 18.8 / 18.8 / 19.1 / 19.1 / 18.2 / 18.3 | ≤ 20 | yes |
| model | 420 | 51.2 / 49.2 / 45.4 / 44.2 / 59.0 / 56.0 | ≤ 60 | yes |
| lock (two-run form) | 1,117 | 125.1 / 121.2 / 119.9 / 110.1 / stopped / 126.7 | ≤ 120 | no at tt and ff_cold w2 |
| loop (tt only, two-run form) | 1,117 | wire 1: 206.4; wire 2: 200.7 | ≤ 250 | yes |
| loop_behav, logic | 0 | no kit devices | | |
| flow (outside CI) | 25,508 cells | 54 minutes and about 93 core-minutes on 2 cores (commit 8894b62) | about 20 minutes aimed for | no |

The loop no longer sets CI's wall time: in the two-run form it takes about 200 M evaluations a wire load
(doc/notes/loop-cost.md, doc/notes/lock-two-run.md). The divider's ratio walk and latency runs need about
200 ns of the 376-device divider at 0.4 to 0.7 M a nanosecond (doc/notes/div-bench-cost.md); the
converter's active span alone costs 0.3 to 0.4 M a cycle, above the 0.2 M that a 1,024-cycle read within
200 M needs (doc/notes/tdc-step-agreement.md, three recorded attempts). The planted faults rerun the div
bench (about 44 to 57 M) and the supply bench at every point after the rows.

The rehearsal took 77 minutes of wall time and about 491 core-minutes (29,218 s of user and 251 s of system
CPU), over the 75 minutes and 420 core-minutes that the architecture allows; its flow bench stopped at
once there (doc/notes/flow-nested-make.md) and the flow, about 54 minutes and 93 core-minutes on its own,
now runs outside CI (`make flow`, pending `logic_flow`). Nothing else ran on the machine during the run.
