# Divider decks: "timestep too small" at the lowest band

**Seen.** The div bench at tt (wire = 1, ideal clocks) passed its ratio walk at 8.64 GHz and then stopped in
the lowest-band run (2.3 GHz): ngspice exited 1, "Timestep too small; time = 1.30e-10 ... trouble with node
xdiv.xpresc.p1". Short start-up decks at every corner then failed the same way at the lowest band at
ss_hot (1.63 GHz, at 1.75 ns) and ff_cold (3.22 GHz, at 0.54 ns), on the same node, while the 1.1 x top and
5.9375 GHz decks ran.

**Cause.** p1 is the small node between the prescaler's stage-1 pull-up pair and its clock PMOS; it floats
while the clock is high. With the lowest band's longer maximum step (T/50, 8.7 ps) the truncation-error
control kept rejecting steps on that node's charge at the 1e-14 C default chgtol until the step collapsed.
A supply ramp of 300 ps and a clock started at 0.5 ns (instead of 100 ps and T/4) cured the first case but
not the other two. rshunt = 1e12, gmin = 1e-14 and reltol = 1e-4 did not help; a 2 ps maximum step or
chgtol = 1e-16 did.

**Fix.** Every divider deck sets `.option method=trap chgtol=1e-16` (and keeps the 300 ps supply ramp and
the 0.5 ns clock start). With it all nine start-up decks (three corners x 1.1 x top, lowest band,
5.9375 GHz, 4 ns each) ran with about the same iteration counts as before.
