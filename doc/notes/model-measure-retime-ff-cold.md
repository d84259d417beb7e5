# Model bench: retime_ff's noise deck finds no operating point at ff_cold (open)

**Seen.** `python3 benches/model_measure.py ff_cold 1` (working tree of 2026-12-20 17:35) stopped in
retime_ff's noise deck. The slow ramp of ckv that finds the first stage's switching point stops with
`Timestep too small ... trouble with node "xt.p1"` at 4.84 ns (ckv at 0.356 V), just after the point
was found (0.348 V), and the operating point at that point fails in gmin stepping, source stepping and a
direct Newton start alike. Holding d and ckp at any of their four static levels, gear integration, a
larger gmin, rshunt of 10 or 100 Mohm, or a first-stage level of 0.7 or 0.75 vdd changed nothing. tt,
ss_hot (wire = 1) and out_buf, ref_buf and the converter front at ff_cold ran clean. Every measure before
it at ff_cold, wire = 1 ran (33.0 M device evaluations up to the failure); the DCO's push read 0.248,
0.255 and 0.347 /V at the quasi-static point, 30 and 100 MHz.

**Cause, not yet found.** p1 is the node between stage 1's two series PMOS of this TSPC flop. With its
clocks held static, stage 1 keeps nodes that only leakage defines, and at −40 °C the leakage is tiny. The
trouble appears when the replica chain from ckv switches, although p1 is not on that path.

**Fix, open.** Candidates are a noise deck that drives ckp and d as the divider does, with the operating
point taken in a state reached by a short transient, or the replica chain's noise measured on a run where
stage 1 is clocked. Until one runs, the model bench fails at ff_cold and gives no model figure there.
