# tdc: the pseudo-differential stage 1 with one-path last-edge detection (tried, not landed)

The residue path of the landed converter measures C1 from the last ring edge through two inverter chains
of different parity, so C1 depends on the edge's direction (doc/notes/tdc-residue.md). The architecture
names the fix: a pseudo-differential stage-1 ring read by XOR edge detection (the reference thesis,
chapter 5, section on the delay cell). It was built and run in scratch decks; it fixed the direction term
but not the MASH, for a cause found on the way: the ring does not stop when en1 falls. The converter in
`analog/` is unchanged; the bench prints the figures that show the cause (section 4).

## 1 The circuit tried

- Ring 1 (a new leaf, `tdc_gro_pd`, ports en ph0..ph4 pb0..pb4): two five-stage rings of tristate
  inverters, true n0..n4 and complement m0..m4, held in antiphase by a 1-fin cross-coupled pair in every
  stage that shares the stage's enable devices (so the coupling is cut with the ring, review P4). Input and
  enable devices of 5 fins; the enables from two matched 4-then-12-fin paths (transmission gate and
  inverter, then inverter). Both halves carry the same clocked state buffer (clocked inverter, keeper,
  4-fin inverter), so every node has the same load; ph = n (the words), pb = m (the residue block only).
- Residue block (`tdc_resid`, ports ph0..ph4 pb0..pb4 en1 en2): at every edge one of phk, pbk falls
  whatever the direction, so each of the ten phases has its own falling-edge detector: a chain of two
  4-fin inverters (phk -> dka -> dk) and a 4-fin branch (dka and dk in series) that pulls x low from the
  fall until the delayed copy falls. Both directions clear through the same fall-rise-fall chain. C2 from
  en1 through four 1-fin stages loaded by dummy gates. Parent: b1_0..b1_4 nets of 1f*wire; the bench sets
  the complement half's nodes by `.ic`.
- 565 devices with the drive (420 landed).

## 2 Failures met, in order, with cause and fix

Scratch decks outside the tree (working tree of 2026-12-21 04:40 to 06:14): "bench scratch" is the
bench's own deck and analysis (`deck()`, `run_segment()`, `main()` of benches/tdc.py) with 8 warm-up and
16 analysed cycles and the point's named draw; "ring deck" is tdc_gro_pd alone, free running, with the
loads of tdc.sp; "MASH deck" is ring 1, the residue block and ring 2 with en1 from a PWL through two
inverters, 40 windows of 150 to 650 ps, 1.2 ns apart, nominal devices, tt, wire = 1, chgtol 1e-17, 5 ps
largest step; its stage-1 count is unwrapped modulo 10 from the known window.

1. **Step over budget.** Ring deck, 3-fin stages: step 10.6 ps at tt, wire = 1, 17.2 ps at ss_hot,
   wire = 2 (budget 15), 8.06 ps at ff_cold, wire = 1. Cause: the coupling's fight and twice the buffers'
   load. Fix: input and enable devices of 5 fins: 9.17, 14.17 and 7.01 ps (ss_hot, wire = 1: 12.5;
   ff_cold, wire = 2: 7.77). The halves cross within 0.4 to 0.66 ps of each other at the three corners.
2. **en2 never rose.** Bench scratch, tt, wire = 1, draw1: stage 1 counted (step 8.95 ps, error 4.78 ps
   rms over 16 cycles) but en2 peaked at 0.18 V; 552 devices, 2.10 M device evaluations a cycle (50.5 M,
   457 s). Causes: (a) the first branches crossed the halves (phk with the delayed pbk); a ring held
   mid-edge left phk and pbk both high once their keepers resolved, and that branch held x low for good;
   (b) C2 was four 4-fin inverters, a window of about 20 ps that closed before C1. Fix: one detector per
   node (section 1), C2 of loaded 1-fin stages.
3. **The detector's pulse was shorter than a step.** The branch is on from the first inverter's output
   to the second's, so its pulse is one inverter delay: about 7 ps at tt with 4-fin stages, under the
   9.2 ps step, and x rose between edges. Dummy gates of 4 to 20 fins hardly changed it (an NMOS gate tied
   to vss adds little capacitance below its threshold). Fix tried: a longer second stage (4 fins, l = 60,
   100, 150 nm); 150 nm gave C1 of 46 ps at tt.
4. **Late edges from the keepers.** With the state buffers cut with the ring, an edge that the ring made
   as it stopped was left part-way in the buffer and resolved by its keeper, late and at a varying time:
   with the l = 100 nm stage the last ph crossing came 11 to 28 ps after en1 fell and C1 measured from it
   ranged 28 to 42 ps. Fix:
   the buffers cut two inverters after the ring (enbd, enad). MASH deck: stage-1 error 3.65 ps rms at a
   9.06 ps step (step / sqrt(6) = 3.70), and en2 rose 45.6 to 46.1 ps after the last crossing of either
   direction (one window of 15 read 43.4): the one path works.
5. **Stage 2 still did not follow stage 1's error.** MASH deck: en2's width against stage 1's residue
   (from the fitted stage-1 error) correlated 0.04 to 0.11, and its change from window to window against
   minus stage 1's error had a slope of 0.07 to 0.23 where the MASH needs 1 (the keeper of 2 fins or 1,
   alike). Cause: the ring does not stop when en1 falls. The last ph crossing came 22 to 35 ps after en1
   fell (the enable path's and the buffer's delays included; not separated): the charge left between each stage's
   enable devices and its input devices carries the ring on, slowing, so the time from the last edge no
   longer measures the held phase (review L3 saw the slow last edges on the landed ring). The test of it:
   the enable devices next to the output, nothing else changed. MASH deck: correlation 0.71 and slope 0.77 (window to window 0.64);
   the rms of stage 1's error plus en2's change fell to 4.20 ps against 5.49 ps for stage 1 alone (step
   11.19 ps). That ring is slower: 11.19 ps at tt, 18.78 ps at ss_hot, wire = 2 (budget 15), 8.46 ps at
   ff_cold, wire = 1.
