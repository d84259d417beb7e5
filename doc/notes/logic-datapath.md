# Logic: the fine word in a whole period, the serial gain unit, and the words' widths

Review V9 (the fine word had half a logic period) and V10 (the logic three times larger than the loop
needs). Figures from branch s7-rtl, 2026-12-21; commands named with each.

## Latency

The converter word is captured on ckl rising (`conrill_tdc_decode`, 1.4 to 1.8 ns after the reference
edge), and the fine word is registered on the next ckl rising edge (`conrill_pi`): one ckl period, 4 ns,
from the capture to the fine register, at any reference duty. From the divider edge it answers (φ_set =
400 ps after the reference edge) the fine word moves 1.4 reference cycles later, the latency of the
architecture's L(z). The band is registered on the same edge as the fine word; a re-centring step
(band_up or band_dn and the integrator's jump, both from the sequencer on one edge) moves band and fine
word together on the next. Nothing is registered on ckl falling.

The path from the capture to the fine register is one product and one sum:

    p    = gain·y − off                     gain = k̂·Kp·g_dco (registered), y the converter word
    off  = Kp·g_dco·(ε_acc + φ_set)         registered one cycle ahead, from ε_acc one cycle early
    I    = clamp(I + p/32)                  Ki = Kp/32
    fine = clamp(round(I + p/32 + p + r))   from the integrator's sum before its clamp, so the clamp
                                            stays off the path; r the last rounding's remainder

with p doubled in the acquisition gear. φ = k̂·y − ε_acc − φ_set for the LMS, the lock detector, the
sequencer's K_DCO legs, the reference monitor's arming and the PHI register is formed on a branch beside
this path, with its own product.

## Timing at the slow library

**Seen.** The mapped netlist of main 5fcc753 (the stock flow's synthesis, `make -f $FLOW_HOME/Makefile
DESIGN_CONFIG=flow/config.mk synth`, then OpenSTA on `1_synth.odb` with the RVT libraries, ideal clocks,
no wires, the flow's SDC) missed setup at the slow library by 0.433 ns. The worst path ran from the
converter word's capture (`u_dec.r[7]`) through the ring-state decode, the modulo-640 difference and y's
negation (1.5 ns to y), gain·y, the subtraction of off, the gear, the clamp of p, the integrator's sum
and the fine word's sum, each a separate carry-propagate adder in series, to `u_pi.fres` at 4.40 ns
against 3.96 ns required.

**Cause.** Every `+` of the datapath mapped to its own carry chain, so the path held six of them in
series after the product, and the hold (from |φ| > 0.5 UI, itself a product of k̂ and y) gated p into
the integrator's sum ahead of two of them.

**Fix.** What the logic computes at its ports is unchanged; the path from the capture to the fine word
is still one product and one sum, registered one ckl period after the capture.

- Decode (`rtl/conrill_tdc_decode.sv`): y reaches its consumers as parts, y = ±(10·cnt + st), with
  cnt = c1[n] − c1[n−1] modulo 64 from registers alone (the previous count is held complemented) and
  st = s1[n] − s1[n−1] signed beside it, with no borrow between them; cnt reads 64 where y1 wraps
  (cnt = 0 and st < 0). Nobody negates y.
- PI (`rtl/conrill_pi.sv`): (gear ? 2 : 1)·(gain·y − off) is one product-sum tree over the parts, with
  the multiplicands 10·g and g formed from registers and complemented for y < 0 (−g·m = ~g·m + m, the
  m rows added in the same tree). p's clamp is read from its top bits. The integrator's and the fine
  word's sums are each one carry-save sum and one adder, written out so that synthesis neither merges
  their common terms into a chain nor orders them; p/32 rounded at Q.13 enters as (p >>> 2) + p[1]. Both
  sums are formed with and without the hold, which only selects, and both clamps are read from top bits.
- Phase error (`rtl/conrill_core.sv`): k̂·y = kx·|y| + (y < 0 ? |y| : 0), kx = k̂ or its complement, in
  one tree with ε and φ_set; its clamp to ±64 UI and |φ| > 0.5 UI are read from φ_Q14's top bits before
  the clamp (the clamp's bounds lie beyond 0.5 UI).

The table below gives the mapped netlist's worst slack before and after, from the same synthesis step
and OpenSTA script (ORFS synth in a scratch WORK_HOME, single core).

| Netlist | Slow setup | Slow hold | Fast setup | Fast hold | Cells (ORFS synth) | Cells (`make rtl-synth`) |
|---|---|---|---|---|---|---|
| main 5fcc753 | −0.433 ns | +0.043 ns | +0.364 ns | +0.009 ns | 13,092 | 12,011 |
| commits 862a7d3 and 0664d3e | +0.024 ns | +0.043 ns | +0.364 ns | +0.007 ns | 14,746 | 14,071 |

After the change the worst endpoints at the slow library are, by class: `u_lock.good_cnt` +0.024 ns,
`u_lock.lock` +0.030, `u_lock.good` +0.046, `u_pi.fres` +0.197, `u_pi.fine` +0.232, `u_lock.bad_wins`
+0.256, `u_lock.lol` +0.263, `u_pi.integ` +0.289, `u_lock.abs_sum` +0.319, the converter word's capture
`u_dec.r` (from `raw`) +0.345, `rdata` +0.352, `phi` +0.426; every one starts at `u_dec.r`. At the fast library the worst path is the converter word's input to its
capture (`raw` → `u_dec.r`, +0.364 ns before and after). The lock
detector's endpoints lead: φ_Q10 arrives at about 2.9 ns and the detector spends about 1.0 ns after it
(its ±8 UI clamp, the 4-cycle part and the 16-cycle sum, the comparison). The aim of +0.3 ns on the
mapped netlist is not met: the fine word's endpoints have +0.20 to +0.29 ns and the lock detector's
+0.02 ns. The next step is in the lock detector (`rtl/conrill_lock.sv`, not part of this change).

The logic bench (`python3 benches/logic.py`, commit 862a7d3) prints failures = 0, cases = 37,
unknown_outputs = 0, cells = 14071, and every lock time equal to main 5fcc753's (1.556 to 2.056 µs).
Outside the repository, an Icarus bench drove main's `conrill_pi` and this one side by side with 2,000,000
seeded random cycles (enable, hold, freeze, gear shift, jump, gear, words to ±658 steps, full-range gains
and offsets, so both clamps): no cycle differed. A second drove main's phase-error expressions and these
with 3,000,000 seeded random draws: φ_Q14, φ_Q10 and |φ| > 0.5 UI never differed.

Two attempts made the mapped netlist worse and were dropped. With 10·g and ±g formed by negation in
series, and the integrator's and fine word's sums written as expressions sharing their first terms
(synthesis built the second from the first), the slack was −0.710 ns. A decode with the state's
difference and borrow as tables over the one-hot state, registered from the previous state, moved the
worst slack from +0.075 to −0.363 ns: the weak half-adder cells that mapping chose drove the tables'
fan-out unbuffered. The mapped netlist has no repair; these figures are before placement's sizing.

## The gain unit (`rtl/conrill_gain.sv`)

One 24 × 16 shift-add multiplier taking four bits of the multiplier a cycle: a product in 4 cycles,
exact to the truncation of (a·b)/2¹⁶, the next product's operands loaded on the edge that ends one. It
runs a round of four slots without a pause: φ_set = N·PHI_SET, K = Kp·g_dco, gain = K·k̂, K·φ_set; a
round is 16 cycles, so gain follows the LMS's k̂ within 32 cycles and a KP or PHI_SET write reaches the
loop within 32. A commit, a k̂ load (calibration, refresh) or a new g_dco restarts the round at slot 0,
and the sequencer closes the loop in REL only once a whole round has ended since (`gain_ok`, 17 cycles
after the restart): a preset start closes up to 15 cycles later than before; after the K_DCO legs the
round runs during the frequency-lock division and adds nothing. A first cut took two bits a cycle (a
36-cycle round, 280 cells fewer): the preset start then closed 36 cycles after its release, and the
behavioural loop's supply-step deck, which steps the supply 400 ns after reset, met a loop that had
not yet raised its flag (lock at 444 ns, against 292 ns before; `tests/test_loop_behav.py`). The band
step in fine LSB needs no product: 96·(count step)/d_dif from the K_DCO legs' own ramp difference, on
the shared divider.

## Widths

| Word | Width, format | Range the loop needs | Resolution the loop needs |
|---|---|---|---|
| y | 11 bits, steps | stage-1 reads below 650 steps | one step |
| k̂ | 14 bits, Q0.16 | N/cal steps: 0.026 to 0.12 UI a step, 0.24 at the LMS's 2× clamp | 13 significant bits at 0.12; the branch uses Q0.14 (0.09 % at 0.07) |
| gain | 16 bits, Q4.12 (the PI uses Q4.10) | up to 5.4 LSB a step (Kp 18, g to 2.5, k̂ to 0.12; the gear by shift) | 0.08 % of the nominal 1.26, within the 1 % the MASH residual allows k̂ |
| K = Kp·g_dco | 19 bits, Q7.12, saturating | 7 to 45 LSB/UI | 2⁻¹² LSB/UI; K·ε takes Q7.5 |
| φ (branch) | Q.14 inside, 17 bits at Q.10 out (±64 UI) | K_DCO ramps within ±18 UI, φ_set up to 25 UI | 2⁻¹⁰ UI: 0.01 % of a 12 UI ramp difference, 1 % of the 0.1 UI lock threshold |
| p into the PI | 26 bits, Q.10 fine LSB | gain·y up to 16,368 LSB (pins both rails at once) | 2⁻¹⁰ LSB, below the integrator's step |
| integrator | 21 bits, Q8.13 | 0 to 255 LSB | Ki·φ = (18/32)·2⁻¹⁰ ≈ 2⁻¹¹ LSB |
| ε_acc | 16 bits, Q.14 | (−1, 1] UI | 2⁻¹⁴ UI; K·ε from Q.11 (within 0.04 LSB); the LMS's regressor at Q.4 |
| phase samples | 17 bits, Q.10 | ±64 UI | as φ |
| divider | 24 by 16 bits, up to 7 steps more | g_dco = 192·K_nom·2⁵/d_dif (5 more steps), rounding on request | |
| lock sums | four 4-cycle sums, 12 bits; 16-cycle sum 14 bits; \|φ\| window 13 bits, Q.6 | φ clamped to ±8 UI | 0.1 UI mean = 102 at Q.6 |
| band search | target and error at Q.8 counts, 20 bits | below 512 counts | a fine LSB is 0.128 counts at 32 cycles |

The LMS takes ε rounded to 2⁻⁴ UI as its regressor only: its update's mean vanishes where φ holds no
part of ε whatever the regressor's rounding, so k̂ converges to the same value, with a little more wander
(the logic bench's k̂ checks hold). ε itself is subtracted at 2⁻¹⁴ UI.

## Size

`make rtl-synth` (and `python3 benches/logic.py`, which runs the same script): 12,037 cells at commit
4ab7620 (branch s7-area), against 12,218 at main 70c4ec0 and 27,456 at commit 2bbdd9f. By module, with
the hierarchy kept (`yosys -p 'read_slang --keep-hierarchy rtl/*.sv; synth -top conrill_core; stat'`,
12,356 cells in all at 70c4ec0, 12,226 at 4ab7620):

| Module | Cells, 70c4ec0 | Cells, 4ab7620 | Flops | What dominates |
|---|---|---|---|---|
| conrill_core | 2,488 | 2,490 | 81 | k̂·y of the branch (11 × 13) and K·ε (13 × 13) |
| conrill_seq | 2,491 | 2,491 | 286 | the state machine; operands of the divider (24 bits), ramp differences |
| conrill_pi | 1,900 | 1,768 | 42 | gain·y (11 × 15), the integrator's and the fine word's sums |
| conrill_gain | 1,086 | 1,086 | 153 | the 24 × 4 step and the operand and result registers |
| conrill_band | 987 | 987 | 111 | trim pick and band search, counts at Q.8 |
| conrill_regs | 830 | 830 | 155 | register file, write checks and read mux |
| conrill_lms | 820 | 820 | 35 | update and clamps; φ·ε is 11 × 6 |
| conrill_lock | 626 | 626 | 85 | running sums |
| conrill_mash | 425 | 425 | 66 | two 20-bit accumulators |
| conrill_udiv | 416 | 416 | 87 | 24 / 16 restoring divider, rounding adder |
| conrill_tdc_decode | 274 | 274 | 32 | ring-state decode |
| conrill_refmon | 13 | 13 | 9 | |

What changed (commit 4ab7620, `rtl/conrill_pi.sv`): the integrator's rounding of p/32 rides as the two
lowest bits of the integrator's sum (one adder fewer; proven equal to the former form with `equiv_make`,
`equiv_simple` and `equiv_induct`), and the gear shift's and the band jump's terms share one operand.
The second holds because the sequencer raises `shift` only in ACQ and `jump` only in TRACK, each for one
edge; it is not a property of the PI alone, so the PI's own unit bench drives neither.

### The floor, and why 8,000 is out of reach in this architecture

Each product's share of the flat count, from the count with that product replaced by zero (commit
4ab7620; each figure includes the product's fan-in that goes with it):

| Product | Where | Cells |
|---|---|---|
| gain·y | fine path, `conrill_pi` | 1,071 |
| k̂·y | φ's branch, `conrill_core` | 1,076 |
| K·ε | the registered offset, `conrill_core` | 1,093 |
| φ·ε | the LMS's update | 594 |
| a·b[3:0] | the serial gain unit's step | 692 |
| all five | | 4,526 |

With 1,142 flops, 4,526 cells of products leave 6,369 for every sum, clamp, multiplexer and the
sequencer's control. Within 8,000 these would have to fit in 2,332: no narrowing of words does that, and
the multiplier itself has little slack (11 × 14 alone: a hand-written unsigned carry-save array maps to
819 cells against 870 for `*`; signed, a hand-written radix-4 Booth form to 993 against 891). The routes that remove a product, measured on scratch
copies (not committed):

- φ into the PI: p = K·φ from the branch's φ (clamped to ±16 UI at Q.10) replaces gain·y and K·ε by one
  12 × 15 product: 11,134 cells, and the gain slot of the serial unit goes too. It puts two products in
  series between the capture and the fine register (V9's timing) and drops the architecture's "k̂·Kp·g_dco
  is one registered gain"; the fine path would take k̂ as the LMS moves it rather than a round later.
  On a scratch mapping to the slow RVT library (yosys `abc -D 4000` on ORFS's ASAP7 SS NLDM files, no
  sizing, buffering or wires; OpenSTA at a 4 ns ckl) the worst ckl path is 5.67 ns against 4.92 ns for
  the present form (whose worst path starts at the converter's capture register): 0.75 ns more before
  the flow's repair, which these figures leave out.
- K·ε as a scaled copy of the MASH's first accumulator (Z ← Z + K·frac − c₁·K, exact at 32 bits for
  K at Q7.5): about 450 cells in place of K·ε's 1,093. It needs K·frac from the serial unit before the
  MMD's release and after every KP write; a KP write in TRACK changes K with the MASH running, so the copy
  would need either a re-anchoring product (K·e₁ at a snapshot, plus a tracker of the steps since) or a
  restart, and a preset start's release would move by a round (the d_cosim wrapper's release edge and the
  behavioural decks).
- φ from the fine path's product by a scale from the serial unit (φ = p·(1/K)) saves nothing: p carries
  22 significant bits for ±64 UI, so p·(1/K) is a wider product than the 11 × 13 k̂·y it would replace,
  and it adds a product after gain·y ahead of the LMS and the lock sums.

The first route leaves about 11,000 cells (11,134 less the gain slot), the second about 11,400
(12,037 − 1,093 + 450, estimated, not built). Without a product removed the floor is about 12,000: five
products, 1,142 flops, the sequencer and the register file. Either way it stands well above the 8,000 of
row logic_cells, which would need the control logic cut by half besides.

Smaller rewrites do not show in the flat count: |φ| summed as a ones' complement with its sign as carry
in the lock detector (626 to 602 cells alone) and the refresh counter merged into the state counter in
the sequencer (2,516 to 2,468 alone) gave 12,073 cells together with the PI's change, and 12,055 and
12,041 each, against 12,037 without them (commits 2590323, reverted in 13184a7); a clamp of p by its top
bits in the PI gave 12,080. ABC maps the flattened design, so a change of a few tens of cells in one
module moves the total by as much either way; the row is judged on the flat count, and only changes of
hundreds of cells are worth their review.

## What changed at the ports, bit for bit

- fine and band change on ckl rising (they changed on ckl falling).
- PHI reads Q.16 with its two lowest bits zero; ε_acc and φ_set enter it truncated to 2⁻¹⁴ UI, and k̂ at
  Q0.14. INTEG reads Q.16 with its three lowest bits zero. KHAT is at most 16,383 (0.25); a PRE_KHAT
  above it loads 16,383.
- KP resets to 4,608 (18.0: a = Kp·K_DCO,nominal/f_ref = 0.144, b = a/32); KI is read-only and reads
  KP/32 (a write is refused with WR_ERR). A KP or PHI_SET write reaches the loop within 32 cycles.
- Preset starts close the loop up to 15 cycles later (the MMD's release edge is unchanged).
- The lock flag is judged every 4 cycles (doc/notes/logic-lock-running-sums.md); the first lock comes
  at the same cycle for a settled phase.
- The sequencer's divisions take 25 cycles (41), the g_dco division 30; the fine estimate after the band
  search is clamped on its whole quotient (its low 11 bits before).

Bring-up g_dco over plant seeds 1 to 40 (`BRINGUP_SEEDS=1,...,40 python3 -m pytest -q
tests/test_bringup.py`, commit b335e31): 9 of 120 read-backs outside 1 % as at commit 2bbdd9f, rms 0.65,
0.70 and 0.45 % at 16 + 2⁻⁶, 20.5 + 2⁻⁶ and 23.75 (0.59, 0.60 and 0.42 % at 2bbdd9f), worst +2.05 %
(20.5 + 2⁻⁶, seed 25; +1.63 % at seed 17 before). Seed 17, the listed miss, reads +1.49 %. The worst
read lies beyond the four stage-1 reads' quantization (about 1.1 %, doc/notes/sw-gdco-resolution.md);
what adds the rest was not found (open).

Logic bench (`python3 benches/logic.py`, commit 4ab7620): failures = 0, cases = 37, unknown_outputs = 0,
cells = 12037, lock times 1.556 to 2.056 µs, each the same as at main 70c4ec0 (12218 cells); 1.788 to
2.288 µs at commit 2bbdd9f.
