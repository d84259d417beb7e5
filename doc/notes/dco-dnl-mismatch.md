# DCO DNL over mismatch draws

## Attempt one: binary cells (the first loop's header)

**Seen.** The dnl bench (commit c90018c) reads the fine-code DNL over codes 120 to 136 with every DCO
device's threshold drawn from N(0, 15 mV / sqrt(nfin)). Every draw run so far misses the architecture's
1 LSB, and the worst step is nearly always the carry into bit 7 (127 -> 128).

| run | draw | LSB, MHz | DNL, LSB | worst step | band span, GHz |
|---|---|---|---|---|---|
| tt, wire = 1 | 101 | 1.671 | 1.15 | 127 -> 128, -0.26 MHz | 5.739 to 6.165 |
| tt, wire = 1 | 102 | 1.601 | 2.97 | 127 -> 128, -3.16 MHz | 5.456 to 5.864 |
| tt, wire = 1 | 103 | 1.800 | 1.81 | 135 -> 136, +5.06 MHz | 6.104 to 6.563 |
| ff_cold, wire = 2 | 601 | 1.680 | 2.30 | 127 -> 128, -2.18 MHz | 5.298 to 5.726 |
| ff_cold, wire = 2 | 602 | 1.710 | 7.47 | 127 -> 128, -11.06 MHz | 5.624 to 6.060 |
| ff_cold, wire = 2 | 603 | 1.906 | 3.53 | 127 -> 128, +8.64 MHz | 6.367 to 6.853 |

Runs: `signoff sim signoff/conrill.toml dnl --corner tt --at wire=1` (49.2 M device evaluations) and
`--corner ff_cold --at wire=2` (44.1 M), commit c90018c. The twenty draws of make mismatch are in
doc/notes/mismatch-run.md.

**Cause.** The fine word steers binary-weighted current cells (dco_header, bit k of 2^k LSB, two-high
pmos_slvt stacks at low overdrive, bit 0 a four-high single fin). At the carry into bit 7 the 64-fin stack of
bit 7 replaces the cells of bits 0 to 6, so the step carries the sum of their current errors. At low
overdrive a cell's current moves by gm/I times its threshold error, and gm/I is high there. Over the twenty
draws of make mismatch (tt, wire = 2) that step's error is 2.9 LSB rms and the carries of bits 0 to 2 are
0.44 LSB rms, which grow as the square root of the cells swapped (doc/notes/mismatch-run.md). The review's
estimate (0.7 LSB for a 128-fin MSB) did not carry the high gm/I of the low-overdrive cells.

A draw also moves the whole tuning range by several per cent (band 24 at ff_cold spans 5.30 to 6.85 GHz
over three draws), mostly through the bias reference's weak-inversion pair, whose threshold error adds
to the 70 mV that sets its current. The range rows are read on nominal devices, with 4 % of margin at
fmax (6.25 GHz at ss_hot, wire = 2).

**Fix proposed then.** The cells belong to analog/dco_header.sp. Two changes together would bring the
carry's error under 1 LSB with margin: thermometer-coded upper bits (for example 15 units of 16 LSB over
4 binary bits), so that a carry swaps one unit against the binary part instead of 128 LSB against 127
(from the measured scaling, about 1.1 LSB rms for a 16-LSB unit against bits 0 to 3 as drawn now);
and more fins in each unit at the same current (deeper stacks), since the current error falls as one
over the square root of the fins of a cell, by a factor of four or more to leave margin over many draws. The architecture's alternative (review R9) is to dither the
lower bits at a DCO-derived clock and keep the upper part unary. Each needs the header redrawn and the
fine word's decode in the logic.

## Attempt two: unary units over binary cells, degenerated fine cells

