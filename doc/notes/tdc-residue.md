# tdc: the residue path does not measure stage 1's error (the MASH is not working yet)

Status: stage 1 works (first-order shaped); stage 2 adds error instead of cancelling stage 1's. The decode
(rtl/conrill_tdc_decode.sv) therefore reads stage 1 alone by default (parameter SECOND_ORDER = 0; 1 keeps
the MASH equation y = +-(y1 + (1 - z^-1) y2)); the bench decodes both and prints the MASH word's figures
as mash_*. The figures below (first circuit, before the tapered buffers) come from the same runs' words.

## What was measured (tt, wire 1, no mismatch unless said; ideal ref and div_rt, interval of benches/tdc.py)
- Stage 1 alone (y1 = P1[n] - P1[n-1]): least-squares step 9.2 to 9.3 ps, error 3.7 to 4.2 ps rms over 24
  to 32 cycles, as a first difference of a uniform error predicts (step / sqrt(6) = 3.8 ps).
- MASH (y1 + y2[n] - y2[n-1]): 10.4 to 11.3 ps rms over the same cycles. With y2's weight fitted freely
  the fit gives it 1.9 ps a count instead of the 9.2 ps step: y2 carries almost none of stage 1's error.
- en2's width against the true residue (waveforms of 15 to 23 windows, run of 2026-12-20):
  - en2 rises C1 after the last ring edge, and C1 depends on that edge's direction: about 80 ps when the
    ring node rose (ph fell; cleared through ck and the loaded dk), about 70 ps when it fell (ph rose;
    cleared through ck, dk and ek). The 10 ps difference (one step) alternates with the parity of the
    ring's position and swamps the residue (range 9.5 ps).
  - en2 falls C2 = 145 ps after en1 falls, the same in every window (as designed).
  - In 2 of 23 windows the last ring edge came 17 and 28 ps before en1 fell, with the edge before it
    17 and 28 ps earlier still: the ring was slow just before it stopped (not explained yet).
  - Before the enable split in tdc_gro (NMOS enables on en, PMOS enables on en through an inverter) the
    last ph edge came 6 to 32 ps after en1 fell, and two ph crossings 0.5 to 2 ps apart were common: the
    pull-up halves ran about one inverter delay longer than the pull-down halves.

