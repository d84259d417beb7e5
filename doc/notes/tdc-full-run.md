# tdc: the 1,024-cycle draw stopped half-way on "timestep too small"

**Seen.** `make tdc-full C=tt W=1 DRAW=draw1` (the converter bench's full form, outside CI, on this
session's tree after commit e8e8f33): ngspice stopped at 2.031 us of the 4.13 us run with "doAnalyses:
TRAN: Timestep too small; time = 2.03106e-06, timestep = 1.25e-23: trouble with node x1.xfront.r1" after
1,217,025 Newton iterations (about 31 minutes of one core). The bench stopped with the ngspice error; no
figure was printed. An earlier try of both draws was stopped by the bench's time-out (30 minutes) before it
ended; the draw above ran with the time-out raised to 120 minutes in a scratch copy. The project keeps 30
minutes, sized for CI's short form (a hung run must not take CI's whole time): a full draw needs the
time-out raised by hand for that run.

**Cause.** The same failure as in doc/notes/tdc-sim-steps.md (part 2): a step onto a source breakpoint
from which Newton does not converge, at the front's first inverter of the start chain, here after about
500 reference cycles with a 10 ps largest step. Not found further.

**Fix.** Open. The two locked rows of the converter stay on the pending list, not measured. Next: a
smaller largest step only around the ideal sources' edges (breakpoints), or sources with finite-slope
edges that are not PWL corners.
