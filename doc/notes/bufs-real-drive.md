# bufs bench: a real clock drive took the bench over its budget

**Seen.** The review asked for out_buf's clock to come from a real upstream stage, not from an ideal
pulse. So ckv now comes from an ideal 6 GHz pulse behind 1 kohm through two kit inverters of the DCO
tap's sizes (24 and 48 fins, SLVT, on their own supply). en comes the same way through a logic flop's
output stage (1 and 2 fins). With the first of these, the bufs bench at tt, wire = 1 cost 20.73 M device
evaluations (ref deck 131,484 Newton iterations x 48 devices; out deck 120,124 x 120). The architecture's
budget is 20 M. The figures stayed where they were: out_slew 13.48 %, out_runt 0, out_power 1.82 mW,
en latency 2.92 cycles (2.88 with the ideal pulse).

**Cause.** The out deck runs at a 0.5 ps largest step, and the eight enable edges came 14 DCO cycles
apart. The chain's eight devices and its fast internal edges added Newton iterations to the run.

**Fix.** The enable edges come 12 DCO cycles apart. That still leaves at least seven pulses in each
enabled span after the 2 to 3 cycle latency, and the bench stops if fewer come. The reference deck
times cycles 3 to 7 (it timed 3 to 8). The runs after the fix are in doc/notes/sim-cost.md.

**After the fix.** The bench ran at all six points, with the same command on a copy of the working tree
of 2026-12-20 17:20. Every bufs row was met:

| corner, wire | ref duty % | ref push ps/mV | ref power mW | out slew % | runts | out power mW | en latency cycles | M evaluations |
|---|---|---|---|---|---|---|---|---|
| tt, 1 | 49.87-49.97 | 0.045 | 0.098 | 13.48 | 0 | 1.82 | 2.92 | 18.8 |
| tt, 2 | 49.87-49.97 | 0.050 | 0.098 | 13.51 | 0 | 1.83 | 2.93 | 18.8 |
| ss_hot, 1 | 49.79-49.96 | 0.059 | 0.077 | 22.41 | 0 | 1.89 | 3.02 | 19.1 |
| ss_hot, 2 | 49.78-49.95 | 0.066 | 0.078 | 22.45 | 0 | 1.89 | 3.57 | 19.1 |
| ff_cold, 1 | 49.98-50.09 | 0.059 | 0.148 | 8.32 | 0 | 1.74 | 2.85 | 18.2 |
| ff_cold, 2 | 49.98-50.09 | 0.062 | 0.148 | 8.34 | 0 | 1.74 | 2.86 | 18.3 |

The en latency at ss_hot, wire = 2 is 3.57 cycles; with the ideal pulse it was 2.99. One of the fixed
enable phases now lands on the far side of a sampling edge, since the two drives' delays differ.
out_buf's header still says 2 to 3 cycles. There is no budget on this figure.
