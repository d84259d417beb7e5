# Conrill

Conrill is a fractional-N all-digital PLL (ADPLL) for a system on chip, designed in ASAP7 FinFETs
(predictive models, pre-layout) at 0.7 V ±5 % from −40 to 125 °C. It takes one 250 MHz reference and
delivers 4.0 to 6.0 GHz in 238 Hz steps into a clock-tree load, next to cores that dump switching current
into its supply. Every analog block is a hand-written SPICE subcircuit on the kit's transistors; the loop's
logic is synthesisable SystemVerilog, simulated with the transistors through ngspice's d_cosim.

This is the first cut (the whole loop in transistors at the typical corner). What is built, what each
requirement measured, and what is still open are below and in `signoff/pending`.

## Block diagram

```
REF_IN ─► ref_buf ─► ref ──────────────────┬──────────────────────────► ckl = ref inverted (logic clock)
                       │ start             │ gate, MMD release
                       ▼                   ▼
          tdc: front (sign) ─► gro1 ─► cnt1 ─┐        logic (rtl/, SystemVerilog)
                  ▲    resid ─► gro2 ────────┼──────► decode: y = ±(y1 + (1−z⁻¹)·y2)
                  │ stop                     │        φ = k̂·y − ε_acc(z⁻²) − φ_set
   div_rt ◄─ retime_ff ◄─ div_mmd ◄─ div_presc ◄──┤    pi: (Kp + Ki/(1−z⁻¹))·φ ─► fine
   (ckp, then DCO edge)      ▲ ratio  │ ckp        │    mash: N.f ─► ratio 15..26, ε_acc
                             │        └─► div_cnt ──────► lock (16-cycle mean of φ)
 band[4:0], fine[7:0] ─► dco: header (current cells) ─► ring (bank on its nodes) ─► tap ─┬─► divider
                                                                                        └─► out_buf (en) ─► CLK_OUT, 0.5 pF
```

| block | files | what it is |
|---|---|---|
| reference buffer | `analog/ref_buf.sp` | AC-coupled self-biased inverter and squarers |
| DCO | `analog/dco_header.sp`, `dco_ring.sp`, `dco_bank.sp`, `dco_tap.sp` (parent `dco.sp`) | three-inverter ring, five-bit switched-capacitor band bank, binary-weighted PMOS current-source header (8-bit fine word), tap buffer |
| divider | `analog/div_presc.sp`, `div_mmd.sp`, `retime_ff.sp`, `div_cnt.sp` (parent `div.sp`) | TSPC 2/3 prescaler, pulse-swallow multi-modulus counter 14 to 28 with aligned release, two-step retiming, ripple counter of the prescaler output for the band search |
| converter | `analog/tdc_front.sp`, `tdc_gro.sp`, `tdc_cnt.sp`, `tdc_resid.sp` (parent `tdc.sp`) | 1-1 MASH of five-stage gated rings, residue passed as a time interval, transistor edge counter, sign front |
| output buffer | `analog/out_buf.sp` | tapered inverters into 0.5 pF, enable retimed on the DCO clock |
| top | `analog/conrill_analog.sp` | wires the blocks |
| logic | `rtl/conrill_tdc_decode.sv`, `conrill_mash.sv`, `conrill_pi.sv`, `conrill_lock.sv`, `conrill_core.sv` | decode, MASH 1-1, PI filter with its latency, lock indicator |

## Results

Every figure below is from one run: the clean-clone run of `.ci/run` (`make setup test`, which ends with
`signoff run signoff/conrill.toml`) on commit e8e8f33 of 2026-12-20, at the three corners and both wire
loads (wire 1 and 2). Worst value over the six points unless a column says otherwise. "pending" rows stand
in `signoff/pending` with their reason. That run ended SIGNOFF FAIL because two unmet rows (locked at wire 2,
tdc_settle at ss_hot wire 2) were not yet on the pending list; they are now, and no other change since
touches a simulated figure. It took 98 minutes of wall time and about 361 core-minutes
(doc/notes/sim-cost.md).

