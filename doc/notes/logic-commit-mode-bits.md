# Design failure: a preset commit started the band search

**Seen.** The d_cosim wrapper writes the preset registers and then CTRL = RELOCK_EN | PRESET | COMMIT in
one write. In an Icarus run of the wrapper alone (presets band 21, fine 77, N = 20.5) the sequencer went
to the band search (state 1) and the MMD was never released; the smoke deck's release measure failed.

**Cause.** The commit is a pulse decoded from the write itself, but the sequencer read PRESET from its
register, which takes the written value only at the end of that same edge. A commit therefore ran in the
mode of the previous CTRL write.

**Fix.** While CTRL is written, the register block passes the written RELOCK_EN, PRESET and PRESET_CAL
bits to the sequencer directly, so a commit runs in the mode written with it. The smoke deck
(tests/cosim/wrapper_smoke.sp) now releases the MMD at 56.02 ns as expected.
