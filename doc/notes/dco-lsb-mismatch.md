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

**Fix.** More fins an LSB: more degeneration would take headroom from the cells at the top band at
ss_hot (vv there was not read for this note), while more fins leave the drop across R, and so every
cell's headroom, where it was. The 16-fin cut of
doc/notes/dco-header-unary.md failed because vf could not carry the doubled gate-drain charge against the
replica's 34 uA and 100 fF; here everything on vf is scaled with the fins instead, so that the replica's
conductance and vf's capacitance grow together: vf's time constant and its capacitive divider against vdd
(the push at 100 MHz) stay about as they were (the push at code 224 still grew a little; see the checks
below), and no device is added, so the benches' evaluations stay put.
Two sizes were run:

- B, 32 fins an LSB (Nc0 to Nc5: 32 to 1024 fins, Ncu0 to Ncu2: 2048 fins, resistors unchanged); Nn4 60 ->
  240 fins (15/16 of the copy, 136 uA), the replica Nq 358 -> 5984 fins with Rq 3.6 k -> 860 ohm (counted as
  187 LSB), Cq 500 fF -> 2 pF. A fixed 1 mV on Ncu2 now moves 191 -> 192 by 0.47 LSB, 0.16 LSB per sigma
  (0.39 before). Attempt A was B with the replica counted as 179 LSB (5728 fins, 900 ohm).
