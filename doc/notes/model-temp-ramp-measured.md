# Model: temperature ramp on tables measured at -40 and 125 C (outside CI)

**Tables.** `make temp-tables` (benches/temp_tables.py) runs, at tt, 0.70 V, wire 1, at -40 and 125 C:
the logic's trim pick on transistors for N = 16.0 and 24.0 (benches/lib/dcotrim.py), then every band at
fine codes 0, 128 and 255 (the model bench's tuning deck) at each trim a pick chose, at both
temperatures. It wrote `model/data/dco_tables_tt_temp.json` (working tree at 25a065e, 21 December;
116.0 M device evaluations, about 12 minutes on one core). The centre frequencies it read (band 18,
code 128, GHz):

| trim | 1 | 2 | 3 | 4 | 5 | 6 |
|---|---|---|---|---|---|---|
| -40 C | | 3.8964 | 4.4209 | 4.9779 | 5.9860 | 6.9430 |
| 125 C | 3.7888 | 4.3140 | | 5.3207 | 6.2265 | 7.0662 |

N = 24.0 takes trim 5 at both ends. N = 16.0 takes trim 2 at -40 C and trim 1 at 125 C: trim 2 rises
10.7 % from -40 to 125 C and crosses the pick's threshold (4.2813 GHz). Trim 5 rises 4.0 %.

**Ramp.** `make temp-ramp` (`python3 -m model.temp_ramp model/data/dco_tables_tt_temp.json`) locks at
one end, holds the trim the pick chose there, and ramps to the other end in 0.5 C steps; each band's
f(code) is log-linear in temperature between the two tables. Each ramp runs three times: with the
tables as measured, and with both tables scaled (as a process shift would) so that the channel sits at
the top of its trim's window (farthest above the centre band the pick allows, f / f_c = f_c(k+1) /
(f_c(k) x 1.0703)) or at its bottom (f / f_c = 1 / 1.0703). Results with the logic's band re-centring:

| N | ramp | trim | place | f / f_c | band steps | code range | worst hop | 16-cycle mean UI |
|---|---|---|---|---|---|---|---|---|
| 16.0 | -40 to 125 C | 2 | as measured | 1.027 | 4 | 48.3 to 142.4 | -1.13 MHz | 0.019 |
| 16.0 | -40 to 125 C | 2 | top | 1.060 | 3 | 48.1 to 137.4 | -1.34 MHz | 0.023 |
| 16.0 | -40 to 125 C | 2 | bottom | 0.934 | 3 | 48.1 to 157.3 | +1.18 MHz | 0.019 |
| 16.0 | 125 to -40 C | 1 | as measured | 1.056 | 4 | 104.1 to 207.0 | -1.66 MHz | 0.025 |
| 16.0 | 125 to -40 C | 1 | top | 1.064 | 4 | 103.5 to 206.8 | -1.70 MHz | 0.026 |
| 16.0 | 125 to -40 C | 1 | bottom | 0.934 | 5 | 117.6 to 206.9 | -2.07 MHz | 0.031 |
| 24.0 | -40 to 125 C | 5 | as measured | 1.002 | 1 | 48.2 to 138.0 | -1.56 MHz | 0.026 |
| 24.0 | -40 to 125 C | 5 | top | 1.084 | 1 | 48.4 to 144.3 | -2.04 MHz | 0.035 |
| 24.0 | -40 to 125 C | 5 | bottom | 0.934 | 1 | 48.0 to 158.7 | -1.57 MHz | 0.027 |
| 24.0 | 125 to -40 C | 5 | as measured | 0.964 | 2 | 117.3 to 207.0 | -1.68 MHz | 0.026 |
| 24.0 | 125 to -40 C | 5 | top | 1.060 | 1 | 108.6 to 206.9 | -1.05 MHz | 0.016 |
| 24.0 | 125 to -40 C | 5 | bottom | 0.934 | 1 | 110.8 to 206.9 | -1.57 MHz | 0.025 |

Loss of lock fires in none of them; the worst hop leaves a 16-cycle mean of 0.035 UI (phase peak 0.043
UI) against the rule's 0.5 UI, and misses the new band's code by at most 1.7 LSB. The bands used stay
within 12 to 24.

**Failure, fine range alone.** Without re-centring the word runs into an end in 11 of the 12 ramps
(code 0 on the way up, 255 on the way down; only N = 24.0, -40 to 125 C at the window's bottom holds, at
codes 13.0 to 158.7): the frequency at a fixed code moves 4 to 14 % over the range at the trims used,
against a fine range of about 8 %. Re-centring is what holds lock through the ramp.

**Limits.** Quasi-static; tt only; a temperature between the tables is interpolated, not measured; the
scaled placements shift every band by one factor, which a real process corner does not quite do.
