# Two-run lock form: the phase set straddled the last open sample once the fine word moved to ckl rising

**Seen.** The first lock bench on the logic with the fine word on ckl rising (`signoff sim
signoff/conrill.toml lock --corner tt --at wire=1 --out /tmp/s7-lock-tt`, commit 528a82d, logic of
586277e) counted 16 of 16 intervals right and set an offset of 0.26 UI, but read resp_err_pct 24.77
against 20, so locked = 0. The run's `response.txt` showed the physical phase ψ at 0.173 UI on the last
open sample (k = −1) and 0.296 and 0.299 UI on the close's first two (k = 0, 1), where the loop cannot yet
act (d = 1.4).

**Cause.** The check takes the offset S as the mean of the last open sample and the first closed one,
which holds only if the phase set is complete before the last open sample. The wrapper set the phase's
remainder by writing the open loop's fine word (fine_open) 1 ps after ckl rising edge 7; the logic takes
that word at its next register edge. With the fine word on ckl falling that edge was half a cycle later
(ref rising), and the one-cycle offset ended before the divider edge of k = −1. On ckl rising it is a
whole cycle later, so the offset ran across that divider edge: S read 0.26 UI where the phase stood at
0.32 UI, and the model's response started 0.06 UI low.

**Fix.** The wrapper (`benches/cosim/conrill_cosim.sv`) writes the offset into the fine register itself
at edge 7; the open loop's own register edge 8 restores the word. The offset now spans edges 7 to 8 and is
complete before the divider edge of k = −1, as it was on the old logic.

**After the fix.** `signoff sim signoff/conrill.toml lock --corner tt --at wire=1 --out /tmp/s7-lock-tt2`
(commit fe1d9c9, logic of 586277e): locked = 1, resp_err_pct 6.85 (7.05 on the
old logic, doc/notes/lock-two-run-trim.md), offset 0.323 UI, ψ 0.290 UI at k = −1 against 0.297 at k = 0,
16 of 16 intervals with no count error, latency 1.3966 cycles (the logic's ckl rising edge at the deck's
own ref duty, less the mean interval), 127.9 M device evaluations.