6. **Under mismatch the tracking did not hold.** Bench scratch of that last circuit (565 devices):

| point | draw | step ps | stage-1 err ps | MASH err ps | C1 rise / fall ps | en2 - residue ps | resid_gain | resid_track ps | stop spread ps | held drift ps | settle ns | M evals / cycle | wall |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt, w1 | draw1 | 11.18 | 5.21 | 11.24 | 70.7 / 67.9 | 4.33 | -0.10 | 6.88 | 4.34 | 0.195 | 0.768 | 1.83 | 284 s |
| ss_hot, w2 | draw4 | 17.92 | 7.71 | 20.84 | 107.8 / 120.8 | 10.65 | 1.19 | 5.13 | 6.48 | 0.579 | 0.898 | 1.31 | 211 s |

   (resid_gain, resid_track_ps and stop_spread_ps read afterwards from the runs' written waveforms with
   the bench's present functions; 15 window pairs each.) The step is over budget at ss_hot, wire = 2, the
   direction term measured against the ring node is 2.8 and -13.0 ps, and stage 2 follows stage 1's error
   at one point and not at the other. Not separated: the l = 150 nm stage's slow fall at ss_hot, and what
   the mismatch draw does to the ten detectors.

7. **The landed ring with its enable devices next to the output** (both rings, nothing else changed;
   bench scratch, tt, wire = 1, draw1, 16 cycles, 420 devices, 1.21 M device evaluations a cycle, 209 s):
   stop_spread_ps 3.89 against step / sqrt(12) = 3.43 (4.54 against 2.51 as landed, 40 cycles), so the
   ring now stops at once; the step grew to 11.87 ps (8.68); C1 by direction -8.4 ps, resid_gain 0.20,
   resid_track_ps 7.03, MASH word 5.04 ps rms against stage 1's 4.72. With a hard stop the two-parity
   detection's direction term is what is left: both fixes are needed together.

## 3 Why it was not landed

It does not yet give a second order, the ring misses the step budget at ss_hot, wire = 2, and it costs
1.3 to 1.8 M device evaluations a cycle against 0.9 to 1.2 for the landed ring at the same points, a
third more devices in every deck that holds the converter (model, lock, loop). The decode stays at
SECOND_ORDER = 0.

## 4 What the bench now prints for it

An ideal MASH's full-band error is 0.71 step rms against 0.41 for stage 1 alone (the second difference
of a uniform error): mash_err_ps above stage1_err_ps is expected and shows nothing. What shows whether
stage 2 measures stage 1's error, with no last edge to define, is resid_gain (the slope of en2's width,
window to window, against minus stage 1's error; 1 is right), resid_track_ps (what is left) and
stop_spread_ps (the rms place of the last ring crossing after en1 falls: step / sqrt(12) for a ring that
stops at once). benches/tdc.py, function `tracking_figures`.

On the landed converter (`signoff sim signoff/conrill.toml tdc --corner C --at wire=W`, 40 analysed
cycles, the point's named draw, commit 2769ef8, whose circuit is the landed one; at tt and ss_hot the
other figures are those of the reads at the end of doc/notes/tdc-front-reset.md to the last digit):

| point | draw | step ps | resid_gain | resid_track_ps | stop_spread_ps | step / sqrt(12) | C1 by direction ps | M evals | wall |
|---|---|---|---|---|---|---|---|---|---|
| tt, w1 | draw1 | 8.679 | 0.642 | 9.87 | 4.54 | 2.51 | 6.93 | 59.01 | 7 min 33 s |
| ss_hot, w2 | draw4 | 14.644 | 0.839 | 22.78 | 8.53 | 4.23 | 13.76 | 42.79 | 5 min 29 s |
| ff_cold, w1 | draw5 | 6.751 | 1.054 | 3.89 | 2.81 | 1.95 | 4.31 | 75.99 | 8 min 31 s |

At ff_cold, wire = 1 (working tree of 06:07, the code of commit 2769ef8) stage 2 follows (MASH word
6.50 ps rms, against 0.71 step = 4.79 ps for an ideal second order and stage 1's 4.24 ps): there the
direction term and the run-on are smallest.

The landed ring's last crossing spreads over 1.4 to 2 times what a ring that stops at once gives: it
runs on after en1 falls too, so a one-path detection alone will not give it a second order.

## 5 Next, in order

1. A hard stop: the enable devices next to the output (it made stage 2 follow in the MASH deck, item 5,
   and brought stop_spread_ps to step / sqrt(12) on the landed ring, item 7), with the pseudo-differential
   ring brought back under 15 ps at ss_hot, wire = 2 (wider stages or fewer buffer loads on the
   complement half) and still over 6.25 ps at ff_cold, wire = 1.
2. resid_gain within a few per cent of 1 at the six points with their draws, then C1 by direction
   against the buffered phases.
3. Then the decode's SECOND_ORDER = 1 (the bench's MASH word is bit-exact to it: tests/test_rtl_tdc_decode.py
   checks both orders against the bench's decode), and the 1,024-cycle read for the slope.
