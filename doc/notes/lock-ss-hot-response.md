# Design failure: the response check missed at ss_hot

**Seen.** `signoff sim signoff/conrill.toml lock --corner ss_hot --at wire=2` on commit d90e06d (00:01 to
00:17, 110.1 M evaluations): every divider interval carried the ratio sent (16 of 16) and the offset was
0.205 UI. The physical phase fell from -1.71 to -2.14 UI over the ten closed cycles, the way the loop's
response goes, but resp_err_pct read 110 and locked = 0. In the rehearsal of commit 4632cbf (the
phi_set fix in) the point read 36.6 % and ss_hot, wire = 1 read 37.9 %, with the counts right.

**Cause.** Two parts, found on the rehearsal's waveforms (tt, ss_hot and ff_cold, wire = 2, and every
wire = 1 point but ff_cold's).
- The converter offset c came from the three open words. The words' offset from the measured phase
  (phi - psi) scatters 0.035 to 0.045 UI rms at ss_hot in the rehearsal (0.13 UI at d90e06d), so three
  words pin c to about 0.025 UI.
- The larger part: the transistor cycles did not start in lock. The DCO's frequency, from a
  least-squares period of its own edges in each reference cycle, against the fine word in force, puts the
  channel 2.3 to 2.4 LSB below the settled integrator at ss_hot (wire 1: code 143.85 against 146.19;
  wire 2: 157.23 against 159.63). The loop then takes up about 0.015 UI a cycle through its integrator,
  and the phase falls about 0.1 UI below L(z)'s response to the offset alone. The DCO fit read the
  frequency during a code step's tail (doc/notes/lock-dco-fit.md).

**Attempts.**
1. Commit d90e06d: the phase set in two steps (doc/notes/lock-phase-set-gain.md). The offset landed
   within 0.15 to 0.5 UI, but resp_err_pct read 110 (wire 2).
2. Commit 4632cbf (rehearsal): the phi_set product widened in the logic. 37.9 % (wire 1) and 36.6 %
   (wire 2).
3. Commit 8c1bf84 (ss_hot, wire = 1, 04:54 to 05:11, 114.6 M): c over every word from the first after the
   ratio step to the last closed one (13 words); the DCO fitted at the start code held from power-up and
   timed at 32 ns, and 16 codes above it after the step's tail. resp_err_pct 21.27, c = 0.0523 UI with a
   word scatter of 0.0368 UI rms and a standard error of 0.0102 UI. The channel sat 0.84 LSB below the
   settled integrator.
4. Commit de9b418 (ss_hot, wire = 1, 05:16 to 05:34, 115.5 M): the start code timed at 40 ns, when the
   closed cycles run. locked = 1, resp_err_pct 14.53, offset 0.273 UI, c = 0.0427 UI (scatter 0.0378 UI
   rms, standard error 0.0105 UI, against the 0.06 UI that 20 % of 0.3 UI allows), counts 16 of 16. The
   channel sat 0.44 LSB below the settled integrator.
   At ss_hot, wire = 2 (05:36 to 05:50, 106.1 M): locked = 1, resp_err_pct 16.47, offset 0.217 UI,
   c = 0.0679 UI (scatter 0.0442 UI rms, standard error 0.0122 UI), counts 16 of 16; the channel sat
   0.28 LSB below the settled integrator. At tt, wire = 1 the same commit reads 3.40 % (offset
   0.356 UI), against 4.5 % in the rehearsal.

**After the header and the fine word's error feedback.** On the merge of the redrawn DCO header and the
fine word's error feedback with this bench (`signoff sim signoff/conrill.toml lock`, 2026-12-21 06:52 to
07:12, scratch clones of one commit), five points locked: tt, wire = 2 8.08 %, ss_hot 16.42 % (wire 1)
and 12.39 % (wire 2), ff_cold, wire = 1 13.86 % (one rerun at a 3.0 ps step). ff_cold, wire = 2 read
20.33 % against 20 %, counts right 16 of 16, offset 0.319 UI, the converter offset's standard error 0.007
UI: a listed miss (18.73 % on commit de9b418, before the two changes). Not investigated further in this
round.
