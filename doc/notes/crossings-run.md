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

## 2 Results

The table below gives the rows' figures, one run each at wire = 1 on commit 4e367eb (DCO header of commit
8214836), `signoff sim signoff/crossings.toml BENCH --corner NAME --at wire=1`; wire = 2 was not run. M
is millions of device evaluations. Every row was met at every point run.

| figure (row limit) | ss_cold | ff_hot | ss_rc_fast | ff_rc_slow |
|---|---|---|---|---|
| range: trim for 4.0 / 6.0 GHz | 4 / 7 | 0 / 2 | 0 / 2 | 4 / 7 |
| range: fmin_ghz (<= 4.0) | 2.294 | 3.101 | 2.882 | 2.395 |
| range: fmax_ghz (>= 6.0) | 9.154 | 9.273 | 8.755 | 9.446 |
| range: overlap_pct, bands 30 and 31 (>= 20) | 37.9 | 41.8 | 49.2 | 38.9 |
| push: trim, band, f at code 128 (GHz) | 7, 20, 6.031 | 2, 16, 5.910 | 2, 19, 5.913 | 7, 18, 5.946 |
| push: s_per_v, worst (<= 0.37 /V) | 0.0584 | 0.0430 | 0.0474 | 0.0344 |
| cost, M: range, push | 13.4, 16.8 | 12.1, 14.8 | 12.1, 14.8 | 13.8, 17.1 |

At tt the drift bench (trim 5 picked at 25 °C, band 18, fine 128) read 5.973, 6.085 and 6.215 GHz at
-40, 25 and 125 °C: drift_pct 2.13 against the row's 10 % (10.6 M).

## 3 Findings

**Range.** The trim restores the range at every crossing: the pick for 4.0 GHz goes to trim 0 at the
fast-current crossings and to trim 4 at the slow ones, and band 0 then sits 0.9 to 1.7 GHz below 4.0 GHz;
the top stays 2.8 GHz or more above 6.0 GHz. At ss_cold and ff_rc_slow the pick for 6.0 GHz reaches
trim 7, the last: band 18 at trim 7 read 5.69 and 5.93 GHz there, so those two crossings have no trim
left above.

**The pick at its threshold.** At ss_rc_fast band 18 at trim 3 read 6.4182 GHz with a 5 ps largest step
and 6.4236 GHz with 3 ps, against the threshold 6.0 x 1.0703 = 6.4219 GHz, so the pick for 6.0 GHz went
from 3 to 2. The logic meets the same knife-edge with its counter; either trim leaves the channel inside
the bands.

**Cost.** Range and push take 26.9 to 30.9 M a point together against the 20 M set for them: each runs its
own pick (five and three short decks), and every DCO deck now runs at 3 ps or less
(dco-bench-trim-pick.md).

**make crossings.** Of its benches only the full dco bench was rerun for this header, once at each
crossing (`signoff sim signoff/crossings.toml dco --corner NAME --at wire=1`, commit 4e367eb); supply,
bufs and divcnt were not. Its figures, against the main configuration's rows, are below; every one holds.

| dco bench figure (row) | ss_cold | ff_hot | ss_rc_fast | ff_rc_slow |
|---|---|---|---|---|
| trim for 4.0 / 5.9375 / 6.0 GHz | 4 / 7 / 7 | 0 / 2 / 2 | 0 / 2 / 2 | 4 / 7 / 7 |
| fmin_ghz, fmax_ghz | 2.294, 9.176 | 3.101, 9.275 | 2.882, 8.762 | 2.395, 9.467 |
| overlap_pct, least (>= 20) | 52.6 | 61.7 | 60.3 | 48.9 |
| lsb_mhz (<= 2), detail band | 1.610, 19 | 1.739, 16 | 1.614, 19 | 1.770, 18 |
| dnl_lsb (<= 1) | 0.107 | 0.083 | 0.230 | 0.151 |
| tap_delay_ps (<= 15) | 10.65 | 7.83 | 11.10 | 7.53 |
| power_mw | 3.51 | 2.39 | 2.14 | 3.77 |
| cost, M | 36.9 | 33.9 | 34.3 | 37.4 |
