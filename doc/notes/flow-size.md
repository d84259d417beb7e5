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

The multipliers and the sequencer's wide operand paths made up about three quarters of the logic. The
RTL has since been narrowed, with the slow products on one serial unit and the fine word on ckl rising:
doc/notes/logic-datapath.md has its widths, its schedule and its size by module.

## Run time on two cores

The flow bench took about an hour on two cores, three times the twenty minutes in which it could join CI. It joined CI with the first RTL milestone, whose 15,703 routed cells took 31.5 minutes (doc/notes/flow-ci.md).
The table below gives the stage times of two runs of `signoff sim signoff/conrill.toml flow`
(NUM_CORES = 2, on a machine shared with other simulations, load average 5 to 9 in the second), read
from the stages' logs (the bench prints them since commit 7398c08).

| Stage | Commit 8894b62, 50 % and density 0.60 | Commit 70041a1, 40 % and density 0.45 |
|---|---|---|
| synthesis | 0:57 | 1:39 |
| floorplan (with the stock setup repair) | 1:33 | 5:13 (the repair 4:09) |
| placement (global, resizing, detailed) | 4:43 | 5:15 |
| clock tree and hold repair | 2:18 | 2:14 |
| global routing (pin access 4:10 of it) | 6:00 | 6:00 |
| detailed routing (pin access 3:55 of it) and filler cells | 35:42 | 34:29 |
| fill, extraction, final report, GDS | about 3 minutes | 2:35 |
| whole bench | 54:31 | 59:09 |

In the second run the router's passes left 4,035, 313, 141 and 0 violations (4,518, 511, 1 and 0 in the
first) and took 12:25 and 12:49 for the first two. The lower density takes a tenth off the first pass's
violations but nothing off its time, and the die grows from 77.7 to 87.0 µm square (26,086 cells after
the clock tree against 25,508). The bench used 97.7 core-minutes in its stages.

Without the detailed router's passes the flow already takes about 25 minutes: pin access alone runs
twice (global and detailed routing, four minutes each), and the stock setup repair in the floorplan step
works through 1,491 failing endpoints. The passes themselves take about 12 minutes each on two cores for
the first two. The stock synthesis settings give no smaller netlist (doc/notes/flow-synth-abc.md), so
the time can come down only with fewer cells, which needs the RTL changes of the size table above, or with
more cores for the router.
