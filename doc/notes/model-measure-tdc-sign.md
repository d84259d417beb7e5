# Model bench: the converter's sign sticks at ss_hot, wire = 2 (open)

**Seen.** In the clean-clone rehearsal of `.ci/run` on commit abe9dfc (2026-12-20), the model bench at
ss_hot, wire = 2 stopped with "converter: sign set on 10 of 10 late divider edges (150..650 ps after ref)".
In its converter deck `sgn` rises 4.45 ns after the start (about 250 ps after the first ref falling edge)
and stays high to the end. The tdc bench's deck at the same point, with the same converter, keeps `sgn`
low over all 48 cycles of its read.

**Runs made.** Scratch copies of the rehearsal's deck, cut to 30 ns (2026-12-20, 19:22 to 19:30): without
`interp`; without `interp` and with RVT drivers in place of LVT; with the supply at vdd − 10 mV, at vdd
and at vdd + 10 mV. In every one `sgn` rose at 4.44 to 4.45 ns and stayed high.

**Cause.** Not found. What remains different between the two decks: the model deck feeds its driver
inverters from ideal controlled sources with no series resistance, starts cal low through a PWL source, and
powers the converter from the same source as the supply step; the tdc bench feeds its drivers through
1 kohm and 2 fF and powers the converter from a source of its own.

**Fix.** Open (pending `model_measure_points`). Next: the tdc bench's drive network in the model's deck,
then the front's sign latch waveforms at ss_hot, wire = 2.
