# Model: the converter's measured error curve sets the spur at N = 16 + 2⁻⁶

**Seen.** Model bench, tt, wire 1 (signoff sim, working trees of 2026-12-20 16:56 and 17:07): the largest
spur of the set is −39.0 dBc at 3.906 MHz on N = 16 + 2⁻⁶, and the MASH residue adds 0.65 ps of jitter there.
The same measured dict with the converter's error against interval set to zero gives −51.1 dBc and
0.10 ps.

**Cause.** The error curve holds twelve single stage-1 reads from 150 to 650 ps. They scatter from
−8.5 to +9.0 ps about the fitted step (9.32 ps), about one step, more than the half step of plain
quantisation. The model applies the least-squares cubic through them, which still carries ±3 ps of that
scatter; ε_acc sweeps the interval over it every cycle and the loop passes the result in band.

**Fix.** Open. The curve needs reads that average the quantisation (several reads at each interval, or
the MASH-decoded word) before it can tell a real nonlinearity from read noise. The model applies what it
is given; the row is met (−35 dBc) but the margin at this channel is 4 dB.
