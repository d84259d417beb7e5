# Design failure: the trim pick's deck stopped at enb in the power-up at tt

**Seen.** The first run of `benches/lib/dcotrim.py` from a bench (a hand-run script on this working tree,
21 December, tt, wire 1, trim 4, the header and netlist that signoff writes) stopped at 1.06 ns on
"timestep too small" at node `xd.xhdr.enb`, so no trim could be picked and the lock and model benches
would have stopped at their first step.

**Cause.** The deck's largest step was a fiftieth of a period at its frequency guess, 2 GHz (the slowest
corner's trim 0), so 10 ps at every trim. The DCO decks that run clean take 2.5 to 3.4 ps through the same
100 ps power-up (the dco bench, benches/loop.py); `dcobias` notes a 20 ps step stopping at enb at ff_cold.
The same step gave trim 7 (7.9 GHz at tt, 11.2 GHz at ff_cold) 9 to 13 points a period, against the
kit note's 50 for a frequency.

**Fix.** The step is a fiftieth of the trim's fastest expected period: trim 0 at 4.2 GHz (ff_cold's
4.03 GHz) times the trim's nominal ratio (RATIO, tt at Rr 5k), so 4.8 ps at trim 0 and 1.8 ps at trim 7.
The run's end is sized from the slowest guess times the same ratio.

**Result.** The same script then read trim 4 at 5.124 GHz (2.90 M evaluations with its filter settling
runs) and trim 6 at 7.014 GHz (3.52 M). In the lock bench at tt, wire 1 (`signoff sim signoff/conrill.toml
lock --corner tt --at wire=1`) the pick read trims 4, 6 and 5 and ran to its end (figures in
doc/notes/lock-two-run-trim.md).
