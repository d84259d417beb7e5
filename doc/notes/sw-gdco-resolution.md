# Bring-up: g_dco read back up to 1.33 % from the plant's value

**Seen.** The bring-up test compares the g_dco read back after lock with K_DCO,nominal over the plant's
slope between the two fine codes of the K_DCO legs. At plant seed 1 the three channels read +0.41 %,
+0.78 % and +0.32 %. Over plant seeds 1 to 40 (`BRINGUP_SEEDS=1,...,40 python3 -m pytest -q
tests/test_bringup.py`, commit fd9bae9 in a clean clone, 2026-12-20 23:33) 5 of the 120 read-backs lie
outside 1 %: +1.01 % and +1.33 % at 20.5 + 2⁻⁶ (seeds 10, 14, 19 and 36) and +1.07 % at 23.75 (seed 16).
The rms errors are 0.39 %, 0.59 % and 0.50 % for the three channels. k̂ stays within 0.45 % at every seed.

**Cause.** The sequencer takes K_DCO from the phase ramp of two open-loop legs at c0 ± 64, each read
between cycles 4 and 16. The converter reads stage 1 alone, so each of the four reads carries up to half a
converter step of quantization. Over 12 cycles and 128 codes the ramps differ by about 180 steps at every
channel (1,536·K_DCO / (f_ref·f_DCO·step)), so one step is 0.55 % of g_dco and the four reads together
can move it by up to 1.1 %. The values read back fall on levels about 0.55 % apart.

**Fix.** Open, since it lies in the sequencer. Legs read over 32 cycles would bring one step to 0.2 % and
the worst case to about 0.45 %, for 160 ns more start-up (lock at about 1.84 µs against 3 µs). The
converter's second stage, once it cancels the first stage's error, would do the same without the longer
legs. The test keeps seed 1 and lists seed 19 (20.5 + 2⁻⁶, +1.33 %) as a strict expected failure.

**With the trim pick.** The pick before the band search (logic-trim-pick.md) moves every later read in
time and sets the trim by channel: 3 at 16 + 2⁻⁶, 4 at 20.5 + 2⁻⁶, 6 at 23.75 on the cycle plant's
defaults. A lower trim lowers K_DCO and with it the ramps' difference (about 160 steps at trim 3), so one
step is about 0.62 % of g_dco there. Over plant seeds 1 to 40 (`BRINGUP_SEEDS=1,...,40 python3 -m pytest
-q tests/test_bringup.py` on the working tree of the trim pick) 9 of the 120 read-backs lie outside 1 %:
+1.17 % at 16 + 2⁻⁶ (seeds 3, 5, 20, 23, 26 and 32, one level) and +1.41 to +1.63 % at 20.5 + 2⁻⁶ (seeds
25, 21 and 17). Seed 19 now reads +0.78 %, so its strict expected failure passed; the listed miss is now
seed 17 (20.5 + 2⁻⁶, +1.63 %), the worst of the scan. The fix above still stands open.

**Attempt 1 (not landed).** Each leg's phase taken as the sum of the reads at cycles 13 to 16 less the sum
at cycles 4 to 7 (four reads at each end, 9 intervals between their centres; the legs keep the
architecture's 16 cycles), with any saturated read among the eight voiding the leg. Over plant seeds 1 to
40 on the cycle plant's defaults all 120 read-backs came within 1 % (rms 0.29 to 0.38 %, worst +0.81 %;
working tree of 2026-12-21 04:55). But the model bench's lock-time run at ff_cold, wire = 2 (plant from
that point's measured DCO, with the fine cells of the redrawn header) found no lock at N = 16 + 2⁻⁶, seed
2: the phase ramp of a leg reaches the converter's 1.5 ns range within cycles 13 to 15, so a summed read
saturated and calibration failed, where the two single reads at cycles 4 and 16 did not (the same plant,
RTL before and after, 2026-12-21 06:25). Reads that avoid the range's end need a leg that starts its ramp
from the other side of the window, or legs at ±32 codes, which halve the ramp but also the difference
that sets the resolution; neither was run.

**With PRE_BSTEP.** The bring-up program's power-up check reads every register, so the preset band step
register (logic-preset-band-step.md) moves every later access by one cycle. Seed 17 then read within 1 %
and its strict expected failure passed. Over plant seeds 1 to 40 (`BRINGUP_SEEDS=1,...,40 python3 -m
pytest -q tests/test_bringup.py`, commit 27f4132 in /tmp) 10 of the 120 read-backs lie outside 1 %: +1.17 %
at 16 + 2⁻⁶ (seeds 6, 29, 37, 38), +1.33 % at 20.5 + 2⁻⁶ (11, 23, 36), +1.28 % and +1.49 % at 23.75
(22, 16) and −1.43 % at 23.75 (37). The listed miss is now seed 16 at 23.75, the worst of the scan.

**With the narrowed datapath.** After the datapath's narrowing and the fine word on ckl rising
(logic-datapath.md) merged with the sequences of commit 7c8dea1, over plant seeds 1 to 40
(`BRINGUP_SEEDS=1,...,40 python3 -m pytest -q tests/test_bringup.py -k lock_and_read_back`, merge of
2026-12-21 23:45) 8 of the 120 read-backs lie outside 1 %: +1.20 to +1.48 % at 16 + 2⁻⁶ (seeds 3, 13, 20, 24,
37), +1.07 to +1.49 % at 20.5 + 2⁻⁶ (10, 21, 25). Seed 16 at 23.75 now reads within 1 % and stays as a check;
the listed miss is seed 25 at 20.5 + 2⁻⁶ (+1.49 %), the worst of the scan. At 16 + 2⁻⁶ every miss is one
level (+1.2 %), the bias of legs centred about 16 codes above the lock code (logic-kdco-order.md). The logic
bench's start-up at N = 16.0 (seed 1) reads within 1 % on the merge (0 failures of 37 cases).
