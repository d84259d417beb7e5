# Design failure: the reference monitor called a frequency jump a lost reference

**Seen.** In the logic bench's loss-of-lock case (N = 23.75, the plant's DCO stepped up by 6 % in lock,
beyond the fine range), OUT_EN fell 13 cycles after the step with REF_LOST set and LOL clear, and the
sequencer took the lost-reference path (MMD release with the frozen word) instead of a relock from the
band search. It then spent 1,000 cycles in acquisition on a band that could not reach the channel, so
the relock came 4.06 µs after the step, against a 4 µs check.

**Cause.** The monitor was armed for as long as the lock flag stood. The flag stays up for the 128
cycles that loss of lock needs, and during them the divider edge walked across the ckl edges, so one
divider period held no ckl edge and the monitor read it as a missing reference edge.

**Fix.** The monitor is armed only while the lock flag stands and |φ| ≤ 0.5 UI, registered each cycle.
There the divider edge sits near φ_set, about 1.6 ns from every ckl edge, so every divider period holds
exactly one. A reference lost in lock still leaves φ frozen at its last value, so the monitor stays
armed. The same case now ends in LOL and relocks from the band search (bench `logic`, commit e512abe: LOL after
504 ns, relock 2.16 µs after the step).
