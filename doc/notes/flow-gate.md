# Flow: the slack gate stopped the first milestone netlist

**Seen.** The flow's gate after synthesis (`flow/gate.tcl`, `flow/run.py`) stops a run whose mapped
netlist misses setup by more than its bound, and the bench then prints the netlist's slack and every net
as unrouted. With the bound at a quarter period (−1.0 ns) it stopped the first RTL milestone
(commit 586277e merged, 14,477 cells after mapping): worst setup slack −1.218 ns at the slow library, on
a full-cycle path from the converter word (`u_dec.r[7]`) to the LMS accumulator (`u_lms.acc[7]`),
5.16 ns of data arrival with ideal clocks and no wires; +0.364 ns at the fast library (bench `flow`,
`signoff sim signoff/conrill.toml flow`, working tree of 2026-12-21 23:07, 0.63 minutes).

**Cause.** The bound was set from one measurement: the stock repair moved the third cut's worst path by
0.3 ns. A netlist 1.2 ns short has not been shown to stay short after placement's sizing and buffering,
so the gate reported a miss that the flow had not measured.

**Fix.** The bound is half a period (−2.0 ns). The gate exists only to spare CI a run that cannot close:
a stopped run always misses flow_violations and the slack rows, so the bound never lets a design pass,
and a wider bound only sends more netlists through to the routed figures that the rows are about. The
planted fault (the period written in nanoseconds) misses by 5.21 ns at the gate on the same netlist and
is still stopped after synthesis (doc/notes/flow-ci.md).
