# Bring-up: STATUS showed FAIL with no reason bit

**Seen.** In the first run of the bring-up test (`python3 -m pytest -q tests/test_bringup.py`, working tree
of 2026-12-20 23:15) the cal_fail case exited with "calibration failed (STATUS 0x00000c00 STATE FAIL)". The
state was FAIL, but CAL_FAIL was clear.

**Cause.** The sequencer enters FAIL and raises its one-cycle set_cal_fail on the same ckl edge. The
register block makes the sticky bit from that pulse on the next edge. STATUS therefore reads FAIL with
no reason bit for one reference cycle, and a poll in that cycle saw exactly that. The driver had reported
any FAIL without ACQ_FAIL as a calibration failure, so the message was right only by chance.

**Fix.** STATUS now reads each reason bit as the sticky bit or the sequencer's set pulse
(`rtl/conrill_regs.sv`), so the reason shows in the same cycle as STATE = FAIL, and the driver reads STATUS
once and reports the bit it finds. A FAIL with neither bit is still a separate error (exit 7). The
bring-up test's cal_fail and acq_fail cases pass on it (`python3 -m pytest -q tests/test_bringup.py`,
working tree of 2026-12-21 06:00). Software should still never read STATE alone as the reason for a stop.
