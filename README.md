# Conrill

Conrill is a fractional-N all-digital PLL (ADPLL) for a system on chip, designed in ASAP7 FinFETs
(predictive models, pre-layout) at 0.7 V ±5 % from −40 to 125 °C. It takes one 250 MHz reference and
delivers 4.0 to 6.0 GHz in 238 Hz steps into a clock-tree load, next to cores that dump switching current
into its supply. Every analog block is a hand-written SPICE subcircuit on the kit's transistors. The loop's
logic is synthesisable SystemVerilog, simulated with the transistors through ngspice's d_cosim and around a
cycle-level plant under cocotb. A phase-domain model in Python takes its parameters from block simulations
at every corner and wire load.

This is the third cut. The logic starts the loop by itself (range trim pick, band search, converter
calibration, K_DCO measured through the converter, LMS, lock and loss of lock, a reference monitor, a
register block kept in one source with C++ bring-up code that runs against the logic and the model), and
names the exit it took when a start fails. Its fine word and band are registered on the logic clock's
rising edge, 1.4 reference cycles after the divider edge they answer, through one product and one sum
from the converter's word; a serial gain unit forms the one registered gain, and Ki is Kp/32. The divider's
ratio is registered on the falling edge, half a cycle ahead of the divider's copy, and the SDC holds it
there. The model reads that latency and the gains from one run of the logic at each channel and judges the
loop's rows at every corner and wire load; the logic's start-up is run on the cycle plant over the whole
channel range with the divider's release latency read at each corner and wire load. The whole transistor loop locks at tt; at every corner and wire load lock is
judged in the two-run form that the locked rows allow (a behavioural settling run fitted to the corner,
then transistor cycles from its state). The logic is placed and routed in CI by the kit's stock OpenROAD
flow (bench `flow`), which met every flow row in the run given below (4 cores, 17.1 minutes;
`doc/notes/flow-ci.md`). The DCO's header filters its bias reference's noise out of
the base cell's and the cascode's gates (4 and 16 kHz, precharged through a bypass during the band
search), and the model reads the DCO's phase noise at each offset from `.noise`, split by source. Its
fine cells are 64 fins an LSB and their bias replica copies 80 base cells, against the mismatch of the
fine LSB and its unit carries (`doc/notes/dco-lsb-mismatch.md`). The header's reference is
V_gs-referenced, so that f at fixed codes holds within about 8 % over −40 to 125 °C, and a three-bit range
trim, which the logic picks before the band search so that the channel sits near the band array's
logarithmic centre, absorbs the passives' and the process's spread; a second configuration,
`signoff/crossings.toml`, holds the DCO's range, push and drift rows at the corner crossings. The
converter's second stage does not yet cancel the first's error, and the logic stays above its area row
(14,289 cells against 8,000 in the run given below). What each requirement
measured, and what is still open, are below, in `doc/datasheet.md` and in `signoff/pending`.

## Block diagram

```
REF_IN ─► ref_buf ─► ref ──────────────────┬──────────────────────────► ckl = ref inverted (logic clock)
                       │ start             │ gate, MMD release
                       ▼                   ▼
          tdc: front (sign) ─► gro1 ─► cnt1 ─┐        logic (rtl/, SystemVerilog)
                  ▲    resid ─► gro2 ────────┼──────► decode: y = ±y1 (stage 1; the MASH word when stage 2 works)
                  │ stop                     │        lms: φ = k̂·y − ε_acc(z⁻²) − φ_set, k̂ learned
   div_rt ◄─ retime_ff ◄─ div_mmd ◄─ div_presc ◄──┤    pi: Kp·(1 + 1/(32(1−z⁻¹)))·g_dco·φ ─► fine (ckl rising)
     │ (ckp, then DCO edge)  ▲ ratio  │ ckp        │    mash: N.f ─► ratio 15..26, ε_acc
     │                       │        └─► div_cnt ──────► seq, band search, cal, lock / loss of lock, regs
     └──────────────────────────────────────────────────► refmon (reference lost)
 band, fine, trim, rel ─► dco: header (filtered bias, trim, current cells) ─► ring (bank) ─► tap ─┬─► divider
                                                                                             └─► out_buf (en) ─► CLK_OUT, 0.5 pF
```

