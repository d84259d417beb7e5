# Converter front: the dn latch's reset had no margin at ss_hot, wire = 2 (fixed)

**Seen.** The model bench stopped at ss_hot, wire = 2 with the sign set on every late divider edge
(doc/notes/model-measure-tdc-sign.md). A deck of the front alone reproduced it: with nominal devices the
reset pulse r peaked at 0.58 V when ref fell, dn dipped to 0.18 V and the latch pulled it back high, so
the sign set and en1 followed r5 in the idle span on every late cycle. Over four mismatch draws of the
front's devices the same deck failed with draws 2 and 4 and passed with draws 1 and 3: a reset that
worked or not by the draw.

**Cause.** r = nor(start, r3) pulled up through two 1-fin PMOS in series and lasted only until r3 rose,
three 1-fin inverters after start fell. At ss_hot, wire = 2 the series pair could not lift r (two latch
gates and 0.30 fF) to the rail in those three delays, and a half-high r lets the latch's own pull-up
win. Where it passed, dn fell only 8 to 13 ps before r ended (nominal, wire = 1).

**Fix.** r = nor(start, r5), with the r5-side PMOS of the series pair at 2 fins. The pulse is two
inverter delays longer and rises faster; r reaches the rail at every point. r5 now also drives the
NOR's two gates. No device was added (88 in the front).

**A first fix that failed.** Both series PMOS at 2 fins (start side too) gave the widest margins (dn
61 ps before r ended at ss_hot, wire = 2), but the model bench's .noise of the front at its switching
point (start held at its trip level, tt, wire = 1) then found no operating point by any of its three
ways; the same deck with the 2-fin PMOS on the start side and r3 failed too, and with 1 fin there (r5
side 1 or 2 fins) it ran clean and gave the same gain (13.19) as the old front. Kept: 1 fin on the
start side.

**Runs made** (working tree of 2026-12-21 00:45 to 01:25).

Deck of the front alone (outside the tree): the tdc bench's drive (ref and div_rt through two RVT
inverters each, 4 then 8 and 2 then 4 fins, from 1 kohm and 2 fF), en1 loaded by 4 + 4 + 2 fins of
gate and 1f*wire, the corner's header and the tdc bench's step settings (trap, 5 ps largest step).
Eight reference cycles: divider edges 150, 400, 650, 150, 650 and 300 ps late and 300 ps and 1 ns
early. Each draw sets every front device's `delvtrand` from N(0, 15 mV / sqrt(nfin)), python
random.Random(seed), instances sorted by name, as the tdc bench draws. Slack = time from dn falling
through vdd/2 to r falling through vdd/2; en1 slack = time from dn falling to r5 rising (dn must fall
first or en1 glitches). Worst over the six late cycles; "draws" is the worst of nominal and seeds 1 to
4. 2 to 4 M device evaluations a run.

| corner | wire | before, nominal | r pulse ps | slack ps | en1 slack ps | draws' worst slack / en1 slack ps |
|---|---|---|---|---|---|---|
| tt | 1 | passes, slack 10.1 ps | 37.9 | 26.4 | 18.7 | 26.0 / 17.9 |
| tt | 2 | passes | 52.2 | 35.8 | 25.1 | 35.3 / 24.1 |
| ss_hot | 1 | passes, slack 12.7 ps | 52.2 | 36.1 | 25.0 | 35.5 / 23.9 |
| ss_hot | 2 | fails (r 0.58 V; draws 2, 4 fail too) | 72.6 | 49.1 | 33.7 | 48.3 / 32.2 |
| ff_cold | 1 | passes, slack 7.9 ps | 28.1 | 19.5 | 13.9 | 19.2 / 13.4 |
| ff_cold | 2 | passes | 37.8 | 26.0 | 18.5 | 25.7 / 17.8 |

Every run after the fix: sign right on all eight cycles (set for the two early edges), dn reset, no
en1 out of its window. The window's delays (start or stop to en1 at vdd/2, nominal, wire = 1, ps) old /
new: tt open 78.5 / 78.6, late close 86.6 / 86.6, early close 87.8 / 87.5; ss_hot 102.3 / 102.4, 112.9
/ 112.8, 114.1 / 113.9; ff_cold 62.0 / 62.3, 68.3 / 68.2, 69.4 / 69.2.

Benches (`signoff sim signoff/conrill.toml BENCH --corner C --at wire=W`, working tree with the fix,
2026-12-21 01:11 to 01:28, up to three runs at a time):
- model, ss_hot, wire 2: gives figures (bandwidth 10.343 MHz, peaking 1.17 dB, lock 1.68 us, jitter
  1.89 ps, fractional spur -38.74 dBc, supply 35.43 ps); 44.2 M device evaluations, 5 min 19 s.
- model, tt, wire 1: gives figures (bandwidth 10.343 MHz, peaking 1.17 dB, lock 1.68 us, jitter
  2.10 ps, fractional spur -40.73 dBc, supply 35.70 ps); 51.2 M device evaluations, 5 min 25 s.
- model, ff_cold, wire 1: gives figures (bandwidth 10.341 MHz, jitter 2.69 ps, fractional spur -35.13
  dBc, supply 36.84 ps); 59.0 M, 6 min 50 s. ff_cold, wire 2: figures (jitter 2.77 ps, spur -36.36 dBc,
  supply 36.89 ps); 56.0 M, 6 min 40 s. ss_hot, wire 1 and tt, wire 2 were not run.
- tdc, ss_hot, wire 2 (draw4): settle 0.977 ns (0.979 with the old front, same command), no late
  crossing or en1 glitch, step 14.644 ps and stage-1 error 8.45 ps (both as before), MASH error 24.8 ps
  (27.9), C1 by direction 13.8 ps (15.3), held drift 0.370 ps (0.396); 42.8 M, 4 min 32 s.
- tdc, tt, wire 1 (draw1): settle 0.802 ns, no late crossing or en1 glitch, step 8.679 ps, stage-1
  error 4.99 ps, MASH error 11.71 ps, C1 68.3 / 61.4 ps, held drift 0.260 ps (commit c59e30f's table in
  doc/notes/tdc-design.md: 0.803, 8.757, 4.85, 12.18, 68.4 / 61.5, 0.259); 59.0 M, 7 min 30 s.
