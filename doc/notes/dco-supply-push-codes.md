# DCO supply push at three codes: the sinusoids did not fit the budget, and one edge read low

**Seen.** The supply bench measured S = (Δf/f)/ΔV at fine code 128 only, with 5 mV sinusoids at 10, 30 and
100 MHz and a 10 mV step for 1 MHz: 63.4 M device evaluations at tt, wire = 1 (working tree of
2026-12-20 16:26; 0.2251, 0.2261, 0.2337, 0.2828 /V at 1, 10, 30, 100 MHz). Three codes that way cost
about 190 M against the architecture's 30 M: a 10 MHz sinusoid alone needs 100 ns a code.

**First change, and what it showed.** One run holds all three codes (32, 128, 224) after one warm-up.
Each code gets a 10 mV step (vdd − 5 mV to vdd + 5 mV), and S at each frequency comes from the measured
step response g(t), the frequency change per volt a period: H(jω) = g(∞) + jω ∫ (g(t) − g(∞)) e^(−jωt) dt.
At tt, wire = 1, code 128 alone, step up, falling edges (as the sinusoids were timed), the step gave
0.2248, 0.2258, 0.2317, 0.2793 /V against the sinusoids' 0.2251, 0.2261, 0.2337, 0.2828.

Two effects came out of the same runs:
- A falling step (vdd + 5 mV to vdd − 5 mV) read up to 8 % lower at 100 MHz than a rising one at the
  same code. Every step is now a rising one.
- The rising edges of ckv are pushed more than the falling ones. At tt, wire = 1, the step's 100 MHz
  figure read 0.30 to 0.31 /V on rising edges against 0.27 to 0.275 on falling edges. The bench timed
  only falling edges until now. The cause is in the tap (an estimate): a vdd step moves the trip point
  of its self-biased first stage, and the AC-coupled ring swing crosses the new trip point earlier on
  one edge and later on the other.

**Where the step is wrong.** At ff_cold, wire = 2, code 128, the step read 0.3504 /V on falling edges
and 0.3872 /V on rising edges at 100 MHz. A 100 MHz sinusoid (5 mV, 4 periods, same band 24) read
0.3527 and 0.3638 /V. On the rising edge the step reads 6 % higher than the sinusoid, and the row is
defined by the sinusoid. So the step is not trusted at 100 MHz. (Scratch runs of the old bench, timing
edges of one direction at a time, band and f_mid fixed to the step run's: 8.2 M evaluations each.)

**Fix.** For each code in turn: 12 ns to settle after the code changes, then two periods of a 5 mV,
100 MHz sinusoid about vdd − 5 mV, fitted to the edge times with a quadratic drift. Then an 8 ns
baseline, the rising step, and a 30 ns record. S at 1, 10 and 30 MHz comes from the step, and S at
100 MHz from the sinusoid. Both edges are timed, and each value printed is the worse of the two edges.
The bench stops if a step response has not settled 15 ns after the step, or if the baseline drifts by
more than 5 % of the response. The fine code makes little difference (below).

**Result.** These runs used `signoff sim signoff/conrill.toml supply --corner C --at wire=W` on a copy of
the working tree of 2026-12-20 17:12, which held the final supply bench. The table gives the worse edge
at 100 MHz, by code, and the largest value at 1, 10 and 30 MHz (the row dco_push, ≤ 0.37 /V, takes all
twelve values).

| corner, wire | code 32 | code 128 | code 224 | rising / falling at the worst code | 1 to 30 MHz, largest | cost (M evaluations) |
|---|---|---|---|---|---|---|
| tt, 1 | 0.2991 | 0.2959 | 0.2952 | 0.2991 / 0.2825 | 0.2337 | 28.0 |
| tt, 2 | 0.3024 | 0.3017 | 0.2993 | 0.3024 / 0.2859 | 0.2383 | 27.9 |
| ss_hot, 1 | 0.2933 | 0.3051 | 0.3116 | 0.3116 / 0.2894 | 0.2358 | 24.9 |
| ss_hot, 2 | 0.2967 | 0.3067 | 0.3110 | 0.3110 / 0.2901 | 0.2356 | 24.7 |
| ff_cold, 1 | 0.3602 | 0.3541 | 0.3511 | 0.3602 / 0.3505 | 0.2553 | 30.3 |
| ff_cold, 2 | 0.3640 | 0.3602 | 0.3560 | 0.3640 / 0.3529 | 0.2566 | 30.1 |

At ss_hot, code 224 reads 0.018 /V more than code 32, at the low end of the review's estimate. At
ff_cold, code 32 is the worst. The review's fix (steering the fine cells into the cascode's source) was
not needed, and the header was not changed.

The row dco_push is met at every point. The worst figure is 0.364 /V at ff_cold, wire = 2, on the rising
edge, 0.006 under the limit. The stretch row (0.25 /V) is missed at 100 MHz everywhere. The bench
stays within the architecture's 30 M only at tt and ss_hot: ff_cold takes 30.1 and 30.3 M.
