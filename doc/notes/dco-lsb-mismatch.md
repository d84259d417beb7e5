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

## DNL at ff_cold

**Seen.** With the 80-fin copy and Nn4 at 60 fins (main 68315ef), the dnl bench at ff_cold, wire = 1 read
dco_dnl_mm 0.89 to 1.28 LSB over draws 501 to 503 (row: at most 1): draw 501's step 127 -> 128 read
-0.28 LSB. With nominal devices the same point reads its three unit carries 1.000, 0.988 and 0.992 LSB.

**Finding.** Draw 501 was rerun with its mismatch applied to one subset of the DCO's devices at a time
(a scratch copy of benches/dnl.py that keeps only the subset's alter lines; same seed, same sigma, same
reads; ff_cold, wire = 1, header of 68315ef). The table below gives each unit carry in LSB of its run.

| mismatch on | devices | 63 -> 64 | 127 -> 128 | 191 -> 192 |
|---|---|---|---|---|
| none | 0 | 1.000 | 0.988 | 0.992 |
| all (the bench's draw 501) | 126 | 0.819 | -0.280 | 0.670 |
| fine cells (Nc0 to Nc5, Ncu0 to Ncu2) | 9 | 0.753 | 0.332 | 0.528 |
| steering switches (Nv, Ng) | 18 | 1.057 | 0.939 | 1.127 |
| all but cells and switches | 99 | 0.995 | 0.786 | 0.992 |
| of which ring, bank and tap | 35 | 1.042 | 1.196 | 0.979 |
| of which the unit decode | 12 | 0.997 | 0.949 | 1.003 |
| of which the header's bias | 52 | 0.975 | 0.866 | 1.019 |

The fine cells' own thresholds carry most of the error (up to 0.67 LSB); the switches move a carry by
0.13 LSB at most, and the rest by about 0.2 LSB at 127 -> 128 only, where ring-only and bias-only runs
read +0.20 and -0.12 LSB: the same size as the bench's own read spread at that step, so not a device of
the design to resize. The parts do not add exactly (the sum predicts 0.07 LSB at 127 -> 128 against -0.28
read). A fixed 1 mV on Ncu2 alone (every other device nominal) moved 191 -> 192 by 0.59 LSB at 8 fins an
LSB, 0.39 LSB per sigma of the unit's threshold; the cells are in weak inversion at 0.1 uA a fin, where
gm/I is at its limit at -40 C, so only more fins or more degeneration lower it.

**Fix.** More fins an LSB, since more degeneration takes headroom the cells do not have at the top band
at ss_hot (the drop across R stays 0.12 V, so nothing moves there). The fine cells go from 8 to 32 fins
an LSB (Nc0 to Nc5: 32 to 1024 fins, Ncu0 to Ncu2: 2048 fins, resistors unchanged). The 16-fin cut of
doc/notes/dco-header-unary.md failed because vf could not carry the doubled gate-drain charge against
the replica's 34 uA and 100 fF; here everything on vf is scaled with the fins instead: Nn4 60 -> 240 fins
(15/16 of the copy, 136 uA), the replica Nq 358 -> 5984 fins with Rq 3.6 k -> 860 ohm (0.12 V, counted as
187 LSB), Cq 500 fF -> 2 pF. The replica's conductance and vf's capacitance both grow by four, so vf's
time constant and its capacitive divider against vdd (the push at 100 MHz) stay as they were. Cost:
102 uA more from vdd (about 0.075 mW at tt), no device added, so the benches' evaluations stay put.
The same 1 mV on Ncu2 now moves 191 -> 192 by 0.47 LSB, 0.16 LSB per sigma (0.39 before).

The table below gives each attempt at ff_cold, wire = 1 (`signoff sim signoff/conrill.toml dnl --corner
ff_cold --at wire=1`, working tree; draws 501 / 502 / 503, each with its three unit carries in LSB).

| attempt | dnl_mm_lsb | lsb_mhz | lsb_6g_mhz | carries 501 / 502 / 503 | M evaluations |
|---|---|---|---|---|---|
| 68315ef (8 fins an LSB) | 0.89 to 1.28 | 1.66 to 1.72 | 1.72 to 1.76 | 0.82 -0.28 0.67 / 0.35 0.74 0.11 / 0.53 0.81 -0.07 | 33 |
| A: 32 fins, replica as 179 LSB (5728 fins, 900 ohm) | 0.43 to 0.66 | 1.73 to 1.80 | 1.77 to 1.88 | 0.94 0.57 0.85 / 0.56 0.87 0.59 / 0.62 0.86 0.34 | 33.05 |
| B: as A, replica as 187 LSB (5984 fins, 860 ohm) | 0.42 to 0.75 | 1.66 to 1.73 | 1.70 to 1.81 | 0.92 0.52 0.92 / 0.65 0.84 0.58 / 0.82 0.88 0.25 | 33.01 |

A read the nominal LSB 3.3 % high (1.853 MHz against 1.794 MHz, scratch run with nominal devices), which
at ff_cold, wire = 2 would have taken lsb_6g_mhz (1.93 MHz there before) to about 2 MHz; B lowers the
LSB by 4 % through the replica's count. Between A and B the worst carry (503, 191 -> 192) moved from 0.34
to 0.25 LSB with the cells unchanged: the bench's reading spreads by about 0.1 LSB a step between runs,
and draw 503's cells alone (scratch, B) read that carry at 0.43 LSB where their thresholds and the
measured 0.47 LSB/mV give about 0.6.
