# DCO DNL: step grid and carry settling

**Seen.** The first cut of the dnl bench (50 time steps a period, 0.3 ns after each code edge, windows of
1.2 and then 1.3 ns) read draw 101 at tt, wire = 1, twice. The step 127 -> 128 came out as -0.25 MHz in the
first run and -0.94 MHz in the second, with nothing changed but the window's length.

**Cause.** Two effects, both found in a hand-run staircase of draw 101 (tt, wire = 1, 3 ns a code, ckv's
every period read from the waveform):

- The step grid. With the largest step at 1/(50 x 7.5 GHz), the simulated period ripples with the grid by
  about 2 MHz rms a period (42 fs), with a beat of about 1 ns that changes with the code. Near codes whose
  period is close to a whole number of steps the beat is slow and the error stays as an offset. A code's
  frequency then moved by up to 0.35 LSB with the place of its window, and the steps differed by as much
  between 63 and 126 steps a period.
- The carry into bit 7. When bits 0 to 6 steer out and bit 7 steers in, the frequency dips by about
  50 MHz for 0.3 ns and then drifts by about 1 MHz (0.6 LSB) over the next 2 ns while the bias settles.

**Fix.** 126 steps a period at 5.94 GHz (100 at 7.5 GHz), 1 ns after each code edge and a 1.5 ns window.
On the same draw, windows from 1.0 and from 1.5 ns to 3.0 ns then gave every step within 0.06 LSB of
each other. A draw costs about 16 M device evaluations at tt (20 ns of warm-up and 19 codes of 2.5 ns at
0.24 M a nanosecond), against about 6 M for the first cut.

With nominal devices the bench reads 0.25 LSB at tt, wire = 1 (worst step 133 -> 134, LSB 1.675 MHz;
`CONRILL_DNL_DRAWS=nominal signoff sim signoff/conrill.toml dnl --corner tt --at wire=1`, commit c90018c,
16.4 M), where the dco bench read 0.36 LSB.

**Open.** The dco bench's nominal dnl_lsb is read as the first cut was (50 steps a period, 0.3 ns,
16 periods), so its figures (0.24 to 0.73 LSB) carry an error of the same size. Its detail run at this
setting would add about 12 M to a bench that uses 25 to 28 M of its 30 M budget, so it is left as it is.

## Read plan of the unary header, and the bench's cost

**Seen.** The first loop's read plan (codes 120 to 136 one after the other, then 255 and 0, 1 ns of
settling and a 1.5 ns window a code) cost 44.1 to 49.2 M device evaluations a point for three draws,
against the 30 M that the architecture gives the DCO's benches, and on the unary header it reads only
one of the three unit carries.

**Cause.** 19 codes of 2.5 ns after a 12 to 30 ns warm-up, three times; 17 of the codes read steps
that swap a few LSB and cannot set the figure.

**Fix.** The bench reads the ends first (0.3 ns settle, 1.2 ns window: they set the LSB, where 1 MHz
is 0.002 LSB), then the three unit carries as pairs, each reached by a 63-code move up. After such a
move the bias drifts for a few ns: with 0.6 ns of settling a bit-0 step read 1.31 LSB after a 124-code
move up and 0.80 LSB after a 65-code move down (nominal devices, tt, wire = 1), so the first code of a
pair waits 1.2 ns and the second 0.6 ns after its 1-code move. The warm-up at ss_hot is 27 ns (30 in the
window plan), so that the first pair's first window still starts after 30 ns. The table below gives the
cost of both plans on the same header and draws (`signoff sim signoff/conrill.toml dnl`, with
CONRILL_DNL_CODES=window for the first loop's plan; unary header of commit b25eb59, the window runs on
commit 390d173, which differs only in notes).

| point | plan | M evaluations | wall, s | DNL of draws (LSB) | step 127 -> 128 of draws (LSB) |
|---|---|---|---|---|---|
| tt, wire = 1 | units | 24.9 | 145 | 0.42, 0.26, 0.84 | 1.20, 1.24, 1.84 |
| tt, wire = 1 | window | 45.5 | 244 | 0.20, 0.18, 0.67 | 1.08, 1.18, 1.67 |
| ff_cold, wire = 2 | units | 20.0 | 122 | 0.48, 0.55, 0.38 | 1.00, 1.01, 0.62 |
| ff_cold, wire = 2 | window | 40.8 | 283 | 0.66, 0.24, 0.33 | 1.00, 1.18, 0.85 |

The step both plans read, 127 -> 128, agrees within 0.23 LSB (0.06 to 0.17 LSB higher in the unit plan at
tt, where its pairs follow 63-code moves up). The unit plan reads every draw's DNL higher than the window
plan at tt, because it also reads 63 -> 64 and 191 -> 192. At ff_cold the window plan's worst step of
every draw is its first, 120 -> 121 (1.24 to 1.66 LSB), read 1 ns after its 12 ns warm-up while the fine
bias still settles; the unit plan reads the ends there instead.

A nominal step read in a 1.5 ns window at 100 steps a period differs by up to 0.1 LSB from one run to
another (the frequency ripples by about 1 MHz from one 0.2 ns stretch to the next with the step grid,
seen on the ckv waveform at tt). A run at 200 steps a period gave the same unit steps within 0.06 LSB, so
the read is not limited by the step size but by the window's length.
