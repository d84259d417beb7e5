# Logic: the order of the K_DCO legs against the architecture's

**Checked.** After the converter's cal (k̂ loaded in KDIV), KREL holds the MMD for a cycle and releases it
aligned to the reference, with the MASH started on the release and the ε_acc pipeline cleared before it,
so ε_acc is subtracted with k̂ from cal from the first phase word. The fine word then sits 7 cycles at
c0 + 64 before the legs: 16 cycles at c0 − 64, then 16 at c0 + 64, each read at cycles 4 and 16; a leg
with a saturated read sends the sequence back to KREL for a new release, at most twice. The architecture
asks for the lower code first from the release. The 7 cycles at the upper code are the one difference.

**Tried.** The architecture's order in a scratch copy (lower code at the release, legs from the second
cycle after it): over plant seeds 1 to 5 at N = 16.0, 20.5 + 2⁻⁶, 23.75 and 24 − 2⁻⁶ every lower leg ran
into the converter's 1.5 ns end between its reads, and at N = 16.0, seed 3 all three
reads saturated and the start ended in RAMP_SAT. With the 7 centring cycles first, the legs
stayed within 0.66 to 1.00 ns at 19 of the 20 points, 1.30 ns at N = 16.0, seed 3, and every start
locked. The order is kept: the lower code is still the first leg read, from a phase that the 7 cycles
have moved to the other side of the window.

**Checks.** Each start-up case now compares GDCO with the plant's K_DCO,nominal over its slope between
the legs' codes (within 1 %), and asks that the converter interval stay within ±1.2 ns from each leg's
first read to its last; the saturated-ramp case reads g_dco from the ramp read again. With ε_acc left out
of φ during the legs in a scratch copy, g_dco read 1.513 against 1.212 at 23.75 (caught; 20.5 + 2⁻⁶, whose
ε_acc alternates quickly, was not). Bench `logic`, commit 6a4304c, seed 1: 20.5 + 2⁻⁶ +0.23 %, 23.75
+0.17 %, 24 − 2⁻⁶ +0.40 %, and N = 16.0 +1.17 %, a listed miss: the legs resolve one converter step in
about 180 (sw-gdco-resolution.md), and at 16.0 the legs' centre c0 (112) lies 16 codes above the lock code (96),
which reads K_DCO low by about twice that offset over f (0.9 % here), at every seed tried.

A read of four samples at each end of the legs (tried again here, 0.98 % at 16.0) was not kept: the note
above records that it saturated at ff_cold, wire = 2, where this bench has no plant to rerun it.
