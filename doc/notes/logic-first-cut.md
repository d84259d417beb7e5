# Logic, first cut: what is there, its interface and how it was checked

This note describes the first cut. The full logic that replaced it (sequencer, band search, cal, LMS,
loss of lock, reference monitor, registers) is in logic-startup.md and doc/registers.md.

## Modules (rtl/, one a file)

- `conrill_mash`: MASH 1-1 on N = n_int + frac/2^20, 20-bit accumulators; r = n_int + c1 + c2 - c2(z^-1)
  in n_int-1 .. n_int+2; eps_acc = e2(z^-1) - e2 in 2^-20 UI, the accumulated ratio error sum(r - N) of
  the divider edge that r shapes, within (-1, +1) UI. Cleared while en is low (r = n_int, eps = 0).
- `conrill_pi`: fine = clamp(round(integ + Kp phi), 0, 255), integ = clamp(integ + Ki phi, 0, 255) unless
  hold; Kp, Ki Q8.8 LSB/UI; phi Q.16 UI; registered on the falling edge of ckl (= ref rising).
- `conrill_lock`: sliding 16-cycle sum of phi (Q.10, phi clamped to +-32 UI); lock after 32 consecutive
  cycles with |mean| < 0.1 UI; sticky until reset or loop open.
- `conrill_core`: decode -> phi = k_hat y - eps_acc(z^-2) - phi_set -> PI -> fine; MASH -> r; sequencer:
  reset holds the MMD, release on the 4th ckl rising edge after reset together with the MASH's first
  step, loop closed two ckl edges later (integrator = integ_init); integrator held while the converter
  saturates and, during the first pull-in only, while |phi| > 0.5 UI (logic-integrator-freeze.md);
  out_en = lock; cnt_en = tdc_cal = 0 (band search and cal come later).
- `conrill_tdc_decode` came later. Until it landed, `benches/behav/tdc_decode_standin.sv`
  stood in; benches/cosim/Makefile takes the rtl/ file whenever it exists. The behavioural converter's raw
  words were checked against the real decode's state code (positions step by one over 700 steps) and the
  behavioural loop passes with it.

## Ports of conrill_core (presets come from the later register block)

Inputs: ckl, rst_n, raw[20:0] = {p2, c2, p1, c1, sgn}, q[9:0] (unused yet), band_set[4:0], fine_init[7:0],
integ_init[7:0] (codes), k_hat[15:0] (UI/step, Q0.16), kp[15:0], ki[15:0] (LSB/UI, Q8.8), n_int[4:0],
frac[19:0] (2^-20), phi_set[19:0] (UI, Q4.16). Outputs: band[4:0], fine[7:0], r[4:0], mmd_rst (1 = hold),
cnt_en, tdc_cal, lock, out_en, phi[31:0] (Q.16 UI, status).

Timing: raw, r, mmd_rst, band and the eps_acc pipeline change on ckl rising (ref falling); fine on ckl
falling (ref rising). The decode's y is combinational from the word captured on ckl, so a divider edge at
ref + 0.4 ns moves the fine word at the next ref edge, 0.9 reference cycles later.

## d_cosim wrapper (benches/cosim/conrill_cosim.sv; build: make -f benches/cosim/Makefile)

`build/cosim/conrill_cosim.vvp`, top conrill_cosim: inputs din[22:0] = {rst_n, ckl, raw}, dq[9:0] = q (all
33 bits in the instance's first bracket), output dout[22:0] = {lock, out_en, cnt_en, tdc_cal, mmd_rst,
r[4:0], fine[7:0], band[4:0]}; presets +band +fine +integ +khat +kp +ki +nint +frac +phiset (integers in
the ports' codes). d_cosim `delay=20e-12` (above the largest time step: logic-cosim-lost-edge.md).
Example deck: tests/cosim/wrapper_smoke.sp.

## Checks run (ngspice 45, Icarus 13, one thread)

- `python3 -m pytest -q tests/test_rtl_mash.py tests/test_rtl_pi.py tests/test_cosim_wrapper.py`: MASH
  on 8 channels over 4096 cycles (mean ratio within 1/4096 of N, range, eps_acc = sum(r - N) every cycle),
  PI equations, hold, saturation at both ends with no wrap, wrapper bit order and presets.
- `python3 -m pytest -q -s tests/test_loop_behav.py` (about 1 minute): 16 phases lock in 57 to 60
  reference cycles (budget 120), +-60 MHz starts in 133 and 154 (budget 200), N = 20.5 + 2^-6 and
  24 - 2^-6 in 60 and 59, phi after lock 0.043 to 0.057 UI rms (limit 0.15), a 2 UI reference step
  within 5.3 and 7.5 % of L(z) (limit 20 %); a -1.1 % and a +1.1 % DCO supply step in lock recover in
  96 and 95 cycles (logic-supply-step.md); a run too short for the flag reports no lock, not an error.
  Lock times are also written to build/loop_behav/lock_times.txt.
- `python3 benches/loop_behav.py --bench` (the sign-off command bench, no corners; 21 runs, about
  90 s): phases_locked = 16, lock_cycles_max = 60, phi_rms_max_ui = 0.0570, band_step_locked = 2,
  supply_step_recovered = 1 (peak 1.401 UI, 96 cycles), supply_up_recovered = 1 (1.413 UI, 95 cycles),
  step_error_pct = 7.54, newton_iters = 5242289, devices = 0. Run folders under $SIGNOFF_DIR, else
  build/loop_behav/.
- `yosys -p 'read_slang rtl/*.sv; synth -top conrill_core'` with the real decode: succeeds, 9239 cells
  (477 flip-flops), most of them the three multipliers (k_hat*y, Kp*phi, Ki*phi); ABC took 174 s.
