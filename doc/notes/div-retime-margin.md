# Divider: no fixed DCO edge gives the retimer 25 % over the DCO's range

**Seen.** Worked from the first prescaler run (scratch deck, ideal 13.9 GHz clock, every corner): ckv
rising to ckp is 23 ps (ff_cold), 30 ps (tt), 40 ps (ss_hot); with the retimer's first stage the data at
the final stage moves D = 35 to 55 ps after a rising ckv.

**Cause.** On a plain rising ckv the final stage's margin is min(D, T - D), on a falling ckv T/2 - D. The
final stage must hold 25 % of T_DCO from 1.1 x the top frequency (72 ps period at ff_cold as planned) down
to the lowest band (about 300 to 610 ps): D / T then runs from 0.5 to below 0.1, and neither edge holds
25 % at both ends (rising: 9 % at the lowest band at ss_hot; falling: negative at the top at ff_cold).

**Fix.** The final stage samples on the falling ckv delayed by a replica chain of inverters (ckd), so the
data moves about half a period from each sampling edge at every frequency and corner. The first cut
(five inverters) put the data at 0.64 to 0.73 of a period after ckd in a scratch run at 9.9 GHz, tt
(margin 27 %); seven inverters centre it better: the div bench (wire = 1, ideal clocks) then read
36.09 % (tt, 9.9 GHz), 37.27 % (ss_hot, 7.03 GHz) and 34.07 % (ff_cold, 13.86 GHz) as its smallest
margin, and about 46 % at the lowest band (tt and ff_cold, read from the same runs' waveforms). The replica adds its own delay to div_rt's latency (a
constant the loop's phase set point absorbs) and a few inverters' jitter.
