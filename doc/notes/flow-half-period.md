# Flow: the fine word's half-period path misses timing

**Failure.** The routed logic has negative setup slack at the slow library. The worst path starts at the
registered converter word (`u_dec.r`, on ckl's rising edge, the reference's falling edge) and ends at the
fine word (`u_pi.fine`, on ckl's falling edge, the reference's rising edge), half a period (2.0 ns) later.
Before any repair its data arrive 5.84 ns after the launch on the slow library (SS, 0.63 V, 100 °C, 5 %
late derate): slack −3.87 ns (`2_floorplan_final.rpt` of the flow, working tree of 2026-12-20 23:15).
After placement and the resizer's repair the slack is still −3.90 ns, with 67 endpoints failing. The
routed logic reads −3.938 ns at the slow library and −0.734 ns at the fast one (FF, 0.77 V, 0 °C), with
hold met at both (+0.047 and +0.012 ns): bench `flow`, `signoff sim signoff/conrill.toml flow`, commit
8894b62. At the lower placement density of commit 70041a1 the same bench reads −3.787 ns and −0.663 ns,
hold +0.049 and +0.012 ns.

**Cause.** The path holds, in series, the ring-state decode (1.37 ns), the product k̂·y (14 × 16), the
subtraction of ε_acc and φ_set, the PI's product Kp·φ (25 × 17), the integrator sum, rounding and the
0 to 255 clamp: 123 cell outputs on the reported path. The fine word is taken on the next reference
rising edge by design (the plan's latency of 0.9 cycle), so the whole chain has half a reference period.

**Fix, open.** No bit-exact change at the ports closes 3.8 ns: the converter word itself settles 1.4 ns
after the reference's rising edge, so the time from a valid word to the fine register is fixed by the
two clock edges. Closing it needs a change of the loop's latency or of the arithmetic, which the model
and the logic bench must follow: register φ on ckl's rising edge and take the fine word one reference
period later (a latency that the model's L(z) must then carry), or split the products into pipelined
partial sums.

**Outcome.** The RTL milestone of commit 586277e registers fine and band on ckl rising, a whole period
after the converter word, with one product in the path (bench `flow` on commit 53cc582): ckl has no
falling-edge register left, and the worst path at the slow library is now a full-cycle one into the LMS
accumulator, −1.044 ns routed (doc/notes/flow-ci.md). Setup repair runs again after the clock tree and
after global routing, and `flow/post_cts.tcl` is gone.

## Attempts

The slack rows stay unmet while these attempts are the best recorded.

1. The stock setup repair. In the floorplan step it moves the slow-library slack from −4.07 to −3.76 ns
   in 249 s (1,200 passes, 122 cells upsized), bench `flow` on commit 70041a1. After the clock tree it
   spent six minutes on the worst endpoint and moved its slack by 0.15 ns, with all endpoints or with 5 %
   of them in its scope (working tree of 2026-12-20). The flow therefore repairs setup only in the
   floorplan step, and hold alone after the clock tree (`flow/post_cts.tcl`).
2. Other stock synthesis settings (doc/notes/flow-synth-abc.md). Before placement the fine word's slack at
   the slow library is −4.07 ns with the flow's setting, −3.73 ns with the `abc_area` script, −5.11 ns
   with Booth multipliers and −2.68 ns without full-adder extraction, where the adders map to
   parallel-prefix logic instead of ripple chains of the kit's FAx1 (30,043 cells against 24,294). At the
   fast library the flow's netlist reads −0.944 ns and the one without full-adder extraction −0.241 ns
   (OpenROAD's timer on the netlists with the flow's SDC, working tree of 2026-12-21 04:44 and 05:44).
3. The netlist without full-adder extraction through the flow's floorplan step and its stock setup
   repair (`ADDER_MAP_FILE` empty, the configuration of commit 70041a1, `make ... floorplan` with
   NUM_CORES = 2, working tree of 2026-12-21 06:27 to 06:34). The fine word's slack after the repair is
   −2.635 ns at the slow library and −0.219 ns at the fast one, against −3.758 and −0.793 ns for the
   flow's netlist at the same step (OpenROAD's timer on each step's database, the flow's SDC); routing
   moved the flow's netlist from there by −0.029 and +0.130 ns.
   Routed, the fast row would still miss by about 0.1 ns, and the netlist adds 24 % to the cells and so
   to the router's time; the full run was not made.

A bit-exact restructuring that keeps the ports was considered and not built. Kp·φ and Ki·φ can be formed
from Kp·k̂ and Ki·k̂, registered on the edge before from the next values of k̂ and of the gains, so that
the half period holds the decode, one product with y, and the sums. The clamp of φ to ±128 UI must then
be decided from k̂·y in parallel, and ε_acc and φ_set enter through a registered Kp·(ε + φ_set). It takes
one product out of the chain but keeps the decode (1.37 ns) and a wider product, so it does not close
3.8 ns at the slow library alone.
