# phi_set product wrapped: the loop held 63 ps instead of 400 ps

**Seen.** The two-run lock bench read the converter's offset near 2 UI away from what the loop should hold
(doc/notes/lock-phi-set-overflow.md). In `conrill_core`, `phi_set_full = 36'(n_q20) * 36'(phi_set_fr)`:
N in Q5.20 (25 bits) times the interval in Q0.16 (16 bits) needs 41 bits, so the product wrapped and
phi_set came out 0.375 UI (63 ps at 5.9375 GHz) instead of 2.375 UI (400 ps). Every loop run before the
fix held the ref to div_rt interval near 63 ps, so with eps_acc spanning (-1, 1) UI the divider edge fell
before ref on some cycles and the converter read them through its sign path.

**Fix.** The product is 41 bits wide. The logic bench's lost-reference case then read its out_en drop at
exactly two periods, 8.0000000001 ns against 2 x 4 ns in floating point; the check now counts whole periods,
as the bench reads once a period.

**Runs.** `python3 benches/logic.py` after the fix: failures = 0, cases = 18, unknown_outputs = 0. The
transistor benches' figures after the fix are those of the whole run named in the README.