The table below lists the blocks and where each is described.

| block | files | what it is |
|---|---|---|
| reference buffer | `analog/ref_buf.sp` | AC-coupled self-biased inverter and squarers |
| DCO | `analog/dco_header.sp`, `dco_ring.sp`, `dco_bank.sp`, `dco_tap.sp` (parent `dco.sp`) | three-inverter ring, five-bit switched-capacitor band bank, PMOS current-source header (8-bit fine word at 64 fins an LSB, its bias replica copied from 80 base cells, 3-bit range trim, V_gs-referenced bias) whose base and cascode gates are filtered at 4 and 16 kHz with a fast-start bypass, tap buffer |
| divider | `analog/div_presc.sp`, `div_mmd.sp`, `retime_ff.sp`, `div_cnt.sp` (parent `div.sp`) | TSPC 2/3 prescaler, pulse-swallow multi-modulus counter 14 to 28 with aligned release, two-step retiming, ripple counter of the prescaler output for the band search |
| converter | `analog/tdc_front.sp`, `tdc_gro.sp`, `tdc_cnt.sp`, `tdc_resid.sp` (parent `tdc.sp`) | 1-1 MASH of five-stage gated rings with clocked, kept state buffers, residue passed as a time interval, transistor edge counter, sign front |
| output buffer | `analog/out_buf.sp` | tapered inverters into 0.5 pF, enable retimed on the DCO clock |
| top | `analog/conrill_analog.sp` | wires the blocks |
| logic | `rtl/conrill_core.sv` (top), `conrill_seq.sv`, `conrill_band.sv`, `conrill_tdc_decode.sv`, `conrill_mash.sv`, `conrill_lms.sv`, `conrill_pi.sv`, `conrill_lock.sv`, `conrill_refmon.sv`, `conrill_regs.sv`, `conrill_udiv.sv`, `conrill_gain.sv` | sequencer with named failure exits (STATUS.WHY), range trim pick and band search, decode, MASH 1-1, LMS, PI filter with g_dco and Ki = Kp/32 (fine word and band on ckl rising, one ckl period after the converter word), serial gain unit (k̂·Kp·g_dco), lock and loss of lock as running sums, reference monitor (lock, lol and REF_LOST while ckl is stopped), register block (`doc/registers.md`) |
| logic layout | `flow/` | the kit's stock OpenROAD flow on ASAP7: the logic's SDC, a slack gate after synthesis, the routed reports and plot |
| model | `model/` | L(z) with the latency and gains read from the logic, noise by source, per-cycle spur loop, supply ripple, the cycle plant around the logic |

## Results

Every figure below comes from one run unless it says otherwise: the clean-clone run of `.ci/run`
(`make setup test`, ending with `signoff run signoff/conrill.toml` and `signoff run signoff/crossings.toml`)
on commit bdc7ed6 of 2026-12-22, at the three corners and both wire loads, and at the four corner crossings
(50.8 minutes of wall time, 309 core-minutes). Each figure says where it comes from: transistors
(T), transistors after a behavioural settling run (T2, the two-run form), the model (M), the logic on
its cycle plant (L), or the routed logic (R). The worst value over the points is given, with its point;
`doc/datasheet.md` gives every row with its margin, and `doc/margins.md` how each margin moves from
wire = 1 to wire = 2 (both generated from this run). "pending" rows stand in `signoff/pending` with the
reason. That run ended SIGNOFF OPEN, every failed row being pending, and the crossings' run ended
SIGNOFF PASS.

The table below gives the specification's rows.

