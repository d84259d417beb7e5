# DCO benches at the picked trim: a time-step stop, and the cost of the pick

**Seen.** With the range trim, the dco, supply, dnl and div benches first run the logic's trim pick
(benches/lib/dcotrim.py: band 18, fine 128, a three-step binary search, one short deck a trim read). The
dco bench's first run so (signoff sim, tt, wire = 1, 52ea45c) took 51.1 M device evaluations against the
architecture's 30 M: the five pick decks 12.3 M, the 32-band sweep 20.7 M, the detail 14.7 M. The first
run after its windows were cut stopped on ngspice's time step at the header's enable inverter
(xd.xhdr.enb) 4.6 ns into the band-0 deck at trim 2, whose largest step, 50 steps a period at 0.75 of
2.6 GHz, had become 11.6 ps (the older decks ran at 6.8 ps and less).

**Cause.** The sweep now runs at trim 5 at tt, so its top band is at 9.5 GHz, and a single largest step
for the whole sweep (50 steps a period at the top) was 1.9 ps for bands at 4 GHz too. The pick adds five
decks to the dco bench (trims 4, 2, 3 for 4.0 GHz; 6 and 5 for 5.9375 and 6.0 GHz) and three to each of the
others, each with a 12 ns warm-up and 50 steps a period. The stop is the one already met in the header's
own decks (dco-bias-filter-decks.md): a long step through the enable inverter.

**Fix.** Each setting below was measured at tt, wire = 1, before it was taken:

| Setting | Before | After | Measured |
|---|---|---|---|
| pick deck warm-up (dcotrim.WARM) | 12 ns | 8 ns | a power-up at band 18, trim 4: f within 1 % by 5 ns, 0.35 % by 7.6 ns, 0.07 % by 11.5 ns (time constant about 2.7 ns) |
| pick deck steps a period (dcotrim.STEPS) | 50 | 30 | as the sweep's |
| sweep steps a period at its top | 50 | 30 | every one of the 64 frequencies within 0.11 % (mean 0.04 %), every overlap within 0.62 points, 36 % fewer iterations |
| sweep warm-up | 20 ns | 12 ns | the power-up above |
| window margin on the guess | 0.75 | 0.9 | f_guess_ghz scaled by the pick's read at band 18 is within 1.3 % at every band (trim 5) |
| supply candidate bands | 0.88 to 1.14 of the channel | 0.95 to 1.06 | the same guess within 0.3 % at bands 12 to 24 |
| largest step of any DCO deck | none | 3 ps | the stop above at 11.6 ps (tt), and one at 5 ps in the pick's trim-4 deck at ff_rc_slow, which ran at 3 and at 2 ps with f within 0.01 % |

The detail read (codes 120 to 136, 16 periods, 50 steps a period, 30 ns warm-up) is unchanged: its 1-LSB
steps are 0.03 % of f.

**Left over.** At tt, wire = 1 (signoff sim at commit 4e367eb) the dco bench takes 37.4 M: detail 13.1 M,
sweep 11.4 M, pick 8.7 M, the band-0 deck at trim 2 1.7 M; the supply bench 38.1 M and the dnl bench 39.9 M
(three draws of 10.8 M and the pick), each against 30 M. At the crossings the range mode takes 12.1 to
13.8 M and the push mode (code 128 only, band from the pick's read, 15 ns warm-up, 25 ns record) 14.8 to
17.1 M, 26.9 to 30.9 M together against 20 M (crossings-run.md). Under the 3 ps cap the pick's decks cost what
they did at 50 steps a period (trim 4 at tt: 13.9 k iterations, against 9.2 k under a 5 ps cap). Both stay over their budgets: signoff/pending, dco_cost and
crossings_cost.

**The divider's top.** The div bench's top is now band 31, fine 255 at the trim picked for 6.0 GHz (trim
5 at tt: 9.460 GHz, above every centre-band read of the pick), so its ratio walk runs at 10.41 GHz
against 7.2 GHz before. At tt, wire = 1 (signoff sim at commit 4e367eb) it counted every period right
(errors 0, retime margin 36.07 %, low band 2.635 GHz) in 52.8 M; the other points were not run.
