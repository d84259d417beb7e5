# Divider decks: a sinusoidal ckv stops on "timestep too small"

**Seen.** To cut the divider benches' cost, ckv came from a full-swing sinusoid instead of a 15 ps pulse,
through the same kit inverters (24, 48 fins). A sinusoid has no corners, so ngspice sets no breakpoints on
it. Scratch runs of the 5.9375 GHz release deck (tt, wire = 1, largest step T/50 = 3.37 ps, default chgtol)
took 8,730 Newton iterations against the pulse's 12,011, with the same release delay less the sine's later
mid-crossing (753.6 ps against 713.9 ps; T/4 is 42 ps). Then:
- the div bench's lowest-band deck (3.19 GHz, largest step 6.28 ps, chgtol 1e-16) stopped at 0.75 ns:
  "Timestep too small ... trouble with node xpresc.p1" (`signoff sim ... div --corner tt --at wire=1`,
  working tree of 2026-12-20 23:18); chgtol 1e-17 and 1e-18 stopped the same way;
- the 5.9375 GHz release deck stopped on the same node with a largest step of 4.8 ps at tt and of 3.37 ps
  at ff_cold, wire = 1 (default chgtol or 1e-16); 4.2 ps at tt and 2.8 ps at ff_cold ran;
- a sinusoidal ckp into div_cnt (2.97 GHz) stopped at node ckp_g, the first driver inverter's input, with
  a largest step of 13.5 ps at tt; at tp/50 = 6.7 ps it ran at tt, wire = 1 and ss_hot, wire = 2 (18.7 and
  16.1 M against about 23 M with the pulse) and stopped at 8.2 ns at ff_cold, wire = 1
  (`signoff sim ... divcnt`, commit ad6ac5b at tt and ss_hot, fad2f7d at ff_cold).

**Cause.** With a pulse, each corner is a breakpoint: ngspice restarts with a small step there, so every
ckv edge, and the prescaler's edges just after it, are crossed in small steps. With a sinusoid the step
stays at its largest through the edges, and past about 4 ps at tt (about 3 ps at ff_cold) Newton fails at
an edge, on the prescaler's floating stage-1 node p1 or, without a prescaler, at the driver's input, and
the step collapses. With the pulse the largest
step hardly matters: T/25 instead of T/50 gave 13,608 against 13,863 iterations (ff_cold, wire = 1). A
sinusoid pays only where T/50 is already short (the 7.2 GHz ratio walk at tt: 96,336 against 111,375
iterations), and there ff_cold leaves little margin (T/50 = 2.5 ps against a failure at 3.37 ps).

**Fix.** ckv and ckp keep their 15 ps pulses into the kit inverters in every divider deck. A sinusoidal
drive would need a largest step short enough for ff_cold at every corner, and there it costs as much as
the pulse.
