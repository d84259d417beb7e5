# tdc: cheaper step settings, and the words' agreement with a tighter one

The architecture's budget for the converter's read is 200 M device evaluations for 1,024 cycles (0.2 M a
cycle); the bench's setting costs 1.25 M a cycle at tt, wire = 1. This note records the settings tried
for the cost and what each does to the decoded words against a tighter setting (review L8).

## Runs
All on the bench's own deck (`deck()` and `run_segment()` of benches/tdc.py, called from a scratch
driver with only the step options changed; retries off), tt, wire = 1, draw1, 8 warm-up and 16 analysed
cycles, working tree of 2026-12-20 23:00 to 23:35 (commit 6a8a9c3 plus the bench's new method option).
"points" are accepted time points a cycle in the spans 0-0.2, 0.2-0.9, 0.9-1.2, 1.2-2 and 2-4 ns after
ref rises (the ring runs from about 0.03 to 0.45 ns, stage 2 after it). "diff" is the rms difference of
the decoded word, cycle by cycle, from the tight run's, in steps.

| method | chgtol | largest step | M evals / cycle | points | stage-1 err ps | MASH err ps | y1 diff | MASH diff |
|---|---|---|---|---|---|---|---|---|
| trap, xmu 0.4 (bench) | 1e-17 | 10 ps | 1.241 | 102 / 300 / 48 / 84 / 233 | 3.54 | 15.95 | 0.90 | 3.69 |
| trap, xmu 0.4 | 1e-17 | 200 ps | 0.963 | 102 / 287 / 29 / 7 / 51 | 3.54 | 17.38 | 0.90 | 3.55 |
| trap, xmu 0.4 | 1e-16 | 200 ps | 0.530 | 46 / 132 / 18 / 7 / 35 | 3.65 | 11.31 | 0.79 | 1.68 |
| gear | 1e-17 | 200 ps | 1.494 | 173 / 459 / 46 / 9 / 78 | 6.21 | 7.49 | 1.12 | 1.37 |
| trap, xmu 0.4 (tight) | 1e-18 | 2 ps | 3.269 | 220 / 697 / 171 / 404 / 1033 | 5.88 | 8.33 | 0 | 0 |
| gear | 1e-18 | 2 ps | 4.110 | 346 / 1007 / 197 / 405 / 1077 | 6.90 | 32.17 | 1.25 | 5.20 |

The same deck at ff_cold, wire = 1 (draw5, header written by hand with the corner's model, temperature
and parameters), trap 1e-17 with a 200 ps largest step: stopped at 7.20 ns, in the second warm-up
cycle, "timestep too small" at the drive's node ri (as doc/notes/tdc-sim-steps.md, part 4).

## What it shows
- The long idle step changes no stage-1 word at tt (the same 16 words as the bench's setting) and takes
  22 % off; it stops at ff_cold in the second cycle, so the bench cannot use it.
- The stage-1 word differs from the tight run's by one to two steps in 7 of 16 cycles at every cheaper
  setting, and the stage-1 error reads 3.5 to 3.7 ps against 5.9 ps at the tight setting. A 16-cycle
  rms spreads about 18 %, so the bench's stage-1 error (and the excess over step / sqrt(6) in
  doc/notes/tdc-design.md) is not a figure of the circuit until a longer read agrees at two settings.
- The MASH word moves by 3 to 8 steps a cycle between settings, and by 5 steps rms between the two tight
  settings (trap against gear, both 1e-18 and 2 ps): stage 2's count is decided by something that
  numerical error of a few tenths of a picosecond tips (a window near zero, or a race in the residue
  path). No step setting can be judged on the MASH word until the residue path is repaired.
- Floor of the active spans: the tight run needs about 900 accepted points a cycle from 0 to 0.9 ns; the
  cheapest setting 180. At 420 devices and 2 Newton iterations a point (the least ngspice takes), 180
  points alone are 0.15 M evaluations a cycle, and the measured 4 to 5 iterations a point (rejected
  steps included) make the active spans alone 0.3 to 0.4 M. The budget of 0.2 M a cycle is out of reach
  for this converter on these settings, and a setting that agrees with the tight one costs more, not less.

## Two-inverter deck (the stop on long steps)
Two kit inverters (4 and 8 fins) driven from a 0-to-0.7 V source through 1 kohm and 2 fF, 1 us, tt,
2026-12-20 23:05 to 23:10. PULSE source, trap: stopped at 249 ns (200 ps largest step) and 113 ns (1 ns);
chgtol 1e-17 ran at 200 ps and stopped at 1 ns; gear ran at 200 ps and stopped at 1 ns (85 ns); itl4
100, trtol 1 or 50, abstol 1e-9, vntol 1e-4, reltol 1e-2, gmin 1e-10, rshunt 1e9 changed only where it
stopped (trtol 1 ran, at 3.2 times the points). With trap the idle span before the stop rang from step
to step (the 8-fin output alternating +-5 mV about its rail); with gear it did not ring and still
stopped, at the first corner of the source after a 185 ps step, with the step cut to 1.25e-21 s. A PWL
source with the same edges ran at 1 ns with trap, gear and xmu 0.4. Cause: not found.

**Fix.** None that fits the budget. The bench keeps its setting (trap, xmu 0.4, chgtol 1e-17, 10 ps) for
the CI read, whose row (tdc_settle) reads the same at every setting above (0.78 to 0.79 ns).
