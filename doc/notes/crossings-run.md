# Corner crossings: the DCO's range, push and drift with the trimmed header

## 1 Corners

The locked corners pair slow transistors with hot, low supply and high R and C, and fast with cold,
high supply and low R and C. The specification's ranges allow the pairings to cross, so
signoff/crossings.toml holds the four corners below and tt, and rows for the DCO's range and supply push
at the four crossings and its drift over temperature at tt. CI runs these rows (make test).

| corner | process | vdd, V | temp, °C | R and C |
|---|---|---|---|---|
| ss_cold | SS | 0.665 | -40 | x1.2 |
| ff_hot | FF | 0.735 | 125 | x0.8 |
| ss_rc_fast | SS | 0.665 | 125 | x0.8 |
| ff_rc_slow | FF | 0.735 | -40 | x1.2 |

## 2 The rows in CI

The table below gives the rows' worst figures at both wire loads from the clean-clone rehearsal of
`.ci/run` on commit e46af69 (`signoff run signoff/crossings.toml`, SIGNOFF PASS, 188.7 M device
evaluations for its 18 runs). Every row was met.

| row (limit) | ss_cold | ff_hot | ss_rc_fast | ff_rc_slow |
|---|---|---|---|---|
| dco_fmin (<= 4.0 GHz), wire 1 / 2 | 2.328 / 2.324 | 2.866 / 2.861 | 2.748 / 2.743 | 2.431 / 2.428 |
| dco_fmax (>= 6.0 GHz), wire 1 / 2 | 9.300 / 9.249 | 9.556 / 9.493 | 9.269 / 9.208 | 9.605 / 9.567 |
| dco_overlap, bands 30 and 31 (>= 20 %) | 41.45 / 42.43 | 56.17 / 56.84 | 50.57 / 51.96 | 47.77 / 49.69 |
| dco_push, worst (<= 0.37 /V) | 0.0671 / 0.0678 | 0.0478 / 0.0470 | 0.0488 / 0.0495 | 0.0409 / 0.0408 |

dco_drift at tt (trim 5 picked at 25 °C, band 18, fine 128, -40 and 125 °C against 25 °C): 3.208 % and
3.215 % at wire 1 and 2 against 10 % (6.4 M each).

## 3 make crossings

Each block's benches once at each crossing, wire = 1 (`signoff sim signoff/crossings.toml BENCH --corner
NAME --at wire=1`): bufs, dco, supply and divcnt on commit 866c73f, before the DCO decks' segments held a
period more (4be4afe, which moved the dco bench's least overlap at tt from 59.5 to 63.0 %); div on commit
68c4f36. The figures are held against the main configuration's rows; every one holds.

| bench: figure (row) | ss_cold | ff_hot | ss_rc_fast | ff_rc_slow |
|---|---|---|---|---|
| dco: trim for 4.0 / 5.9375 / 6.0 GHz | 4 / 7 / 7 | 0 / 2 / 3 | 0 / 3 / 3 | 4 / 7 / 7 |
| dco: fmin_ghz, fmax_ghz | 2.328, 9.295 | 2.866, 9.553 | 2.748, 9.272 | 2.431, 9.569 |
| dco: overlap_pct, least (>= 20) | 54.8 | 49.6 | 62.0 | 42.9 |
| dco: lsb_mhz (<= 2), dnl_lsb (<= 1) | 1.627, 0.47 | 1.757, 0.13 | 1.577, 0.30 | 1.747, 0.11 |
| dco: power_mw | 3.57 | 2.19 | 2.31 | 3.84 |
| supply: trim, band, s_per_v worst (<= 0.37 /V) | 7, 19, 0.079 | 2, 19, 0.061 | 3, 17, 0.059 | 7, 17, 0.045 |
| bufs: ref_duty_pct (45 to 55), ref_push (<= 0.3 ps/mV) | 49.86 to 49.97, 0.067 | 49.85 to 49.98, 0.037 | 49.77 to 49.95, 0.078 | 49.92 to 49.99, 0.043 |
| bufs: out_slew_pct (<= 25), out_runt (0) | 18.5, 0 | 10.0, 0 | 15.6, 0 | 11.9, 0 |
| divcnt: cnt_err (<= 1) | 0 | 0 | 0 | 0 |
| div: errors (0) at ftest, retime margin (>= 25 %) | 0 at 10.24 GHz, 35.2 | 0 at 10.53 GHz, 36.4 | 0 at 10.21 GHz, 32.6 | 0 at 10.61 GHz, 38.6 |
| cost, M: dco, supply, divcnt, div | 30.1, 34.6, 21.2, 46.5 | 28.8, 31.4, 23.7, 45.8 | 27.7, 31.7, 19.1, 42.7 | 30.4, 34.8, 24.8, 48.1 |

The converter's bench (tdc) stopped at once at every crossing on its first run: it holds one named
mismatch draw a point and had none for these corners. With draws 7 to 10 added (commit e5fbd1c; run on
the working tree of commit 2144482's successors, the converter unchanged) it read, 40 cycles each:

| tdc figure (row) | ss_cold | ff_hot | ss_rc_fast | ff_rc_slow |
|---|---|---|---|---|
| settle_ns (<= 1.4) | 0.830 | 0.777 | 0.833 | 0.716 |
| late_crossings | 0 | 0 | 0 | 0 |
| step_ps (raw step; at most 14.4 at ss_hot, wire = 2) | 10.82 | 7.61 | 12.31 | 6.81 |
| err_rms_ps (stage 1 alone) | 5.51 | 4.32 | 6.22 | 3.49 |
| cost, M | 59.8 | 60.5 | 44.7 | 140.6 |

The converter works at every crossing; its rows that CI cannot measure (tdc_inband, tdc_slope) stay
pending as at the locked corners. At ff_rc_slow the deck stopped on a time step too small at 168 ns and ran
again with the bench's first change (xmu 0.5), so its cost, 140.6 M, counts both runs.

## 4 Findings

**Range.** The V_gs reference and the trim restore the range at every crossing: the pick for 4.0 GHz goes
to trim 0 at the fast-current crossings and to trim 4 at the slow ones, band 0 then sits 1.1 to 1.7 GHz
below 4.0 GHz, and the top stays 3.2 GHz or more above 6.0 GHz. At ss_cold and ff_rc_slow the picks for
5.9375 and 6.0 GHz reach trim 7, the last, so those two crossings have no trim left above.

**Push.** The slow-supply crossing with fast passives (ss_rc_fast), where the beta multiplier's 1.7 times
tt's current pushed 0.61 to 0.70 /V, reads 0.049 /V: the trim takes the current down to what the channel
needs (trim 3).

**The pick at its threshold.** At ss_rc_fast band 18 at trim 3 read 6.4182 GHz with a 5 ps largest step and
6.4236 GHz with 3 ps, against the threshold 6.0 x 1.0703 = 6.4219 GHz (an earlier header, commit 4e367eb):
the logic meets the same knife-edge with its counter, and either trim leaves the channel inside the bands.

**Divider.** The divider is now read at 1.1 times band 31's top at the trim picked for 6.0 GHz (10.2 to
10.6 GHz at the crossings) and counts every ratio right there.
