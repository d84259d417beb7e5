# Design failure: the K_DCO legs left the converter's range with the divider's release latency

**Seen.** The transistor divider gives its first edge after the aligned release 3 or 4 DCO periods plus a
fixed 45 to 110 ps after the falling ckv edge that aligns it (the count of periods is set by the phase of the
prescaler, which runs free while the MMD is held). The cycle plant gave none of it, so the 7 cycles that
the sequencer spent at c0 + 64 before the K_DCO legs started from a phase 0.6 to 1.2 ns later on the chip
than on the plant. With the latency in the plant (the div bench's release deck run by the model bench,
`signoff sim signoff/conrill.toml model` on commit 77303c7 with the bench changes of this fix), the lower
leg ran into the converter's 1.5 ns end, all three reads saturated, and the start ended in FAIL with
STATUS.WHY = 3:

| Point | Starts without lock of 99 (N = 16.0 to 24.0 by 0.25, seeds 1 to 3) | Channels |
|---|---|---|
| tt, wire = 1 | 29 | 13 of 33 |
| tt, wire = 2 | 32 | 15 of 33, and N = 16.0 of the model's own set |
| ss_hot, wire = 1 | 26 | 13 of 33, and 24 − 2⁻⁶ and 24.0 of the set |
| ff_cold, wire = 1 | 35 | 18 of 33 |
| ff_cold, wire = 2 | 30 | 17 of 33 |

ss_hot, wire = 2 was not read on the old logic: the first form of the release measurement assumed that a
ckv started one period later flips the prescaler's phase, and there it did not.

**Cause.** The legs' starting phase came from a fixed count after the release, so it carried the release
latency and c0's error in full. The six channels of the model's set happened to lock on the plant without
the latency, which is why no bench saw it.

**Fix.** The model bench runs the div bench's release deck (`benches/div.py` `release_delay`) at 3.9375 and
5.9375 GHz for both prescaler phases, and the cycle plant delays every divider edge by that latency, one
phase drawn at each release. The bench's `lock_range_us` reads N = 16.0 to 24.0 in steps of 0.25 with three
plant seeds at every point (project row `lock_time_range`). In the sequencer the legs start after at least
7 cycles at c0 + 64 and once φ, registered, shows the divider edge 0.125 ns or more before ref
(`phi_go`), or after 79 cycles. On the plant without latency the 7-cycle count still decides, so the logic
bench's cases read as before. The logic bench has a case of 17 start-ups over the range with the tt
latency (`startup_release_latency`), which failed on the old logic at 5 channels and passes.

**Attempts.** Each was run on the logic bench and on the bring-up test over plant seeds 1 to 40
(read-backs of g_dco outside 1 %, 8 of 120 on the old logic):

| Attempt | Logic bench | Bring-up outside 1 % |
|---|---|---|
| legs from φ at −0.5 ns, no count | N = 16.0: g_dco +1.29 %, legs at 1.202 ns | not run |
| legs from φ at −0.25 ns, no count | N = 16.0: g_dco +1.29 % | 21 of 120 |
| the faster leg first (by c0's side of 128), from ±0.25 ns | N = 16.0: g_dco +1.29 %, legs within 0.875 ns | 16 of 120 |
| kept: at least 7 cycles, then φ at −0.125 ns | as before | 10 of 120 |

The read-back's error moves with where the legs sit: the K_DCO legs resolve one converter step in about
160 (`sw-gdco-resolution.md`), and which step each read falls on changes with the legs' start. Over seeds
41 to 240 the kept form reads 63 of 600 outside 1 % against 43 of 600 for the old logic.

**Runs.** With the fix, `signoff sim signoff/conrill.toml model -j 6` on the working tree of this change:
every one of the 594 starts locked, lock_range_us 1.996 to 2.232 µs (worst tt, wire = 1), the legs' converter
intervals within −1.30 to +1.33 ns, lock_us of the model's set 1.988 to 2.148 µs. The latencies read:
tt 58.9 ps + 3.01 or 4.01 T_DCO (wire = 1), 78.0 ps (wire = 2); ss_hot 78.4 and 109.8 ps + 3.02 or
4.02 T_DCO; ff_cold 44.4 and 59.4 ps + 3.00 or 4.00 T_DCO. The model bench now takes 67 to 86 M device
evaluations a point, 4 to 5 release decks of about 3.2 M each among them. The flow bench on the same tree:
15,060 cells, 0 violations, slack +0.059 ns at the slow library (hold; setup +0.218) and +0.016 ns at the
fast one (hold; setup +0.433).

**In CI.** The clean-clone run of `.ci/run` on commit bdc7ed6: lock_time_range 2.232 µs at worst (tt,
wire = 1; 2.140 to 2.232 µs over the six points), lock_time 2.148 µs (ss_hot, wire = 1), logic bench 0
failures of 38 cases, logic_cells 14,289.
