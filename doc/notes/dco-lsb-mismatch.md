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

**Fix.** The copy now takes 80 base cells (Nfsa, Nfsb: 80 fins, about 1.7 mV of threshold sigma, 144 uA)
into a diode at the same density (Nfd, 256 fins), and Nn4 mirrors 15/64 of it (60 fins, 34 uA) into the
fine replica, so the nominal LSB falls by about 6 % (the fine range, about 7 % of f at tt, still covers the
largest band step, 3.9 %, with room for drift): 108 uA more from vdd, 0.08 mW. With 80 fins and Nn4 at
64 fins one draw still read 2.016 MHz there (scratch `signoff sim ... dnl --corner ff_cold --at wire=2`).

**What the reading sees.** Every draw runs at the nominal trim pick and band, and a draw moves the band's
middle by up to 16 % (ff_cold, wire = 2: 5.08 to 6.34 GHz), so the LSB read there is not the LSB where the
loop would run at 6 GHz under that draw: the draw that read 2.016 MHz sat at 6.34 GHz, and the one at 5.08
GHz had the largest LSB / f. The bench now also prints lsb_6g_mhz, each draw's LSB scaled to 6.0 GHz by
its own LSB / f (a ratio of the fine cells' current to the base cell's, which neither a band nor a trim
changes to first order), held by the project row dco_lsb_mm_6g at 2 MHz.

**After.** `signoff sim signoff/conrill.toml dnl --corner ff_cold --at wire=2` (working tree after the
change): lsb_mhz 1.6275 to 1.8975 MHz, lsb_6g_mhz 1.7631 to 1.9267 MHz, dnl_mm_lsb 0.19 to 0.48 LSB;
`... dco --corner ff_cold --at wire=1`: dco_lsb 1.7934 MHz (1.9045 before), overlap 66.9 % at least,
dco_power 2.68 mW.
