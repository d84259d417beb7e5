# Model: temperature ramp after lock (outside CI)

`python3 -m model.temp_ramp PARAMS.json [DRIFT_PCT_PER_C]` locks at N = 16.0 and 24.0 at one end of
−40 to 125 °C and ramps to the other, in 0.5 °C steps. The ramp is taken as slow against the loop, so the
fine word sits where the frequency needs it. The DCO drifts −0.07 %/°C, an assumption (design review R10):
no corner has its own tuning table in hand, and the ss_hot and ff_cold tables mix process with
temperature. Loss of lock is the logic's rule on the word: within 2 % of an end (code ≤ 5 or ≥ 250).
Band re-centring is modelled as the logic is to do it: a word more than 223 or less than 32 steps the band
one toward the middle and is preset from the tuning table.

The table below gives the run on the measured tt, wire 1 dict (`tests/cases/model_params_tt_measured.json`,
working tree of 2026-12-20 17:20).

| N | ramp | fine range only | with band re-centring |
|---|---|---|---|
| 16.0 | −40 to 125 °C | fires (code 147 to 255) | holds: 6 band steps, code 147 to 223 |
| 16.0 | 125 to −40 °C | fires (code 101 to 0) | holds: 6 band steps, code 32 to 101 |
| 24.0 | −40 to 125 °C | fires (code 166 to 255) | holds: 4 band steps, code 121 to 223 |
| 24.0 | 125 to −40 °C | fires (code 202 to 0) | holds: 3 band steps, code 32 to 202 |

The fine range alone (about 7 % of f) cannot hold 165 °C of drift (11.5 %), so the loop needs the
re-centring, which the logic does not have yet. The phase step of each band hop is not modelled: the word
is preset from the table, and a table error of a few LSB becomes a frequency step that the loop must absorb
without tripping the 16-cycle mean of φ.
