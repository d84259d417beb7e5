# Simulation cost of each bench (review R11)

Counted, not timed: every bench prints `devices` (BSIM-CMG instances of its largest deck),
`newton_iters` (all its runs) and `device_evals_m` (devices x iterations, summed over its runs, in
millions). Figures from the clean-clone run of `.ci/run` on this session's first commit (e8e8f33), one
run each at tt, ss_hot and ff_cold with wire = 1 and 2 (range over the six). At about 5.6 to 6 us an
evaluation on this machine, 10 M evaluations are about one minute of one core.

| bench | devices | device evaluations a run (M) | budget (architecture) | what it runs |
|---|---|---|---|---|
| dco | 108 | 25.4 to 28.2 | <= 30 | two stepped-code transients: all 32 bands at both fine ends, then 17 codes at the channel's band |
| supply | 108 | 57.7 to 67.2 | none stated | ripple at 10, 30, 100 MHz and a 10 mV step (1 MHz, quasi-static) |
| div | 542 | 76.1 to 99.0 | none stated | DCO top and lowest frequency, ratio walk 14..28 at 1.1 x top, lowest band, power |
| divcnt | 213 | 63.5 to 75.2 | none stated | prescaler and div_cnt, windows of 8, 16, 32 reference periods |
| tdc (short form, CI) | 330 | 24.6 to 42.3 | <= 150 a draw | 40 cycles of draw1 (0.62 to 1.06 M a cycle) |
| tdc (1,024 cycles, make tdc-full) | 330 | about 820 a draw (estimate from the cost a cycle at tt) | <= 150 a draw | over budget 5.5 x: not in CI |
| bufs | 112 | 19.4 to 20.8 | none stated | ref_buf with sine and square, out_buf at 6 GHz into 0.5 pF with enable edges |
| loop_behav | 0 | 0 (5.24 M Newton iterations, about 90 s) | none | 21 behavioural-loop runs with the RTL through d_cosim |
| loop | 1044 | 635.6 to 690.2 | <= 300 | DCO characterisation, then 0.4 us of the whole transistor loop with the logic through d_cosim |

The loop is over its budget about 2.3 x: 1,044 devices (the divider alone 533, of which div_cnt's 174 sit
idle in the loop) at about 1,900 Newton iterations a nanosecond, for 0.4 us (the lock flag rose 228 ns after
the MMD's release, then 100 ns of power window); each of its two runs took about 80 minutes of one core in
the CI run, and it sets CI's wall time. The converter's short form is cheap, but its 1,024-cycle draw is not
in CI (doc/notes/tdc-full-run.md).

Whole `.ci/run` on that commit (a clean clone, empty HOME, run as CI runs it): 97 min 54 s of wall time, 358.5 min of user CPU (about 361 core-minutes with system time), over the 300 core-minutes the first issue asked for; the two loop runs alone take about 160. It ended SIGNOFF FAIL because two rows (locked at wire 2, tdc_settle at ss_hot wire 2) were not yet on the pending list; they are now.
