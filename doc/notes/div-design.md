# Divider: design summary and first figures

What the divider is, how its parts meet, and what the div bench measured; failures met on the way are in
their own notes (div-swallow-placement, div-retime-margin, div-cnt-charge-sharing, div-uic-start,
div-lowfreq-timestep, div-dco-measure).

## Structure (analog/div.sp wires four leaves)
- div_presc (in mc out): 2/3 TSPC prescaler on ckv, 30 devices. P = 2 so div_cnt resolves 0.26 % of f in
  32 reference periods at 6 GHz.
- div_mmd (in ckv ref r0..r4 rst mc out): pulse-swallow counter, r = 2M + S, M = r[4:1] counted on ckp,
  S = r0 stretches the last ckp period before the divider edge. A 4-bit down counter c runs M .. 1; t is
  high while c = 1 and reloads c with M (and the swallow bit with S) on the next edge; mc = sw while c = 2,
  so that period lasts three DCO periods. The period that starts as t rises is always two DCO periods, so
  the retimer sees the same delay whatever S. The ratio is copied into a ckp-timed register on the ckp
  edge after the first sample of ref low (en = u1 AND u2), M and S together, so a ratio change at any
  instant gives one whole period of the old or the new ratio; the ratio registered on ckl k shapes divider
  edge k+2 (div-ratio-latency). mmd_rst is sampled on ref rising, then on a falling ckv (half a DCO period
  from any ckp edge); while held, c = 2, t = 0, mc = 0, so the prescaler divides by 2 for div_cnt. All
  devices one fin (t's driver two): ckp is at most about 8 GHz, the slowest loop about six gates, and one
  fin keeps the ckp load small; 284 devices.
- retime_ff (d ckp ckv q): stage 1 on ckp, stage 2 on falling ckv delayed by a seven-inverter replica of
  the prescaler-and-stage-1 delay; 36 devices.
- div_cnt (ckp ref en q0..q9): cnt_en retimed on ref rising; bit 0 counts ckp gated by a latch; ten static
  toggle flops; 183 devices.

The leaves div_mmd and div_cnt take more ports than the architecture's table lists (ckv and ref for the
reset release and the ratio capture; ref and en in place of a ready-made gate): the timing they need is
inside the leaves, so no further leaf was added.

## Figures (div bench, wire = 1, ideal clocks: analog/dco.sp did not converge cleanly then, see
div-dco-measure; run on a copy of the project without it, so ftop_source = 0)
| corner | f test GHz | f low GHz | errors | retime margin % | cnt_err | power mW | release ps |
|---|---|---|---|---|---|---|---|
| tt | 9.9 | 2.3 | 0 | 36.09 | 0 (signoff's summary; the three values were not kept) | 0.0439 | 477.7 |
| ss_hot | 7.029 | 1.633 | 0 | 37.27 | 0, 0, 0 | 0.0396 | 780.1 |
| ff_cold | 13.86 | 3.22 | 0 | 34.07 | 0, 0, 0 | 0.0518 | 289.4 |

Cost of one run (devices of the largest deck, Newton iterations, device evaluations, wall time on the
shared machine): tt 542, about 515,400, 173.6 M, 759 s; ss_hot 542, about 452,700, 145.0 M, 775 s;
ff_cold 542, 613,468, 216.3 M, 1107 s. Retime margin: the smaller of the 1.1 x top and lowest-band runs;
the lowest band gave 46.8 % (tt), 46.4 % (ff_cold) by the same measure, read from the runs' waveforms.
Planted fault (tests/faults/mmd_swallow_stuck.patch, mc stuck low) on a patched copy at tt, wire = 1:
errors = 20 (13 wrong periods, seven odd ratios never seen); retime margin 36.11 %, cnt_err 0, power
0.0441 mW, release 578.7 ps.
Not run: wire = 2; mismatch. (wire = 2 and the k+2 ratio latency are run by the div bench since; see
div-ratio-latency and sim-cost.)

Planted fault after the ratio-capture change (div-ratio-latency): tests/faults/mmd_swallow_stuck.patch
was regenerated against the restyled div_mmd (the same two gates tied to vss) and applies with `patch -p1`.
On a patched copy at tt, wire = 1, the DCO run and the ratio walk at 1.1 × top (the part of the div bench
that feeds `errors`) gave errors = 16. The whole div bench was not run on the patched copy.
