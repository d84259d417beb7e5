# Model bench: cost against the architecture's 60 M device evaluations

**Seen.** In the rehearsal of commit abe9dfc the model bench took 56.3 to 76.6 M device evaluations a
point (tt, wire 1: 68.5 M; ff_cold, wire 2: 76.6 M). Its converter deck alone took 25 to 42 M for 20
reference cycles, eight of them in cal mode, where stage 1 runs a whole reference period.

**Fix.** The converter deck reads 16 intervals and one warm-up window (17 cycles, no cal mode; the push
comes from the same reads at two supplies, doc/notes/model-tdc-err-curve.md), and the DCO takes 20 charge
kicks (16 on n1, 4 on vv) instead of 30, the architecture's lowest count, with 16 noise bias points.

**Result.** `signoff sim signoff/conrill.toml model --corner C --at wire=W`, code of commit 90c764c, one
run at a time (wall time in brackets):

| point | M device evaluations | wall |
|---|---|---|
| tt, wire 1 | 51.4 | 5 min 23 s |
| tt, wire 2 | 49.3 | 5 min 21 s |
| ss_hot, wire 1 | 45.8 | 5 min 34 s |
| ss_hot, wire 2 | stops at its converter (no cost printed) | 5 min 14 s |
| ff_cold, wire 1 | 68.6 | 9 min 7 s |
| ff_cold, wire 2 | 55.9 | 7 min 54 s |

At ff_cold, wire 1 the decks took: tuning 13.7 M, DCO kicks and push 15.3 M, DCO noise 0.4 M, buffer
pushes 2.0 M, buffer ramps and noise 1.1 M, converter 25.9 M, and 10.3 M for a first converter run that
stopped on "timestep too small" at 26 ns (node ri, the ref driver's input, at a ref edge) and was run
again with xmu 0.5, as the tdc bench does. Without that repeat the point takes 58.3 M.

**Open.** The repeat: the stop comes and goes with xmu and the largest step (doc/notes/tdc-sim-steps.md),
so which setting runs clean at a point cannot be told in advance. The budget holds at every point that
runs clean on its first setting.
