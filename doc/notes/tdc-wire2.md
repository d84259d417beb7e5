# tdc: the converter did not count at wire = 2

**Seen.** The tdc bench's first short form (32 analysed cycles, draw1) in the clean-clone CI run of
commit e8e8f33, per corner and wire load:

| corner | wire | step_ps (fit) | err_rms_ps | settle_ns |
|---|---|---|---|---|
| tt | 1 | 8.697 | 9.15 | 1.187 |
| tt | 2 | 0.115 | 77.4 | 1.274 |
| ss_hot | 1 | 8.481 | 47.0 | 1.120 |
| ss_hot | 2 | -0.046 | 78.7 | 1.584 |
| ff_cold | 1 | 6.537 | 7.75 | 0.846 |
| ff_cold | 2 | 4.913 | 56.4 | 1.090 |

A fitted step near zero means the decoded word did not follow the interval at all.

**Cause.** The ring's state buffers were single 1-fin inverters, and each drove a net that leaves the
cell: 1f*wire, 0.5 fF of logic and the counter's or the residue block's gates (about 2.9 fF at
wire = 2). At the ring's rate they could not swing it; ph0, which also clocks the edge counter, lost
edges. The counter's regenerated phase p0 went out as the state bit p1_0 too, so the outgoing net's load
sat on bit 0's clock (review L4).

**Fix.**
- tdc_gro: each ring node drives a 1-fin inverter (the ring's load is unchanged) and then a 4-fin
  inverter onto the outgoing net; phk is now ring node k itself (two inversions). The decode is
  unchanged: it reads n = ~p, which is the ring five steps on, and the counter now clocks on the rising
  node 0, which is where that reading wraps.
- tdc_cnt: the input inverter is 4 fins (it drives bit 0's clock pc, the keeper and the new buffer);
  p0 goes out through its own 4-fin inverter from ckb; bit 0 is clocked by pc alone. tdc_resid's
  dummy loads on ph1..ph4 follow (8 fins).
- The ring then counted at wire = 2 but its step was 16.6 ps at ss_hot, wire = 2 (budget 15 ps): the
  ring's stages went from 2 to 3 fins and their enable drivers from 2 to 4. That made ff_cold, wire = 1
  too fast for cal mode (5.99 ps against 6.25); the ring-side buffers' gate (now 2 fins, clocked:
  doc/notes/tdc-held-drift.md) sets it back.

**Result.** Stage 1 alone at the six points: doc/notes/tdc-design.md, section "Runs made".
