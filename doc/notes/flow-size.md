# Flow: what makes the logic large

The logic maps to 23,871 cells (2,713 µm²) on the slow library (synthesis of the flow, working tree of
2026-12-20 23:13). The table below gives each module's share before mapping, counted as Yosys's generic
gates with the hierarchy kept (`synth -run :fine; techmap; opt -fast; stat`, 35,269 gates in all).

| Module | Generic gates | Share | What dominates |
|---|---|---|---|
| conrill_seq | 10,486 | 30 % | 40-bit operand muxing into the divider, the band-step product (32 × 16) |
| conrill_core | 7,770 | 22 % | k̂·y (14 × 16), N·φ_set (25 × 16), Kp·g_dco and Ki·g_dco (16 × 16) |
| conrill_pi | 7,072 | 20 % | Kp·φ and Ki·φ (25 × 17) and their 33-bit sums |
| conrill_lms | 3,692 | 10 % | φ·ε product and the 36-bit update |
| conrill_lock | 2,055 | 6 % | 16-cycle sums |
| conrill_band | 1,542 | 4 % | count window arithmetic |
| conrill_regs | 939 | 3 % | register file |
| conrill_udiv | 670 | 2 % | 40 / 24 serial divider |
| conrill_mash | 607 | 2 % | two 21-bit accumulators |
| conrill_tdc_decode | 419 | 1 % | ring-state decode |
| conrill_refmon | 17 | 0 % | |

The multipliers and the sequencer's wide operand paths make up about three quarters of the logic. The
products whose operands change only at a commit or during calibration (N·φ_set, Kp·g_dco, Ki·g_dco, the
band step) could share one serial multiplier, and the sequencer's 40-bit operands could be narrowed, but
neither is bit-exact at the ports cycle by cycle, so the RTL was left as it is.
