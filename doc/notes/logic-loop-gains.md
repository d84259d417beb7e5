# Loop gains of the first closed loop (Kp, Ki) and their L(z)

What was chosen, why, and how the transistor bench recomputes it from its own measured K_DCO. The
arithmetic is in `benches/behav/loop_lz.py` (run it to reprint the figures below); the behavioural loop
checks it (`tests/test_loop_behav.py`).

## L(z) with the RTL's latency (review R7)

phi_k is the phase error in UI read from divider edge k (at about ref + 400 ps). The converter word is
captured on ckl (ref + 2 ns), phi and the PI output are combinational from it, and the fine word is
registered on the next ref rising edge: D = 0.9 reference cycles after the edge it answers. Over the
interval to sample k+1 the DCO runs 0.1 of a cycle on the new word F_k and 0.9 on the old F_{k-1}:

    theta_{k+1} - theta_k = Kd * (0.1 F_k + 0.9 F_{k-1}),   Kd = K_DCO / f_ref   (UI per LSB per cycle)
    F_k = Kp phi_k + I_k,   I_k = I_{k-1} + Ki phi_k
    L(z) = (Kp + Ki / (1 - z^-1)) * Kd * (0.1 z^-1 + 0.9 z^-2) / (1 - z^-1)

(In the architecture's form z^-d/(1 - z^-1) with the sampling's own z^-1, d = 0.9 is split linearly
between z^-1 and z^-2.) eps_acc is subtracted two cycles late (z^-2), which only cancels the MASH; it is
not in L(z).

The loop is set by two numbers, a = Kp Kd and b = Ki Kd. Sweeping b/a and solving a for a 10 MHz
closed-loop -3 dB bandwidth at f_ref = 250 MHz:

| b/a | a | peaking | phase margin |
|---|---|---|---|
| 0.02 | 0.166 | 0.8 dB | 70 deg |
| 0.04 | 0.153 | 1.5 dB | 63 deg |
| 0.06 | 0.141 | 2.2 dB | 57 deg |

Chosen: **a = 0.16, b = 0.0048** (b/a = 0.03): bandwidth 10.07 MHz, peaking 1.15 dB, phase margin
66.6 deg, unity-gain crossover 6.56 MHz. At loop gain x0.85 and x1.2 (the 8.5 to 12 MHz window):
8.33 MHz, 1.29 dB, 66.9 deg and 12.74 MHz, 1.02 dB, 65.7 deg. (12.74 MHz is above 12: the window is
met by g_dco holding the gain within -15 / +18 %, not +20 %.)

## As functions of K_DCO

    Kp = a f_ref / K_DCO = 0.16   * 250 MHz / K_DCO      fine LSB per UI
    Ki = b f_ref / K_DCO = 0.0048 * 250 MHz / K_DCO

K_DCO in Hz per fine LSB at the operating point, measured (never the planned figure). The ports take
Q8.8 codes: kp = round(256 Kp), ki = round(256 Ki); `loop_lz.gains_q88(K_DCO)` gives them. For the
behavioural DCO's placeholder K_DCO = 2 MHz/LSB: Kp = 20.0 (code 5120), Ki = 0.60 (code 154, i.e. 0.6016).
k_hat (port k_hat, Q0.16 UI per step) is T_step / T_DCO = T_step * f_DCO: 12 ps at 5.9375 GHz gives
0.07125, code 4669. The transistor bench takes both from its own measured K_DCO and converter step.

## What the behavioural loop showed (`tests/test_loop_behav.py`; no kit devices, so no corners)

- 16 initial DCO phases at the exact fine code: lock flag 57 to 60 reference cycles after the MMD's
  release; phi after lock 0.043 to 0.057 UI rms, the 16-cycle mean within 0.025 UI.
- One band step off (fine preset 98 and 158, -60 and +60 MHz): lock at 133 and 154 cycles.
- N = 20.5 + 2^-6 and 24 - 2^-6 (presets from the placeholder fit): lock at 60 and 59 cycles.
- A 2 UI reference step after lock: phi follows L(z)'s error response within 5.3 % (phase 90 deg) and
  7.5 % (phase 270 deg) of the step over 40 cycles, so the 0.9-cycle latency in L(z) is the RTL's.
  Figure: `logic-lock-transient.png` (run: benches/behav/plot_loop_behav.py).
- A -1.1 % DCO step in lock (supply 0.695 -> 0.665 V at a push of 0.367 /V): peak 1.40 UI, the
  16-cycle mean back under 0.1 UI after 96 cycles; +1.1 %: 1.41 UI, 95 cycles (logic-supply-step.md).
- eps_acc cancellation: one cycle off (z^-1) phi is 0.82 UI rms, none 0.47 UI, z^-2 0.056 UI; k_hat 10 %
  off gives 0.070 UI (one run each, phase 90 deg).

## Not done in this cut

Acquisition gains and the gear shift (optional here): the loop closes on the normal gains, with the
integrator held during the first pull-in only (see logic-integrator-freeze.md). No g_dco port yet: the
register block will scale Kp and Ki from the measured K_DCO as above. Bandwidth and peaking over
channels, corners and wire loads are the model's rows, not computed here.
