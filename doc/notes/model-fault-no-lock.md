# Model bench: a loop that never locks stopped the bench, so the header fault went uncaught

**Seen.** In the clean-clone rehearsal of `.ci/run` on commit 189ac2d (2026-12-21 07:13), the planted header
fault `dco_cascode_gate_vv` (judged by `supply_ripple`) moved the model's supply deviation to 112 to 150 ps
at tt and ss_hot (limit 60), but at ff_cold, wire = 1 and 2, the model bench exited with 2: the logic's
lock-time run under the plant fitted to the slipped DCO raised no lock flag within its 6 µs search at
N = 16.0, and the bench treated that as a failed run. signoff counts a stopped bench as no catch, so the
fault failed the sign-off.

**Cause.** `benches/logic.py` raised the same error for a run that ended with its lock check recorded false
(a measured outcome: no lock within 6 µs) as for a run that gave no record at all, and the model bench
stopped on either.

**Fix.** `lock_time_us` returns None when the run's one check "lock flag within 6.0 us of reset" is recorded
false, and raises only when the record is missing or different. The model bench then prints lock_us at
that channel as the search's bound (6 µs), said in a comment line to be a lower bound, so lock_time fails
at that channel and the other rows keep their figures (`tests/test_model_bench_lock.py`). Under the slip the
bench then read supply_ripple 71.7 to 72.3 ps at ff_cold, wire = 1 and 72.6 ps at wire = 2, with lock_us 6
at one channel (`signoff sim signoff/conrill.toml model` in patched scratch copies of commit 9a0a519's
bench, 2026-12-21 08:14 and 08:26).
