# Design failure: the lock detector read |phi| at its clamp's negative end as zero

**Seen.** With the lock detector's samples clamped to ±8 UI (Q.6, 10 bits), the logic bench's
`loss_of_lock_and_relock` (a 6 % frequency jump in lock) failed 8 checks: the lock flag stayed high for
the whole 400 cycles while phi ran to −8 to −12 UI between cycle slips (`python3 benches/logic.py` on
the working tree before the fix: failures = 8, cases = 30). A trace of the case showed the window's
sum of |phi| standing still, or at 0, while phi lay below −8 UI.

**Cause.** |phi| was formed as a 9-bit negation of the 10-bit clamped sample: −512 (−8 UI) negates to
512, which 9 bits read as 0, and the 13-bit window sum could not hold 16 × 512 either. The same slip sat
in the ±32 UI version (11 bits for 2,048). The earlier runs passed only because phi had not stayed at
the clamp's negative end.

**Fix.** |phi| is 10 bits and the window's sum 14. A unit test now holds phi at ±20 UI, beyond the clamp,
with both signs and with one sign only, and expects the loss of lock after eight windows
(`tests/test_rtl_lock.py::test_loss_with_phi_beyond_the_clamp`; it fails on the RTL before the fix).
Logic bench after it: failures = 0, cases = 30.
