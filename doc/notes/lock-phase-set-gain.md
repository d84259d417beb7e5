# Design failure: the phase set missed its target at ss_hot, wire = 2

**Seen.** The lock bench at ss_hot, wire = 2 (`signoff sim signoff/conrill.toml lock --corner ss_hot
--at wire=2`, commit 791dc13) set the phase from a mean reading of 7.12 UI with a ratio step of -7 and a
fine-word step of -29 LSB, aiming at +0.3 UI. The logic then read -0.34 and -0.11 UI, and the phase
from the measured interval put the offset at 0.087 UI, so offset_ok = 0, resp_err_pct = 188 and
locked = 0, with every divider count right (16 of 16). At tt, wire = 1 the same steps landed at
0.348 UI.

**Cause.** After the MMD's release the interval sits 5 to 7 UI (about 1.2 ns) past the logic's
set-point. The converter's gain error (k_hat from the cal-mode step against the step of a normal
window) scales that whole reading, so a few per cent of error puts the fractional part of the reading
off by 0.3 to 0.5 UI. The converter offset c was also averaged over words at both intervals, which
mixed the same error into the offset.

**Fix.** The phase is set in two steps (`benches/cosim/conrill_cosim.sv`): on ckl edge 5 the ratio moves
it by whole UI from that edge's reading, and on edge 7, with the interval now within about 1 UI of the
set-point, the fine word moves it by the rest from that edge's reading. The offset c is taken from the
words after the ratio step only (edges 7 to 9). Cost and run length are unchanged.

**After the fix.** At ss_hot, wire = 2 (commit d90e06d) the ratio step of -7 and a fine step of -111 LSB
(from a reading of -0.375 UI on edge 7) left the offset at 0.205 UI, inside the bench's 0.15 to 0.5 UI.
The response check still fails there (doc/notes/lock-ss-hot-response.md).
