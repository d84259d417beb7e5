# tdc: the 1,024-cycle read does not fit its budget or this session

**Seen.**
- First bench (commit e8e8f33): `make tdc-full C=tt W=1 DRAW=draw1` stopped at 2.031 of 4.13 us on
  "timestep too small" (x1.xfront.r1) after 1,217,025 Newton iterations (about 31 minutes of one core).
- This bench (four 256-cycle segments with eight warm-up cycles each, side by side, and a 64-cycle read at
  a tighter step): the short reads of the session (40 cycles, 10 ps largest step, chgtol 1e-17, xmu 0.4)
  cost 0.77 to 0.96 M device evaluations a simulated cycle at 352 converter devices and 8 drive devices
  (doc/notes/tdc-design.md, section "Runs made"). A point is then about 1,056 x 0.8 = 850 M for the
  segments and about 150 M for the tighter read: about 1,000 M, five times the architecture's budget of
  200 M a point, and each 264-cycle segment about 20 to 25 minutes of one core on an idle machine (the
  bench's time-out is 30 minutes for the whole point, its runs side by side).

**Cause.**
- The step. Stage 1 runs for 150 to 650 ps a cycle with an edge every 6 to 15 ps on five ring nodes,
  their buffers, the counter and the residue chains: 300 to 350 accepted time points a cycle there, 25 %
  of all time points rejected, 4.6 Newton iterations an accepted point (rusage, tt, wire = 2, 10 cycles,
  200 ps largest step). The idle spans cost little once the largest step is long (about 20 points a
  cycle at 200 ps), but a 200 ps largest step stops the runs on "timestep too small" within a few
  cycles (doc/notes/tdc-sim-steps.md, part 4), so the bench keeps 10 ps, and the idle 3.3 ns cost about
  330 more points a cycle.
- chgtol 1e-16 (with trtol 14) took 40 % of the iterations off the first deck but stopped within a cycle
  on the new one; looser step control is no fix without the tighter read agreeing (review L8).

**Fix.** Open. The locked rows tdc_inband and tdc_slope stay unmeasured on transistors: no 1,024-cycle
read was run in this session (the machine was shared, about 0.6 of a core for each run). Next, in order:
the cause of the stops on long steps (part 2 of doc/notes/tdc-sim-steps.md), so the idle spans can take
200 ps steps (about 40 % of the points); then the per-cycle points of the running ring (the residue
chains switch on every ring edge while stage 1 runs, though only the last edge matters).
