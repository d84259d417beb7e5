# ref_buf and out_buf: first cut, what was run

Cells: the reference buffer (`ref_buf`) and the output buffer (`out_buf`). Bench: `bufs`
(`python3 benches/bufs.py`, a command bench). Every figure below was printed by
`signoff sim signoff/conrill.toml bufs --corner C --at wire=W` for C in tt, ss_hot, ff_cold and W in 1, 2,
on the cells as they stand; values printed twice are for the 0.3 Vpp sine, then the rail-to-rail square.

| figure | budget | tt w1 | tt w2 | ss_hot w1 | ss_hot w2 | ff_cold w1 | ff_cold w2 |
|---|---|---|---|---|---|---|---|
| ref_duty_pct (sine, square) | 45 to 55 | 49.93, 49.98 | 49.92, 49.97 | 49.82, 49.96 | 49.82, 49.95 | 50.17, 49.99 | 50.17, 49.98 |
| ref_push_ps_per_mv (sine, square) | <= 0.3 | 0.045, 0.023 | 0.050, 0.027 | 0.059, 0.035 | 0.066, 0.040 | 0.061, 0.015 | 0.064, 0.017 |
| ref_power_mw (sine, square) | <= 0.3 at tt | 0.098, 0.003 | 0.098, 0.003 | 0.077, 0.003 | 0.078, 0.003 | 0.148, 0.004 | 0.148, 0.004 |
| out_slew_pct (6 GHz) | <= 25 | 13.48 | 13.51 | 22.41 | 22.45 | 8.31 | 8.34 |
| out_runt | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| out_power_mw (6 GHz, 0.5 pF x cscale) | <= 4 at tt | 1.82 | 1.83 | 1.89 | 1.89 | 1.74 | 1.74 |
| out_duty_pct (no budget) | - | 51.27 | 51.31 | 52.03 | 52.17 | 50.72 | 50.71 |
| out_en_latency_cycles (no budget) | - | 2.88 | 2.89 | 2.98 | 2.99 | 2.82 | 2.82 |

Cost of one run: 112 devices (the larger of the two decks), 0.26 to 0.27 M Newton iterations,
19.4 to 20.8 M device evaluations, 76 to 133 s of wall time on the shared machine.

Checks run once on scratch decks, not in the bench (tt only unless said):
- The bench catches a missing retimer: with out_buf's gate fed straight from en (a scratch copy of the
  cell), `out_runt = 2` over the same eight en edges; the real cell gives 0.
- out_buf at 4 GHz and at 13 GHz (the band search's top) with the bench's en pattern: `out_runt = 0`
  at both; slew 9.0 % of the period at 4 GHz, 29 % at 13 GHz (no budget there; the enable comes only
  after lock); 3.8 mW at 13 GHz.
- ref_buf noise: `.noise` at the crossing point (the input at its mean), output noise at stage 1's output
  over its slope for the 0.3 Vpp sine: about 1.0 ps rms an edge (16 fins in stage 1: 1.2 ps). A linear
  estimate at one bias point, not a transient noise run; if white over the 125 MHz Nyquist band, about
  0.3 ps of it lies within a 10 MHz loop bandwidth, inside the architecture's 0.5 ps for the reference,
  ref_buf, retime_ff and out_buf together only if the others stay small. A rail-to-rail square in (50 ps edges) has
  about 60 times the slope.
- out_buf's input: 0.5 fF small-signal at mid-rail.

Not run: mismatch draws; supply ripple (the push figure is a DC change of vdd); out_buf's state before
the DCO clock has run three cycles with en low (undefined by design: the retimers are plain flops with no
reset, since an asynchronous reset could cut a pulse); metastability rates of the two retimers.

Design failures met: `bufs-ref-push.md` (the first cut's push), `bufs-op-singular.md` and
`bufs-square-settle.md` (faults of the bench).
