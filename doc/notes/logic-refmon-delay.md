# Design failure: the reference monitor took three periods

**Seen.** First version of the monitor: ckl's toggle through a two-flop synchroniser in the div_rt
domain, and a lost reference called after two divider periods in a row without a change. In the logic
bench's lost-reference case OUT_EN fell 12 ns after the first missing reference edge, against the
architecture's two periods.

**Cause.** The two synchroniser flops and the registered miss count each add a divider period to the
two that the rule waits for.

**Fix.** The toggle is sampled by one flop and compared as it is sampled, and one divider period
without a reference edge is enough. That is safe only where no sample can meet a toggle and no period
can hold two ckl edges, which is why the monitor is armed only in lock with |φ| ≤ 0.5 UI
(logic-refmon-false-loss.md). OUT_EN now falls at the first divider edge after the missing ckl edge,
about 4.4 ns after the missing reference edge.
