# Model: the latency and loop gain read on the logic, with the fine word on ckl rising

## 1 What changed

The fine and band words moved from ckl falling to ckl rising (logic of commit 586277e, merged here), so
the path from the converter word to the fine word has a whole logic period. The model no longer assumes
the latency or the loop gain. Each channel of the model's set runs the logic once under cocotb around the
cycle plant (`benches/model_readings.py`, case in `benches/model_readings_tb.py`, the logic bench's
harness), and that one run gives the lock time, the gains and the latency:

- lock time: reset to lock flag, band search included (as before, 6 µs searched);
- a = Kp·g_dco·(k̂/k_true)·K_DCO/f_ref, with Kp, g_dco and k̂ read from the logic's registers after
  256 locked cycles, k_true = step·N·f_ref and K_DCO the plant's slope at the lock code;
- b from the integrator: two one-cycle bumps of the converter's interval (+1.5 UI, then −1.5 UI, 64
  cycles apart) and the INTEG register's step over the register edge that takes each,
  b = (ΔI₊ − ΔI₋)/(2·1.5)·K_DCO/f_ref. The logic's Ki is Kp/32 by a shift, so no register holds it;
- d, the latency: the time of the fine port's answer to the same bumps, from the mean divider edge
  (φ_set after the ref edge; the edge itself moves with ε_acc, which φ removes). The two bumps must agree
  within 0.02 cycles and answer on the same clock edge, and the fine word's step must be the step the
  read gain predicts (printed as "bump steps", 0.99 to 1.07 of it at tt).

A register edge on ckl rising moves with the reference duty, 45 to 55 %, so the model judges bandwidth,
peaking and phase margin at d − 0.05, d and d + 0.05 at each channel and prints the worst. Without the
logic's run (`--no-lock`, development only) the model falls back to the design gains at d = 1.4 with
±1 % on k̂ and K_DCO, and says so.

The decks take the same readings: the behavioural loop's step is compared with L(z) at the deck's Kp,
the logic's Ki/Kp and its d; the two-run form places the register edge at the transistor deck's own ref
falling edge (the logic's whole cycles plus the deck's measured ref high time). No deck writes Ki.

## 2 The latency as read

On the logic of commit 586277e the fine port answers a bump on the ckl rising edge 1.5 reference cycles
after the ref edge whose word it is: **d = 1.4000 cycles** (1.5 − φ_set, φ_set = 6554/65536 of T_ref), at
all six channels. On the logic before it (ckl falling) the same run read 0.9000, the old model's figure.
The model's L(z) is then

    L(z) = (a + b/(1 − z⁻¹)) · (0.6·z⁻² + 0.4·z⁻³) / (1 − z⁻¹)

in the general form (1 − r)·z^−(m+1) + r·z^−(m+2) with d = m + r (`model/loop.py`); the spur model's
per-cycle loop runs the DCO on the word registered at m + r = 1.5 cycles after ref.

## 3 Gains: the design point and the spread

At the design point a = 0.144, b = a/32 (`python3 benches/behav/loop_lz.py`; the model bench prints the
same line):

| gear | a | b | d | bandwidth | peaking | phase margin |
|---|---|---|---|---|---|---|
| normal | 0.144 | 0.0045 | 1.4 | 9.98 MHz | 1.38 dB | 62.1° |
| acquisition | 0.288 | 0.0090 | 1.4 | 26.5 MHz | 1.14 dB | 52.2° |

The table below gives the figures over a spread of loop gain (a and b scaled together) at the three
latencies the duty allows, from `model/loop.py`.

| loop gain | d = 1.35 | d = 1.40 | d = 1.45 |
|---|---|---|---|
| ×0.6 | 5.56 MHz, 1.91 dB, 61.8° | 5.59 MHz, 1.92 dB, 61.5° | 5.62 MHz, 1.93 dB, 61.3° |
| ×0.85 | 8.08 MHz, 1.52 dB, 62.9° | 8.15 MHz, 1.53 dB, 62.6° | 8.23 MHz, 1.54 dB, 62.2° |
| ×1.0 | 9.87 MHz, 1.37 dB, 62.6° | 9.98 MHz, 1.38 dB, 62.1° | 10.09 MHz, 1.39 dB, 61.7° |
| ×1.2 | 12.63 MHz, 1.22 dB, 61.4° | 12.80 MHz, 1.23 dB, 60.9° | 12.99 MHz, 1.24 dB, 60.3° |
| ×1.3 | 14.18 MHz, 1.16 dB, 60.6° | 14.39 MHz, 1.18 dB, 60.0° | 14.61 MHz, 1.19 dB, 59.5° |

