# Model bench: converter cal counts disagreed by three steps

**Seen.** The model bench reads the converter's push from its cal mode: stage 1 runs one whole
reference period every other period, at vdd − 10 mV and then at vdd + 10 mV, and the steps in a period
are P1[n] − P1[n − 2] of the words sampled 1.8 ns after ref. At tt, wire = 1 the first run read 425 and
424 steps at the low supply but 445 and 442 at the high one, and the bench stopped on the disagreement.

**Cause.** In cal mode the window runs from one rising ref to the next, so every other sample instant
falls inside a running window: the ring and the ripple counter were moving when those words were read.
Pairs ending on such a sample are not counts of one period.

**Fix.** A word is used only where no bit of it moves within 200 ps of its sample instant (the written
words are on a 50 ps grid), and a cal count only where both of its samples are held. The same run then read
424 at vdd − 10 mV and 445 at vdd + 10 mV: the 400 ps interval reads 0.97 ps longer for each mV of vdd
(one count is 0.05 ps/mV). Every interval word of the stage-1 sweep is checked the same way and the bench
stops if one was still moving.

**Later.** The model bench no longer reads the converter's cal mode: its push now comes from the same
stage-1 chains as the error curve, read at vdd − 10 mV and vdd + 10 mV (doc/notes/model-tdc-err-curve.md).
