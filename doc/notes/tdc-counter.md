# tdc: the edge counter lost counts

Stage-1 words decoded against the ideal interval (tt, 24 cycles, no mismatch) were 10 steps (one ring
period) short in about one window of four: the counter missed an edge of ph0.

## 1. State buffers too weak for their load
- Symptom: ph0 swung only 0.12 to 0.57 V at the ring's 11 GHz with 1f*wire + 1.5 fF of logic load on each
  state bit; the counter then missed most edges.
- Cause: a 1-fin inverter cannot drive about 3 fF at 11 GHz.
- Fix: the logic's load taken as 0.5 fF (a flop input) beyond the 1f*wire net; the counter's input stage
  drives its own load. The buffers stay 1 fin so that each ring node sees little load (the step).

## 2. Bit 0 too slow, and a held phase left at a mid level
- Symptom: with full-swing ph0, bit 0 still lost a count in about one window of four, mostly at the first
  edges after the ring restarted; its output q0 rose 0 to 0.45 V in 60 ps, so the master took a stale qb.
  Before that fix also: a double toggle (187 ps fall, 193 ps rise) on the first edge after a restart.
- Cause: bit 0 of 1-fin devices drove its q port (1f*wire + 0.5 fF) and the next bit at a ring period of
  90 ps; and a ring held with node 0 part-way leaves ph0 at a mid level for the whole idle time, every
  gate of bit 0 half on.
- Fix: bit 0 of 2-fin devices with a 3-fin output, bit 1 of 2 fins; an input stage (ckb, p0) with a weak
  keeper that regenerates a mid-level ph0 to a rail, and p0 goes out as the state bit p1_0, so the counter
  and the logic read phase 0 from one node. After the fix: no lost count in 24 cycles (stage-1 error
  3.68 ps rms at a 9.31 ps step, the first difference of a uniform error: 9.31/sqrt(6) = 3.80 ps).

## 3. Open: the counter still loses most counts at ss_hot
- Symptom (ss_hot, draw1, 24 cycles, 2026-12-20): the position advanced 3 to 44 steps a window where the
  interval asked for 22 to 43 (12.6 ps step), with no pattern; the stage-1 fit is meaningless there
  (0.1 ps). At ff_cold the same run gave a 6.68 ps step and 4.2 ps rms stage-1 error (2.7 ps expected
  from the step alone, so some counts are lost there too); at tt 4.6 ps at an 8.85 ps step (3.6 expected).
- The lost counts are whole ring periods (the position falls short by 10, 20 or 30 steps, never
  over), so the counter, not the state bits, loses them.
- Waveforms at ss_hot without mismatch (6 windows): ph0 and ckb swing fully, bit 0 toggles on every
  rising p0, and the two low bits match the number of p0 edges in every window. So the loss needs the
  mismatch draw (or a window not in those six): cause not found yet.
- With draw1's alters (ss_hot, 14 windows of waveforms): bit 0 toggled once for every count, but fewer
  times than ph0 crossed mid-rail in 5 of 14 windows.
- Changed: the keeper from 60 nm to 150 nm, bit 0's devices from 2 to 3 fins. ss_hot, draw1, 24 cycles:
  stage-1 error 46 ps rms (was 78): still losing counts. tt, draw1, 24 cycles, after the change: stage 1
  3.89 ps rms at an 8.87 ps step (3.62 ps expected), MASH 8.35 ps; no loss seen at tt.
- Next: at ss_hot with draw1, find the windows that lose a count on waveforms of ph0, ckb, p0, q0, qb0,
  m0, s0 (is it an edge at the freeze, or a too-short ph0 pulse at restart?); then all three corners with
  both draws.
