# DCO header: unary upper bits and degenerated fine cells

## 1 Design

The fine word keeps its eight bits and the header's ports are unchanged. Inside the header, f0 to f5
steer six binary cells of 1 to 32 LSB, and f6 and f7 steer three unary units of 64 LSB through a
two-gate decode (t0 = f6 or f7, t1 = f7, t2 = f6 and f7). A unit carry (63 -> 64, 127 -> 128,
191 -> 192) swaps one 64-LSB unit against the 63 LSB of the binary cells, where the binary header's
carry into bit 7 swapped 128 LSB against 127.

Every fine cell is a single pmos_lvt device (l = 40 nm, 8 fins an LSB) with a resistor from vdd that
drops 0.13 V at its current. Degeneration divides a threshold error's effect on the current by 1 + gm R
(about 5 at these currents). The cells take their gate vf from their own replica (358 fins under
3.6 kohm, fed 36 uA by a fourth mirror leg of the reference, 500 fF to vdd), so every cell has the
replica's drop across its resistor at every corner and the resistors' corner spread cancels. The base
cell, its cascode and the reference are as before. Each cell's current is steered between an nmos_slvt
to vv and a pmos_slvt to vss, both driven by its bit, sized so that the drain moves by about 15 mV
between the two states.

The table below gives the scaling that set the sizes: DC operating points of 60 copies of a 64-LSB
unit with drawn thresholds (15 mV over the square root of the fins), the spread of their currents in
LSB rms, on a scratch deck outside the benches.

| unit built as | tt | ss_hot | ff_cold |
|---|---|---|---|
| binary header's cells (two-high pmos_slvt, one fin a 2 LSB, gate at vb) | 1.33 | 0.95 | 1.79 |
| pmos_slvt, one device, 4 fins an LSB, 0.1 V across R | 0.38 | 0.35 | 0.40 |
| pmos_lvt, one device, 8 fins an LSB, 0.13 V across R (drawn) | 0.22 | 0.21 | 0.23 |
| pmos_lvt, one device, 16 fins an LSB, 0.13 V across R | 0.16 | 0.15 | 0.17 |

A unit carry then spreads by about the square root of 127 times the variance an LSB, 0.31 LSB rms at
tt, against 2.9 LSB rms for the binary header's carry into bit 7 (doc/notes/mismatch-run.md). Lower
current density alone buys little: gm/I rises towards its weak-inversion limit as the fins grow, so
only degeneration and fins together reach these figures. A pmos_slvt replica at 16 fins an LSB sat at
0.07 V of V_sg at ss_hot and read 5 % low against its cells; the pmos_lvt one keeps more.

The DCO counts 100 devices against 108 before (65 in the header against 73): the resistors carry the
degeneration, and the binary cells lost their bit inverters because each bit drives its own switches.

## 2 Failures met on the way

**LSB 12 % high.** The first cut's replica (36 uA counted as 40 LSB) gave an LSB of 1.858 MHz at tt,
wire = 1 (dco bench, working tree of 2026-12-21 04:40), against 1.664 MHz for the binary header. Cause:
the binary header's cells ran below their nominal share (its bit 7 was short of 128 LSB), so equal
nominal currents gave more fine current. Fix: the replica's 36 uA counts as 44.7 LSB (fins and resistor
scaled by 1.118), which brings the LSB back near the binary header's.

**A code read after a long move was 2 LSB off.** On the first switch sizing the dnl bench's step
191 -> 192 read 3.1 LSB and 63 -> 64 read 0.32 LSB with nominal devices (tt, wire = 1), each read 1 ns
after a move of 127 or 65 codes, while 191 -> 192 read 1.48 LSB when its codes were approached one code
at a time. Cause: a cell's drain sat at vv plus 55 mV while steered to vv and at 0.2 to 0.28 V while
steered to vss, and the 70 mV move of the drains coupled 6 mV onto vf, which took about 2 ns to recover.
Fix: the NMOS switches carry about 1.2 uA a fin and the PMOS switches about 6 uA a fin, so a drain moves
by about 15 mV (0.297 V to vv, 0.311 V to vss at tt); the kick on vf fell to 0.8 mV and recovered within
about 1 ns.

**The unit carries read 0.6 LSB apart.** With the unit switches built as series and parallel pairs
driven by f6 and f7 themselves (no gates), the nominal unit steps read 0.95, 0.92 and 1.63 LSB (tt,
wire = 1), and reordering or resizing the pairs moved them by 0.1 to 0.4 LSB, while the cells' currents
(read from their resistors) gave every unit carry within 0.1 LSB of one LSB. Cause: each carry joined a
different set of switch nodes to vv (the pair's inner node joined at 63 -> 64 and 191 -> 192), and the
ring's frequency moves with what hangs on vv through a switch. Fix: the decode gates; every unit has one
48-fin NMOS and one 10-fin PMOS, as the binary cells have in sum, and the three unit steps then read as
bit-0 steps read in the same positions (1.04 to 1.14 LSB both, nominal devices, tt, wire = 1, on the
16-fin cut).

**The push rose to 0.40 /V at 100 MHz.** With 16 fins an LSB, 100 fF from vf to vdd and the 36 uA
replica, the supply bench read 0.3998 /V at code 224 (ff_cold, wire = 2, commit 067eccb), against
0.364 /V for the binary header, and the push at 100 MHz grew with the code (0.355, 0.377, 0.400 /V at
codes 32, 128, 224). Cause: the fine cells' gate-drain capacitance held vf to ground against the
replica's 0.2 mS and the 100 fF to vdd, so vf did not follow vdd at 100 MHz, and a fine cell's current
moves by the whole of vdd - vf over its 0.13 V of V_R plus n kT/q. Tried, same point: 1 pF to vdd,
0.358 /V, but vf still settled 20 ns after power-up (f 28 MHz short, tt) and the dnl bench's steps read
up to 3 LSB; 144 uA with 250 fF, 0.391 /V, and 144 or 72 uA with 1 pF, 0.385 and 0.370 /V (the larger
mirror's drain, which follows vdd, couples into the reference's vn and moves the base cell's push at
every code); a filter between vn and the larger mirror's gate (1 kohm, 2 pF) held the reference off
for 16 ns. Fix: 8 fins an LSB, which halves the capacitance that vf must carry, with 500 fF to vdd on
the 36 uA replica: 0.3628 /V at code 224 (working tree of 2026-12-21 05:49, as commit b25eb59). The cost is
the unit's spread, 0.22 LSB rms against 0.16 at 16 fins.

## 3 Open

The resistors are the project's ideal parts, without mismatch; on silicon a unit of 64 LSB needs its
resistor matched to about 0.3 % to keep 0.2 LSB, which wants a large resistor. vf settles with a time
constant of about 2.5 ns after power-up (tt), slower than the base cell's bias, so the benches' first
windows read a little of its tail (doc/notes/dco-dnl-timestep.md).
