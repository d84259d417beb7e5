# tdc: the 1,024-cycle read does not fit its budget or this session

**Seen.**
- First bench (commit e8e8f33): `make tdc-full C=tt W=1 DRAW=draw1` stopped at 2.031 of 4.13 us on
  "timestep too small" (x1.xfront.r1) after 1,217,025 Newton iterations (about 31 minutes of one core).
- This bench (four 256-cycle segments with eight warm-up cycles each, side by side, and a 64-cycle read at
  a tighter step): the short reads of 2026-12-20 (40 analysed cycles, 10 ps largest step, chgtol 1e-17,
  xmu 0.4; doc/notes/tdc-design.md, section "Runs made") cost 0.90 to 1.54 M device evaluations a
  simulated cycle at 412 converter devices and 8 drive devices, runs that stopped and were repeated not
  counted (commit 7be44d1; 0.78 to 1.39 M at 360 on commit fbf59eb). A point is then about 1,056 cycles
  x 0.9 to 1.54 M for the segments and 72 cycles at about two to three times that for the tighter read:
  about 1,100 to 1,900 M, six to ten times the architecture's budget of 200 M a point. A 264-cycle
  segment is 240 to 410 M, 24 to 41 minutes of one idle core: over the bench's 30-minute time-out at
  ff_cold even with the five runs side by side, and a run that stops and is repeated doubles it.

**Cause.**
- The step. Stage 1 runs for 150 to 650 ps a cycle with an edge every 6 to 15 ps on five ring nodes,
  their buffers, the counter and the residue chains: 300 to 350 accepted time points a cycle there, 25 %
  of all time points rejected, 4.6 Newton iterations an accepted point (rusage of a scratch deck: tt,
  wire = 2, draw2, 10 cycles, 200 ps largest step, the tapered buffers without the later changes). The idle spans cost little once the largest step is long (about 20 points a
  cycle at 200 ps), but a 200 ps largest step stops the runs on "timestep too small" within a few
  cycles (doc/notes/tdc-sim-steps.md, part 4), so the bench keeps 10 ps, and the idle 3.3 ns cost up to
  330 more points a cycle.
- chgtol 1e-16 (with trtol 14) took 40 % of the iterations off the first deck but stopped within a cycle
  on the new one; looser step control is no fix without the tighter read agreeing (review L8).

**Fix.** Open. The locked rows tdc_inband and tdc_slope stay unmeasured on transistors: no 1,024-cycle
read was run in this session (a point is 110 to 160 core-minutes; the machine was shared, and this work
had three cores). Next, in order:
the cause of the stops on long steps (part 2 of doc/notes/tdc-sim-steps.md), so the idle spans can take
200 ps steps (about 40 % of the points); then the per-cycle points of the running ring (the residue
chains switch on every ring edge while stage 1 runs, though only the last edge matters).

**Second session's attempts** (doc/notes/tdc-step-agreement.md has the runs). Three were recorded:
1. Long idle steps (200 ps largest step, trap, chgtol 1e-17): 0.963 M device evaluations a cycle at tt,
   wire = 1 against 1.241 M, the same 16 stage-1 words; the run at ff_cold, wire = 1 stopped in its
   second cycle on "timestep too small" at the drive's node.
2. A looser charge tolerance with them (chgtol 1e-16): 0.530 M a cycle at tt; its words differ from a
   tighter setting's (chgtol 1e-18, 2 ps, 3.27 M a cycle) by 0.8 step rms, and its stage-1 error reads
   3.65 ps against 5.88 ps there. Gear at 200 ps: 1.49 M a cycle.
3. The floor: the active spans of each cycle (the ring's window, stage 2, the front's edges) take 180 to
   900 accepted points by setting, at 4 to 5 Newton iterations a point and 420 devices: 0.3 to 0.4 M a
   cycle at the cheapest setting before any idle step.

**Result.** Out of reach for this converter on ngspice: the budget of 0.2 M a cycle is below the active
spans' own cost at any setting tried, and a setting that agrees with a tighter one costs more than the
bench's. CI keeps the 40-cycle read at the bench's setting (its row, tdc_settle, reads the same at
every setting tried: 0.78 to 0.79 ns at tt); the 1,024-cycle read stays a make target.

One segment of the full read was tried outside the bench (the bench's deck and setting, 8 warm-up and 256
analysed cycles, tt, wire = 1, draw1, commit c59e30f, 2026-12-20 23:58, beside one other converter run):
it reached 734 of 1,058 ns in the bench's 28-minute time-out per run, so a segment takes about 40
minutes here and the full read cannot run under the 30-minute limit a run, even at tt.