| row (specification or project) | limit | figure | met |
|---|---|---|---|
| dco_fmin: lowest band, lowest fine code (locked) | ≤ 4.0 GHz | 3.71 GHz (ff_cold, wire 1) | yes |
| dco_fmax: top band, top fine code (locked) | ≥ 6.0 GHz | 6.25 GHz (ss_hot, wire 2) | yes |
| dco_overlap: adjacent bands within 4–6 GHz (locked) | ≥ 20 % | 53.8 % (ss_hot, wire 1) | yes |
| tdc_inband: converter in-band error, 1,024 cycles (locked) | ≤ 1 ps | not measured | pending |
| tdc_slope: converter error slope 5–50 MHz (locked) | 30–50 dB/dec | not measured | pending |
| bandwidth, peaking, lock_time, jitter, frac_spur, supply_ripple (locked, model) | see specification | model not built | pending |
| power: locked loop, 5.9375 GHz, tt (locked) | ≤ 50 mW | 3.81 mW at wire 1 (locked); 2.04 mW at wire 2, where the lock flag stayed low and out_buf was off | yes (wire 2: not a locked figure) |
| locked: transistor loop from a random phase, tt | = 1 | 1 at wire 1 (lock flag 228 ns after the MMD release); 0 at wire 2 | pending (wire 2) |
| loop_phi_rms: φ over the power window, tt | ≤ 0.15 UI | 0.074 UI (wire 1); 0.129 UI (wire 2) | yes |
| dco_push: supply push at 1, 10, 30, 100 MHz (R8) | ≤ 0.37 /V | 0.354 /V (ff_cold, 100 MHz, wire 2); tt 0.283, ss_hot 0.276 | yes |
| dco_lsb: fine LSB near 6 GHz (R9) | ≤ 2 MHz | 1.78 MHz (ff_cold) | yes |
| dco_dnl: DNL codes 120–136, nominal devices (R9) | ≤ 1 LSB | 0.73 LSB (ff_cold, wire 2) | yes |
| dco_tap_delay | ≤ 15 ps | 13.1 ps (ss_hot, wire 2) | yes |
| dco_power, tt | ≤ 5 mW | 1.86 mW | yes |
| div_errors: ratios 14–28 at 1.1 × top, and lowest band | 0 | 0 | yes |
| div_retime_margin (R12) | ≥ 25 % of T_DCO | 36.5 % (ss_hot, wire 2) | yes |
| div_cnt_err: windows 8, 16, 32 (R2) | ≤ 1 count | 0 | yes |
| div_power, tt | ≤ 2 mW | 0.064 mW (wire 2) | yes |
| tdc_settle: words settled after ref (R12) | ≤ 1.4 ns | 1.58 ns (ss_hot, wire 2); 1.27 ns at tt | pending |
| ref_duty / ref_push / ref_power (tt) | 45–55 % / ≤ 0.3 ps/mV / ≤ 0.3 mW | 49.8–50.2 % / 0.066 ps/mV / 0.098 mW | yes |
| out_slew (6 GHz) / out_runt / out_power (tt) | ≤ 25 % / 0 / ≤ 4 mW | 22.5 % (ss_hot) / 0 / 1.83 mW | yes |
| behavioural loop: 16 phases, band-step starts, supply steps, step error (R1, R7) | see configuration | 16 of 16 (≤ 60 cycles), 2 of 2, both steps recovered (96 and 95 cycles), 7.5 % | yes |

The transistor loop's lock transient (tt, wire 1, the run above): `doc/plots/loop_lock_tt.png`
(generated by `benches/plot_loop.py` from that run's logic trace). The DCO's tuning curves:
`doc/plots/dco_tuning.png` (generated by `benches/plot_dco.py` from the dco bench's runs at tt, ss_hot and
ff_cold, wire 1). The converter (`tdc`) is the block furthest from its rows: its residue path does not yet
cancel stage 1's error, its counter loses counts at ss_hot, it does not count at wire 2, and a 1,024-cycle
draw costs 5.5 times its budget (doc/notes/tdc-*.md).

## Commands

Two commands, from a fresh clone, on a machine of this kind (ngspice 45 with d_cosim, Icarus, Yosys, the
ASAP7 kit under `$PDK_ROOT`, and `signoff`):

```
make setup loop     # the main job: installs the Python packages, then runs the whole transistor loop at tt
make setup test     # the tests: RTL unit tests, the behavioural loop, logic synthesis, then `signoff run`
```

`make test` ends with the whole sign-off run, `signoff run signoff/conrill.toml`, and prints
`signoff/pending`, the one list of what is not met or not built yet. `.ci/run` installs what it uses
and runs `make setup test`.

## Sign-off

The project needs `signoff`, the sign-off tool of this workplace: it runs every bench at every corner
(tt; ss_hot: SS, 0.665 V, 125 °C, R and C ×1.2; ff_cold: FF, 0.735 V, −40 °C, R and C ×0.8) and both wire
loads, judges each row of the specification (`signoff/conrill.limits.toml`, an exact copy of the locked
file) and the project's own rows (`signoff/conrill.toml`), and plants the project's faults. Its last line
is the verdict: only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed is on
the pending list; it is not a sign-off.

## Layout of the repository

- `analog/`: the leaf cells, one subcircuit a file, and their parents.
- `benches/`: the benches (plain ngspice decks written by short Python drivers; `benches/lib/ngrun.py`
  runs them and refuses any run that did not finish cleanly); `benches/behav/` and `benches/cosim/` hold
  the behavioural models and the d_cosim wrapper used by benches (not product).
- `rtl/`: the logic. `tests/`: unit tests of the logic, the behavioural loop, the planted faults.
- `signoff/`: the configuration, the locked limits and the pending list.
- `doc/`: `conventions.md` (forms and interfaces), `review.md` (the review table: each finding and its
  test), `notes/` (each design failure with its cause and fix, and the measured cost of each bench).
