# tdc: a held ring node creeps across its buffer's threshold between windows

**Seen.** With the settle search run to the next ref edge (review L5), short reads of the bench at
commit fbf59eb (`CONRILL_TDC_SHORT=40 signoff sim signoff/conrill.toml tdc --corner C --at wire=W`,
40 analysed cycles, one named draw, 2026-12-20):
- tt, wire 1 (draw1): p2_2 crossed at 2.247 ns (cycle 3) and p1_4 at 3.240 ns (cycle 26): settle_ns 3.24.
- ss_hot, wire 2 (draw4): p1_0 at 2.554 ns and c1_0 at 2.579 ns (cycle 26), p2_3 at 3.843 ns (cycle 39);
  the next window read 9.5 steps too many (one ring period counted twice): stage-1 error 22.9 ps rms
  against 5.6 ps for step / sqrt(6).
- ff_cold, wire 1 (draw5): p1_2 at 3.435 ns (cycle 17).
- Earlier short reads of the same kind showed p2_0 at 1.824 ns (ff_cold, wire 1) and p2_3 at 1.775 ns
  (tt, wire 2), inside the logic's capture window. en1 and en2 stayed low outside their windows in every
  cycle (en_glitches = 0), so the rings were held.

**Cause** (read from the words; the ring nodes' waveforms were not traced). A ring node held part-way
floats, and leakage moves it while the ring is held; when it was held close to its buffer's threshold
the state bit flips in the idle time, at any instant, the capture's included. On ph0 the counter takes
that crossing as an edge; the window after it read one ring period too many, so the same ring edge was
counted again when the ring ran on.

**Fix.** The ring-side buffer of each phase is a clocked inverter enabled with the ring (enb, ena), and a
keeper from phk, clocked the other way, holds its output bk at a rail while the ring is held: the word
bits and the counter's clock change only while the ring runs.
- First try (commit 0f0d288): an always-on weak keeper (1 fin, 150 nm) against a 1-fin clocked inverter.
  ss_hot, wire 2, draw4, 40 cycles: p1_0 stayed high in every window, the fitted step was -0.03 ps (no
  count). The keeper won against the stacked 1-fin input device at the slow corner.
- Second try (commit 00252f8): the keeper clocked (on only while the ring is held), so nothing fights
  the buffer while the ring runs. ss_hot, wire 2, draw4, 40 cycles: no late crossing and no enable out
  of its window, but the stage-1 error was 49.2 ps rms at an 8.77 ps fitted step, windows off by up to
  13 steps: the stacked 1-fin clocked inverter, loaded by the 4-fin inverter and the keeper, did not
  follow the ring at the slow corner.
- Third (commit 7be44d1): the clocked inverter's input devices of 2 fins and its enables of 4 (its gate
  load on the ring node replaces the 0.06f*cscale trim that held the step above 6.25 ps at ff_cold).
  ss_hot, wire 2, draw4, 40 cycles (the bench through a harness with signoff's header and cells, same
  files): no late crossing, no enable out of its window, settle 0.978 ns, every window within 1.2 steps
  (stage-1 error 8.45 ps rms at a 14.64 ps step; step / sqrt(6) is 5.98 ps). Result: doc/notes/tdc-design.md, section "Runs
made". The held phase itself still creeps (an unshaped error, review P4); the bench does not yet print it.

## Measured (review P4): the held phase still moves more than 0.1 ps rms
The bench prints the drift since commit c59e30f (held_drift_ps: ring 1's part-way node's change from
50 ps after en1 falls to 5 ps before the next window, over the ring nodes' slew at mid-rail, rms about
its mean). `signoff sim signoff/conrill.toml tdc --corner C --at wire=W`, 40 analysed cycles, commit
c59e30f, 2026-12-20 23:52 to 2026-12-21 00:33:

| corner | wire | draw | held_drift_ps | held_drift_mean_ps |
|---|---|---|---|---|
| tt | 1 | draw1 | 0.259 | -0.055 |
| ss_hot | 2 | draw4 | 0.396 | 0.076 |
| ff_cold | 1 | draw5 | 0.125 | 0.017 |
| ss_hot | 1 | draw3 | 0.274 | -0.050 |
| tt | 2 | draw2 | 0.372 | 0.214 |
| ff_cold | 2 | draw6 | 0.226 | 0.167 |

Scratch reads of 16 cycles gave 0.17 to 0.18 ps at tt, wire = 1, 0.35 to 0.39 ps at ss_hot, wire = 2
and 0.10 ps at ff_cold, wire = 1 (xmu 0.5). The architecture asks for 0.1 ps rms at ss_hot, wire = 2
under mismatch: open (pending tdc_held_drift). Not separated yet: how much is leakage through the off
enable devices and how much the ring still settling 50 ps after en1 falls (the slow last edges of
doc/notes/tdc-residue.md).
