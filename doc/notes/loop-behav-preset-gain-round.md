# Behavioural loop: a preset start locks 125 to 129 cycles after the MMD's release (budget 120)

**Seen.** With the logic of commit 586277e (fine word on ckl rising, serial gain unit) every one of the 16
starts of the behavioural loop raised the lock flag 125 to 129 reference cycles after the MMD's release,
against the bench's 120 (`behav_lock_cycles`, `behav_phases_locked`), and the two starts one band step off
took 201 and 205 cycles against 200. Phase rms after lock (0.025 to 0.031 UI), the supply steps (recovered
in 91 and 92 cycles) and the step against L(z) (3.4 and 3.7 %) were as before. Run:
`python3 -m pytest -q tests/test_loop_behav.py` (code of commit 0418366, with runs lengthened to 0.9 µs so
that the flag falls inside them).

**Cause.** In a preset start the sequencer releases the MMD in REL without waiting for the gain unit, and
closes the loop only when the unit's first round after the commit ends (`gain_ok`, 68 cycles a round).
The divider runs open for those cycles (φ near −2.2 UI), and the release-to-flag count carries them. A
search start is not affected: the band search and the K_DCO reading take far longer than one round.

**Fix (logic, not in this branch).** Hold the MMD in reset in REL until `gain_ok`, so that the release
comes with the gains in place. On a copy of the logic patched so (`sub == 1 && gain_ok` in REL; outside the
repository, built by hand into the behavioural deck), the same decks gave 59 to 63 cycles at phases 0, 90,
180 and 270°, 131 and 155 cycles one band step off, both supply steps recovered (90 and 91 cycles) and
3.7 % on the step against L(z). The flag then comes near 580 ns from reset either way, so the behavioural
runs are 0.9 µs (1.4 µs one band step off, 1.7 µs with the supply step at 800 ns, 1.1 µs with the phase
step at cycle 200) and the two-run form's settling run is 1.0 µs.

**Open.** The behavioural bench's lock counts stay over budget on the merged logic. The logic branch's
later head (564b736, not yet a milestone) shortens the gain unit's round to 16 cycles instead; with it
(exported beside this branch, not merged) the bench locked 16 of 16 starts within 78 cycles and both
band-step starts, with the 0.9 µs runs.
