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

The three benches remained over 60 M by 2 to 2.5 times; the sum fell 15 %.

## Second round: the ratio walk follows the divider, shorter latency runs

**Where the evaluations went** at the start of this round (tt, wire = 1, the rehearsal of commit
4632cbf): the ratio walk held each of 15 ratios for a 4 ns reference period (66 ns, 41.9 M) although the
15 ratios need only 315 DCO periods (43.8 ns at 7.2 GHz); each deck spent 4 ns in the hold before the
release; the latency runs checked eight edges each (40 ns) where the stressed pairings need five; each
latency frequency had its own release run. The time step could not grow (div-step-collapse).

**Changes.**
- Ratio walk: ref's edges follow the divider's. From the release (2 ns after the hold, WALK_DREL = 0.68
  ns to the first edge) the bench predicts every divider edge; ratio j is registered on a ckl placed so
  that its copy, one to two ckp periods later, falls half-way between the two reloads around divider edge
  j - 1 and j, and ref rises half-way between two ckl. Each ratio shapes exactly one period, and each
  period is checked against the ratio registered for it (stricter than the old "old or new" set, which
  the copy half a period from any reload no longer needs). 47.9 ns at tt instead of 66.
  A wrong period moves every later edge, so the prediction errs by the fault's own error: with the
  swallow stuck the walk still reads every odd ratio wrong.
- Latency runs: four ratios after the release instead of seven (ckl 1 to 3 at 55 %, 4 and 5 at 45 %):
  the stressed edges stay (an edge 7/8 T_DCO early after a 55 % cycle, edge 3; one 7/8 late after a 45 %
  cycle, edge 6); lost are two later edges, among them an early edge after a 45 % cycle. The hold before
  the release is 2.5 ns (2.5 ckp periods high, 2.5 low at 3.9375 GHz). An edge is now due at every ref,
  the last one too (a missing last edge was not an error before).
- The power run releases the divider at the latency runs' instant and gives the 5.9375 GHz latency run
  its release delay (the first divider edge after the release does not depend on the ratio: the counter
  is held at 2); only the 3.9375 GHz run keeps a release run of its own.
- en's driver is left out of the decks without div_cnt (374 devices instead of 376).
- Not kept: div_cnt at the default chgtol (16.6 M against 23.4 at tt, the same counts) stopped at ff_cold
  (div-step-collapse).

**Result.** `signoff sim signoff/conrill.toml BENCH --corner C --at wire=W`, one run at a time on the
shared machine (load about 8.6 from other work): div and divlat on commit e3ae506, whose div and divlat
decks are those of the final commit; divcnt on the final commit, whose div_cnt deck is that of 7e71ae4.
Before: the rehearsal of commit 4632cbf (M evaluations).

| corner, wire | div before / after | divlat before / after | divcnt before / after | sum before / after |
|---|---|---|---|---|
| tt, 1 | 50.9 / 39.38 | 58.7 / 37.03 | 23.4 / 23.36 | 133.0 / 99.77 |
| ss_hot, 2 | 44.2 / 35.87 | 55.5 / 35.02 | 19.3 / 19.27 | 119.0 / 90.15 |
| ff_cold, 1 | 56.6 / 40.62 | 65.7 / 41.13 | 24.8 / 24.82 | 147.1 / 106.58 |

By deck (M; tt, wire = 1 / ss_hot, wire = 2 / ff_cold, wire = 1): DCO 1.83 / 1.71 / 2.11; ratio walk
30.37 / 27.70 / 30.82 (47.9 ns at 7.20 GHz at tt, 43.4 ns at 8.02 GHz at ff_cold); lowest band 7.18 /
6.46 / 7.70; 3.9375 GHz release 2.84 / 2.72 / 3.08; power and 5.9375 GHz release (555 devices, 7.6 ns)
5.91 / 5.60 / 6.04; 3.9375 GHz latency run (25.6 ns) 12.64 / 12.00 / 13.83; 5.9375 GHz latency run
(25.2 ns) 15.63 / 14.70 / 18.18. Wall time (s; div, divlat, divcnt): tt 337, 257, 126; ss_hot 195,
255, 125; ff_cold 241, 305, 127.

Figures after (before): errors 0 at the three points (0); retime margin 40.64, 37.41, 41.65 % (40.64,
37.49, 41.65); release 703.4, 656.7, 618.0 ps (649.1, 723.5, 614.1: the 2 ns hold puts the release at
another ckv phase); latency errors 0 (0), lowest offset −0.874 to −0.879 T_DCO after a 55 % cycle and
highest 0.872 to 0.876 after a 45 % one at both frequencies (as before), while an edge after a 45 % cycle
now comes no earlier than −0.378 and one after a 55 % cycle no later than 0.376; power 0.0435, 0.0569,
0.0514 mW (0.0437, 0.0566, 0.0518); cnt_err 0 at the three points (windows 95, 190, 380 counts). The fault
mmd_swallow_stuck, applied with `patch -p1` to a copy of commit e3ae506, gave errors = 16 at tt, wire = 1
(39.42 M, 231 s): the seven odd ratios read one DCO period short, the last period read 14 where 16 was
registered (the edges had drifted seven DCO periods early by then), and eight ratios were never seen.

The three benches remain over 60 M, by half to three quarters. Of the sum at tt, the ratio walk's 315 DCO
periods at 1.1 × top take 30 M and the two latency runs 28 M, at 0.45 to 0.65 M a simulated nanosecond of
the 374-device divider; div_cnt's 32 reference periods take 23 M. None of them shrinks further without
fewer ratios, fewer checked edges, a shorter window or a longer time step, which stops the run.

**The fault on the latency bench (later).** With the range trim the div bench reads the divider at 1.1 x
band 31's top at the 6.0 GHz trim (9.5 to 10.4 GHz) and costs 43 to 53 M a point. The swallow slip
divides every odd ratio by one less, and the latency bench's MASH ratios N - 1 to N + 2 hold odd ratios:
on a patched copy at tt, wire = 1 it read latency_errors = 10 against 0 (36.9 M). The fault now names
div_latency, so its six reruns cost the latency bench's 37 M a point, not the div bench's.
