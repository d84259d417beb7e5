# loop: no lock flag at tt with doubled wire loads

**Seen.** The loop bench in the clean-clone run of `.ci/run` on commit e8e8f33 (tt, seed 20261220):

| wire | locked | lock_ns | power_mw | phi_mean_ui | phi_rms_ui | Newton iterations | M evaluations |
|---|---|---|---|---|---|---|---|
| 1 | 1 | 228.0 | 3.807 | -0.021 | 0.074 | 770,493 | 690.2 |
| 2 | 0 | - | 2.042 | -0.024 | 0.129 | 717,840 | 635.6 |

At wire = 2 the loop holds phase (phi within about +-0.36 UI of zero from 100 ns on, the fine word 105 to
124), but phi is noisier and its 16-cycle mean dips below -0.1 UI every few tens of cycles, so the lock
indicator never counts 32 clean cycles. Without the flag out_en stays low and out_buf does not drive the
0.5 pF, hence the lower power (2.04 mW against 3.81 mW): the wire = 2 power figure is not that of a locked
loop with its load, and the README says so.

**Cause (suspected, not proven).** The converter misbehaves at wire = 2 in its own bench (doc/notes/tdc-wire2.md),
and k_hat is preset from the converter step at tt with wire = 1 (9.3 ps), so the MASH's eps_acc
(+-1 UI) is cancelled with the wrong gain when the step moves. Both add a pattern-dependent error to phi.

**Fix.** Open, on the pending list (`conrill:spec:locked`). Next: fix the converter at wire = 2, then set
k_hat from the converter's cal-mode step at the corner (the LMS of the next issue learns it).