The pair holds the row's 5 to 15 MHz and 2.5 dB from ×0.54 to ×1.32 of loop gain at every d of the three;
the architecture's 8.5 to 12 MHz holds from ×0.89 to ×1.135. The loop gains the logic actually ran at tt (section 4) are 1.09 to 1.13
of the design a, because the logic's KP register still resets to 20.0 (a = 0.16 at K_DCO,nominal); its
readings otherwise put k̂ within 0.21 % of the plant's and the normalised gain within 2 % of 0.16.
KP = 4608 (18.0, Q8.8) gives the design point. The KI register no longer acts.

## 4 Runs

The model bench, `signoff sim signoff/conrill.toml model --corner C --at wire=W --out DIR`, one point at a
time, at commits 0418366 (tt), d9a1567 (ss_hot) and 009a7f5 (ff_cold), which hold the same model, bench
and logic (logic of 586277e, KP = 20.0, so the loop ran at 1.08 to 1.13 of the design
gain). The table below gives each row's range over the channel set; the phase margin is printed by the
bench and has no row.

| row | tt, wire 1 | ss_hot, wire 2 | ff_cold, wire 2 | limit |
|---|---|---|---|---|
| bandwidth | 11.35 to 11.98 MHz | 11.26 to 11.71 MHz | 11.44 to 11.89 MHz | 5 to 15 |
| peaking | 1.29 to 1.32 dB | 1.27 to 1.34 dB | 1.28 to 1.32 dB | 2.5 |
| phase margin | 60.8 to 61.1° | 61.0 to 61.5° | 60.9 to 61.1° | — |
| lock_time | 2.12 to 2.21 µs | 2.12 to 2.21 µs | 2.12 to 2.21 µs | 3.0 |
| jitter | 0.93 to 0.99 ps | 1.02 to 1.23 ps | 1.10 to 1.17 ps | 4.0 |
| frac_spur, worst | −44.6 dBc | −38.4 dBc | −42.5 dBc | −35 |
| supply_ripple | 8.99 to 9.14 ps | 12.87 to 13.11 ps | 8.62 to 8.76 ps | 60 |
| dco_pn | −88.39 dBc/Hz | −88.43 dBc/Hz | −86.25 dBc/Hz | −86 |
| device_evals_m | 63.955 | 54.963 | 69.868 | — |

The latency read 1.4000 cycles on ckl rising at every channel and point, and the bumps' fine steps were
0.99 to 1.07 of the steps the read gains predict.

The behavioural loop, `signoff sim signoff/conrill.toml loop_behav --out /tmp/s7-loop-behav` (commit d9a1567):
behav_step_error 3.75 % (L(z) at the deck's Kp, the logic's Ki/Kp and d = 1.4), phi rms 0.0298 UI, both
supply steps recovered (92 and 91 cycles), but no start locked within its budget: lock_cycles_max 129
against 120, band_step_locked 0 of 2 (doc/notes/loop-behav-preset-gain-round.md, in the logic).

The lock bench, `signoff sim signoff/conrill.toml lock --corner tt --at wire=1 --out /tmp/s7-lock-tt2`
(commit fe1d9c9, with the wrapper's phase-set fix, doc/notes/lock-two-run-steer-edge.md): locked = 1,
resp_err_pct 6.85 (the transistors' phase against the model's L(z) at d = 1.3966), 127.9 M device
evaluations. model_agreement (loop.step_error_pct) belongs to the loop bench, which was not run.

A preview on the logic branch's later head (564b736, not a milestone and not merged here: its rtl/, sw/
and logic tests exported with this branch's commit bcbbc30 and the wrapper of e182cac into a folder of
their own, KP = 18.0): the model bench at tt, wire 1 read a = 0.979 to 1.020 of the design, 9.61 to
10.35 MHz, 1.35 to 1.41 dB and 61.6 to 61.8°, lock_time 1.96 to 2.06 µs, jitter 0.94 to 1.00 ps, worst
spur −44.7 dBc, supply_ripple 9.41 to 9.60 ps; the behavioural bench (`python3 benches/loop_behav.py
--bench` in that folder) locked 16 of 16 starts within 78 cycles, both band-step starts, both supply
steps, and read step_error 3.51 %.

## 5 Open

- The architecture's supply estimate, 1.3·S·A/(2π·BW), no longer holds with d = 1.4: the model gives
  1.84·S·A/(2π·BW) at S = 0.37 /V (54.4 ps at 9.97 MHz; 1.62 at d = 0.9 and the same gains), so
  `tests/test_model_supply.py::test_architecture_estimate` (35 % tolerance) fails and stays in as a miss.
  At BW_min = 8.5 MHz and S = 0.37 /V it would read about 64 ps against the row's 60 ps; the push the
  DCO has (section 4) is far below that.
