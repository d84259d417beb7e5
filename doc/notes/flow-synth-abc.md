# Flow: synthesis stalled in the generic mapping

**Failure.** With the stock synthesis arguments, the flow's Yosys sat in the generic ABC pass of
`synth -run fine:` on the flattened logic (about 35,000 generic gates) for over ten minutes at full load
on one core without finishing; the run was stopped there (working tree of 2026-12-20 23:03 to 23:14).

**Cause.** The flattened logic holds eight wide products (k̂·y, N·φ_set, the two gain products, the
PI's two products, the LMS product and the sequencer's band-step product) and many 32- to 40-bit adders.
The generic pass optimises all of it as one network before the liberty mapping, which runs ABC again anyway.

**Fix.** `SYNTH_ARGS = -noabc` in `flow/config.mk`. The liberty mapping (the flow's `abc_speed` script
on the slow library) then maps the design in 28 s, and the whole synthesis takes about a minute:
23,871 cells, 2,713 µm² (`make ... synth`, same tree, 23:13 to 23:14).

## Other synthesis settings

The stock synthesis was tried with three other settings of its own, each from the same RTL on the slow
library (`make ... synth` with NUM_CORES = 1, working tree of 2026-12-21 04:33 to 04:42, two at once on a
shared machine). The table gives the mapped netlist and the setup slack of the fine word's D pins at the
slow library before placement (OpenROAD's timer on `1_2_yosys.v` with the flow's SDC: ideal clocks, no
wires, the 5 % derate).

| Setting | Cells | Area (µm²) | Synthesis | Fine-word slack |
|---|---|---|---|---|
| the flow's: `-noabc`, full adders extracted, `abc_speed` | 24,294 | 2,756 | 99 s | −4.07 ns |
| `ABC_AREA = 1` (the `abc_area` script) | 26,934 | 2,888 | 84 s | −3.73 ns |
| no full-adder extraction (`ADDER_MAP_FILE` empty) | 30,043 | 3,746 | 179 s | −2.68 ns |
| Booth multipliers (`SYNTH_ARGS = -noabc -booth`) | 25,496 | 2,982 | 110 s | −5.11 ns |

None gives fewer cells than the flow's setting, so synthesis is not where the router's time can be won.
Over a quarter of the cells are inverters (7,128 of 24,294 in the flow's netlist): the kit's full and
half adders (FAx1, HAxp5) have inverted outputs, and the registers with asynchronous reset
(DFFASRHQNx1) have only QN. Without full-adder extraction (2,060 inverters) the adders map to ABC's
parallel-prefix logic instead of ripple chains of FAx1, which shortens the half-period path by 1.4 ns at
24 % more cells (doc/notes/flow-half-period.md).
