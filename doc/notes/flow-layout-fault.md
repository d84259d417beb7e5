# Flow: the layout fault and its run

This note is history: the fault it describes was replaced when the flow joined CI, because its run
costs the clean run less two router passes (48 minutes then). CI's layout fault is now the clock period
written in nanoseconds in the SDC (`tests/faults/flow_period_unit.patch`), which the flow's gate after
synthesis stops in about two minutes (doc/notes/flow-ci.md). The patch below no longer applies to
`flow/config.mk` and is no longer in the repository.

The first layout fault was a slip in the flow's setup: `DETAILED_ROUTE_END_ITERATION = 1` in `flow/config.mk`
(`tests/faults/flow_route_one_pass.patch`), set to shorten a run in the belief that it leaves one pass of
the detailed router. The router then stops after its second pass. On the logic the unpatched router
leaves 4,035 violations after its first pass, 313 after its second, 141 after its third and none after its
fourth, so the cut run keeps shorts and spacing faults that the flow's later steps do not mend.

The fault was run to the end in a scratch clone of commit ae27745 with the patch applied
(`signoff sim signoff/conrill.toml flow`, 2026-12-21 05:38 to 06:27, NUM_CORES = 2, a shared machine).
The table below sets its figures beside the clean run's (the same command on commit 70041a1).

| Figure | Clean | Fault |
|---|---|---|
| violations (router DRC + antenna + unrouted) | 0 | 313 (all DRC) |
| flow_violations | met | missed |
| slack, slow / fast (ns) | −3.787 / −0.663 | −3.789 / −0.664 |
| power (mW) | 1.960 | 1.960 |
| detailed routing | 34:22 | 27:07 |
| whole bench (wall, core-minutes) | 59:09, 99 | 48:22, 84 |

Every step before the detailed router gives the same result in both runs (global routing 118,015 µm,
4,035 violations after the first pass), so the fault's run costs the clean run less the router's last
two passes. The flow row that catches it is `flow_violations`; `flow_power` stays met.

An unsuitable candidate was weighed and not run: skipping the detailed router (`SKIP_DETAILED_ROUTE = 1`)
would take about half an hour off the fault's run, but the flow's route step then writes no DRC report and
the bench stops on the missing file, which is a crash, not a catch.
