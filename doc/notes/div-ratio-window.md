# Design failure: the ratio reached the divider with tens of ps to spare, and no constraint held it

**Seen.** div_mmd copies r on the ckp edge after it first samples ref low, one to two ckp periods after
ref falls. The logic registered r on ckl's rising edge (ref falling), and the flow put r at its port 323 to
326 ps after ckl at the slow library; the SDC allowed 3.2 ns (`set_output_delay 800` on every output).
The divlat bench, with r driven as that logic and the top level give it (ckl's rising edge, 50 ps from
ref to ckl, 325 ps of routed logic, 20 ps of wiring), read at wire = 2 (`signoff sim signoff/conrill.toml
divlat` on a scratch copy of this change's bench): 2 latency errors at tt, ss_hot and ff_cold, and the
copy came 21.5 to 52 ps before r moved (ratio_hold_ps), so those copies took the old ratio. The earliest
copy came 389 to 420 ps after ref's fall.

**Cause.** Nothing carried the divider's copy window to the logic's constraints, and the bench drove r
60 ps after ckl, not where the routed logic puts it.

**Fix.** The MASH's next ratio is registered on ckl's falling edge (ref rising), half a cycle before the
rising edge that steps the MASH (`rtl/conrill_mash.sv`); the state and ε_acc stay on the rising edge, so
the sequence of r is the same, half a cycle earlier, and the ratio for ckl k still shapes divider edge
k + 2. r then settles about 1.5 ns before ref falls. The SDC holds r within `ratio_budget` (1.2 ns) of
ckl's falling edge and mmd_rst, cnt_en and tdc_cal 370 ps before ref rises (`ref_to_ckl` 50 ps,
`to_block` 20 ps, `ref_setup` 300 ps); the other outputs keep 800 ps. The divlat bench drives r at the
two ends of that bound, alternately, and reads the copy window on transistors: rows ratio_setup and
ratio_hold (100 ps or more each, every point). The behavioural divider (`benches/behav/div_behav.sv`)
copies r as ref falls, as div_mmd does, since it had loaded r at its output edge.

**Runs.** On the working tree of this change: divlat at tt, wire = 1, 0 latency errors, the earliest copy
421 ps after ref's fall, r settled 1,101 ps before its copy and moving 1,289 ps after it; the flow bench
15,049 cells, 0 violations, slack +0.063 ns at the slow library (hold; setup +0.183, on ckl's rise to
fall class; r's own paths +0.799 ns, so r reaches its port about 0.40 ns after ckl falls) and +0.016 ns
at the fast one; the logic bench 0 failures of 38 cases; the behavioural loop 16 of 16 phases within
79 cycles, step error 2.98 %; the lock bench at tt, wire = 1, locked with the response within 6.15 %.

**In CI.** The clean-clone run of `.ci/run` on commit bdc7ed6: div_latency 0 at every point; the earliest
copy 386.2 ps (ss_hot, wire = 1) to 429.4 ps (ff_cold, wire = 1) after ref's fall; ratio_setup 1,063 ps at
worst (ss_hot, wire = 2); ratio_hold 1,281 to 1,305 ps at five points and 648 ps at ss_hot, wire = 2
(the copy times behind that figure were not read further); the flow 15,049 cells, slack +0.063 ns (slow,
hold) and +0.016 ns (fast, hold), 17.1 minutes.
