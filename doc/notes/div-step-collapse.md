# Divider decks: a largest step over T/50 stops on "timestep too small"

**Seen.** To cut the divider benches' cost, scratch copies of three decks (tt, wire = 1, working tree of
2026-12-21 04:40 to 05:15, `rusage all`) ran with a longer largest step.
- div_cnt deck, first 30 ns: at tp/50 = 6.7 ps it took 26,116 Newton iterations with chgtol = 1e-16 (1,112
  rejected points) and 18,775 with the default chgtol (none rejected). With the default chgtol and a
  largest step of 10, 13, 20 or 50 ps it stopped at 0.53 ns, the first ckp edge: "Timestep too small ...
  trouble with node ckp_g", after 14 rejected points of 101 iterations each. Without the 1 kΩ source
  resistance the same stop moved to ckp_m. method = gear, xmu = 0.3, cshunt = 1e-18, vntol = 1e-5 with
  abstol = 1e-10, reltol = 1e-2 and itl4 = 40 each stopped at the same point with the same counts. With
  ckp starting at 1.5 ns instead of 0.5 ns, a 13 ps step stopped at 5.27 ns: not only the first edge.
- ratio walk at 7.2 GHz, first 12 ns: T/50 (2.78 ps) took 5,470 points and 19,946 iterations (3.65 a
  point); T/25 took 3,106 points and 14,623 iterations (4.7 a point) and stopped at 11.0 ns on node
  xpresc.p1. trtol = 20 changed nothing (the step is set by the largest step, not by truncation error);
  reltol = 3e-3 took 3 % off.
- 3.9375 GHz latency deck, first 12 ns: chgtol = 1e-16 at T/50 (5.08 ps) took 15,550 iterations (586
  rejected points); the default chgtol at a 3 ps largest step 14,947, at 4 ps 12,664; chgtol = 1e-15 at
  T/50 12,582 (227 rejected).

- the div_cnt deck at the default chgtol and tp/50, adopted after those scratch runs, ran at tt, wire = 1
  (16.63 M, counts 95, 190, 380 as at 1e-16) and at ss_hot, wire = 2 (16.76 M), and stopped at ff_cold,
  wire = 1, at 5.96 ns: "Timestep too small ... trouble with node ckp_g" (`signoff sim ... divcnt`, commit
  e3ae506).

**Cause.** Not found. Once a step is rejected, Newton fails at every smaller step down to 1e-23 s, which
points at the device evaluation rather than the step control; the option changes above do not touch it.

**Fix.** None: the largest step stays at T/50 of the fastest clock in every divider deck; the div_cnt
deck and the prescaler decks at 6 GHz and below keep chgtol = 1e-16 (div-lowfreq-timestep,
div-latency-timestep). chgtol = 1e-15, or the default at a 4 ps largest step, would take about 19 % off
the latency and lowest-band decks; neither was run at ff_cold, where the default chgtol stopped both a
latency deck and the div_cnt deck.
