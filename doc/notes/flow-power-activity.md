# Flow: vectorless power of 157 mW

**Failure.** The flow's own power report gave the routed logic 150 mW at the slow library and 254 mW at
the fast one after global routing, and 157 mW at the typical library (156 mW of it combinational) in
`flow/report.tcl` with OpenROAD's default activity (working tree of 2026-12-20, 23:51, after global
routing with placement parasitics). That is about a hundred times what 25,500 cells at 250 MHz can draw.

**Cause.** With no activity given, OpenSTA seeds the inputs and propagates transition densities through
the logic. Through the adder arrays of the multipliers the densities add up stage by stage, to tens of
transitions a cycle on a net, which no real net makes.

**Fix.** `flow/report.tcl` sets every net but the clocks to 0.2 transitions a ckl period
(`set_power_activity -global -activity 0.2`); the clock nets keep their clocks' rate. On the same design
this gave 1.36 mW at 0.1 transitions a period and 2.03 mW at 0.2 (clock tree 0.44 mW in both). The routed logic
reads 1.90 mW (bench `flow`, `signoff sim signoff/conrill.toml flow`, commit 8894b62). The figure rests
on that assumed activity: activity read from a simulation of the logic in lock (VCD or SAIF from
the logic bench) is not yet used.