| Row | Limit | Wire = 1 | Wire = 2 | Source | Met |
|---|---|---|---|---|---|
| dco_fmin (at the trim picked for 4.0 GHz) | ≤ 4.0 GHz | 2.681 GHz (ff_cold) | 2.676 GHz (ff_cold) | T | yes |
| dco_fmax (at the trim picked for 6.0 GHz) | ≥ 6.0 GHz | 8.576 GHz (ss_hot) | 8.528 GHz (ss_hot) | T | yes |
| dco_overlap | ≥ 20 % | 49.5 % (ss_hot) | 50.0 % (ss_hot) | T | yes |
| tdc_inband | ≤ 1 ps | not measured (1,024-cycle read out of reach in CI) | not measured | T | pending |
| tdc_slope | 30 to 50 dB/dec | not measured | not measured | T | pending |
| bandwidth | 5 to 15 MHz | 9.04 MHz (ss_hot) | 10.56 MHz (tt) | M | yes |
| peaking | ≤ 2.5 dB | 1.489 dB (ss_hot) | 1.417 dB (ss_hot) | M | yes |
| lock_time (trim pick included) | ≤ 3 µs | 2.148 µs (ss_hot) | 2.144 µs (tt) | M with L | yes |
| jitter | ≤ 4 ps | 1.01 ps (ff_cold) | 1.18 ps (ss_hot) | M | yes |
| frac_spur | ≤ −35 dBc | −44.71 dBc (tt) | −38.46 dBc (ss_hot) | M | yes |
| supply_ripple | ≤ 60 ps | 13.0 ps (ss_hot) | 13.6 ps (ss_hot) | M | yes |
| power (tt, locked) | ≤ 50 mW | 5.219 mW | 5.246 mW | T2 | yes |
| lock_tt | 1 | 1 (phase step followed within 6.16 %) | 1 (within 5.81 %) | T2 | yes |
| lock_corners | 1 | 1 at every corner (worst 17.84 %, ss_hot) | 1 at every corner (worst 18.81 %, ff_cold) | T2 | yes |
| logic_failures / logic_cases / logic_reset | 0 / ≥ 6 / 0 | 0 / 38 / 0 | | L | yes |
| flow_violations, flow_slack_slow, flow_slack_fast | 0, ≥ 0, ≥ 0 | 0, +0.063 ns (hold; setup +0.183), +0.016 ns (hold; setup +0.437) | | R | yes |
| jitter_stretch | ≤ 3 ps | 1.01 ps | 1.18 ps | M | yes |
| supply_ripple_stretch | ≤ 30 ps | 13.0 ps | 13.6 ps | M | yes |
| model_agreement | ≤ 20 % | 6.16 % | 5.81 % | T2, M | yes |

The model's figures are estimates from simulated sensitivities and device noise. The jitter is read from
the DCO's `.noise` density at each offset (the third cut read it at 1 GHz and its 2.6 ps hid about 10 ps);
`doc/plots/phase_noise_tt.png` gives the contributions at tt, wire = 1.

The table below gives the project's own rows (architecture budgets and review findings).

