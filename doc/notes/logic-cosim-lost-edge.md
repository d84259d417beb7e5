# Design failure: d_cosim lost a DCO edge with a 1 ps output delay (and other d_cosim limits)

**Seen.** The first behavioural loop run (benches/loop_behav.sp, 2 ps maximum step, d_cosim
`delay=1e-12`) locked, then jumped by +1.1 UI at one cycle and re-settled. The converter model's own
interval showed a divider count of 26 DCO cycles where the ratio was 25. A period check in the divider
model found one DCO period of 337 ps (two periods) at 86.17 ns: the DCO edge at 86.000 ns, 0.1 ps after a
ref edge on which the logic changed its fine word, never reached the Verilog.

**Cause (as far as read, not proven).** d_cosim (ngspice 45) truncates the analog step when the
co-simulator produces an output more than its `delay` before the step's end, and drops the input events
still queued in that step ("in an alternate future"). With `delay` = 1 ps, an output of the logic at a ref
edge could truncate a step that also held the next DCO edge.

**Fix.** `delay=20e-12` on the logic's d_cosim model, above the largest time step, so outputs always take
d_cosim's direct path. Outputs then leave 20 ps after the Verilog event: band, fine, r and mmd_rst have ns
of slack. Same run, phase 0 deg: delay 1 ps with 2 ps steps lost 1 edge; 1 ps with 10 ps steps lost none
in that run; 20 ps lost none with 2 or 10 ps steps, and none in any run of tests/test_loop_behav.py (the divider
model counts gaps, `dco_gaps`, and the test requires 0). Transistor decks with the wrapper must keep
`delay` above their own largest step.

## Other d_cosim and Icarus limits met here

- **One Icarus simulation per ngspice process**: a second `simulation="ivlng"` instance fails with "This
  VVP simulation has already run and can not be reused". So the behavioural divider and converter share
  the logic's simulation (benches/behav/loop_behav_top.sv instantiates the wrapper) instead of being a
  second d_cosim.
- **At most 32 bits a port**: the Icarus shim keeps each port's value in one 32-bit word. The wrapper's
  input is therefore two Verilog ports, din[22:0] = {rst_n, ckl, raw} and dq[9:0] = q, not one 34-bit
  vector. On the XSPICE instance all 33 input bits still go in ONE bracket (din's bits, then dq's, most
  significant first): a first smoke run gave them as two brackets, and d_cosim took the second bracket
  as the outputs and the real outputs as inouts (band read 0, fine 160). tests/cosim/wrapper_smoke.sp
  now checks the bit order and the presets on the XSPICE side.
- **No file paths in plusargs**: in `sim_args`, "+trace=/path" is parsed by ngspice as an expression
  ("Undefined parameter"); numbers are fine ("+band=16"). The trace is a flag (+trace) with a fixed name.
- **d_cosim's `delay` has a floor of 1 ps** (smaller values are refused with a message), and the d_osc
  model reports a zero frequency as an error during the operating point unless its table stays above
  zero (dco_behav.sp uses a 1 kHz floor below 0.1 V of control).
- XSPICE `d_osc` places its edges by breakpoints: a DCO edge round trip d_osc -> dac_bridge -> adc_bridge
  -> Icarus landed within 1 fs of ideal over 2000 edges, at both 2 ps and 10 ps maximum steps. The
  behavioural loop therefore runs at 10 ps maximum step (same lock cycles as 2 ps, a quarter of the cost).
