# Simulation cost of each bench (reviews R11, L8, P1)

Counted, not timed: every bench prints `devices` (BSIM-CMG instances of its largest deck), `newton_iters`
(all its runs) and `device_evals_m` (devices × iterations, summed over its runs, in millions). The figures
below are from the clean-clone rehearsal of `.ci/run` on commit abe9dfc (2026-12-20, started 18:39), one
run a corner and wire load. About 10 M evaluations are one core-minute on an idle machine; under CI's full
load an evaluation takes 7 to 10 µs.

The table gives each bench's cost against the architecture's budget a corner and wire load.

| Bench | Devices | M evaluations: tt w1 / tt w2 / ss_hot w1 / ss_hot w2 / ff_cold w1 / ff_cold w2 | Budget | Within |
|---|---|---|---|---|
| dco | 108 | 26.8 / 26.7 / 25.5 / 25.4 / 28.2 / 28.2 | ≤ 30 | yes |
| supply | 108 | 28.0 / 27.9 / 24.9 / 24.7 / 30.3 / 30.1 | ≤ 30 | no at ff_cold |
| div (with the latency runs, as rehearsed) | 555 | 115.8 / 116.8 / 110.0 / 105.5 / 128.7 / 129.3 | div and divcnt ≤ 60 | no |
| div and divlat after the split (tt, wire 1) | 555, 376 | 63.0 and 52.8 | (as div) | no |
| divcnt | 193 | 41.4 / 41.4 / 33.9 / 34.1 / 43.9 / 42.2 | (with div) | no |
| tdc (40-cycle CI read) | 420 | 59.8 / 54.0 / 48.1 / 43.4 / 100.2 / 83.9 | ≤ 200 | yes |
| tdc (1,024 cycles, `make tdc-full`) | 420 | about 1,100 to 1,900 (0.90 to 2.1 M a cycle), not run | ≤ 200 | no |
| bufs | 120 | 18.8 / 18.8 / 19.1 / 19.1 / 18.2 / 18.3 | ≤ 20 | yes |
| model | 420 | 68.5 / 62.9 / 56.3 / stopped / stopped / 76.6 | ≤ 60 | no at tt and ff_cold w2 |
| loop (tt only) | 1,117 (largest deck) | wire 1: 504.0 (rehearsal); wire 2: 548.5 (commit beeae91, `signoff sim`) | ≤ 250 | no |
| loop_behav, logic | 0 | no kit devices (about 2.5 and 0.5 minutes) | | |

The loop is the longest single run and sets CI's wall time: about 1.2 M evaluations a simulated
nanosecond (3.9 Newton iterations a step at 50 steps a DCO cycle, set by the DCO and the divider), and the
lock detector's 16 + 32 cycles fix the shortest honest run near 300 ns (doc/notes/loop-cost.md). The
divider's ratio walk and latency runs need 15 and about 20 reference periods at 0.5 to 0.6 M a nanosecond,
so no form of the div bench that keeps its measurements fits 60 M. The planted faults rerun the div and
model benches at every point after the rows.

The whole rehearsal took 118 minutes of wall time and about 424 core-minutes (25,199 s of user and 222 s of system CPU), over the 75 minutes and 420 core-minutes that the architecture allows and within 2 minutes of CI's hard limit of 120; it ended SIGNOFF FAIL because its pending list did not yet match (the loop's wire-2 cal read and the circuit fault's target, both changed since). Scratch runs of this session shared the machine with it. The split of the divider bench and the shorter circuit fault take an estimated 15 to 20 minutes off the fault phase, while the loop at wire = 2 now runs to lock (about 70 minutes) instead of stopping at its cal read, so a whole run is expected near 105 to 115 minutes: CI's time is the most urgent open item (pending `loop_cost`, `div_cost`, `tdc_cost`).
