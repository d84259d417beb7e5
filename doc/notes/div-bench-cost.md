# Divider benches: over the architecture's 60 M a point

**Seen.** div, divlat and divcnt together took 157.2 M device evaluations at tt, wire = 1, 139.6 M at
ss_hot, wire = 2 and 172.6 M at ff_cold, wire = 1 (clean-clone rehearsal of `.ci/run` on commit abe9dfc,
whose decks the split into div and divlat left unchanged), against the architecture's 60 M for all three.
The planted fault mmd_swallow_stuck reruns div at six points after the rows.

**Where the evaluations go** (tt, wire = 1, rehearsal; M = devices × Newton iterations / 1e6):

| deck | devices | simulated ns | iterations | M |
|---|---|---|---|---|
| DCO top and lowest band | 108 | 23 | 16,961 | 1.8 |
| ratio walk 14..28 at 1.1 × top (7.2 GHz) | 376 | 66 | 111,375 | 41.9 |
| lowest band, ratio 14 (3.19 GHz) | 376 | 21.4 | 24,188 | 9.1 |
| power, 5.9375 GHz, with div_cnt | 555 | 13.1 | 18,429 | 10.2 |
| latency release and MASH runs, 3.9375 GHz | 376 | 7.5 + 40.1 | 9,436 + 53,105 | 23.5 |
| latency release and MASH runs, 5.9375 GHz | 376 | 7.5 + 39.6 | 12,011 + 65,775 | 29.3 |
| div_cnt, windows 8, 16, 32 one after another | 193 | 240 | 213,000 | 41.4 |

Every divider deck runs at 1,100 to 1,850 iterations a simulated nanosecond (0.4 to 0.7 M a nanosecond at
376 devices), 3.8 to 7 iterations a time point. Steps are set by the breakpoints of ckv's pulse, not by
the largest step (T/25 gave 13,608 against T/50's 13,863 iterations, 5.9375 GHz release deck, ff_cold),
and by Newton on the prescaler's floating node where ckv is a sinusoid (div-sine-drive-timestep). reltol
2e-3 and 5e-3, abstol 1e-10 with vntol 1e-5, changed the iterations by 2 to 4 %. The measurements the rows
use need about 200 simulated ns of the 376-device divider (15 reference periods of ratio walk, two
ten-period latency runs and their releases, a lowest-band run) plus 32 reference periods of div_cnt:
about 110 M at 0.55 M a nanosecond. No change of source or step setting found here brings that to 60 M.

**Changes.**
- div_cnt's windows nest: the gate opens once for 32 reference periods; the 8- and 16-period counts are
  read from the running counter where their gates would have closed (the delay from ref to bit 0's first
  step at the opening, carried to the window's closing ref edge), a quarter ckp period before bit 0 moves;
  the 32-period count after the gate closes, as before. 240 ns of div_cnt became 136 ns. A first form read
  at the closing ref edge itself and came one count short at ss_hot, wire = 2 (94 and 189; within the
  row's 1 but a bias of the reading, not of the counter).
- Power moved from div to divlat, so the fault's six reruns of div no longer simulate div_cnt, and is read
  over the reference period the release opens (ref 1 to 2) instead of the next one.
- The lowest-band run stops 2.5 ratio periods after the release instead of 3.5 (two whole periods are
  still needed, and checked).
- The latency runs stop 1 ns after the last ref edge's expected divider edge instead of 2 ns.
- Not kept: a sinusoidal ckv or ckp (div-sine-drive-timestep); a shorter MASH sequence for the latency
  runs (six ratios from (15/16, 11/16) reach the same offsets in both duty halves, one reference period
  sooner, but put the early edge at 55 % duty right after the release instead of one cycle later, where
  the late capture was found; not run).

**Result.** `signoff sim signoff/conrill.toml BENCH --corner C --at wire=W`, one run at a time on the
shared machine. div and supply on commit ad6ac5b; divlat at tt on the working tree of 2026-12-20 23:29
(the same bench script as ad6ac5b), at the other points on ad6ac5b and fad2f7d, whose divlat code is the
same; divcnt on commit 7e71ae4. Before: the rehearsal's decks (M evaluations; its div held today's div and
divlat).

| corner, wire | div before / after | divlat before / after | divcnt before / after | sum before / after |
|---|---|---|---|---|
| tt, 1 | 63.0 / 50.9 | 52.8 / 58.7 | 41.4 / 23.4 | 157.2 / 133.0 |
| ss_hot, 2 | 55.6 / 44.2 | 49.9 / 55.5 | 34.1 / 19.3 | 139.6 / 119.0 |
| ff_cold, 1 | 69.0 / 56.6 | 59.7 / 65.7 | 43.9 / 24.8 | 172.6 / 147.1 |

Wall time after (s; div, divlat, divcnt): tt 306, 501, 154; ss_hot 221, 376, 105; ff_cold 339, 483, 145.
The rehearsal ran eight benches at once, so its wall times do not compare; divcnt of commit 6a8a9c3 (before
these changes), rerun at tt, wire = 1 on the same machine after them, took 41.37 M and 275 s.

Figures after, against before: errors 0 (0), retime margin 40.64, 37.49, 41.65 % (the same), release
649.1, 723.5, 614.1 ps (the same), latency errors 0 (0) with every offset and release delay the same
(lowest −0.875 or −0.876 T_DCO at 55 % duty, highest 0.874 to 0.876 at 45 %), cnt_err 0 at the three points (0), power 0.0437, 0.0566, 0.0518 mW (0.0429, 0.0572, 0.0507: the
first period after the release against the second). The fault mmd_swallow_stuck, applied with
`patch -p1` to a copy of commit ad6ac5b, gave errors = 16 at tt, wire = 1 (50.98 M, 288 s), as before.

The three benches remain over 60 M by 2 to 2.5 times; the sum fell 15 %. What is left is the measurement
itself: the ratio walk's 15 reference periods at 1.1 × top (41.9 M at tt) and the two latency runs
(43.6 M) cannot shrink without fewer ratios, fewer duty cycles or a larger step, which the prescaler's
floating node does not allow (div-sine-drive-timestep).
