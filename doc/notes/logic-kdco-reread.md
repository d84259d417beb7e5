# Logic: a saturated K_DCO ramp ended the start in cal_fail

**Seen.** Clean-clone rehearsal of `.ci/run` on commit 47369d8, model bench at ff_cold, wire = 1: no lock
flag within 6 us at N = 16.0 and 16 + 2^-6 (lock_us printed as its 6 us bound), where the header before its
bias filters locked in 1.70 us. The logic stopped in FAIL at its first K_DCO ramp, 1.12 us from reset.

**Cause.** A ramp whose phase left the converter's range at its 4th or 16th cycle set sample_bad, and the
sequencer went straight to cal_fail. Whether the ramp stays linear depends on the phase at the MMD's
release and on the DCO's table near the lock code, so a 0.2 % move of the tuning table (the redrawn
header) turned a start that passed into one that failed. The architecture asks for a saturated ramp to be
rejected and read again.

**Fix.** rtl/conrill_seq.sv: on a saturated sample the K_DCO legs start again from a new MMD release, at
most twice (K_READS_MAX); a third saturated ramp sets cal_fail. With the rehearsal's ff_cold, wire = 1
parameters, lock_us at the six channels: 2.044, 2.044, 1.716, 1.688, 1.692 and 1.692 us
(benches/logic.py lock_time_us). The logic bench has a case for each exit: a first ramp forced to saturate,
read again and locked within 3 us; every ramp saturated, three ramps and then cal_fail with no lock.
