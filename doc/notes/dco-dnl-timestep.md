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
