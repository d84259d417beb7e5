# Behavioural loop: lock lost at N = 24 − 2⁻⁶ with the stage-1 decode (open)

**Seen.** `python3 -m pytest -q tests/test_loop_behav.py` on the working tree of 2026-12-20 18:35 (the
full logic and the converter decode reading stage 1 alone, `SECOND_ORDER = 0`): at N = 24 − 2⁻⁶, phase
90°, the lock flag rose 51 cycles after the MMD's release, then φ ran away (rms 3.47 UI after the flag,
largest 16-cycle mean 4.73 UI, fine word 128 at the end). N = 20.5 + 2⁻⁶ and the sixteen starts at
N = 23.75 hold lock. A copy of the same tree with `SECOND_ORDER = 1` (the MASH decode, which the
behavioural converter models ideally) held lock at both channels (φ rms 0.056 and 0.053 UI).

**Cause.** Not found. The stage-1 word is first-order shaped and should move φ by about a step rms
(0.07 UI), not by UIs; the candidates are the LMS learning k̂ from a first-order word near a fraction of
almost one (ε_acc close to ±1 UI most cycles) and the band re-centring in tracking.

**Fix.** Open. The case stays in the test suite as a strict expected failure (a listed miss) and on the
pending list (`behav_stage1_24`). The transistor loop runs N = 23.75, where the stage-1 decode holds.

**Cause found (later).** The logic's phi_set product wrapped in 36 bits, so the loop held the interval at
63 ps instead of 400 ps (doc/notes/logic-phi-set-width.md). With eps_acc spanning (-1, 1) UI, at
N = 24 - 2^-6 the divider edge fell before ref on many cycles. With the 41-bit product the loop at
N = 24 - 2^-6 locks and holds with the stage-1 decode (`python3 -m pytest -q tests/test_loop_behav.py`,
25 passed; at phase 90 deg: lock in 60 cycles, phi rms 0.029 UI), so the expected failure is gone.
