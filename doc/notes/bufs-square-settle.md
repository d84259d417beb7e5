# bufs bench: false push of 40 ps/mV with the square in at ff_cold

**Seen.** `ref_push_ps_per_mv = 39.97` for the rail-to-rail square in at ff_cold
(`signoff sim signoff/conrill.toml bufs --corner ff_cold --at wire=1`), against 0.02 at tt.

**Cause.** Two faults of the bench, not of the cell. (1) The square was a `pulse` source starting at 0 V,
so the operating point charged the coupling capacitor for a 0 V input; with the square's mean at vdd/2 it
then settled with R1 C1 = 64 to 120 ns (no Miller help: the first stage is switched hard by a square),
and the output edges drifted by about 1.5 ps a cycle over the measured cycles. (2) At ff_cold the output's
rising edge came 8 ps before the input's mid crossing; the bench paired each input edge with the next
output edge, so one copy picked the following cycle's edge.

**Fix.** The square is a PWL that starts at its mean (vdd/2), so the operating point is the steady state's;
edges are paired with the nearest output edge of the same direction, and the bench stops if that edge is
more than a quarter period away.
