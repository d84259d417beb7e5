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

**Fix.** Each leg's phase is now the sum of the reads at cycles 13 to 16 less the sum at cycles 4 to 7
(conrill_seq, state KLEG): four reads at each end, 9 intervals between their centres, 36 interval-reads
in all against 12, so the quantization of one read weighs about 0.6 of what it did and the legs keep the
architecture's 16 cycles (start-up time unchanged). The constant of g = 36 x 128 x K_nom / f_ref / d_dif
follows; the frequency-lock estimate c* = c0 + 64 d_sum / d_dif is a ratio and is unchanged. Any
saturated read among the eight voids the leg as before.

After the change, over plant seeds 1 to 40 (`BRINGUP_SEEDS=1,...,40 python3 -m pytest -q
tests/test_bringup.py`, working tree of 2026-12-21 04:55): 0 of 120 read-backs lie outside 1 %; the rms
errors are 0.29 %, 0.31 % and 0.38 % for 16 + 2⁻⁶, 20.5 + 2⁻⁶ and 23.75, the worst +0.81 % (20.5 + 2⁻⁶,
seed 14). Seed 19 reads +0.23 %, and its case is an ordinary test again.
