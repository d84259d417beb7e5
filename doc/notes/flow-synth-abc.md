# Flow: synthesis stalled in the generic mapping

**Failure.** With the stock synthesis arguments, the flow's Yosys sat in the generic ABC pass of
`synth -run fine:` on the flattened logic (about 35,000 generic gates) for over ten minutes at full load
on one core without finishing; the run was stopped there (working tree of 2026-12-20 23:03 to 23:14).

**Cause.** The flattened logic holds eight wide products (k̂·y, N·φ_set, the two gain products, the
PI's two products, the LMS product and the sequencer's band-step product) and many 32- to 40-bit adders.
The generic pass optimises all of it as one network before the liberty mapping, which runs ABC again anyway.

**Fix.** `SYNTH_ARGS = -noabc` in `flow/config.mk`. The liberty mapping (the flow's `abc_speed` script
on the slow library) then maps the design in 28 s, and the whole synthesis takes about a minute:
23,871 cells, 2,713 µm² (`make ... synth`, same tree, 23:13 to 23:14).
