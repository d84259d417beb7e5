# tdc: transient runs that stopped on "timestep too small", and a step control that saw nothing

Met while building the converter bench (benches/tdc.py), at tt, ngspice-45 with the kit's BSIM-CMG (OSDI).

## 1. The default charge tolerance leaves the step uncontrolled
- Symptom: a plain 5-stage kit ring with 0.15 fF nodes ran at a period that changed with the maximum step
  (50.0 ps at tmax 5 ps, 45.2 at 2 ps, 44.8 at 1 ps) and stopped with "timestep too small" at tmax 20 ps.
- Cause: ngspice's truncation-error test uses max(reltol * |q|, chgtol) with chgtol = 1e-14 C; a 0.15 fF node
  at 0.7 V holds 1e-16 C, so the test never limits the step: steps of 10 ps across 5 ps edges.
- Fix: `.option chgtol=1e-17` (1e-18 is closer still: the ring period moved 0.4 % from 1e-18 to 1e-17, the
  cost fell 44 %). Checked: period 44.74 ps at chgtol 1e-18 against 44.79 ps at a fixed 1 ps step.

## 2. "Timestep too small" at a source breakpoint after long steps
- Symptom: decks with gated rings stopped at a PWL/PULSE corner of ref or div_rt, the step cut down to
  1e-21 s, "trouble with node" naming an inverter output near the source (r1 of the front, enb of a ring).
  Reduced to two kit inverters driven by an ideal PULSE: the run stops at the 15th to 20th rising edge with
  tmax 1 ns, 500 ps, 200 ps and 50 ps, with trap, with xmu 0.01 (almost backward Euler), with gear, with
  KLU, with a 50 ohm to 1 kohm source resistance, with abstol 1e-9 or vntol 1e-4; it runs with tmax 100 ps
  (that small case) and 20 ps (the whole converter; 25 ps and 30 ps failed there).
- Cause: not found. It is not trap ringing (backward Euler fails too) and not a step too long for the
  edge (the step is cut to nothing and still fails): the point reached by a long step onto the breakpoint
  is one from which Newton does not converge at any step, which points at the device model's state after
  a long step (the OSDI model's limiting or its stored state), not at the circuit.
- Fix used: the largest step is 10 ps in the converter bench (tran ... 0 10p), trap with xmu 0.4 (pure
  trap also met the failure with floating held-ring nodes), rshunt 1e12 (held nodes), uic with the rings'
  nodes set by .ic (the operating point with held rings does not converge: the held nodes have no unique
  DC value). 20 ps ran 72 cycles without mismatch, then stopped a draw1 run at 179.6 ns ("trouble with
  node x1.en1"); 10 ps ran 72 cycles of draw1 (2,408 Newton iterations a cycle, against about 1,900 at
  20 ps). Not shown: that 10 ps holds for 1,032 cycles, two draws, three corners. A smooth behavioural
  source (tanh of a sine, no breakpoints) failed at 1.1 ns in the two-inverter case, so the breakpoints
  are not the cause either.
- Not done: a report to ngspice with the two-inverter deck (kept at /tmp only; rebuild it from this note).

## 3. `.option interp` wrote wrong values in the long steps of the idle spans
- Symptom: with a 200 ps largest step, the words and en1 written through `interp` (25 ps grid) showed en1
  high and word bits toggling 1.2 to 3.9 ns after ref, en1 at -13.9 V at one grid point, and a positive
  mean supply current (the converter returning 0.23 mW); the same deck without `interp` (tt, wire = 2,
  draw2, 12 cycles, 2026-12-20) took the same 21,456 Newton iterations and showed none of it.
- Cause: the values that `interp` puts on the output grid between two far-apart time points; the solution
  itself is the same (same iteration count, same words at the capture instants in all nine cycles).
- Fix: no `interp`; the bench writes every time point and interpolates the words at the capture
  instants itself. The 10 ps largest step of the first bench kept the grid close to the time points, so
  its words at the capture instants were good; its settle figure read the same output.

## 4. "Timestep too small" at the drive's nodes, and the retry
- Symptom: with ref and div_rt driven through kit inverters (1 kohm, 2 fF, two inverters), decks with a
  200 ps largest step stopped within 1 to 12 cycles at 4 of 6 points tried, "trouble with node" ri,
  di, rb, ref or x1.xfront.r2/r3, at tt, ss_hot and ff_cold, with or without the mismatch alters, with
  LVT or RVT drive inverters, with xmu 0.4 or 0.5, with vntol 1e-7, with chgtol 1e-16 and trtol 14.
  A 20 ps largest step stopped at ff_cold, wire = 1 too (three tries). The same drive alone in a small
  deck (two inverters, 100 cycles, 200 ps and 20 ps, LVT and RVT, xmu 0.4 and 0.5) never stopped, and
  a two-inverter deck stopped at 113 ns with xmu 0.4 and ran with 0.3, 0.45 and 0.5: which setting stops
  is not predictable.
- Cause: not found (see part 2).
- Fix used: the bench keeps the largest step at 10 ps with xmu 0.4 (the first bench's setting), and a
  run that stops on "timestep too small" is run again with xmu 0.5, then with a 5 ps largest step; the
  bench prints `segments_rerun` and counts the stopped runs' iterations in its cost. The long idle steps
  that the architecture's cost budget needs are not in use: with 200 ps the cost a cycle fell only 25 %
  (first circuit, tt, wire = 2, draw1, 40 cycles: 65,336 against 87,066 Newton iterations), and the runs
  with the drive did not finish. In the session's 40-cycle reads at 10 ps, two of six points repeated
  their run once (ff_cold, both wire loads; doc/notes/tdc-design.md).
