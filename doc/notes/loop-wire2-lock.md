# loop: no lock flag at tt with doubled wire loads

**Seen.** The loop bench in the clean-clone run of `.ci/run` on commit e8e8f33 (tt, seed 20261220, k_hat
preset from a 9.3 ps step, 400 ns fixed): wire = 1 raised the flag 228 ns after the MMD's release; at
wire = 2 the flag never rose (phi rms 0.129 UI, its 16-cycle mean dipping below -0.1 UI every few tens of
cycles), so out_en stayed low and the power figure was not that of a locked loop.

**Cause.** k_hat was wrong at wire = 2 by 30 %. The bench now measures the converter's step at its own
corner and wire load first (cal mode, ref_buf and the converter alone): 12.09 ps at wire = 2 against
9.42 ps at wire = 1 (cal_steps 331 and about 425; `signoff sim signoff/conrill.toml loop --corner tt
--at wire=2`, working tree of 2026-12-20 17:13). With the 9.3 ps preset, eps_acc (up to +-1 UI) was
cancelled with 0.77 of its gain, a pattern of up to 0.23 UI in phi: enough to hold the 16-cycle mean near
the 0.1 UI threshold.

**Fix.** k_hat from the corner's cal step. In that run the flag rose 280 ns after the MMD's release (at
310 ns; phi over the run's last 16 cycles: mean -0.030 UI, rms 0.131 UI), but the run stops at its cap
(80 reference cycles after reset, 336 ns, 401 M evaluations, 65 minutes) before the 16-cycle power window,
so `locked` reads 0 and no power is printed. Open: the flag comes 38 ns later than at wire = 1, and the
cap can't grow within the architecture's budget (doc/notes/loop-cost.md). In cal mode stage 1 advances
166 steps at every capture at wire = 2, where the converter's own bench fits a 0.1 ps step in normal mode
(doc/notes/tdc-wire2.md): in cal mode the ring and its counter do follow a 4 ns window there.