- C, kept: 64 fins an LSB (Nc0 to Nc5: 64 to 2048 fins, Ncu0 to Ncu2: 4096 fins); Nn4 480 fins (15/8 of the
  copy's diode, 270 uA), Nq 24768 fins with Rq 415 ohm (counted as 387 LSB), Cq 4 pF: 8x the 8-fin
  design's current and capacitance on vf. 236 uA more from vdd than 68315ef. Attempt C1 was C with the
  replica counted as 374 LSB (23936 fins, 430 ohm).

Each time the fins doubled, the nominal LSB at ff_cold rose by about 3 % with the replica counted at the
same number of LSB (A: 1.853 MHz against 1.794, scratch run with nominal devices); the count absorbs it.

The table below gives each attempt at ff_cold (`signoff sim signoff/conrill.toml dnl --corner ff_cold --at
wire=W`, working tree; draws 501 / 502 / 503 at wire 1 with each unit carry in LSB; wire 2 draws 601 to
603; C1 at wire 2 is the bench's own script run by hand on C1's netlist).

| attempt | wire 1 dnl_mm_lsb | lsb_mhz | lsb_6g_mhz | carries 501 / 502 / 503 | wire 2 lsb_6g_mhz | M evaluations |
|---|---|---|---|---|---|---|
| 68315ef (8 fins) | 0.89 to 1.28 | 1.66 to 1.72 | 1.72 to 1.76 | 0.82 -0.28 0.67 / 0.35 0.74 0.11 / 0.53 0.81 -0.07 | 1.76 to 1.93 | 33 |
| A (32, 179 LSB) | 0.43 to 0.66 | 1.73 to 1.80 | 1.77 to 1.88 | 0.94 0.57 0.85 / 0.56 0.87 0.59 / 0.62 0.86 0.34 | not run | 33.05 |
| B (32, 187 LSB) | 0.42 to 0.75 | 1.66 to 1.73 | 1.70 to 1.81 | 0.92 0.52 0.92 / 0.65 0.84 0.58 / 0.82 0.88 0.25 | 1.75 to 1.92 | 33.01 |
| C1 (64, 374 LSB) | 0.22 to 0.57 | 1.71 to 1.80 | 1.74 to 1.88 | 0.94 0.70 0.97 / 0.78 0.86 0.79 / 0.82 0.82 0.43 | 1.79 to 1.98 | 33.08 |
| C (64, 387 LSB) | 0.25 to 0.59 | 1.66 to 1.74 | 1.69 to 1.82 | 0.98 0.75 0.95 / 0.74 0.99 0.77 / 0.60 0.87 0.41 | 1.74 to 1.92 | 33.12 |

The worst carry is draw 503's 191 -> 192 in every attempt. Its parts, rerun on B with draw 503's mismatch
on one subset at a time: cells alone 0.43 LSB, switches alone 0.75, ring, bank and tap alone 0.94, against
0.84 with nominal devices (the same carry read 0.99 on the 8-fin header and 0.95 on A with nominal devices).
So the cells' part is what the fins set (-0.41 LSB at 32 fins, about 0.35 from the measured 0.47 LSB/mV
and the draw's thresholds), and the rest is the bench's read of that carry, which moves by 0.1 to 0.16 LSB
from one netlist to the next with nothing drawn (doc/notes/dco-dnl-timestep.md), and is left as it is.

**Checks of C.** The table below gives the other points and benches on the working tree of C (`signoff sim
signoff/conrill.toml BENCH --corner C --at wire=W`), beside the same figure before where one was run.

| bench, point | figures on C | before |
|---|---|---|
| dnl, ff_cold, wire 1 | dnl_mm 0.25 to 0.59, lsb 1.66 to 1.74, lsb_6g 1.69 to 1.82, 33.1 M | 0.89 to 1.28, 1.66 to 1.72, 1.72 to 1.76 (68315ef) |
| dnl, ff_cold, wire 2 | dnl_mm 0.10 to 0.26, lsb 1.62 to 1.89 MHz, lsb_6g 1.74 to 1.92 MHz, 33.2 M | 0.19 to 0.48, 1.63 to 1.90, 1.76 to 1.93 (68315ef) |
| dnl, tt, wire 2 | dnl_mm 0.07 to 0.28, lsb 1.53 to 1.54, lsb_6g 1.53 to 1.64, 32.1 M | |
| dnl, tt, wire 1 | dnl_mm 0.13 to 0.26, lsb 1.57 to 1.67, lsb_6g 1.54 to 1.61, 32.2 M | |
| dnl, ss_hot, wire 1 | dnl_mm 0.04 to 0.23, lsb 1.43 to 1.48, lsb_6g 1.41 to 1.43, 32.2 M | |
| dnl, ss_hot, wire 2 | dnl_mm 0.14 to 0.23, lsb 1.42 to 1.44, lsb_6g 1.41 to 1.44, 32.1 M | 0.26 to 0.53, 1.42 to 1.45 (68315ef) |
| dco, tt, wire 1 | lsb 1.580 MHz, dnl 0.118 LSB, overlap 58.6 %, fmin 2.600, fmax 9.305 GHz, power 3.258 mW, 30.5 M | 1.621, 0.186, 60.7, 2.600, 9.326, 3.076 (56805f7) |
| dco, ff_cold, wire 1 | lsb 1.769 MHz, dnl 0.105 LSB, overlap 65.1 %, fmin 2.681, fmax 9.585 GHz, power 2.830 mW, 32.1 M | 1.793, overlap 66.9, power 2.68 (68315ef) |
| supply, ss_hot, wire 2 | push 0.0839 /V (code 224, 100 MHz), 31.5 M | 0.0784 (2144482, datasheet); B 0.0794 |
| supply, ff_cold, wire 2 | push 0.0897 /V (code 224, 100 MHz), 34.0 M | 0.0678 (2144482, datasheet); B 0.0771 |

The push at code 224 and 100 MHz grows with the fins (ff_cold: 0.0771 at 32 fins, 0.0897 at 64), so the
scaled replica does not hold vf's divider exactly; it stays under a quarter of the row (0.37 /V) and of
dco_push_stretch (0.25 /V). On B the dco bench at tt, wire 1 read dnl_lsb 0.334 (135 -> 136 at 0.67 LSB);
its detail deck rerun by hand at a 2.5 ps step in place of 2.913 ps read every step of 120 to 136 within
0.95 to 1.07 LSB on B and 0.94 to 1.06 on 56805f7, so that was the bench's step grid.
