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
