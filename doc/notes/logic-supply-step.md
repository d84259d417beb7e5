# Supply step in lock: the behavioural loop recovers with the present integrator rule

## Case (second review of the plan, case 1)

Locked at N = 23.75 (5.9375 GHz), the supply falls from 0.695 to 0.665 V, inside the ±5 % range, and
the DCO slows by 1.1 % within a few ns: 65.3 MHz, 0.261 UI a reference cycle. With the integrator
frozen while |phi| > 0.5 UI (the architecture's "Logic" text), only the proportional path is left to
answer, and it leaves a static phase error that keeps the integrator frozen for ever. The RTL's present
rule holds the integrator only while the converter saturates and during the first pull-in after the
loop closes (logic-integrator-freeze.md), so the loop should recover.

## Model

The behavioural DCO (benches/behav/dco_behav.sp) has a supply push: its linear fit is scaled by
1 + push (v(vdd) - vnom). The deck (benches/loop_behav.sp) feeds the DCO from its own source vdco, a
PWL from vdco0 to vdco1 in 2 ns at tsup (defaults: 0.7 V throughout, push 0, so every other run is as
before). The case uses push = 0.011 / 0.030 = 0.367 /V, the architecture's ss_hot limit on the DCO's
supply push (0.37 /V), and vnom = 0.695 V, so the presets stay exact before the step. The step comes at
400 ns; the lock flag rises at 256 ns (phase 90 deg). Only the DCO sees the step: the converter, the
divider and the logic keep their timing (the behavioural blocks have no supply).

## Run

`python3 benches/loop_behav.py --bench` (runs `run_supply`: phase 90 deg, 1.3 us, 225 reference cycles
after the step), also through `signoff sim` on a scratch copy of the sign-off configuration with the
bench entry below added (at tt; a run without --corner gave the same figures at all three corners, the
bench having none); and
`python3 -m pytest -q -s tests/test_loop_behav.py -k supply`. Figure: `logic-supply-step.png` (run:
`python3 benches/behav/plot_loop_behav.py supply`).

Recovery is counted from the first reference edge after the step to the first cycle whose 16-cycle mean
of phi (the window ending at that cycle) is under 0.1 UI with every later window under it too, to the
end of the run.

| case | peak abs(phi) | recovered (16-cycle mean < 0.1 UI) | fine word after the step | 16-cycle mean > 0.5 UI |
|---|---|---|---|---|
| 0.695 -> 0.665 V, DCO -1.1 % | 1.40 UI (236 ps), cycle 11 | after 96 cycles | 127 to 167, settles near 161 | 43 cycles (10 to 52), peak 1.27 UI |
| 0.665 -> 0.695 V, DCO +1.1 % | 1.41 UI, cycle 14 | after 95 cycles | 90 to 128, settles near 96 | 43 cycles (10 to 52), peak 1.24 UI |

Bench figures: `supply_step_recovered = 1`, `supply_step_phi_peak_ui = 1.401`,
`supply_step_recover_cycles = 96`; `supply_up_recovered = 1`, `supply_up_phi_peak_ui = 1.413`,
`supply_up_recover_cycles = 95`. The fine word stays 88 LSB or more from either end. After recovery phi
is 0.040 UI rms (down) and 0.066 UI rms (up) over the last 64 cycles.

## The frozen rule, once, for comparison (scratch run, not a bench)

A copy of the RTL with `hold = sat || phi_big` (the integrator frozen whenever |phi| > 0.5 UI), built
into a scratch vvp outside the project and run with the same deck: the lock flag rose at 256 ns as
before; after the step phi settled at +1.65 UI (down, peak 1.76) and -1.60 UI (up, peak 1.70), mean of
the last 50 cycles, and never came back within the 225 cycles: the deadlock the review describes. The
level is set by the proportional path: 0.261 UI a cycle / (Kp K_DCO / f_ref = 0.16) = 1.63 UI, plus what
the integrator took in before phi passed 0.5 UI. The review's 1.07 UI is not what this loop gives; the
conclusion (no recovery) holds.

## What it means

- The present rule (integrator held on saturation and during the first pull-in only) is needed, not
  only for starts off frequency: a supply step inside the ±5 % range needs the integrator to move
  33 LSB.
- The excursion is large: 1.4 UI (236 ps) of output phase for a 30 mV step at the limit push, for
  about 100 cycles. The specification's supply row is for 5 mV ripple, not steps; this case is not
  judged against it.
- Loss of lock, when it comes: the 16-cycle mean stays above 0.5 UI for 43 consecutive cycles. The
  architecture's "16-cycle mean of |phi| > 0.5 UI for 8 windows" would fire on this in-range step if
  the 8 windows are 8 sliding (one a cycle) windows; not if they are 8 disjoint 16-cycle windows
  (128 cycles); the logic uses 8 disjoint windows (rtl/conrill_lock.sv).
- Not run: steps at other channels, phases or pushes; the supply seen by the converter, divider and
  logic; the transistor loop.

## Sign-off entry

The bench entry in signoff/conrill.toml:

    [[bench]]
    name = "loop_behav"
    command = "python3 benches/loop_behav.py --bench"
    no_corners = "behavioural blocks: no kit devices"

Rows that the figures can carry (limits from the tests and this case): phases_locked min 16,
lock_cycles_max max 120, phi_rms_max_ui max 0.15, band_step_locked min 2, supply_step_recovered min 1,
supply_up_recovered min 1, supply_step_recover_cycles max 200, step_error_pct max 20.
