# Model bench: the converter's sign sticks at ss_hot, wire = 2 (mended in the converter's front)

**Seen.** In the clean-clone rehearsal of `.ci/run` on commit abe9dfc (2026-12-20), the model bench at
ss_hot, wire = 2 stopped with "converter: sign set on 10 of 10 late divider edges (150..650 ps after ref)".
`sgn` rose about 250 ps after the first falling ref edge and stayed high. The tdc bench at the same point
keeps `sgn` low over all 48 cycles of its read.

**Runs made.** The model's converter deck now drives the converter exactly as the tdc bench does: ref
and div_rt through two RVT kit inverters each (4 then 8 fins, 2 then 4 fins), fed from 0-to-vdd sources
behind 1 kohm and 2 fF, the drive on its own supply, the tdc bench's step settings and no `interp`. With
that deck (working tree of 2026-12-20 23:40, nominal devices) the sign still set on 20 of 20 late edges.
Three cycles of the same deck with the front's nodes written, at the converter's supply of vdd − 10 mV,
vdd and vdd + 10 mV, show the same waveform each time: when ref falls at 4.22 ns the reset pulse r
reaches only 0.50 V, the latch node dn dips from 0.65 V to 0.29 V while dnb rises to 0.20 V, and the
latch regenerates back to dn high. With dn left set, sn = dn · not(start) sets the sign at 4.40 ns and
en1 follows r5, so stage 1 runs in the idle span. The same three cycles with the tdc bench's named
mismatch draw at this point (draw4, seed 4) reset dn to 0 by 4.35 ns and keep `sgn` low.

**Cause.** The front's reset pulse r (a NOR of start and start delayed three 1-fin inverters) is too
short to flip the dn latch at ss_hot, wire = 2 with nominal devices. The tdc bench passes there because
its one mismatch draw happens to favour the reset. The drive and timing of the model's deck were not the
cause.

**Fix.** Not in the model bench: the front's reset must win against the latch with margin at ss_hot,
wire = 2 over mismatch (a wider pulse, for example start delayed five inverters, or a stronger reset
device in the latch), checked on the tdc bench with several draws. The model bench keeps its stop at this
point: it measures the nominal converter, and that converter reads every late edge as early.

**Fix.** The front's reset pulse now ends two inverter delays later and its pull-up is stronger
(doc/notes/tdc-front-reset.md); with it the model bench gives figures at ss_hot, wire = 2 (working tree
equal to commit 4a12170, 2026-12-21 01:11 to 01:28).
