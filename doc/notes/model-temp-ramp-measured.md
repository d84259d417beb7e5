# Model: temperature ramp on tables measured at -40 and 125 C (outside CI)

**Tables.** `make temp-tables` (benches/temp_tables.py) runs, at tt, 0.70 V, wire 1, at -40 and 125 C:
the logic's trim pick on transistors for N = 16.0 and 24.0 (benches/lib/dcotrim.py), then every band at
fine codes 0, 128 and 255 (the model bench's tuning deck) at each trim a pick chose, at both
temperatures. It wrote `model/data/dco_tables_tt_temp.json` on the header with the 48-fin reference
(working tree at 83baaf9, 21 December; 89.6 M device evaluations). N = 16.0 takes trim 2 and N = 24.0
trim 5 at both ends. Band 0, code 0 at trim 2 reads 2.547 GHz at -40 C and 2.621 GHz at 125 C (+2.9 %);
band 31, code 255 at trim 5 reads 9.458 and 9.023 GHz (-4.6 %).

A first run on the 24-fin reference (working tree at 25a065e, 116.0 M evaluations) found trim 2 rising
10.7 % over the range, so N = 16.0 took trim 2 at -40 C and trim 1 at 125 C; the reference was changed
before this run (doc/notes/dco-reference-vgs.md).

**Ramp.** `make temp-ramp` (`python3 -m model.temp_ramp model/data/dco_tables_tt_temp.json`) locks at
one end, holds the trim the pick chose there, and ramps to the other end in 0.5 C steps; each band's
f(code) is log-linear in temperature between the two tables. Each ramp runs three times: with the
tables as measured, and with both tables scaled (as a process shift would) so that the channel sits at
the top of its trim's window (farthest above the centre band the pick allows) or at its bottom
(f / f_c = 1 / 1.0703). Results with the logic's band re-centring (the run of 21 December on the tables
above):

| N | ramp | trim | place | f / f_c | band steps | code range | worst hop | 16-cycle mean UI |
|---|---|---|---|---|---|---|---|---|
| 16.0 | -40 to 125 C | 2 | as measured | 1.015 | 0 | 96.9 to 169.3 | | |
| 16.0 | -40 to 125 C | 2 | top | 1.060 | 0 | 60.3 to 134.3 | | |
| 16.0 | -40 to 125 C | 2 | bottom | 0.934 | 0 | 79.2 to 155.9 | | |
| 16.0 | 125 to -40 C | 2 | as measured | 0.993 | 0 | 96.9 to 169.3 | | |
| 16.0 | 125 to -40 C | 2 | top | 1.042 | 1 | 114.5 to 206.8 | -1.44 MHz | 0.022 |
| 16.0 | 125 to -40 C | 2 | bottom | 0.934 | 1 | 118.9 to 206.9 | -0.69 MHz | 0.011 |
| 24.0 | -40 to 125 C | 5 | as measured | 0.991 | 1 | 96.6 to 206.6 | -1.87 MHz | 0.029 |
| 24.0 | -40 to 125 C | 5 | top | 1.084 | 1 | 103.0 to 207.0 | -2.14 MHz | 0.033 |
| 24.0 | -40 to 125 C | 5 | bottom | 0.934 | 1 | 114.0 to 206.8 | -1.42 MHz | 0.022 |
| 24.0 | 125 to -40 C | 5 | as measured | 1.029 | 1 | 48.2 to 137.4 | -1.72 MHz | 0.029 |
| 24.0 | 125 to -40 C | 5 | top | 1.061 | 1 | 48.2 to 145.3 | -1.29 MHz | 0.021 |
| 24.0 | 125 to -40 C | 5 | bottom | 0.934 | 1 | 48.2 to 153.3 | -1.04 MHz | 0.018 |

Loss of lock fires in none of them; the worst hop leaves a 16-cycle mean of 0.033 UI (phase peak 0.043
UI) against the rule's 0.5 UI, and misses the new band's code by at most 1.3 LSB. The bands used stay
within 14 to 22.

**Failure, fine range alone.** Without re-centring the word runs into code 255 in 2 of the 12 ramps
(N = 24.0, -40 to 125 C, at the window's top and bottom); the other ten hold within the fine range.
Re-centring is what holds lock through those two.

**Limits.** Quasi-static; tt only; a temperature between the tables is interpolated, not measured; the
scaled placements shift every band by one factor, which a real process corner does not quite do.
