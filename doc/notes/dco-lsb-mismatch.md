# DCO: one mismatch draw's fine LSB over 2 MHz at ff_cold

**Seen.** The dnl bench reads the fine LSB, (f(255) - f(0)) / 255 at the band nearest 6 GHz, on each of its
three named mismatch draws (project row dco_lsb_mm, at most 2 MHz). In the clean-clone rehearsal of
`.ci/run` on commit 2144482 one draw at ff_cold, wire = 2 read 2.072 MHz; the other two there read 1.825 and
1.847 MHz, the draws at the other points 1.524 to 1.881 MHz, and the nominal LSB at ff_cold 1.904 MHz
(dco bench, wire 1).

**Cause.** The fine cells take their gate from a replica whose current is a copy of 20 base cells on the
filtered gate (Nfsa, Nfsb: 20 fins, two high, about 3.4 mV of threshold sigma), mirrored by Nfd and Nn4
(64 fins each). In moderate inversion 3.4 mV moves that copy's current by several per cent, and with it
every fine cell against the base cell, so the LSB spreads by about that much between draws. The nominal
LSB at ff_cold leaves 5 % to the row.

**Fix (not yet made).** A copy of more base cells (80 fins, with Nfd and Nn4 at the same current density)
halves that term; the fine replica's own ratio (Nq, Rq) can also take the nominal LSB down by about 5 %,
which the fine range (7.5 %) against the band step (at most 3.9 %) allows. Pending as dco_lsb_mm.
