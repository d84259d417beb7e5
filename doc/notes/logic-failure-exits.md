# Logic: the sequencer's failure exits, their status and their cases

**Seen.** Five exits of conrill_seq set CAL_FAIL and stop in FAIL, and the logic bench reached two of them
(a stuck converter, and ramps saturated on every read), with the same status for all five (review V13).
The forced-saturation case read k̂ only: it passed with the saturation flag removed from the LMS freeze,
and never looked at the integrator, which is what the saturation flag holds.

**Fix.** STATUS.WHY (bits 14:12) names the exit last taken, cleared by a commit: 1 CAL_RANGE, 2
CAL_UNSTABLE, 3 RAMP_SAT, 4 FINE_DEAD, 5 GDCO_RANGE, 6 NO_LOCK. The plant (model/plant.py) gains two
parameters whose defaults leave it unchanged: `fine_gain`, the fine tuning about code 128 (0 dead, below 0
reversed), and `cal_drift_s`, each cal window longer than the last. Each exit has a case that drives the
plant into it and reads the status it leaves, at once and 200 cycles later (FAIL, CAL_FAIL, the WHY code,
ACQ_FAIL, LOCK and OUT_EN clear, cal mode off, lock never raised):

| Exit | WHY | Case | Plant |
|---|---|---|---|
| cal step below CAL_MIN | 1 | calibration_cannot_succeed | converter stuck (count 0) |
| cal step outside CAL_MIN..CAL_MAX | 1 | cal_step_outside_the_corners_range | step 6.35 ps (630 steps), 22 ps (182) |
| no two cal counts agree | 2 | cal_count_unstable | each cal window 30 ps longer than the last |
| every K_DCO ramp saturated | 3 | kdco_ramp_always_saturated_cal_fail | converter forced saturated from the legs |
| ramps with no or reversed slope | 4 | fine_tuning_dead_or_reversed | fine gain −0.25; and 0, which reads 4 or 5 |
| g_dco outside G_MIN..G_MAX | 5 | gdco_outside_its_range | fine gain 0.5 (the plant's g_dco 2.77) |
| no lock within 4 µs, twice | 6 | no_lock_then_acq_fail | converter noise 300 ps |

The dead and g_dco cases program a channel at a band's mid code (on the trim and band the pick and search
give), so the legs stay inside the converter's range whatever the fine tuning does; elsewhere a dead fine
bank leaves the band's offset in both legs and ends in RAMP_SAT. A dead bank (gain 0) leaves the legs'
difference at the converter's noise, so it reads FINE_DEAD at or below 0 and GDCO_RANGE above; the case
accepts either for gain 0 and asks for FINE_DEAD at −0.25. G_MIN (0.4) is not reached: a K_DCO 2.5 times
the nominal moves a ±64-code leg past the converter's range first, so that plant ends in RAMP_SAT.

The forced-saturation case now also reads INTEG before and after 60 saturated cycles and asks that it be
unchanged.

**Shown able to fail.** Each new check was run against a broken copy of the RTL in a scratch folder (never
committed), with only the cases concerned: CAL_MAX 700 (the 6.35 ps plant calibrated and locked), CAL_MIN
150 (the 22 ps plant locked), the 20-capture limit raised to 900 (417 cycles in CAL, no exit), the two
codes of the GDIV exit swapped (RAMP_SAT and FINE_DEAD read each other's), the `d_dif <= 0` test removed
(the reversed bank ended in GDCO_RANGE), G_MAX 4.0 (the 0.5 plant passed calibration and GDCO was loaded),
and `sat` removed from the integrator's hold (INTEG went from 127.2 to 255.0 LSB in the 60 cycles). With
`sat` removed from the LMS freeze alone, k̂ still held: a saturated word means |φ| ≥ 1.1 ns, above 0.5 UI
at every DCO frequency, so `phi_big` freezes the LMS whenever `sat` does and that term cannot be shown by
any case; with the whole freeze removed k̂ moved from 3602 to 3618.

**Found, not mended.** Stage 1's count wraps at 640 (64 counts of 10 states), so a cal step below 6.25 ps
reads short (5.0 ps reads 160, not 800) and the upper limit is reached only from 6.26 to 6.45 ps; a step
below 4000/(640 + 620) = 3.2 ps would read inside 200..620 and calibrate wrongly. The corners' fastest step
is 6.72 ps (ff_cold), so this is margin, not a failure; the architecture's wider counter or half-period
window would restore it (the converter decode's owner).

Bench `logic` on commit 6a4304c: every check above passes.
