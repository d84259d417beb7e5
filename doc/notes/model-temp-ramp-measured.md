# Model: temperature ramp on tables measured at -40 and 125 C (outside CI)

**Tables.** `make temp-tables` (benches/temp_tables.py) runs, at tt, 0.70 V, wire 1, at -40 and 125 C:
the logic's trim pick on transistors for N = 16.0 and 24.0 (benches/lib/dcotrim.py), then every band at
fine codes 0, 128 and 255 (the model bench's tuning deck) at each trim a pick chose, at both
temperatures. It wrote `model/data/dco_tables_tt_temp.json` on the header with the 48-fin reference and
the tuning deck's segments holding a period more than they time (run on commit e46af69, 21 December;
106.2 M device evaluations, two decks taken again at a tighter step; the file names 01f033f, the head when
it was written, whose changes to the generator came in during the run and move no figure). N = 16.0 takes trim 2 and N = 24.0
trim 5 at both ends. Band 0, code 0 at trim 2 reads 2.547 GHz at -40 C and 2.621 GHz at 125 C (+2.9 %);
band 31, code 255 at trim 5 reads 9.466 and 9.030 GHz.

Two earlier runs are superseded: one on the 24-fin reference (working tree at 25a065e), where trim 2 rose
10.7 % over the range and N = 16.0 took trim 1 at 125 C, and one whose tuning windows let a code-255 read
run into the next band's period (doc/notes/dco-decks-fine-gate-start.md).

**Ramp.** `make temp-ramp` (`python3 -m model.temp_ramp model/data/dco_tables_tt_temp.json`) locks at
one end, holds the trim the pick chose there, and ramps to the other end in 0.5 C steps; each band's
f(code) is log-linear in temperature between the two tables. Each ramp runs three times: with the
tables as measured, and with both tables scaled (as a process shift would) so that the channel sits at
the top of its trim's window (farthest above the centre band the pick allows) or at its bottom
(f / f_c = 1 / 1.0703). Results with the logic's band re-centring (the run of 21 December on the tables
above):

| N | ramp | trim | place | f / f_c | band steps | code range | worst hop | 16-cycle mean UI |
|---|---|---|---|---|---|---|---|---|
| 16.0 | -40 to 125 C | 2 | as measured | 1.010 | 1 | 48.1 to 131.2 | -0.72 MHz | 0.012 |
| 16.0 | -40 to 125 C | 2 | top | 1.060 | 0 | 71.1 to 145.4 | | |
| 16.0 | -40 to 125 C | 2 | bottom | 0.934 | 1 | 48.0 to 137.4 | +0.61 MHz | 0.010 |
| 16.0 | 125 to -40 C | 2 | as measured | 0.989 | 0 | 94.3 to 170.1 | | |
| 16.0 | 125 to -40 C | 2 | top | 1.041 | 0 | 85.5 to 159.2 | | |
| 16.0 | 125 to -40 C | 2 | bottom | 0.934 | 1 | 117.2 to 206.8 | -0.97 MHz | 0.015 |
| 24.0 | -40 to 125 C | 5 | as measured | 0.989 | 1 | 96.0 to 206.9 | -2.04 MHz | 0.031 |
| 24.0 | -40 to 125 C | 5 | top | 1.083 | 1 | 104.1 to 206.9 | -2.55 MHz | 0.039 |
| 24.0 | -40 to 125 C | 5 | bottom | 0.934 | 1 | 114.4 to 206.7 | -0.93 MHz | 0.015 |
| 24.0 | 125 to -40 C | 5 | as measured | 1.027 | 1 | 48.1 to 136.8 | -1.24 MHz | 0.021 |
| 24.0 | 125 to -40 C | 5 | top | 1.061 | 1 | 48.1 to 151.9 | -0.88 MHz | 0.015 |
| 24.0 | 125 to -40 C | 5 | bottom | 0.934 | 1 | 48.1 to 162.2 | -0.64 MHz | 0.011 |

Loss of lock fires in none of them; the worst hop leaves a 16-cycle mean of 0.039 UI (phase peak 0.051
UI) against the rule's 0.5 UI, and misses the new band's code by at most 1.5 LSB. The bands used stay
within 14 to 22.

**Failure, fine range alone.** Without re-centring the word runs into an end in 3 of the 12 ramps (N = 16.0,
-40 to 125 C at the window's bottom, code 0; N = 24.0, -40 to 125 C at the top and at the bottom, code
255); the other nine hold within the fine range. Re-centring is what holds lock through those three.

**Limits.** Quasi-static; tt only; a temperature between the tables is interpolated, not measured; the
scaled placements shift every band by one factor, which a real process corner does not quite do.
