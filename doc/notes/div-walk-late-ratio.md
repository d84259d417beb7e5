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

**Cause.** The walk plans every change from an assumed release delay (WALK_DREL, 680 ps). With it set to
the 589 ps measured at tt, wire = 2 (a scratch copy of the bench, `signoff sim signoff/conrill.toml div
--corner tt --at wire=2`, 2026-12-22 02:15) the same walk read 0 errors; the unchanged bench read the 4
again. So the misses come from changes that the plan, 91 ps off, put near a reload. At ss_hot the late
changes took the old ratio for one more period, which the architecture allows; at tt one change near a
reload gave a 31-cycle period, which it does not ("a ratio change at any instant gives one whole cycle
of the old or new ratio"). The divider's window for a change near a reload at 10.2 GHz is the open item.

**Next.** Sweep the change's place over a reload at 1.1 x the top band and read which periods are
old-ratio periods (allowed) and which are malformed (not), then mend the MMD's reload window; plan the
walk's mid-window changes from the release delay measured in the same run. Pending as div_errors.