| Row | Limit | Wire = 1 | Wire = 2 | Source | Met |
|---|---|---|---|---|---|
| dco_pn (L at 1 MHz from 6 GHz) | ≤ −86 dBc/Hz | −87.29 dBc/Hz (ff_cold) | −87.16 dBc/Hz (ff_cold) | M | yes |
| dco_push (push from 1 to 100 MHz), codes 32, 128, 224, both edges | ≤ 0.37 /V | 0.089 /V (ff_cold) | 0.090 /V (ff_cold) | T | yes |
| dco_filter_precharge / dco_filter_release | ≤ 50 µV / within 1 % | 4.48 µV (ss_hot) / −0.81 % (ss_hot) | 4.48 µV / −0.81 % (ss_hot) | T | yes |
| dco_lsb / dco_dnl (nominal) | ≤ 2 MHz / ≤ 1 LSB | 1.769 MHz (ff_cold) / 0.32 LSB (ss_hot) | 1.764 MHz (ff_cold) / 0.44 LSB (ss_hot) | T | yes |
| dco_dnl_mm (three mismatch draws a point, the header's unit carries) | ≤ 1 LSB | 0.59 LSB (ff_cold) | 0.28 LSB (tt) | T | yes |
| dco_lsb_mm / dco_lsb_mm_6g (the same draws; at 6.0 GHz by each draw's LSB / f) | ≤ 2 MHz | 1.741 / 1.818 MHz (ff_cold) | 1.889 / 1.921 MHz (ff_cold) | T | yes |
| dco_tap_delay / dco_power (tt) | ≤ 15 ps / ≤ 5 mW | 12.8 ps (ss_hot) / 3.258 mW | 13.5 ps (ss_hot) / 3.258 mW | T | yes |
| div_errors / div_latency / div_cnt_err | 0 / 0 / ≤ 1 | 0 / 0 / 0 | 4 (tt and ss_hot) / 0 / 0 | T | div_errors pending |
| ratio_setup / ratio_hold (r at the SDC's two ends against div_mmd's copies) | ≥ 100 ps / ≥ 100 ps | 1,088 ps (ss_hot) / 1,281 ps (ff_cold) | 1,063 ps / 648 ps (ss_hot) | T | yes |
| div_retime_margin / div_power (tt) | ≥ 25 % / ≤ 2 mW | 33.9 % (ss_hot) / 0.044 mW | 33.0 % (ss_hot) / 0.063 mW | T | yes |
| tdc_settle (40-cycle read) | ≤ 1.4 ns | 0.86 ns (ss_hot) | 0.98 ns (ss_hot) | T | yes |
| ref_duty / ref_push / ref_power (tt) | 45 to 55 % / ≤ 0.3 ps/mV / ≤ 0.3 mW | 49.8 % (ss_hot) / 0.059 ps/mV / 0.098 mW | 49.8 % (ss_hot) / 0.066 ps/mV / 0.098 mW | T | yes |
| out_slew / out_runt / out_power (tt) | ≤ 25 % / 0 / ≤ 4 mW | 22.4 % (ss_hot) / 0 / 1.82 mW | 22.5 % (ss_hot) / 0 / 1.83 mW | T | yes |
| behavioural loop (16 phases, band steps, supply steps, step error) | see the configuration | 16 of 16 within 79 cycles, 2 of 2, both supply steps recovered, 3.0 % | | behavioural blocks with the RTL | yes |
| loop_phi_rms (tt) | ≤ 0.15 UI | 0.052 UI | 0.047 UI | T2 | yes |
| lock_time_range (N = 16.0 to 24.0 by 0.25, three plant seeds, the divider's release latency) | ≤ 3 µs | 2.232 µs (tt) | 2.196 µs (ss_hot) | M with L | yes |
| loop_cost (tt) | ≤ 250 M evaluations | 209.9 M | 204.0 M | T2 | yes |
| logic_cells (`make rtl-synth`) | ≤ 8,000 cells | 14,289 | | L | pending |
| flow_power | ≤ 3 mW | 1.379 mW (routed, 15,049 cells, 17.1 minutes on 4 cores in this run) | | R | yes |

Faults: all four listed were caught in this run: the logic's (`lms_sign`, logic_failures 3 checks), the
divider's (`mmd_swallow_stuck`, div_latency 10 edges at every point), the header's (`dco_cascode_gate_vv`,
supply_ripple up to 150 ps against 60) and the layout's (`flow_period_unit`, the clock period in
nanoseconds in the SDC: flow_slack_slow −3.795 ns, stopped by the flow's gate after synthesis).

The corner crossings (`signoff/crossings.toml`, the same run): dco_fmin 2.32 to 2.87 GHz, dco_fmax 9.17 to
9.55 GHz, the top pair's overlap 35.8 % or more and dco_push 0.070 /V or less at the four crossings and
both wire loads, and dco_drift 3.2 % at tt from −40 to 125 °C; the other blocks' benches there are in
`doc/notes/crossings-run.md`.

The transistor loop's phase step in lock (tt, wire = 1, two-run form) is in `doc/plots/loop_lock_tt.png`
(`benches/plot_loop.py`), the DCO's tuning curves at the trim picked for 5.9375 GHz in
`doc/plots/dco_tuning.png` (`benches/plot_dco.py`), phase noise by source in `doc/plots/phase_noise_tt.png`,
the DCO's own phase noise by source in `doc/plots/dco_pn_by_source_tt.png` and the supply-ripple sweep in
`doc/plots/supply_ripple_tt.png` (`model/plots.py`), all from the rehearsal of commit 2144482 at tt (the
tuning curves at all three corners), wire = 1; the DCO's DNL over mismatch draws in
`doc/plots/dco_dnl_mismatch.png` (an earlier run, on the header before its filters); the routed logic in
`doc/plots/logic_routed.png` (`flow/plot_routed.py`, the flow bench on commit 53cc582).

What is furthest from its rows: the converter (its second stage does not yet cancel the first's error, so
the decode reads stage 1 alone, and its 1,024-cycle read costs five to ten times its budget), the logic's
area (14,289 cells against the row's 8,000 in the run above: five products and about 1,150 flops leave no
narrowing that reaches it, `doc/notes/logic-datapath.md`; its flow runs in CI and met every flow row in
17.1 minutes on 4 cores in the run above), the divider's ratio walk at 1.1 x the top
band (4 error periods at tt and ss_hot, wire = 2, `doc/notes/div-walk-late-ratio.md`), and the simulation
cost: several benches stand over their budgets a point (`signoff/pending`), while the whole run took 309
core-minutes against the architecture's 540.

## Commands

Two commands, from a fresh clone, on a machine of this kind (ngspice 45 with d_cosim, Icarus, Yosys, the
ASAP7 kit under `$PDK_ROOT`, OpenROAD, KLayout and OpenROAD-flow-scripts under `$FLOW_HOME`, by default
`/opt/orfs/flow`, and `signoff`):

```
make setup loop     # the main job: installs the Python packages, then runs the whole transistor loop at tt
make setup test     # the tests: unit tests, the behavioural loop, logic synthesis, then both sign-off runs
                    # (the main one routes the logic through the flow)
```

`make test` ends with two sign-off runs side by side, `signoff run signoff/conrill.toml` (the locked
corners) and `signoff run signoff/crossings.toml` (the DCO's range and push at the corner crossings, its
drift over temperature at tt), prints both reports, fails if either fails, and prints
`signoff/pending`, the one list of what is not met or not built yet for both. `.ci/run` installs what it uses
and runs `make setup test`. Outside CI:

- `make loop-full W=1`: the whole transistor loop from preset codes to the held lock flag (about 500 M
  device evaluations, over an hour);
- `make tdc-full C=tt W=1`: the converter's 1,024-cycle read;
- `make mismatch`: 20 named mismatch draws at tt, wire = 2 (the DCO's DNL; the converter's read);
- `make crossings`: each block's short benches at the corner crossings (`signoff/crossings.toml`);
- `make temp-ramp`: the model's temperature ramp after lock;
- `make margins` and `make datasheet RUN=build/signoff/conrill COMMIT=... DATE=...`: the margin report and
  the datasheet's tables from one whole run;
- `make sw`: the C++ bring-up program (`sw/`), which `tests/test_bringup.py` runs against the logic and the
  cycle plant;
- `make flow`: the flow bench alone, outside the sign-off (CI runs it as bench `flow`);
- `make bench B=NAME C=CORNER W=WIRE`: one bench at one point.

## Sign-off

The project needs `signoff`, the sign-off tool of this workplace. It runs every bench at every corner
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
- `rtl/`: the logic; `rtl/regmap.toml` is the register map's one source (`sw/regmap.py` generates the
  RTL's constants, `sw/conrill_regs.h` and the table in `doc/registers.md`). `model/`: the phase-domain
  model and the cycle plant. `flow/`: the logic's OpenROAD flow on ASAP7 (bench `flow`, in CI), its SDC,
  the slack gate after synthesis and the routed reports. `sw/`: the C++ driver and bring-up program.
- `tests/`: unit tests, the logic's cocotb bench (`tests/logic/`), the behavioural loop, the four planted
  faults (`tests/faults/`: divider, logic, DCO header, layout), inputs the project writes (`tests/cases/`).
- `signoff/`: the configuration, the locked limits and the pending list.
- `doc/`: `datasheet.md`, `margins.md` (generated), `conventions.md` (forms and interfaces),
  `registers.md` (the register map), `design_review.rst` (each review finding, its severity and its
  test), `notes/` (each design failure with its cause and fix, and the measured cost of each bench,
  indexed in `notes/README.md`), `plots/`.
