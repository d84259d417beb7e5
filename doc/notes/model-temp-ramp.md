# Model: temperature ramp after lock (outside CI)

Superseded by doc/notes/model-temp-ramp-measured.md (tables measured at -40 and 125 C, with the range
trim); the assumed-drift form below now needs its drift given: `python3 -m model.temp_ramp PARAMS.json DRIFT`.

`python3 -m model.temp_ramp PARAMS.json [DRIFT_PCT_PER_C]` locks at N = 16.0 and 24.0 at one end of
−40 to 125 °C and ramps to the other, in 0.5 °C steps. The ramp is taken as slow against the loop, so the
fine word sits where the frequency needs it. The DCO drifts −0.07 %/°C, an assumption (design review R10):
no corner has its own tuning table in hand, and the ss_hot and ff_cold tables mix process with
temperature. Loss of lock is the logic's rule on the word: within 2 % of an end (code ≤ 5 or ≥ 250), or the 16-cycle
mean of |φ| over 0.5 UI in 8 windows in a row. Band re-centring follows `rtl/conrill_seq.sv`: an integrator
word below 48 or above 207 steps the band one toward the middle and moves the word the other way by the
band step at mid-code over the measured K_DCO. Where the tuning curves are not parallel the jump misses
the new band's code, and the frequency error it leaves is run through the loop's own L(z) (gains from the
measured K_DCO, run on the local one) to give the hop's phase transient and its 16-cycle means.

The table below gives the ramp with the logic's re-centring rule (`python3 -m model.temp_ramp P.json`,
working tree of 2026-12-21 00:25) on two measured dicts: tt, wire 1 (`tests/cases/model_params_tt_measured.json`)
and ss_hot, wire 1 (the model bench's dict from `signoff sim signoff/conrill.toml model --corner ss_hot
--at wire=1`, commit 90c764c). With the fine range alone loss of lock fires in every case.

| dict | N | ramp | band steps | code range | worst hop | phase peak UI | 16-cycle mean UI |
|---|---|---|---|---|---|---|---|
| tt w1 | 16.0 | −40 to 125 °C | 6 | 138 to 207 | +0.95 MHz | 0.019 | 0.014 |
| tt w1 | 16.0 | 125 to −40 °C | 6 | 48 to 118 | +1.78 MHz | 0.037 | 0.029 |
| tt w1 | 24.0 | −40 to 125 °C | 4 | 106 to 207 | −1.73 MHz | 0.035 | 0.027 |
| tt w1 | 24.0 | 125 to −40 °C | 3 | 48 to 202 | −2.07 MHz | 0.044 | 0.035 |
| ss_hot w1 | 16.0 | −40 to 125 °C | 5 | 112 to 207 | +0.80 MHz | 0.017 | 0.013 |
| ss_hot w1 | 16.0 | 125 to −40 °C | 6 | 48 to 126 | +0.99 MHz | 0.021 | 0.016 |
| ss_hot w1 | 24.0 | −40 to 125 °C | 3 | 79 to 207 | −4.81 MHz | 0.094 | 0.073 |
| ss_hot w1 | 24.0 | 125 to −40 °C | 4 | 48 to 164 | −3.94 MHz | 0.085 | 0.068 |

Loss of lock does not fire in any of them: the worst hop leaves a 16-cycle mean of 0.073 UI against the
rule's 0.5 UI. Two things are not modelled. The DCO's drift is the assumed −0.07 %/°C, since no corner has
a tuning table of its own at the other temperatures. The band step that the search measures carries the
count resolution of div_cnt; here it is taken exactly from the table at mid-code, so a count error adds
to the miss (each fine LSB of miss is about 1.3 to 1.6 MHz of hop).
