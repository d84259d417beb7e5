# tdc: the edge counter lost counts

Stage-1 words decoded against the ideal interval (tt, 24 cycles, no mismatch) were 10 steps (one ring
period) short in about one window of four: the counter missed an edge of ph0.

## 1. State buffers too weak for their load
- Symptom: ph0 swung only 0.12 to 0.57 V at the ring's 11 GHz with 1f*wire + 1.5 fF of logic load on each
  state bit; the counter then missed most edges.
- Cause: a 1-fin inverter cannot drive about 3 fF at 11 GHz.
- Fix then: the logic's load taken as 0.5 fF (a flop input) beyond the 1f*wire net; the counter's input
  stage drives its own load; the buffers stayed 1 fin. That was not enough at wire = 2 and ss_hot: the
  buffers are now tapered to 4 fins (doc/notes/tdc-wire2.md).

## 2. Bit 0 too slow, and a held phase left at a mid level
- Symptom: with full-swing ph0, bit 0 still lost a count in about one window of four, mostly at the first
  edges after the ring restarted; its output q0 rose 0 to 0.45 V in 60 ps, so the master took a stale qb.
  Before that fix also: a double toggle (187 ps fall, 193 ps rise) on the first edge after a restart.
- Cause: bit 0 of 1-fin devices drove its q port (1f*wire + 0.5 fF) and the next bit at a ring period of
  90 ps; and a ring held with node 0 part-way leaves ph0 at a mid level for the whole idle time, every
  gate of bit 0 half on.
- Fix: bit 0 of 2-fin devices with a 3-fin output, bit 1 of 2 fins; an input stage (ckb, p0) with a weak
  keeper that regenerates a mid-level ph0 to a rail, and p0 goes out as the state bit p1_0, so the counter
  and the logic read phase 0 from one node (p0 now goes out through its own buffer: doc/notes/tdc-wire2.md). After the fix: no lost count in 24 cycles (stage-1 error
  3.68 ps rms at a 9.31 ps step, the first difference of a uniform error: 9.31/sqrt(6) = 3.80 ps).

## 3. The counter lost most counts at ss_hot
- Symptom (ss_hot, draw1, 24 cycles, 2026-12-20, first circuit): the position advanced 3 to 44 steps a
  window where the interval asked for 22 to 43 (12.6 ps step); whole ring periods were lost (the position
  fell short by 10, 20 or 30 steps, never over). Waveforms without mismatch showed no loss; with draw1's
  alters bit 0 toggled fewer times than ph0 crossed mid-rail in 5 of 14 windows. A wider keeper (150 nm)
  and a 3-fin bit 0 took the stage-1 error from 78 to 46 ps rms, still losing counts.
- Cause: not isolated on waveforms. The same weak drive as at wire = 2 (doc/notes/tdc-wire2.md) fits
  it: ph0 came from a 1-fin buffer loaded by the outgoing net and the counter's input, and the slow
  corner with a mismatch draw is where its swing and edge are worst.
- Fix: the tapered state buffers and the counter's own output buffer (doc/notes/tdc-wire2.md). After
  it, stage 1 counted every edge at ss_hot: see doc/notes/tdc-design.md, section "Runs made".
