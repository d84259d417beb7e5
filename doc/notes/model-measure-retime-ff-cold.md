# Model bench: retime_ff's noise deck found no operating point at ff_cold

**Seen.** In the clean-clone rehearsal of `.ci/run` on commit abe9dfc and in
`python3 benches/model_measure.py ff_cold 1` (working tree of 2026-12-20 17:35) the model bench stopped in
retime_ff's noise deck. The slow ramp of ckv found the first replica stage's switching point (ckv at
0.349 V), but the operating point at that input failed in gmin stepping, source stepping and the
transient start alike (`trouble with node "xt.p1"`). Holding d and ckp at any static level, gear
integration, a larger gmin, rshunt of 10 or 100 Mohm and other first-stage levels changed nothing.

**Cause.** Newton started from nothing. With its clocks held, the flop's TSPC stages keep dynamic nodes
that only leakage and rshunt define (q1b and k2 float between two off devices), and at −40 °C on the FF
models those conductances are tiny, so every stepping path from zero met a near-singular Jacobian.
The circuit has one DC solution there: with `.nodeset` taken from the ramp's own node voltages, plain
Newton converged in 16 iterations (scratch deck, 2026-12-20 23:35).

**Fix.** Each buffer whose first stage is held at its switching point (retime_ff, out_buf and the
converter's front) is now two runs: the ramp, which prints the input level and writes every node
voltage, then the `.noise` deck with the input at that level and `.nodeset` of every node at the
instant the level was crossed. The nodesets only start the iteration and the point found is the
circuit's own. At tt, wire = 1 the edge sigmas of all four buffers were the same as with the earlier
stepping (retime_ff 4.204 against 4.203 fs, out_buf 2.888 against 2.895 fs). A try that fails now counts
its iterations in the bench's cost.
