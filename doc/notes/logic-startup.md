# Logic: start-up, calibration and supervision, as built and as measured

## Sequence

After reset the sequencer runs on the reset channel (N = 23.75); a commit restarts it on the staged
channel. The timeline below was read from the logic bench's start-up at N = 23.75 (cocotb on Icarus
around model/plant.py with the tt parameter set, seed 1, commit e512abe; plot logic-startup.png from `python3 benches/logic.py --plot`). The other
channels of the bench take the same time, because every step but the last has a fixed length.

| Step | Cycles | Ends at | What it does |
|---|---|---|---|
| channel write and commit | 3 | 0.02 µs | bench writes N_INT, FRAC, CTRL |
| band search | 142 | 0.59 µs | successive approximation on five bits (windows 8, 8, 8, 16, 16), then the two nearest bands at 32 cycles; the one whose mid-code count is nearer W·N/2 wins |
| fine word by count | 42 | 0.76 µs | c0 = 128 + (target − count) / (16 K_DCO,nom / f_ref), clamped to 64..191 |
| converter cal | 6 | 0.78 µs | two consecutive cal_steps within one count; outside 200..620 is CAL_FAIL |
| k̂ = N / cal_steps | 42 | 0.95 µs | |
| K_DCO legs | 43 | 1.12 µs | MMD released; 7 cycles at c0 + 64 to centre the phase, then 16 at c0 − 64 and 16 at c0 + 64; φ read at cycles 4 and 16 of each leg |
| g_dco, c* | 86 | 1.46 µs | g_dco = 1536 K_DCO,nom/f_ref / (Δφ₋ − Δφ₊); c* = c0 + 64 (Δφ₋ + Δφ₊)/(Δφ₋ − Δφ₊), the code of zero frequency error |
| release | 4 | 1.48 µs | MMD held, released aligned to ref with the MASH and ε_acc pipeline cleared; integrator at c* |
| acquisition to lock | 49 | 1.68 µs | 16 cycles to fill the window and 32 good ones: the shortest the lock rule allows |

The four divisions share one divider of one bit a cycle and take 170 of the 417 cycles. They are the
first place to look if the start-up must shrink.

The K_DCO legs give more than the gain. With the slope measured at two codes, the code of zero frequency
error follows without a further count, so the loop closes within a fraction of a UI per cycle of
frequency error and locks in the minimum 49 cycles. g_dco came out within 0.7 % (N = 16.0, 1.785 against
1.797 from the plant's table) and 0.2 % (N = 23.75, 1.228 against 1.230).

## Supervision

Loss of lock is judged in disjoint 16-cycle windows (the mean of |φ| above 0.5 UI in 8 windows in a row)
and on the fine word within 2 % of an end for 128 cycles, so the −1.1 % supply step (mean above 0.5 UI
for about 43 cycles, logic-supply-step.md) does not trip it. The reference monitor runs on div_rt and is
armed only in lock with |φ| ≤ 0.5 UI (logic-refmon-false-loss.md, logic-refmon-delay.md). Out_en drops
as soon as the monitor fires, before ckl returns. Once it does, the sticky bit is set and the loop
restarts from the MMD release with the frozen fine word (or stays in FAULT with RELOCK_EN low). A failed
acquisition (4 µs) is retried once from the band search, then the sequencer stops in FAIL. At an integer
channel a cal-mode refresh every 1,024 locked cycles reloads k̂, holding the fine word for 9 cycles.

The band re-centres in lock (review R10): when the integrator leaves codes 48 to 207 the band steps
towards it and the integrator steps back by the band step measured in the search, both on one reference
edge. In the logic bench's temperature case (N = 23.75, the plant's DCO drifting −0.07 %/°C from 25 to
125 and then to −40 °C over 16,000 cycles) the band went 29, 30, 31 and back down to 27, the fine word
stayed within 44 to 212 and the lock never dropped. The step was estimated at 96 LSB against 102 in the
plant's table, and |φ| stayed under 0.21 UI through each of the six moves (a debug run of the same case,
commit e512abe).

## Bench `logic`

`python3 benches/logic.py` (commit e512abe, 28 s of wall time on one core): failures = 0, cases = 18,
unknown_outputs = 0. The cases and their checks are in tests/logic/test_logic.py. The plant's tt set
(tests/cases/logic_plant_tt.json) holds the dco bench's tuning table from `signoff sim signoff/conrill.toml
dco --corner tt --at wire=1` (commit 3816c71, codes 0 and 255 of each band, linear between them), the
converter's 9.3 ps step at tt (tdc-design.md) and an assumed 1 ps rms of converter noise. The long case
and one start-up run at 12.8 ps, the largest step of the tdc bench (ss_hot), and one at 7.0 ps (ff_cold).
The same bench with seeds 2 to 4 (LOGIC_SEED) also gave no miss. The planted fault
tests/faults/lms_sign.patch, applied to a copy of that commit, gives failures = 2 (k̂
0.05035 against 0.05522 at N = 23.75 and 0.06390 against 0.05576 at 24 − 2⁻⁶ after 2,000 locked cycles).

`lock_time_us(params, n_int, frac, seed)` in benches/logic.py runs one start-up under cocotb and costs
about 1.5 s a call on one core (two calls, 2.8 s of wall time).

The behavioural loop with this logic (`python3 benches/loop_behav.py --bench`, commit e512abe, 2 min 18 s):
16 of 16 phases lock, in at most 55 cycles; φ after lock at most 0.065 UI rms; both band-step starts
lock; the −1.1 % and +1.1 % supply steps recover in 99 and 97 cycles (peaks 1.44 and 1.41 UI); the
phase step follows L(z) within 6.3 %. The wrapper now starts the loop by bus writes and a preset commit,
so the MMD is released 8 ckl cycles later than with the first cut; lock is still counted from the release.

## Synthesis

`make rtl-synth` (Yosys with read_slang, commit e512abe): no error and no warning from Yosys, 26,482
cells of which 1,410 flip-flops, 4.9 minutes on one core. ABC prints a note that a network is
combinational, as it does for the first cut's RTL (commit 3816c71, run the same way). The first cut had
9,239 cells. The products that are static between commits (g_dco times
Kp and Ki, N times PHI_SET) are registered, so no timing path runs through them; the half-cycle path
from the captured word through k̂·y and Kp·φ to the fine word is the one to watch in the flow.

## Not run

Corners other than tt in the plant (two exploratory `lock_time_us` runs with the tt table scaled by
0.958 and 1.115 and steps of 12.8 and 7.0 ps locked at N = 16.0, 24.0 and 20.5 + 2⁻⁶ in 1.68 to 1.84 µs),
the mismatch of the DCO's fine steps, and the transistor loop with the new logic (its deck must append div_rt to the wrapper's inputs first; without
it d_cosim warns of 33 inputs for 34 and the reference monitor never fires).
