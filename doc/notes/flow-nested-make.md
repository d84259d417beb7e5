# Flow bench failed at once under `make test`

**Seen.** In the clean-clone rehearsal of `.ci/run` on commit 4632cbf (2026-12-21, started 01:36) the flow
bench stopped within a second: the flow's make found "No rule to make target ... 2_1_floorplan.sdc, needed
by ... 2_floorplan.sdc". The same bench had run to the end under `signoff sim` (commit 8894b62).

**Cause.** `make test` runs the sign-off under `make -j3`; the parent's jobserver reached the flow's make
through MAKEFLAGS, so the flow ran its steps in parallel. The flow makes some files as a side effect of
another step's rule (the floorplan's .sdc with its .odb), and a parallel make asks for such a file before
the step that writes it has run.

**Fix.** `flow/run.py` removes MAKEFLAGS, MFLAGS, MAKELEVEL and MAKEOVERRIDES from the flow's environment,
so the flow's make runs its steps in order, as under `signoff sim`; OpenROAD's own threads still follow
NUM_CORES. Checked under a parent `make -j3` (a scratch makefile calling `python3 flow/run.py`): before
the fix it stopped at once with the same message; with it, synthesis and the floorplan ran (stopped by a
150 s limit during the floorplan's timing repair).
