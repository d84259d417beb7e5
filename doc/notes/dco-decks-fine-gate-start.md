# DCO decks: the fine cells' gate started at its level, and a time step that collapsed

**Seen.** With the range trim every DCO bench picks its trim first (one short deck a trim), and the dco,
supply and dnl benches read 37 to 40 M device evaluations at tt against 30 M; the model bench 72 M against
60 M (signoff sim on the branches merged in 83baaf9). Each deck spent 8 to 30 ns from power-up waiting for
the header's bias: vb and vc started at their levels (benches/lib/dcobias.py), but the fine cells' gate vf
(Cq = 500 fF to vdd, charged by a 36 uA replica) started from 0 V and held f 0.6 % low for 6 ns.

**Fix.** vf starts at its released level like vb and vc (its capacitor goes to vdd, so the same `.ic`
holds). Scratch power-ups at band 18, trim 4 (the pick's deck with windows from 1 to 30 ns):

| corner | f at 1 ns | 3 ns | 6 ns | 10 ns | 14 ns |
|---|---|---|---|---|---|
| tt, vf from 0 V | -3.5 % | -2.2 % | -0.6 % | | |
| tt | +0.39 % | +0.19 % | +0.06 % | +0.013 % | +0.002 % |
| ss_hot | +0.19 % | +0.13 % | +0.07 % | +0.02 % | -0.004 % |
| ff_cold | +0.47 % | +0.11 % | 0.00 % | | |

The warm-ups follow what each deck needs: the pick 2 ns (1 %), the sweep, the ends and the model's
tuning 6 ns (0.1 %), the detail, the dnl bench and the supply bench's checks 14 ns (0.01 %), the band
order of the supply bench and the divider's top 3 ns. At tt the dco bench then read 29.8 M, supply 32.9 M
and dnl 32.2 M (signoff sim, wire 1).

**Time step.** The model bench's tuning deck at trim 5 stopped at 26.1 ns on ngspice's "timestep too
small" (a band code edge, 1.9 ps largest step); the same deck ran through at 1.5 and 2.5 ps, and with vf
started from 0 V it stopped at the same instant, so the stop depends on the edge's phase, not on the
start. DCO decks now run once more at 0.8 of their steps after such a stop (benches/lib/ngrun.py, run with
retry); the stopped run's iterations count in the bench's cost and the retried runs are listed in its
output. The converter's and the transistor loop's own retry rules are unchanged.

**A window one period short (found after the warm-ups fell).** The model bench's tuning deck read code 255
of every band 1.6 % low at tt (3.6 % above code 128 in steady runs, 1.7 % in the deck), and three of its
lock-time runs then ended in cal_fail: the band search settled the channel near the top of a band whose
table was low. The timed periods start at the first edge after the settle, up to a period later, and the
last period ran into the next segment's band; the window check compared the periods' span with the segment
without that first period, so it passed. Segments now hold one period more than they time (the settle
halved to 0.15 ns, since the band inverters settle within 0.1 ns) and the check counts the period
(benches/dco.py seg_len, check_windows); the dco bench's least overlap at tt moved from 59.5 to 63.0 %.

**Three stops in the first rehearsals (commits e46af69, 755028a).** At ff_cold the lock bench's band run
still sized its windows from the corner's expected speed at trim 4, and the corrected check stopped it: it
now sizes them from the centre band's frequency that the pick read, over bands 10 to 26 around the centre.
The model bench's pick for N = 16.0 at ff_cold ended on trim 0 after three reads above it, so trim 0 was
never read and its table could not be scaled: every picked trim is now read. A dnl draw's header operating
point at ff_cold, trim 2, printed "gmin stepping failed" before source stepping completed it, which the
error check counted as a failure; a failed gmin stepping that source stepping completes now counts as the
converged point ngspice takes it for (benches/lib/ngrun.py).
