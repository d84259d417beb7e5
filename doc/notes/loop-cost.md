# loop bench: Newton iterations, not steps, set the cost

**Seen.** The loop bench cost about 660 M device evaluations a run (1,044 devices, about 1,900 Newton
iterations a nanosecond at a 2.5 ps largest step) and passed CI's 90-minute time-out at 386 of 400 ns. The
architecture's budget is 250 M a wire load: 0.8 M a nanosecond, from 50 steps a DCO cycle and about 2.5
iterations a step.

**Where the iterations go.** Scratch copies of the loop deck (tt, wire = 1, seed 20261220, band 29, fine
word 101, k_hat preset from a 9.3 ps step; power-up to 16 ns, then five loop cycles to 36 ns), each run
alone, `rusage` read at 16 ns and at the end (working tree of 2026-12-20, 16:30 to 17:08):

| deck | largest step | trtol | tolerances | iterations 0-16 ns | iterations 16-36 ns | a step, 16-36 ns |
|---|---|---|---|---|---|---|
| loop, as it was | 2.5 ps | 1 (XSPICE) | default | 22,420 (6,457 points) | not run | |
| loop | 3.37 ps (T_DCO/50) | 7 | default | 17,340 (4,774 points) | 24,461 (5,951 points) | 4.1 |
| loop | 3.37 ps | 7 | vntol 100 uV, abstol 1 nA | 15,978 | 23,053 | 3.9 |
| loop | 3.37 ps | 7 | also reltol 3e-3, chgtol 1e-15 | 15,573 | 22,671 | 3.8 |
| loop | 4.68 ps (T_DCO/36) | 1 (XSPICE) | default | 13,809 | 26,255 (1,235 of 9,614 points rejected) | |
| loop | 4.68 ps | 7 | vntol 100 uV, abstol 1 nA | 12,427 | aborted at 26.8 ns (1,414 iterations on its last point) | |
| logic replaced by fixed codes (no XSPICE) | 3.37 ps | 7 | default | 17,666 | 24,276 | 4.1 |
| the same without the converter | 3.37 ps | 7 | default | 16,072 | 23,848 | 4.0 |

The DCO alone (the dco bench's fine-code deck, 42.6 ns, 108 devices): 3.01 iterations a step at a 2 ps
largest step, 3.17 at 2.89 ps, 3.46 at 5 ps; reltol 1e-2 at 2.89 ps gives 3.01.

**Cause.** Every accepted step sits at the largest step (the points above equal the run over the step),
so neither XSPICE's trtol of 1 nor the logic's edges add steps. What costs is Newton: about four
iterations a step wherever the DCO, its tap and the divider's TSPC stages switch, which is always. The DCO
alone needs three; the converter adds 2 %, the bridges and d_cosim nothing measurable. Looser tolerances
buy 6 to 7 %. A longer step saves little (more iterations a step, rejected points at trtol 1) and at
trtol 7 the run stopped. At 50 steps a DCO cycle the loop costs about 1.2 M evaluations a nanosecond, not
0.8; the shortest honest run (16 ns of power-up, at least 48 cycles for the lock detector to qualify, a
16-cycle power window) is about 290 ns, so about 350 M for the run and 20 M for the bench's first two
steps.

**Fix (partial).** The bench now runs at T_DCO/50 with trtol 7 (ngspice's own default, which XSPICE
lowers to 1), vntol 100 uV and abstol 1 nA, and stops once the lock flag has held for the power window
instead of at a fixed 400 ns. `signoff sim signoff/conrill.toml loop --corner tt --at wire=1` (and
`wire=2`), working tree of 2026-12-20 17:13, run side by side: 416.6 M evaluations at wire = 1 (loop deck
394.4 M for 334 ns, 1.18 M a nanosecond, 3.8 iterations a step; converter cal 10.7 M; DCO 11.5 M) in
66.8 minutes of wall time, and 400.8 M at wire = 2 (to the cap, 336 ns) in 65.0 minutes, on a machine
shared with other simulations (about 10 us an evaluation). The budget of 250 M is not met. What would meet it is not in the bench: fewer iterations a step in
the DCO and divider, or fewer cycles before the lock flag (the detector's 16 + 32 cycles are most of the
run).

**Tighter setting.** The words the logic read (y, phi, the fine word) were the same, cycle by cycle, at
the three tolerance settings of 3.37 ps above over the first nine captures (the first four of them after
the MMD's release). The two-run loop bench was then run whole at half the largest step (T_DCO / 100,
1.69 ps, in every deck of the bench: cal, DCO fit and transistor run) beside the bench's own setting, both
`signoff sim signoff/conrill.toml loop --corner tt --at wire=1` on commit 570d1ae (scratch copies, the
tight one with only MAXSTEP changed), 2026-12-21 04:51 to 05:44:

| figure | T_DCO / 50 (bench) | T_DCO / 100 |
|---|---|---|
| converter step, ps | 9.05 | 8.99 |
| K_DCO, MHz a code | 1.682 | 1.690 |
| offset applied, UI | 0.327 | 0.262 |
| count errors (32 intervals) | 0 | 0 |
| response error, % (row limit 20) | 4.51 | 3.03 |
| interval error mean / rms, ps | −9.5 / 9.9 | −10.5 / 10.9 |
| φ rms over the power window, UI | 0.035 | 0.042 |
| power in lock, mW | 3.818 | 3.812 |
| M evaluations / wall time | 206.4 / 33 min | 349.7 / 53 min |

Every row reads the same verdict at both settings. Power agrees within 0.2 %, the fitted step and gain
within 0.7 %, the interval error within 1 ps; φ's rms over the 16-cycle window differs by 20 %, which is
about the spread of an rms over 16 cycles (1/√32 ≈ 18 %), and the offsets differ because the fit decks'
figures set the settled state. The bench keeps T_DCO / 50.

**Two-run form.** The loop bench now runs the two-run form in CI (doc/notes/lock-two-run.md): the cal and
DCO decks, the behavioural settling run (no kit devices, about 5 s) and 140.6 ns of the whole transistor
loop (10 open, 10 closed and 16 power-window cycles). `signoff sim signoff/conrill.toml loop --corner tt
--at wire=2` on commit 5c5eb14 took 200.4 M evaluations (transistor run about 1.13 M a nanosecond) and
31 minutes of wall time on a shared machine; at wire = 1 on commit 791dc13 the same deck took 205.6 M and
35 minutes. The whole run from preset codes stays as `make loop-full`, outside CI.
