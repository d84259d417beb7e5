# loop bench: no operating point for the whole transistor loop

**Seen.** The first loop deck (all blocks, logic through d_cosim, `.tran` from the operating point) stopped
before its first time step: "singular matrix: check node ... xtdc.xresid ...", then dynamic and true gmin
stepping and source stepping failed, "Transient op failed, timestep too small" (loop bench, tt, wire = 1,
a scratch run of 60 ns).

**Cause.** The converter's gated rings are held between windows: with the ring stopped, its nodes float and
have no unique DC value (the converter's own bench met the same, doc/notes/tdc-sim-steps.md). The DCO's
bias loop also has a zero-current solution beside its working one.

**Fix.** The loop deck starts with `uic`: the held rings' nodes, the reference buffer's self-bias and the
DCO's bias nodes start from `.ic` values where they settle (as the tdc and dco benches start them); every
other node starts at 0 V and settles within the first nanoseconds, long before the logic's reset is
released at 10 ns. `.option rshunt=1e12` gives the held nodes a path to ground. The adc_bridge and
d_inverter delays are 1 ps (ngspice's floor); the d_cosim delay stays 20 ps, above the 2.5 ps largest step
(doc/notes/logic-cosim-lost-edge.md).
