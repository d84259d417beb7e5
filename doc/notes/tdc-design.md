# tdc: design of the 1-1 MASH gated-ring converter (what was built, what was run)

Block: analog/tdc.sp (parent) with leaves tdc_front, tdc_gro (twice), tdc_cnt, tdc_resid; decode
rtl/conrill_tdc_decode.sv; bench benches/tdc.py. All devices RVT (held nodes leak least: a 2-fin RVT off
device moves 0.5 fF by 33 mV in 5 ns at ss_hot, LVT 70 mV, SLVT 260 mV, measured on the first circuit).

## Sizes and why
- Ring (tdc_gro): five tristate inverters of 3 fins (2 gave 16.6 ps at ss_hot, wire = 2, over the 15 ps
  budget), enable inverter and transmission gate of 4 fins. State buffers: a clocked inverter on the
  ring node (2-fin input, 4-fin enables, enabled with the ring; with a 1-fin input the step was 5.99 ps at
  ff_cold, wire = 1, under the 6.25 ps that cal mode's 640 counts need, and it lost counts at ss_hot), a
  clocked keeper that holds its output while the ring is held (doc/notes/tdc-held-drift.md), a 4-fin
  inverter onto the outgoing net (doc/notes/tdc-wire2.md); phk = nk.
- Counter (tdc_cnt): 6 static master-slave toggle bits (transmission gates, clocked feedback), bit 0 of
  3 fins, bit 1 of 2; input inverter of 4 fins, bit 0 clocked by its own regenerated phase pc with a weak
  keeper, and p1_0 out through its own 4-fin buffer (doc/notes/tdc-counter.md, doc/notes/tdc-wire2.md).
- Front: pulse-set stop latch, start-timed reset, sign latch, cal toggle flop; en1 driver 3 then 8 fins.
  Window offsets 2 and 5 inverter delays (late and early divider) leave a step of about 12 ps in the
  transfer at zero.
- Residue: per-phase delayed compare (C1 about 70 to 80 ps measured on the first circuit, C2 about 145 ps
  after en1 falls), en2 driver 3 then 8 fins; not working yet (doc/notes/tdc-residue.md), so the decode
  reads stage 1 alone by default.
- Stage 2 has no counter: its window (C2 - C1 plus the residue) is under one ring period, so its state
  modulo 10 places it.

## Noise estimates (the bench's own spectrum: four 256-point Hann periodograms averaged, 8 log bands)
Uniform quantization error, 64 synthetic reads of 1,024 cycles (python, 2026-12-20):

| step | first order: in band, slope | second order: in band, slope |
|---|---|---|
| 6.3 ps | 0.076 ps, 20.2 +- 1.8 dB/dec | 0.017 ps, 39.5 +- 1.9 dB/dec |
| 9.7 ps | 0.119 ps, 20.1 +- 2.1 dB/dec | 0.027 ps, 39.3 +- 2.0 dB/dec |
| 13.0 ps | 0.161 ps, 20.0 +- 2.1 dB/dec | 0.036 ps, 39.3 +- 2.1 dB/dec |

The in-band row (1 ps) holds for stage 1 alone with a wide margin; the slope row (30 to 50 dB/dec) needs
the MASH, and the MASH needs the residue's direction-dependent error under about 1 ps
(doc/notes/tdc-residue.md).

## Cost
412 BSIM-CMG devices in the converter (front 88, two rings 74 each, counter 104, residue 72; the
bench's `devices` adds the drive's 8). Device evaluations a simulated cycle with a 10 ps largest step:
see the table below and doc/notes/tdc-full-run.md; four to seven times the architecture's 0.2 M.

## Runs made
Short reads of the bench (`CONRILL_TDC_SHORT=40 signoff sim signoff/conrill.toml tdc --corner C --at
wire=W`, 40 analysed cycles after 8 of warm-up, one segment, the point's named draw, 10 ps largest step,
2026-12-20, each from a clone of the branch at the commit named). stage1_err is the rms error of stage
1 alone over the 40 cycles; step / sqrt(6) is what a first-order quantizer that counts every edge gives
(a 40-cycle rms spreads about 11 %). No read of 1,024 cycles was run (doc/notes/tdc-full-run.md).

Present circuit (commit c59e30f; C2's loads 1.5 fF, the bench's residue-path figures), the same command
and settings, 2026-12-20 23:52 to 2026-12-21 00:33 (all but tt, wire = 1 from a clone of the branch at
that commit; two runs at a time on a shared machine):

| corner | wire | draw | step ps | stage1_err ps | mash_err ps | C1 rise / fall ps | held drift ps | settle ns | evals/cycle M | run's evals M | wall |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1 | draw1 | 8.757 | 4.85 | 12.18 | 68.4 / 61.5 | 0.259 | 0.803 | 1.228 | 58.9 | 5 min 37 s |
| ss_hot | 2 | draw4 | 14.644 | 8.45 | 27.94 | 141.0 / 125.7 | 0.396 | 0.979 | 0.892 | 42.8 | 3 min 47 s |
| ff_cold | 1 | draw5 | 6.723 | 4.79 | 9.84 | 47.8 / 43.3 | 0.125 | 0.715 | 1.867 (one run stopped and was repeated) | 89.6 | 11 min 41 s |
| ss_hot | 1 | draw3 | 12.278 | 5.67 | 17.76 | 111.2 / 100.6 | 0.274 | 0.887 | 0.985 | 47.3 | 5 min 40 s |
| tt | 2 | draw2 | 10.897 | 4.50 | 15.71 | 92.3 / 79.0 | 0.372 | 0.840 | 1.120 | 53.8 | 7 min 42 s |
| ff_cold | 2 | draw6 | 7.885 | 4.17 | 13.02 | 63.9 / 56.5 | 0.226 | 0.808 | 1.508 (one run stopped and was repeated) | 72.4 | 8 min 15 s |

Stage 1's figures at ss_hot, wire = 2 are those of commit 7be44d1; at tt, wire = 1 (5.12 to 4.85 ps)
and ff_cold, wire = 1 (4.01 to 4.79 ps, the same step) they moved by the numerical divergence of
doc/notes/tdc-step-agreement.md: the deck's time points moved with the residue block's change, which no
stage-1 device sees.

Before it (commit 7be44d1; clocked state buffers):

| corner | wire | draw | step ps | stage1_err ps | step/sqrt(6) | mash_err ps | settle ns | late | evals/cycle M | run's evals M |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1 | draw1 | 8.702 | 5.12 | 3.55 | 19.99 | 0.803 | 0 | 1.246 | 59.8 |
| tt | 2 | draw2 | 10.972 | 4.86 | 4.48 | 14.34 | 0.835 | 0 | 1.125 | 54.0 |
| ff_cold | 1 | draw5 | 6.723 | 4.01 | 2.74 | 6.56 | 0.715 | 0 | 2.087 (one run stopped at 66 ns and was repeated; 1.54 without it) | 100.2 |
| ss_hot | 1 | draw3 | 12.278 | 5.67 | 5.01 | 49.51 | 0.921 | 0 | 1.002 | 48.1 |
| ss_hot | 2 | draw4 | 14.644 | 8.45 | 5.98 | 19.94 | 0.978 | 0 | 0.904 | 43.4 |
| ff_cold | 2 | draw6 | 7.948 | 4.09 | 3.24 | 9.74 | 0.808 | 0 | 1.748 (one run stopped at 34 ns and was repeated; 1.43 without it) | 83.9 |

Before the clocked buffers (commit fbf59eb; plain 1-fin then 4-fin buffers, 0.06f*cscale node trim):

| corner | wire | draw | step ps | stage1_err ps | step/sqrt(6) | mash_err ps | settle ns | late | evals/cycle M | run's evals M |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1 | draw1 | 8.636 | 4.12 | 3.53 | 7.36 | 3.24 | 2 | 1.048 | 50.3 |
| ss_hot | 2 | draw4 | 13.821 | 22.90 (one window +9.5 steps) | 5.64 | 28.37 | 3.84 | 3 | 0.779 | 37.4 |
| ff_cold | 1 | draw5 | 6.517 | 2.70 | 2.66 | 10.05 | 3.43 | 1 | 1.391 (one run repeated) | 66.8 |

With the clocked buffers no window was off by a ring period at any point read (every window within 1.5
steps), the step stays within its budget (6.72 ps at ff_cold, wire = 1, against >= 6.25; 14.64 ps at
ss_hot, wire = 2, against <= 15), and settle is 0.72 to 0.98 ns with no late crossing. The stage-1
error is 0.44 to 0.60 of a step rms where a uniform quantizer gives 0.41 (0.41 to 0.48 on commit
fbf59eb): up to about 0.4 step rms more, not separated yet (a suspect: the enable nets now carry 40 fins
of gate on 4-fin drivers, so the ring and its buffers stop on a slower edge).
"late" counts word-bit crossings after 1.75 ns (doc/notes/tdc-held-drift.md); en1 and en2 never rose out
of their windows in any of these reads. At every point the MASH word reads worse than stage 1 alone.


## First circuit (commit e8e8f33; 1-fin state buffers, 2-fin ring), kept for the record
- tt, wire 1, draw1, 72 cycles, 10 ps largest step: 173,363 Newton iterations (2,408 a cycle), 57.2 M
  device evaluations at 330 devices.
- tt, wire 1: stage 1 alone 3.7 to 4.6 ps rms at a 8.85 to 9.31 ps fitted step over 24 to 64 cycles (with
  and without draw1); MASH 8.4 to 11.3 ps rms.
- Function, 16 cycles, no mismatch: div_rt 300 ps early read sgn = 1 and y = -33 to -35 steps (-304 to
  -322 ps); 400 ps and 250 ps late read +42 and +27 to +29; cal high: cal_steps = 434 twice (3,993 ps at
  9.2 ps, one 4 ns period within 0.2 %), 455 and 345 on the captures that met the ring running. Not
  repeated on the present circuit.
- ss_hot: the counter lost counts (doc/notes/tdc-counter.md, item 3); wire = 2: no count at all
  (doc/notes/tdc-wire2.md).
