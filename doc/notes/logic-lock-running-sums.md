# Design failure: lock declared on converter noise with disjoint 16-cycle windows

**Seen.** The first narrowing of `rtl/conrill_lock.sv` replaced the 16-sample window (16 × 16-bit history
and a sliding sum) by disjoint 16-cycle running sums: good when the window's mean of phi lies within
0.1 UI, lock after three good windows in a row. The logic bench (`python3 benches/logic.py`, branch s7-rtl
before commit 586277e) failed three checks of `no_lock_then_acq_fail`: with 300 ps of converter noise
(about 1.8 UI rms at N = 23.75) the lock flag rose, so acq_fail came only at 13.56 µs and once.

**Cause.** Three disjoint windows are three independent draws. With 1.8 UI rms a 16-sample mean has
about 0.45 UI rms and lies within 0.1 UI about one time in six, so three in a row occur within the 4 µs
acquisition limit (62 windows) in roughly a third of runs. The sliding rule asks for the mean of every
one of 32 shifted windows, which noise of this size does not pass.

**Fix.** The 16-cycle mean is formed from four 4-cycle running sums (three held, one filling) and judged
every 4 cycles; lock needs nine good judgements in a row (a whole window, then 32 cycles), as the sliding
rule did at one judgement a cycle. The history is 3 × 12 bits instead of 16 × 16. The case passes
(logic bench: failures = 0, cases = 30), and the unit test still sees the first lock at cycle 47.
