# Design failure: the transistor run stops on 'timestep too small' at ff_cold, wire = 1

**Seen.** The lock bench at ff_cold, wire = 1 gave no figure in the rehearsal of commit 4632cbf. ngspice
stopped the transistor run with `Timestep too small; time = 1.54608e-08, timestep = 4.21e-24: cause
unrecorded`. The stop came 5.5 ns after the MMD's release (at 9.98 ns), not before it as first noted; an
earlier commit stopped at 9.41 ns. The rehearsal's deck, rerun alone from a copy, stopped at the same
instant after the same 19,436 Newton iterations, so the stop is deterministic.

**Where.** The step printed, 4.21e-24 s, is one eighth of ngspice's smallest step (1e-11 of the
3.368 ps largest step). Newton did not converge at that step either, and no node was named, so the
failed convergence was reported by a device's own limiting, not by a node's tolerance. The same deck
saved in full up to 15.462 ns (that run passes the instant, because its end sits 1.2 ps after it) shows
every input and output of the logic's bridges static over the last 20 ps. The nodes that move are the
DCO's tap output (ckv falling, 0.74 V to 0.23 V in 7 ps), the prescaler's TSPC stages (x1, x2 rising,
their stacked nodes m1 and m2 at -77 mV), the MMD's clock inverter and the retiming flop. The stop sits
on a ckv falling edge, in one of the kit's BSIM-CMG instances of the divider's first stages. Which
instance was not found: ngspice does not name it, and no run bisected the cells. The cells are not
changed here.

**Tried**, each on the rehearsal's deck to 18 ns, one at a time:
1. ngspice's default vntol and abstol (1 uV, 1 pA) instead of the bench's 100 uV and 1 nA: stopped
   earlier, at 6.742 ns, with the same 4.21e-24 s.
2. itl4 = 40 (Newton iterations a time point, 10 by default): stopped at the same instant after the same
   19,436 iterations. No earlier point needed more than 10, and the stopping point does not converge
   with more.
3. A 3.0 ps largest step (T_DCO/56): ran past 15.46 ns to 18 ns, at 1,268 iterations a nanosecond
   against 1,166 (9 % more).
The state of this working tree (the DCO fit of doc/notes/lock-dco-fit.md) moved the stop to 7.408 ns.
So at ff_cold, wire = 1 the stop returns every 5 to 15 ns at the 3.368 ps step, wherever the trajectory
passes the device's bad point.

**Fix.** A transistor run that ngspice stops on 'timestep too small' is run once more from the start at
a largest step of T_DCO/56 (3.0 ps; `benches/lib/tworun.py`, RETRY_STEP). The stopped run's cost counts.
The bench prints the step that made its figures (`tran_maxstep_ps`) and `tran_retries`. Points that do
not stop keep the 3.368 ps step, so their figures do not move.

**After the fix.** `signoff sim signoff/conrill.toml lock --corner ff_cold --at wire=1`: on commit
3e70cca the first run stopped at 7.408 ns (before the MMD's release at 10 ns) and the rerun at 3.008 ps
ran to its end: locked = 1, resp_err_pct 13.37, counts 16 of 16, 144.2 M evaluations (10.7 M of them in
the stopped run), 22 minutes. On commit de9b418 the first run stopped at the same 7.408 ns after the same
9,541 iterations (the state up to the release is the same) and the rerun locked: resp_err_pct 17.22,
offset 0.335 UI, counts 16 of 16, 145.0 M evaluations, 19 minutes. Open: the device, and a deck that
does not stop at the 3.368 ps step; the rerun puts this point 25 M over the lock bench's budget.
