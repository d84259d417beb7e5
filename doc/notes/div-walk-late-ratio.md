# Divider: the ratio walk at 1.1 x the top band missed at tt and ss_hot, wire = 2

**Seen.** In the clean-clone `.ci/run` of commit 864769c (2026-12-22) the div bench's ratio walk at 1.1 x
band 31's top, at the trim picked for 6.0 GHz, read 4 error periods at tt, wire = 2 (10.194 GHz) and at
ss_hot, wire = 2 (9.394 GHz); 0 at the other four points (9.445 to 10.562 GHz), and 0 at all six in the
runs before. At ss_hot, wire = 2 periods 4 and 8 took the old ratio once more (25 where 18 was registered,
19 where 28 was); the architecture allows one whole cycle of the old or the new ratio at a change, but
the walk plans each change half-way between two reloads and counts any other period as an error. At tt,
wire = 2 period 9 read 31 DCO cycles, neither the old ratio (28) nor the new one (23), a malformed period,
and one period went missing. The divider's netlist did not change in this work; the test frequency moved
with the DCO's top band, and the first divider edge came 588.7 ps after the release at tt, wire = 2 and
663.7 ps at ss_hot, wire = 2, against the 680 ps that the walk's plan assumes.

**Cause.** Open: not separated between the walk's plan (ratio changes placed from an assumed release
delay) and the divider's own window for a ratio change near a reload at these frequencies.

**Next.** Plan each change from the first divider edge measured in the same run (or sweep the change's
place over a reload) and read which periods are old-ratio periods, which are allowed, and which are
malformed, which are not; pending as div_errors.
