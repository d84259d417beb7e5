# Model: the converter's error curve was set by read scatter

**Seen.** Model bench, tt, wire 1 (signoff sim, working trees of 2026-12-20 16:56 and 17:07, and the
rehearsal of commit abe9dfc): the largest spur of the set was −39.0 dBc, then −31.8 dBc, at 3.906 MHz on
N = 16 + 2⁻⁶, and the MASH residue added 0.65 ps of jitter there. The same dict with the converter's error
against interval set to zero gave −51.1 dBc and 0.10 ps.

**Cause.** The error curve held ten single stage-1 reads from 150 to 650 ps. A single read of a ring that
holds its phase between windows carries the difference of two quantisation phases, up to one step either
way (−8.5 to +9.0 ps about the fitted line at tt), and the least-squares cubic through ten such reads
still carried ±3 ps of that scatter. ε_acc swept the interval over it every cycle and the loop passed the
result in band.

**Fix.** The reads are now taken in chains of consecutive windows: each of eight intervals once at
vdd − 10 mV, then once more at vdd + 10 mV, each chain in its own shuffled order. Along a chain the held
phase's quantisation telescopes, so the running sum of the words is the sum of the intervals over the
step to within one step, however many reads it holds. Step, offset (one each a chain) and a shared curve
of two Legendre terms (quadratic and cubic over 150 to 650 ps) are fitted to those running sums, and the
bench prints the fit's residual beside the figures. On synthetic chains of a straight converter the
fitted curve's rms error is 0.9 ps against 1.6 ps for a cubic through single reads (300 draws, 16
reads); the unit tests hold a known curve and both orders of the two steps. The same two chains give the
converter's supply push (the 400 ps interval's reading, step and offset together), which the cal-mode
periods measured before at a higher cost.

**Result.** `signoff sim signoff/conrill.toml model --corner C --at wire=W` on commit 90c764c
(2026-12-20 23:58 to 2026-12-21 00:18, one run at a time), the curve's span over 150 to 650 ps, the
fit's residual, the single reads' scatter about their line and the worst spur of the set:

| point | curve ps | residual a read, step rms | running sums, step p-p | single reads ps rms | worst spur dBc |
|---|---|---|---|---|---|
| tt, wire 1 | −1.92 to +1.73 | 0.63 | 1.40 | 5.58 | −41.3 (N = 20 + 2⁻¹⁰) |
| tt, wire 2 | −0.40 to +0.47 | 0.39 | 0.93 | 3.96 | −47.2 |
| ss_hot, wire 1 | −5.84 to +1.71 | 0.63 | 1.63 | 7.64 | −32.3 (N = 20.5 + 2⁻⁶) |
| ff_cold, wire 1 | −1.04 to +1.41 | 0.43 | 1.05 | 2.91 | −35.8 (N = 20 + 2⁻¹⁰) |
| ff_cold, wire 2 | −1.41 to +2.95 | 0.46 | 1.14 | 3.82 | −38.2 (N = 20 + 2⁻¹⁰) |

N = 16 + 2⁻⁶, the worst channel before, now reads −42.9 dBc at tt, wire 1 (−31.8 before). Where the
running sums stay within about one step the fit leaves quantisation alone. At ss_hot, wire 1 they
spread 1.63 steps and the curve bends by 7.5 ps, well beyond the fit's own error (about 1 ps rms for a
straight converter): the converter there has a real error against interval, and the model's spur on
N = 20.5 + 2⁻⁶ (−32.3 dBc at 3.906 MHz) misses the row. That is the converter's, not the read's. At
ss_hot, wire 2 the bench stops before the fit (doc/notes/model-measure-tdc-sign.md).
