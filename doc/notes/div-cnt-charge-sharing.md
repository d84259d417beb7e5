# div_cnt: bit 0 counted a third too many (charge sharing in a TSPC stage 1)

**Seen.** First full div bench run at tt (wire = 1), cnt run (prescaler and div_cnt at 5.9375 GHz ideal):
126, 253 and 507 counts in windows of 8, 16 and 32 reference periods against 95, 190 and 380. A scratch
run showed bit 0's storage node resting at 0.5 V after some ckp edges.

**Cause.** Bit 0 was a TSPC flop whose stage 1 was an AOI22, XOR(z0, gate), fed by its own output z0 and
z0i. After an edge that took z0 from 1 to 0 the stage-1 node x0 sat at 0 V, floating (clock high). As
z0i rose it turned on the top device of the AOI22's second stack, whose middle node (held off below by
gb = 0) was still charged from an earlier cycle: charge sharing lifted x0 to 0.26 V, stage 2 partly
discharged, and z0 was pulled half-way up. A TSPC stage 1 may only ever pull its floating node down while
the clock is high; a stack with a charged inner node can push it up.

**Fix.** Bit 0 is now a static transmission-gate toggle flop, like bits 1..9, clocked by ckg = ckp AND
gate, where gate is latched while ckp is low (a C2MOS latch and a NOR), so ckg carries whole pulses. The
count is also held statically while the gate is low. The other TSPC stage-1 gates in the divider are
single stacks or parallel single devices (NAND, NOR, inverter), where a node that is low when the clock
rises has its stack at 0 V too; they were checked for this case by reading the netlists. A scratch run
of the new bit 0 counted 22 in 7.5 ns at 5.9375 GHz (ideal 22.3); the bench's own figures are in the
report.
