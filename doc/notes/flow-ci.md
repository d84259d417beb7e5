# Flow: the logic's flow in CI, its first routed run and its fault

The flow bench (`python3 flow/run.py`, bench `flow`) runs in CI on 4 cores (NUM_CORES = 4; the first
runs below were on 2). Setup repair runs again after the clock tree
and after global routing, in the stock `repair_timing` calls that also repair hold (the hold-only
`flow/post_cts.tcl` is gone), and the SDC keeps the 5 % derate at both corners.

## 1 Duty as uncertainty

ckl is the reference inverted, and the reference's duty is 45 to 55 %, so a path between ckl's two edges
has 2.0 ± 0.2 ns. `flow/conrill_core.sdc` gives the rise-to-fall and fall-to-rise paths of ckl
220 ps of uncertainty (20 ps plus the duty's 200 ps) and the rise-to-rise and fall-to-fall paths 20 ps,
as inter-clock uncertainty (`set_clock_uncertainty -rise_from ckl -fall_to ckl`). The converter word's
input is timed from ckl's falling edge and captured on the rising one, so it is a fall-to-rise path.
`flow/report.tcl` writes the worst setup path of each edge class at the slow library to
`conrill_paths.rpt`, and the bench prints each class's uncertainty and slack. In the run below:

| Class | Worst path | Uncertainty | Slack, slow |
|---|---|---|---|
| rise to rise | `u_dec.r[8]` to `u_lms.acc[19]` | 20 ps | −1.044 ns |
| fall to rise | `raw[5]` to `u_dec.r[5]` | 220 ps | +0.475 ns |
| rise to fall, fall to fall | no path: no register of this RTL is on ckl's falling edge | | |

## 2 The gate after synthesis

After synthesis the bench times the mapped netlist (`flow/gate.tcl`: ideal clocks, no wires, the reset's
recovery checks left to the routed report, since its net has no buffer tree yet). If the worst setup
slack at either library is below −2.0 ns (half a period), the run stops there: the bench prints the
netlist's slack, every net that joins two pins as unrouted (`routed = 0`), and no power, so
flow_violations and the slack rows miss and flow_power has no value. The bound first stood at a
quarter period and stopped this milestone (doc/notes/flow-gate.md).

## 3 The routed run

Bench `flow`, `signoff sim signoff/conrill.toml flow` on commit 53cc582 (the RTL milestone 586277e merged),
2026-12-21 23:09:42 to 23:41:09, a machine shared with four other workers. The table below gives the
stage times that the bench read from the stages' logs.

| Stage | Wall (min) | Core-minutes | What dominates |
|---|---|---|---|
| synthesis | 0.63 | 0.66 | ABC 15 s |
| gate | not timed (seconds) | | |
| floorplan | 2.12 | 4.47 | setup repair 106 s (−1.218 to −1.068 ns) |
| placement | 1.61 | 2.21 | global placement 32 s |
| clock tree | 5.27 | 12.06 | setup and hold repair 289 s (setup −1.063 ns after it) |
| global routing | 5.88 | 12.50 | repair 228 s (setup −1.293 ns after it), pin access 85 s |
| detailed routing and fill | 14.44 | 28.18 | passes of 4:56, 5:02, 1:55 and 0:42 (2,868, 263, 142, 2 and 0 violations), pin access 1:25 |
| finish and report | 0.80 | 1.01 | |
| all stages | 30.77 | 61.09 | |

The figures: 14,477 cells mapped and 15,703 routed, on a die 70.2 µm square (40 % utilisation);
violations 0 (router DRC 0, antenna nets 0, unrouted nets 0); setup slack −1.044 ns at the slow library
and +0.440 ns at the fast one; hold slack +0.065 ns and +0.018 ns; power 1.383 mW at the typical library
(every net but the clocks at 0.2 transitions a ckl period). flow_violations, flow_slack_fast and flow_power
are met and flow_slack_slow is missed.

The run took 31.5 minutes against the 20 in which the architecture puts it in CI. 10.4 minutes of it are
the three repairs working on a path that they cannot close, and 14.4 the detailed router. A netlist that
meets timing at the slow library leaves the repairs little to do, and about 8,000 cells (against 15,703)
take about half off the router's and the placer's time, so the 20 minutes wait on the RTL, not the flow.
The bench's time-out is 50 minutes.

## 4 The layout fault

`tests/faults/flow_period_unit.patch` writes the clock period in nanoseconds (`set period 4.0`) in the
SDC, whose unit is the picosecond. Synthesis does not see the period (the stock flow's reading of it for
ABC takes `$period` literally and comes out empty), so the netlist is the clean one (14,477 cells); the gate finds −5.214 ns at the slow library and
−2.511 ns at the fast one and stops the run. Run in a scratch copy of commit 53cc582 with the patch applied
(`signoff sim signoff/conrill.toml flow`, 23:43:29 to 23:44:15, 46 s): flow_slack_slow and
flow_slack_fast missed, flow_violations missed (16,197 unrouted nets), flow_power not measured. The
`[[fault]]` names `spec:flow_slack_*`: the fast row is met without the fault and missed with it; the slow
row misses without the fault too until the LMS path closes.

## 5 The routed run with the slow library met

Bench `flow`, `signoff sim signoff/conrill.toml flow` on main of 2026-12-22 00:47 (the LMS's update and
the lock detector's phi registered, the decode's parts and the PI's sums with and without the hold,
doc/notes/logic-datapath.md), NUM_CORES = 4, 00:47 to 01:01 on a machine shared with other runs.

| Stage | Wall (min) |
|---|---|
| synthesis | 0.60 |
| floorplan | 0.43 |
| placement | 1.86 |
| clock tree | 0.72 |
| global routing | 1.60 |
| detailed routing and fill | 7.54 |
| finish and report | 0.79 |
| all stages | 13.56 (38.9 core-minutes) |

14,634 cells routed, 0 violations; setup +0.205 ns and hold +0.061 ns at the slow library, setup
+0.435 ns and hold +0.016 ns at the fast one (flow_slack_slow reads the smaller of each pair: +0.061 and
+0.016 ns); the converter word's input (fall to rise, 220 ps) +0.464 ns; power 1.338 mW at the typical
library. Every flow row is met, within the architecture's 20 minutes. With only the LMS's update
registered (main of 2026-12-22 00:00, 2 cores) the run took 20.4 minutes and missed setup by 0.080 ns on
the decode-to-fine path.