The header was redrawn as the fix above proposed, with degeneration in place of deeper stacks
(doc/notes/dco-header-unary.md): three unary units of 64 LSB over six binary cells, every fine cell a
single pmos_lvt device at 8 fins an LSB above a resistor that drops 0.13 V. A unit carry now swaps
127 LSB of current (64 against 63) where the binary header's carry into bit 7 swapped 255, and the
variance of a cell's current an LSB is about 36 times smaller (DC draws of a 64-LSB unit: 0.22 LSB rms
at tt against 1.33 for the binary header's cells). This is the row's second attempt; the first was the
binary header above. The dnl bench now reads the three unit carries
(63 -> 64, 127 -> 128, 191 -> 192), which are the worst steps of the split over the codes the loop can
sit at (64 to 191); CONRILL_DNL_CODES=window reads the first loop's window of codes 120 to 136.

The table below gives every draw of the named three at the two points that the first attempt read.
Each step is in LSB of its own draw; the DNL is the largest distance of the three from one LSB.

| run | draw | LSB, MHz | 63 -> 64 | 127 -> 128 | 191 -> 192 | DNL, LSB | first attempt, LSB |
|---|---|---|---|---|---|---|---|
| tt, wire = 1 | 101 | 1.697 | 1.421 | 1.195 | 0.854 | 0.42 | 1.15 |
| tt, wire = 1 | 102 | 2.070 | 1.051 | 1.238 | 1.264 | 0.26 | 2.97 |
| tt, wire = 1 | 103 | 1.490 | 1.647 | 1.837 | 1.782 | 0.84 | 1.81 |
| ff_cold, wire = 2 | 601 | 1.784 | 1.295 | 0.999 | 0.524 | 0.48 | 2.30 |
| ff_cold, wire = 2 | 602 | 1.995 | 0.450 | 1.012 | 1.018 | 0.55 | 7.47 |
| ff_cold, wire = 2 | 603 | 1.962 | 1.276 | 0.623 | 0.880 | 0.38 | 3.53 |

Runs: `signoff sim signoff/conrill.toml dnl --corner tt --at wire=1` (24.9 M device evaluations, 145 s)
and `--corner ff_cold --at wire=2` (20.0 M, 122 s), commit b25eb59, schematic, transistors.

The other four points of the row, run the same way on commit 390d173 (the same header), read:

| run | draws | DNL, LSB | worst step | M evaluations |
|---|---|---|---|---|
| tt, wire = 2 | 201, 202, 203 | 0.74, 0.14, 0.32 | 63 -> 64 of draw 201, 1.74 LSB | 25.0 |
| ss_hot, wire = 1 | 301, 302, 303 | 0.65, 0.78, 0.62 | 127 -> 128 of draw 302, 1.78 LSB | 29.4 |
| ss_hot, wire = 2 | 401, 402, 403 | 0.18, 0.32, 0.57 | 127 -> 128 of draw 403, 1.57 LSB | 29.4 |
| ff_cold, wire = 1 | 501, 502, 503 | 0.77, 0.60, 0.43 | 127 -> 128 of draw 501, 1.77 LSB | 20.0 |

All eighteen named draws meet 1 LSB; the largest is 0.84 LSB (draw 103, tt, wire = 1).

The first loop's window of codes 120 to 136 (CONRILL_DNL_CODES=window) on the same header and draws reads
0.20, 0.18 and 0.67 LSB at tt, wire = 1, and 0.66, 0.24 and 0.33 LSB at ff_cold, wire = 2
(doc/notes/dco-dnl-timestep.md gives both plans side by side).

Draw 103 reads all three unit steps 0.65 to 0.84 LSB high, so its binary cells
together carry about 0.7 LSB less than a unit minus one LSB (a hand check of its waveform gives the
same LSB, 1.48 MHz, from every quarter of the range, so the ends read right). That is about three times
the spread that the DC draws give for the six binary cells together (0.22 LSB rms), and the nine steps at
tt also read 0.36 LSB high on average, against 0.12 to 0.19 LSB for the same steps with nominal
devices (the bench run by hand on this header, tt, wire = 1), of which about 0.1 LSB is the bench's own
read bias (bit-0 steps read in the same places on an earlier cut). A systematic part of a few tenths
of an LSB at the unit carries is therefore likely, and a larger set of draws (make mismatch-dnl, not
run for this attempt) is the check that the row holds over draws and not only over these eighteen.
