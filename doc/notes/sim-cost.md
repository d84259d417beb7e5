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

## Supply, divider and buffer benches after the first loop's review

The four benches below were rewritten for review findings L6, L7, L8, L13 (three codes and both edges for
the supply push, the ratio latency in simulation, real clock drives, shorter records). The rows above for
supply, div, divcnt and bufs are superseded by this table. Each run was
`signoff sim signoff/conrill.toml BENCH --corner C --at wire=W` on a copy of the working tree of
2026-12-20 holding the final files (supply from 17:12, bufs and divcnt from 17:20, div from 17:50, apart from the runs marked *). Wall times on the shared
machine, with other simulations running beside them: supply 170 to 211 s, bufs 127 to 168 s, divcnt 252
to 326 s, div 668 to 1027 s (its time-out is 45 minutes).

| bench | devices | device evaluations a run (M), tt w1 / tt w2 / ss_hot w1 / ss_hot w2 / ff_cold w1 / ff_cold w2 | budget (architecture) | what it runs |
|---|---|---|---|---|
| supply | 108 | 28.0 / 27.9 / 24.9 / 24.7 / 30.3 / 30.1 | <= 30 | a band search over about ten bands, then one run: codes 32, 128, 224, each a 100 MHz sinusoid (two periods) and a 10 mV step (30 ns record), both edges timed |
| bufs | 120 | 18.8 / 18.8 / 19.1 / 19.1 / 18.2 / 18.3 | <= 20 | ref_buf, six copies (sine and square, vdd +-10 mV), cycles 3 to 7; out_buf at 6 GHz from the tap's inverters, eight enable edges 12 cycles apart |
| div | 555 (power deck; 376 without div_cnt) | 115.8 / 116.8 / 110.0 / 96.0* / 128.7 / 110.5* | div and divcnt together <= 60 | DCO top and lowest frequency (10 ns warm-up), latency at 3.9375 and 5.9375 GHz (a release run, then about ten reference periods each), ratio walk 14..28 at 1.1 x top and the lowest band without div_cnt (its input gates kept as load), power at 5.9375 GHz over one reference period |
| divcnt | 193 | 41.4 / 41.4 / 33.9 / 34.1 / 43.9 / 42.2 | (with div) | div_cnt alone, ckp from the prescaler's output inverter sizes at 2.97 GHz, windows of 8, 16 and 32 reference periods |

Runs marked * were made with the div bench before its latency decks took chgtol = 1e-16
(div-latency-timestep); the figures of the other runs are from the final file.

**Over budget: the divider.** div and divcnt together take 130 to 173 M (157 M at tt, wire = 1) a corner and wire load, against
60 M. The final div bench at ff_cold, wire = 1 (128.7 M) splits into:
- the DCO run: 19,539 Newton iterations x 108 devices, 2.1 M;
- the two latency runs with their release runs: 158,874 iterations, about 61 M at chgtol = 1e-16;
- the ratio walk, the lowest band and power: the other 65 M.

At ss_hot, wire = 2 (bench version *), the walk alone took 95,819 iterations (about 37 M) and the lowest
band 21,887 (about 8 M).

The divider's decks run at 1,300 to 1,500 Newton iterations a nanosecond at T/50, which is 0.5 to 0.6 M
evaluations a nanosecond with 376 devices. The walk needs 15 reference periods (60 ns), one for each
ratio, and each latency run about ten. div_cnt's three windows need 59 reference periods (236 ns at
193 devices). No measurement the rows ask for fits 60 M at these rates. Cut so far:
- div_cnt out of every div deck that does not count;
- the default chgtol where the largest step is under 3 ps;
- a 10 ns DCO warm-up;
- one reference period for power;
- div_cnt driven directly, not through the prescaler;
- fewer latency cycles.
The planted fault reruns the whole div bench at six points, latency runs included (about 100 to 130 M each).
