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

## Run time on two cores

The table below gives the stage times of the flow bench's run on commit 8894b62 (`signoff sim
signoff/conrill.toml flow`, started 2026-12-20 23:53, NUM_CORES = 2, on a machine shared with other
simulations), read from the stages' logs.

| Stage | Wall time |
|---|---|
| synthesis | 0:57 |
| floorplan (with the stock setup repair) | 1:33 |
| global placement | 2:26 |
| resizing | 1:04 |
| detailed placement | 1:13 |
| clock tree and hold repair (621 buffers) | 2:18 |
| global routing | 6:00 |
| detailed routing (passes left 4,518, 511, 1 and 0 violations) | 35:42 |
| other stages (I/O placement, taps, power grid, fill, extraction, final report, GDS, figures) | about 3 minutes |

The whole bench took 54 minutes 31 seconds (23:53:08 to 00:47:39). The logic is too large for the
twenty minutes aimed for. The detailed router dominates, and its passes scale with the cell count, so the
size table above is where the time goes.
