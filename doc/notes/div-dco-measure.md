# div bench: measuring the DCO's top and lowest frequency

**Seen.** (1) The first DCO run of the div bench stopped on "measure tper ... cannot evaluate right hand
side of val=vexprint1": a `{vdd/2}` parameter inside a `.control` measure. (2) With the number written in,
the measure failed "out of interval": started under `uic` from 0 V, the DCO had not started within 3 ns.
(3) With the dco bench's start-up guess (.nodeset) and 6 ns of warm-up it ran at tt (top band, top fine
7.86 GHz; band 0, fine 0: 3.24 GHz, a DCO of 08:30 on the day), but the meas line printed `tper = ... targ=
... trig=`, which the bench runner does not read as a figure. (4) After the DCO's start-up circuit
changed, its operating point converged only by source stepping ("Dynamic gmin stepping failed", "True gmin
stepping failed"), which the bench runner rightly treats as a failed run; the dco bench's own deck failed
the same way at that time.

**Cause.** (1), (3): ngspice's control-language measures take numbers, and print trig and targ beside the
value. (2), (4): the DCO's header has a bias loop with a zero-current solution; it needs the dco bench's
guess and warm-up, which change as the DCO is designed.

**Fix.** The div bench builds its DCO run with the dco bench's own deck writer (`schedule`, `deck`,
`check_windows` and `WARM_SWEEP` of benches/dco.py, band 0 fine 0 first, as the dco bench starts), so
the DCO is started exactly as its own bench starts it; a change of that interface stops the div bench
with a message. While the DCO did not converge cleanly, the divider was designed and checked on a copy of
the project without analog/dco.sp, so the bench took its ideal-clock branch (`ftop_source = 0`). The
bench in the project measures the DCO again as soon as the DCO's operating point converges cleanly.

Later: the div bench starts its DCO run after 10 ns (`WARM_DCO`), not after the dco bench's `WARM_SWEEP`.
1.1 × the top frequency needs about 1 % of accuracy, and the shorter warm-up halved that run's cost
(16,961 against 36,385 Newton iterations at tt, wire = 1). Without analog/dco.sp the bench now stops; it
no longer falls back to ideal clocks.