## Causes found, and what was changed
1. Gating skew inside the ring: fixed by driving the NMOS enables through an always-on transmission gate
   (delay matched to the PMOS enables' inverter). The MASH error stayed at 11.3 ps after this fix.
2. Direction-dependent C1: ek was given the same 1 fF load as dk (it was a fast 2-fin inverter) to even
   the two clearing paths. Run after it: MASH 10.4 ps rms, stage 1 4.0 ps (24 cycles); C1 by direction
   was not measured again.

## What the residue path still needs
- C1 equal for both directions of the last edge to about 1 ps. Estimate with the bench's own spectrum
  (Hann window, 8 log bands), ideal (1 - z^-1)^2 of a uniform 9.3 ps error plus a first difference of
  +-d/2 alternating at random, 64 runs of 1,024: d = 0 gives 39.9 dB/dec and 0.020 ps in band; 0.5 ps
  38.3 and 0.023; 1 ps 35.1 and 0.030; 2 ps 30.5 and 0.045; 5 ps 23.5 and 0.105. A first difference alone
  (stage 1 only) gives 19.8 dB/dec and 0.108 ps. Two inverter chains of one parity cannot do it: a falling ph and a rising ph
  reach a falling gate through paths one inverter apart. Candidates: a pseudo-differential ring 1 (each
  phase with its true complement, crossing together, both chains alike), as the thesis chapter on the
  1-1 MASH gated-ring converter uses (section on the delay cell); or a digital correction of the
  alternating term from the parity of P1 (the decode knows it), learned in cal mode.
- The ring's slow last edges (two windows in 23) explained, and the held mid-level node of the
  pending stage shown not to move the ph crossing after en1 falls.
- A check that y2 tracks en2's width (stage 2 alone), which was not separated from the residue error.
- Then the second-order slope, and the in-band error under mismatch, at every corner.

## After the tapered buffers (2026-12-20, short reads of 40 cycles; doc/notes/tdc-design.md)
The MASH word still reads worse than stage 1 alone at every point tried (mash_err_ps against
stage1_err_ps in the table of doc/notes/tdc-design.md). Nothing of the residue path was changed beyond
the en2 driver (3 then 8 fins) and the dummy loads (8 fins, matching the counter's new input); the
pseudo-differential ring with XOR edge detection (review L3) was not started.

## The bench's residue-path figures, and stage 2's window past one ring period at tt (2026-12-20, late)
The bench now writes ring 1's nodes beside the words and prints C1 by the direction of the last edge,
stage 2 alone against en2's width, en2's width against the true residue, and the held-phase drift (no
extra simulation; benches/tdc.py, figures c1_*, stage2_*, en2_resid_err_ps, held_drift_*).

**Seen.** Scratch reads through the bench's deck (8 warm-up and 16 analysed cycles, the point's draw,
the bench's step setting, working tree of 23:35 to 23:47):

| point | circuit | C1 rise / fall ps | C1 dir ps | en2 width ps | stage-2 count | stage2 step ps | en2 - residue rms ps | MASH err ps | stage-1 err ps |
|---|---|---|---|---|---|---|---|---|---|
| tt, w1 | C2 loads 2 fF | 71.6 / 62.6 | 9.1 | 60 to 85 | 6 to 9, one 0 (wrapped) | -0.5 (wrap) | 4.8 | 15.95 | 3.54 |
| ss_hot, w2 | C2 loads 2 fF | 141.6 / 124.1 | 17.5 | 82 to 128 | 6 to 8 | 14.6 | 10.3 | 19.65 | 6.64 |
| tt, w1 | C2 loads 1 fF, ek loads 0.5 fF | 69.4 / 60.7 | 8.7 | 19 to 47 | 0 to 5 | 8.8 | 5.9 | 10.93 | 3.54 |
| ss_hot, w2 | C2 loads 1 fF, ek loads 0.5 fF | 139.5 / 123.0 | 16.5 | none in 6 of 16 cycles | 0 to 4 | 7.2 | 13.7 | 24.51 | 6.64 |
| tt, w1 | C2 loads 1.5 fF | 69.9 / 62.5 | 7.4 | 41 to 67 | 4 to 7 | 6.8 | 6.2 | 8.20 | 3.42 |

"Rise" is a last edge where ring 1's node rose (its phase then clears through ek, three inverters),
"fall" one where it fell (through dk, two).

**Cause.**
1. At tt, wire = 1, stage 2's window (C2 - C1 plus the residue, 60 to 85 ps) reached one period of its
   ring (10 steps of 8.7 ps): its count wrapped modulo 10 (a window of 85 ps read 0), which the decode
   cannot see. C1 (1-fin chains with 1 fF loads) grows more from tt to ss_hot, wire = 2 (x 2.0) than
   the ring's step (x 1.7), so a window in range at ss_hot is too long at tt.
2. C1 by direction: the three-inverter path (node rose) is 7 to 9 ps slower than the two-inverter one at
   tt and 16.5 to 17.5 ps at ss_hot, wire = 2; halving ek's load moved it by 0.4 and 1 ps only, so ek's
   load is not what sets it (not found yet). The architecture asks for 1 ps.

**Fix.** C2's two loads from 2 fF to 1.5 fF (1 fF left no window at all in 6 of 16 cycles at ss_hot,
wire = 2); ek's loads kept at 1 fF. The direction term stays: the second order stays off (decode
SECOND_ORDER = 0). The one-path detection (pseudo-differential ring 1 with XOR edge detection) was not
started in this session.

The bench at the six points after the fix (40 cycles, commit c59e30f; doc/notes/tdc-design.md, section
"Runs made"): C1 by direction 6.9 ps (tt, w1), 13.3 (tt, w2), 10.6 (ss_hot, w1), 15.3 (ss_hot, w2), 4.5
(ff_cold, w1), 7.4 (ff_cold, w2); en2's width against the true residue 7.3, 7.9, 7.9, 14.6, 3.0, 4.9 ps
rms; MASH word 12.2, 15.7, 17.8, 27.9, 9.8, 13.0 ps rms against stage 1's 4.2 to 8.5. The direction term
grows with the chains' delay (slow corner, doubled wire); stage 2 now counts inside one ring period at
every point (stage2_step_ps 3.8 to 11.0).

## The one-path detection, tried (2026-12-21)
The pseudo-differential stage 1 with a falling-edge detector on every true and complement phase made C1
the same for both directions (45.6 to 46.1 ps at tt, nominal devices), but stage 2 still did not follow
stage 1's error: the ring runs on after en1 falls. Not landed; doc/notes/tdc-second-order.md.
