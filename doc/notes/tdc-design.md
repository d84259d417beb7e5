# tdc: first-cut design of the 1-1 MASH gated-ring converter (what was built, what was run)

Block: analog/tdc.sp (parent) with leaves tdc_front, tdc_gro (twice), tdc_cnt, tdc_resid; decode
rtl/conrill_tdc_decode.sv; bench benches/tdc.py. All devices RVT (held nodes leak least: a 2-fin RVT off
device moves 0.5 fF by 33 mV in 5 ns at ss_hot, LVT 70 mV, SLVT 260 mV, measured).

## Sizes and why
- Ring (tdc_gro): five tristate inverters, 2 fins each device, state buffers 1 fin. Step 9.3 ps tt,
  12.8 ps ss_hot, 7.0 ps ff_cold (ring alone with 1 fF on each buffer). The step is bounded from below by
  cal mode (a whole 4 ns reference period must stay under the 640 steps of a 6-bit counter: >= 6.25 ps at
  ff_cold) and from above by the budget (<= 15 ps at ss_hot). In the converter (with its loads) the
  fitted step was 9.1 to 9.3 ps at tt.
- Counter (tdc_cnt): 6 static master-slave toggle bits (transmission gates, clocked feedback), bits 0-1 of
  2 fins, a regenerating input stage whose output is also the state bit p1_0 (doc/notes/tdc-counter.md).
- Front: pulse-set stop latch, start-timed reset, sign latch, cal toggle flop; window offsets 2 and 5
  inverter delays (late and early divider) leave a step of about 12 ps in the transfer at zero.
- Residue: per-phase delayed compare (C1 about 70 to 80 ps measured, C2 about 145 ps after en1 falls);
  not working yet (doc/notes/tdc-residue.md).
- Stage 2 has no counter: its window (C2 - C1 plus the residue) is 5 to 8 steps, under one ring period,
  so its state modulo 10 places it (measured y2 values 3 to 8).

## Noise estimates (the bench's own spectrum: Hann window, 1,024 cycles, 8 log bands 5-50 MHz)
Uniform error of step 9.3 ps, 64 synthetic runs: first order (stage 1 alone) 0.108 ps in band and
19.8 dB/dec; second order (ideal MASH) 0.020 ps and 39.9 dB/dec. The in-band row (1 ps) holds for stage 1
alone with a wide margin; the slope row (30 to 50 dB/dec) needs the MASH, and it needs the residue's
direction-dependent error under about 1 ps (doc/notes/tdc-residue.md).

## Cost
330 BSIM-CMG devices (front 88, two rings 34 each, counter 102 with its input stage, residue 72).
Measured, tt, draw1, 72 cycles, 10 ps largest step: 173,363 Newton iterations (2,408 a cycle), 57.2 M
device evaluations, 251 s. Scaled to a draw of 1,032 cycles: about 820 M device evaluations (5.5 times the
150 M budget) and about 60 min here; the bench's two draws about 2 h a corner and wire load.
Where the points go (one cycle, tt): ring 1 running (150 to 650 ps) about 80 % of the accepted points,
each start and stop edge of the front 30 to 45 points.

## Runs made (all tt, wire 1, through the bench's own functions in a harness, not through signoff)
- 64 analysed cycles (+8), draw1, 10 ps step (before the ss_hot counter fix): stage 1 alone 4.58 ps rms at an 8.85 ps fitted step;
  MASH decode 10.5 ps rms (step 8.80 ps); settle 1.16 ns; power 0.0197 mW. Too short for the bench's
  spectral figures (no 1,024-cycle run finished in the time).
- 36 cycles, draw1, 20 ps step (stopped at 179.6 ns): stage 1 4.28 ps rms (8.87 ps step), MASH 8.79 ps,
  settle 0.96 ns.
- 24 to 32 cycles, no mismatch: stage 1 3.68 to 4.23 ps rms (9.19 to 9.31 ps step), MASH 10.4 to 11.3 ps.
- Function, 16 cycles, no mismatch: div_rt 300 ps early read sgn = 1 and y = -33 to -35 steps (-304 to
  -322 ps); 400 ps and 250 ps late read +42 and +27 to +29; cal high: cal_steps = 434 twice (3,993 ps at
  9.2 ps, one 4 ns period within 0.2 %), 455 and 345 on the captures that met the ring running.
- The RTL decode (iverilog) equals the bench's Python decode on 298 random raw words (y and cal_steps).
- signoff sim ... tdc --corner tt --at wire=1 was started to check the set-up (deck written with 330
  alters, ngspice running) and stopped after 45 s: it needs about 2 h.
- ss_hot, draw1, 24 cycles: the counter loses counts (doc/notes/tdc-counter.md, item 3): stage-1 error
  78 ps rms, then 46 ps after a first fix; settle 0.92 to 1.07 ns, power 0.0130 to 0.0133 mW.
- tt, draw1, 24 cycles, after that fix: stage 1 3.89 ps rms (8.87 ps step), MASH 8.35 ps, settle 1.19 ns,
  power 0.0196 mW.
- ff_cold, draw1, 24 cycles (before that fix): stage 1 4.20 ps rms at a 6.68 ps step, MASH 8.87 ps; settle 0.82 ns, power
  0.0301 mW; cal mode's 4 ns period is 599 steps of 6.68 ps (under the counter's 640).
- Not run: wire = 2, draw2, any 1,024-cycle run.
