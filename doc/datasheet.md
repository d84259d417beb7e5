# Conrill fractional-N ADPLL datasheet

## 1 Description

Conrill is a fractional-N all-digital PLL that clocks a system on chip. It takes one 250 MHz reference and
delivers 4.0 to 6.0 GHz in 238 Hz steps into the root of a clock tree (0.5 pF). It is designed in ASAP7
FinFETs (predictive models, pre-layout) for 0.7 V ±5 % and −40 to 125 °C, next to cores that dump their
switching current into its supply.

The oscillator is a three-inverter ring fed through a PMOS current header, which sets the fine frequency and
isolates the ring from the supply: a cascoded base source, and a fine part of six binary cells and three
unary units of 64 LSB, so that no carry swaps more than one unit. Each fine LSB is 64 fins wide against the
cells' own threshold mismatch, which carried most of a unit carry's error at 8 fins, and the fine cells'
bias replica takes its current from a copy of 80 base cells, whose threshold sigma (about 1.7 mV) is half
that of the 20-cell copy before it (doc/notes/dco-lsb-mismatch.md). Its bias is V_gs-referenced, so that the
frequency at fixed codes holds within about 8 % from −40 to 125 °C, and a three-bit range trim scales the
base and fine currents together by about 1.2 a step (the frequency by 2.7 over the eight steps) to absorb
the passives' and the process's spread. A five-bit switched-capacitor bank on the ring's nodes selects one
of 32 bands.

A time-to-digital converter of gated ring oscillators measures the interval from each reference edge to the
divider's edge, and the loop's logic turns that interval into the fine word through a proportional-integral
filter, whose fine word is rounded with the last rounding's remainder fed back. A MASH 1-1 modulator dithers
the divider's ratio for the fractional part, and its accumulated error is subtracted from the converter's
word, scaled by a gain that an LMS loop learns. The same learned gain, with the oscillator's gain measured
at start-up, normalizes the filter's coefficients: a serial gain unit multiplies the learned gain, the
proportional gain and the oscillator's correction into one registered gain, so that the path from the
converter's word to the fine word holds one product and one sum. The fine word and the band are registered
on the logic clock's rising edge, one logic period after the converter's word is captured and 1.4 reference
cycles after the divider edge that they answer. The proportional gain resets to 18.0 fine LSB per UI and the
integral gain is fixed at a 32nd of it, so that at the nominal oscillator gain a = 0.144 and b = a/32, which
at that latency give 9.98 MHz of bandwidth, 1.38 dB of peaking and 62.1° of phase margin
(`benches/behav/loop_lz.py`; doc/notes/model-latency-from-rtl.md); the normalization is designed to hold
that point over bands, channels and corners. The logic starts the loop by itself after reset, with a range
trim pick, a band search, a calibration of the converter and a measurement of the oscillator's gain, and
names the exit it took when a start fails.

Every analog block is a hand-written SPICE subcircuit on the kit's transistors, and the logic is
synthesisable SystemVerilog, placed and routed by the kit's stock OpenROAD flow on the ASAP7 libraries in
the sign-off's flow bench. That bench's run on main of 2026-12-22 00:47 (`signoff sim`, 4 cores, 13.6
minutes) routed 14,634 cells with no violations, met setup and hold at the slow and fast libraries with 5 %
derate and drew 1.338 mW at the typical library (doc/notes/flow-ci.md); synthesis alone (`make rtl-synth`)
gives 13,984 cells against the project's row of 8,000 (logic bench on main of 2026-12-22 00:46; open,
doc/notes/logic-datapath.md). A phase-domain model in Python, whose parameters come from block simulations
at every corner and wire load and whose latency and gains are read from one run of the logic at each
channel, judges the loop's noise, spur, bandwidth and supply rows.

## 2 Block diagram

The diagram below shows the blocks and the signals between them.

```
REF_IN ─► ref_buf ─► ref ──────────────────┬──────────────────────────► ckl = ref inverted (logic clock)
                       │ start             │ gate, MMD release
                       ▼                   ▼
          tdc: front (sign) ─► gro1 ─► cnt1 ─┐        logic (SystemVerilog)
                  ▲    resid ─► gro2 ────────┼──────► decode: converter word y
                  │ stop                     │        lms: φ = k̂·y − ε_acc(z⁻²) − φ_set, k̂ learned
   div_rt ◄─ retime_ff ◄─ div_mmd ◄─ div_presc ◄──┤    pi: Kp·(1 + 1/(32(1−z⁻¹)))·g_dco·φ ─► fine (ckl rising)
     │ (ckp, then DCO edge)  ▲ ratio  │ ckp        │    mash: N.f ─► ratio 15..26, ε_acc
     │                       │        └─► div_cnt ──────► seq, band search, cal, lock / loss of lock, regs
     └──────────────────────────────────────────────────► refmon (reference lost)
 band[4:0], fine[7:0] ─► dco: header (current cells) ─► ring (bank on its nodes) ─► tap ─┬─► divider
                                                                                        └─► out_buf (en) ─► CLK_OUT, 0.5 pF
```

The table below lists the blocks and their sources.

| Block | Sources | Contents |
|---|---|---|
| Reference buffer | `analog/ref_buf.sp` | AC-coupled self-biased inverter and squarers, 0.3 Vpp to rail-to-rail in |
| DCO | `analog/dco_header.sp`, `dco_ring.sp`, `dco_bank.sp`, `dco_tap.sp` | current header with an 8-bit fine word at 64 fins an LSB, its fine bias copied from 80 base cells, its base and cascode gates filtered at 4 and 16 kHz with a fast-start bypass, three-inverter ring, 5-bit band bank, tap buffer |
| Divider | `analog/div_presc.sp`, `div_mmd.sp`, `retime_ff.sp`, `div_cnt.sp` | TSPC 2/3 prescaler, pulse-swallow counter 14 to 28 with aligned release, two-step retiming, ripple counter for the band search |
| Converter | `analog/tdc_front.sp`, `tdc_gro.sp`, `tdc_cnt.sp`, `tdc_resid.sp` | sign front, two five-stage gated rings, residue passed as a time interval, transistor edge counter |
| Output buffer | `analog/out_buf.sp` | tapered inverters into 0.5 pF, enable retimed on the DCO clock |
| Logic | `rtl/conrill_core.sv` and its modules | sequencer with named failure exits, range trim pick and band search, decode, MASH 1-1, LMS, PI filter (fine word and band on ckl rising), serial gain unit, lock and loss of lock as running sums, reference monitor, registers |
| Logic layout | `flow/` | the kit's stock OpenROAD flow on ASAP7: the logic's SDC, a slack gate after synthesis, the routed reports |
| Model | `model/` | loop transfer with the latency and gains read from the logic, noise by source, spur loop, supply ripple, cycle plant |

## 3 Frequency plan and timing

The output frequency is f_out = N · f_ref with N = N_int + frac, N_int from 16 to 24 and frac a 20-bit
fraction, so one step of frac is 250 MHz / 2²⁰ = 238 Hz. The MASH 1-1 puts ratios from N_int − 1 to
N_int + 2 on the divider (15 to 26), which takes 14 to 28. Its accumulated error ε_acc spans −1 to +1 DCO
period.

The table below gives the channels at the ends and at the reset channel.

| N | f_out | Note |
|---|---|---|
| 16.0 | 4.000 GHz | lowest channel |
| 23.75 | 5.9375 GHz | reset channel; power is specified here |
| 24.0 | 6.000 GHz | highest channel |

In lock the mean interval from ref to the retimed divider edge (div_rt) is held at φ_set = 400 ps, so the
converter reads 150 to 650 ps. Its words settle within 1.4 ns of the reference's rising edge and are
captured on the rising edge of ckl, the reference inverted. The fine word and the band are registered on
the next rising edge of ckl, one ckl period (4 ns) after the capture at any reference duty: 1.5 reference
cycles after the reference edge and 1.4 after the mean divider edge that they answer, which is the
latency of the loop's transfer. Since ckl's rising edge moves with the reference's duty (45 to 55 %), the
model judges the loop at that latency and 0.05 cycles either side. No register of the logic is on ckl's
falling edge. A ratio registered on ckl shapes the divider edge two cycles later, so ε_acc is subtracted
two cycles late; its product with the loop gain is registered a cycle ahead of the fine word's sum.

## 4 Operating conditions

The supply is 0.7 V ±5 % and the temperature −40 to 125 °C. A three-inverter ring of the kit runs
faster cold than hot at both process extremes, so the slow corner is hot and the fast corner is cold. Ideal
resistors and capacitors spread by ±20 %, paired with the transistors' direction. Every local net carries
0.15 fF and every net between blocks 1 fF at wire = 1; every row is judged again at wire = 2, with both
doubled.

<!-- generated by doc/gen_datasheet.py: corners (begin) -->
The table below gives the corners at which every row is judged.

| Corner | Process | Supply | Temperature | R and C |
|---|---|---|---|---|
| tt | TT | 0.7 V | 25 °C | ×1 and ×1 |
| ss_hot | SS | 0.665 V | 125 °C | ×1.2 and ×1.2 |
| ff_cold | FF | 0.735 V | −40 °C | ×0.8 and ×0.8 |
<!-- generated by doc/gen_datasheet.py: corners (end) -->

## 5 Electrical characteristics

<!-- generated by doc/gen_datasheet.py: run (begin) -->
The tables of sections 4, 5 and 9 are generated by `doc/gen_datasheet.py` from the whole sign-off run of commit 2144482 of 2026-12-21, verdict SIGNOFF FAIL, at the three corners and both wire loads. Those of sections 7, 8 and 10 are generated from `doc/registers.md`, `doc/plots/` and `signoff/pending` as they stand in this tree.
<!-- generated by doc/gen_datasheet.py: run (end) -->

A margin is the distance from the worst figure to the limit, in the row's unit and as a share of the limit,
positive when met; for a row with two bounds it is taken to the nearer one. Where a point has several values
(channels, band pairs, fine codes, draws), its worst counts. The source says whether a figure comes from
transistors on the schematic, from the model (whose parameters are measured on the schematic), or from the
logic. The model's figures are estimates from simulated sensitivities and device noise, since ngspice has
no periodic noise analysis and its devices are silent in a transient.

The sign-off also plants four faults, one in each kind of source, and fails unless each makes its rows
miss: the divider's swallow stuck (`tests/faults/mmd_swallow_stuck.patch`, div_latency), the LMS update's
sign reversed (`lms_sign.patch`, logic_failures), the header's cascode gate tied to the wrong node
(`dco_cascode_gate_vv.patch`, supply_ripple), and the clock period written in nanoseconds in the logic's
SDC (`flow_period_unit.patch`, flow_slack_slow and flow_slack_fast), which the flow's gate stops after
synthesis.

<!-- generated by doc/gen_datasheet.py: characteristics (begin) -->
The table below gives every row of the specification with its worst figure at each wire load (the corner in parentheses) and its least margin over both.

| Row | Limit | Worst, wire = 1 | Worst, wire = 2 | Least margin | Source | Status |
|---|---|---|---|---|---|---|
| dco_fmin | ≤ 4 GHz | 2.681 (ff_cold) | 2.676 (ff_cold) | 1.319 (33.0 %) | transistors (schematic) | met |
| dco_fmax | ≥ 6 GHz | 8.56 (ff_cold) | 8.571 (ss_hot) | 2.56 (42.7 %) | transistors (schematic) | met |
| dco_overlap | ≥ 20 % | 53.65 (ss_hot) | 54.01 (ss_hot) | 33.65 (168.2 %) | transistors (schematic) | met |
| tdc_inband | ≤ 1 ps | not measured | not measured | — | transistors | not measured, open (section 10) |
| tdc_slope | 30 to 50 dB/dec | not measured | not measured | — | transistors | not measured, open (section 10) |
| bandwidth | 5 to 15 MHz | 10.34 (ff_cold) | 10.34 (ff_cold) | 4.655 (31.0 %) | model (schematic) | met |
| peaking | ≤ 2.5 dB | 1.17 (tt) | 1.171 (ff_cold) | 1.329 (53.2 %) | model (schematic) | met |
| lock_time | ≤ 3 us | 2.292 (ff_cold) | 2.288 (tt) | 0.708 (23.6 %) | model (schematic) | met |
| jitter | ≤ 4 ps | 1.09 (ff_cold) | 1.294 (ss_hot) | 2.706 (67.7 %) | model (schematic) | met |
| frac_spur | ≤ −35 dBc | −44.94 (tt) | −38.73 (ss_hot) | 3.726 (10.6 %) | model (schematic) | met |
| supply_ripple | ≤ 60 ps | 11.64 (ss_hot) | 12.71 (ss_hot) | 47.29 (78.8 %) | model (schematic) | met |
| power | ≤ 50 mW | 4.967 (tt) | 4.994 (tt) | 45.01 (90.0 %) | transistors, whole loop (schematic) | met |
| lock_tt | ≥ 1 flag | 1 (tt) | 1 (tt) | 0 (0.0 %) | transistors, whole loop (schematic) | met |
| lock_corners | ≥ 1 flag | 1 (tt) | 1 (tt) | 0 (0.0 %) | transistors with a behavioural settling run (schematic) | met |
| logic_failures | ≤ 0 checks | 0 (tt, no wire load) | — | 0 (—) | logic on its cycle plant | met |
| logic_cases | ≥ 6 cases | 30 (tt, no wire load) | — | 24 (400.0 %) | logic on its cycle plant | met |
| logic_reset | ≤ 0 outputs | 0 (tt, no wire load) | — | 0 (—) | logic on its cycle plant | met |
| flow_violations | ≤ 0 violations | not measured | not measured | — | routed logic | not measured, open (section 10) |
| flow_slack_slow | ≥ 0 ns | not measured | not measured | — | routed logic | not measured, open (section 10) |
| flow_slack_fast | ≥ 0 ns | not measured | not measured | — | routed logic | not measured, open (section 10) |

The table below gives the project's own rows, from the architecture's budgets and the design review's findings.

| Row | Limit | Worst, wire = 1 | Worst, wire = 2 | Least margin | Source | Status |
|---|---|---|---|---|---|---|
| ref_duty | 45 to 55 % | 49.79 (ss_hot) | 49.78 (ss_hot) | 4.784 (10.6 %) | transistors (schematic) | met |
| ref_push | ≤ 0.3 ps/mV | 0.0593 (ff_cold) | 0.0657 (ss_hot) | 0.2343 (78.1 %) | transistors (schematic) | met |
| ref_power | ≤ 0.3 mW | 0.0977 (tt) | 0.098 (tt) | 0.202 (67.3 %) | transistors (schematic) | met |
| out_slew | ≤ 25 % | 22.41 (ss_hot) | 22.45 (ss_hot) | 2.549 (10.2 %) | transistors (schematic) | met |
| out_runt | ≤ 0 pulses | 0 (tt) | 0 (tt) | 0 (—) | transistors (schematic) | met |
| out_power | ≤ 4 mW | 1.82 (tt) | 1.825 (tt) | 2.175 (54.4 %) | transistors (schematic) | met |
| behav_phases_locked | ≥ 16 starts | 16 (tt, no wire load) | — | 0 (0.0 %) | behavioural blocks with the logic | met |
| behav_lock_cycles | ≤ 120 cycles | 60 (tt, no wire load) | — | 60 (50.0 %) | behavioural blocks with the logic | met |
| behav_phi_rms | ≤ 0.15 UI | 0.0323 (tt, no wire load) | — | 0.1177 (78.5 %) | behavioural blocks with the logic | met |
| behav_band_step | ≥ 2 starts | 2 (tt, no wire load) | — | 0 (0.0 %) | behavioural blocks with the logic | met |
| behav_supply_step | ≥ 1 flag | 1 (tt, no wire load) | — | 0 (0.0 %) | behavioural blocks with the logic | met |
| behav_supply_up | ≥ 1 flag | 1 (tt, no wire load) | — | 0 (0.0 %) | behavioural blocks with the logic | met |
| behav_step_error | ≤ 20 % | 3.73 (tt, no wire load) | — | 16.27 (81.3 %) | behavioural blocks with the logic | met |
| tdc_settle | ≤ 1.4 ns | 0.8586 (ss_hot) | 0.9773 (ss_hot) | 0.4227 (30.2 %) | transistors (schematic) | met |
| div_errors | ≤ 0 periods | 0 (tt) | 0 (tt) | 0 (—) | transistors (schematic) | met |
| div_retime_margin | ≥ 25 % | 33.76 (ss_hot) | 32.83 (ss_hot) | 7.83 (31.3 %) | transistors (schematic) | met |
| div_power | ≤ 2 mW | 0.0435 (tt) | 0.0631 (tt) | 1.937 (96.8 %) | transistors (schematic) | met |
| div_cnt_err | ≤ 1 counts | 0 (tt) | 0 (tt) | 1 (100.0 %) | transistors (schematic) | met |
| div_latency | ≤ 0 edges | 0 (tt) | 0 (tt) | 0 (—) | transistors (schematic) | met |
| dco_push | ≤ 0.37 /V | 0.0776 (ss_hot) | 0.0784 (ss_hot) | 0.2916 (78.8 %) | transistors (schematic) | met |
| dco_lsb | ≤ 2 MHz | 1.904 (ff_cold) | 1.897 (ff_cold) | 0.0956 (4.8 %) | transistors (schematic) | met |
| dco_dnl | ≤ 1 LSB | 0.2951 (ss_hot) | 0.2961 (ss_hot) | 0.7039 (70.4 %) | transistors (schematic) | met |
| dco_dnl_mm | ≤ 1 LSB | 0.9845 (ff_cold) | 0.4951 (tt) | 0.0155 (1.5 %) | transistors (schematic) | met |
| dco_lsb_mm | ≤ 2 MHz | 1.881 (ff_cold) | 2.072 (ff_cold) | −0.0722 (−3.6 %) | transistors (schematic) | missed, open (section 10) |
| dco_tap_delay | ≤ 15 ps | 12.84 (ss_hot) | 13.52 (ss_hot) | 1.48 (9.9 %) | transistors (schematic) | met |
| dco_power | ≤ 5 mW | 3.003 (tt) | 3.006 (tt) | 1.994 (39.9 %) | transistors (schematic) | met |
| dco_filter_precharge | ≤ 50 uV | 4.462 (ss_hot) | 4.462 (ss_hot) | 45.54 (91.1 %) | transistors (schematic) | met |
| dco_filter_release | −1 to 1 % | −0.7687 (ss_hot) | −0.7687 (ss_hot) | 0.2313 (23.1 %) | transistors (schematic) | met |
| dco_pn | ≤ −86 dBc/Hz | −86.23 (ff_cold) | −86.25 (ff_cold) | 0.2279 (0.3 %) | model (schematic) | met |
| loop_cost | ≤ 250 M evaluations | 210.4 (tt) | 204 (tt) | 39.62 (15.8 %) | transistors, whole loop (schematic) | met |
| loop_phi_rms | ≤ 0.15 UI | 0.0388 (tt) | 0.0456 (tt) | 0.1044 (69.6 %) | transistors, whole loop (schematic) | met |
| flow_power | ≤ 3 mW | not measured | not measured | — | routed logic | not measured, open (section 10) |

The table below gives the stretch rows, which gate nothing.

| Row | Limit | Worst, wire = 1 | Worst, wire = 2 | Least margin | Source | Status |
|---|---|---|---|---|---|---|
| jitter_stretch | ≤ 3 ps | 1.09 (ff_cold) | 1.294 (ss_hot) | 1.706 (56.9 %) | model (schematic) | met |
| supply_ripple_stretch | ≤ 30 ps | 11.64 (ss_hot) | 12.71 (ss_hot) | 17.29 (57.6 %) | model (schematic) | met |
| model_agreement | ≤ 20 % | 9.41 (tt) | 8.83 (tt) | 10.59 (52.9 %) | transistors, whole loop (schematic) | met |
| dco_push_stretch | ≤ 0.25 /V | 0.0776 (ss_hot) | 0.0784 (ss_hot) | 0.1716 (68.6 %) | transistors (schematic) | met |

The table below gives the sign-off's record for each row that has no value in this run. Where some of a row's runs gave no value, the sign-off keeps none of that row's values, so the row has no figure here even at the points that ran.

| Row | The sign-off's record |
|---|---|
| tdc_inband | 6 of 6 runs gave no value: at tt wire=1, no line 'inband_err_ps = number' was printed (only: draw, settle_ns, late_crossings, en_glitches, step_ps, err_rms_ps, stage1_step_ps, stage1_err_ps and 21 more) |
| tdc_slope | 6 of 6 runs gave no value: at tt wire=1, no line 'slope_db_per_dec = number' was printed (only: draw, settle_ns, late_crossings, en_glitches, step_ps, err_rms_ps, stage1_step_ps, stage1_err_ps and 21 more) |
| flow_violations | there is no [[bench]] named flow yet |
| flow_slack_slow | there is no [[bench]] named flow yet |
| flow_slack_fast | there is no [[bench]] named flow yet |
| flow_power | there is no [[bench]] named flow yet |
<!-- generated by doc/gen_datasheet.py: characteristics (end) -->

## 6 Start-up and bring-up

After reset the sequencer starts by itself on the reset channel (N = 23.75, 5.9375 GHz). The DCO starts at
mid fine code with its bias filters bypassed (dco_rel low), so that their capacitors precharge from the
header's bias replica. The range trim is picked first: at band 18, the band array's logarithmic centre, and
mid fine code, a three-step binary search from trim 4 counts the prescaler's output at each trim (24 cycles
of settling, 16 of counting) and keeps the largest trim whose frequency lies below the channel times
1 + 1/16 + 1/128, about half a trim step (126 to 150 cycles in all). The band search then counts the
prescaler's output against the reference in windows
that lengthen as it narrows, ending on the band nearest mid-code. The filters are released at the search's
end (never before 128 cycles from reset), and every later band search bypasses them again. The fine word
is then set by counting (frequency lock). The converter runs in cal mode for one whole reference period to measure its step, which
gives k̂. The oscillator's gain is measured through the converter, with the loop held open for 16 cycles at
each of two fine codes, and sets g_dco; a ramp with a saturated sample is read again from a new
release, at most twice, before CAL_FAIL. The divider is then released aligned to the reference, the MASH
and ε_acc pipeline are cleared, and the loop closes with acquisition gains and the LMS on, once the serial
gain unit has finished a whole round on the new k̂ and g_dco. The lock detector forms the 16-cycle mean of
φ from four 4-cycle running sums and judges it every four cycles. Normal gains follow once that mean has
stayed below 0.1 UI for eight cycles, the lock flag once it has stayed there for a whole window and 32
cycles more (nine judgements in a row), and the output buffer is enabled with the lock flag. The
specification allows 3 µs from reset to the lock flag.

A channel is programmed in three writes, after which the loop restarts from the band search:

1. Write N_INT (16 to 24).
2. Write FRAC (0 to 2²⁰ − 1).
3. Write CTRL with COMMIT set. LOCK and OUT_EN drop on the same edge.

Bring-up software then polls STATUS until LOCK is set and reads the learned gain from KHAT. A write outside
a field's range, a write to a read-only register, or a commit of a channel outside 16.0 to 24.0, is refused
and sets WR_ERR, and the running channel is kept. KP, reset to 18.0, reaches the loop within 32 cycles of
a write through the gain unit; KI reads KP/32 and is read-only.

A preset start (CTRL.PRESET) takes the band, fine word, integrator, k̂ and trim from the preset registers
and skips the band search and the oscillator's gain measurement. For the band's re-centring in lock it
takes the band step from PRE_BSTEP, which bring-up software copies from TUNE.BSTEP after a search start;
0 leaves the band where it starts. PRE_KHAT takes 1 to 8191, since the LMS clamps k̂ to twice its preset
and k̂ has 14 bits.

Every sequence ends. A converter step or oscillator gain outside the corners' range sets CAL_FAIL and stops
the sequence. No lock within 4 µs of the divider's release sets ACQ_FAIL, and the sequence stops after one
retry. STATUS.WHY names the exit last taken until the next commit: 1 a converter step outside its range,
2 calibration counts that do not agree, 3 every K_DCO ramp saturated, 4 fine tuning dead or reversed,
5 g_dco outside its range, 6 no lock within 4 µs of the divider's release.

Loss of lock (the 16-cycle mean of |φ| above 0.5 UI in eight disjoint windows in a row, or the fine word
within 2 % of an end for 128 cycles) sets LOL, and a reference edge missing for two periods sets REF_LOST.
Either drops OUT_EN and freezes the fine word, and the loop relocks only while RELOCK_EN is set. The logic
clock stops with the reference, so the reference monitor's own flag acts without it: while the reference
is missing the lock pin reads 0, the lol pin 1, and STATUS reads LOCK 0, OUT_EN 0 and REF_LOST 1. In lock
the band follows temperature, moving one step when the integrator leaves codes 48 to 207, with the
integrator moved the other way by the band step on the same ckl edge.

## 7 Register map

The register block sits on ckl. A write takes one rising edge of ckl with `we` high and `addr[4:0]` and
`wdata[31:0]` set up before it, and `rdata[31:0]` follows `addr` combinationally, so STATUS can be read
while a lost reference has stopped ckl; a write then takes no effect, since it needs a ckl edge.
Addresses are word addresses, and writing 1 to a sticky bit clears it.

<!-- The register tables below are copied from doc/registers.md by doc/gen_datasheet.py (--registers);
     doc/registers.md's table is generated from rtl/regmap.toml by sw/regmap.py. -->
<!-- generated by doc/gen_datasheet.py: registers (begin) -->
The table below lists every register with its reset value (bus and field rules in `doc/registers.md`).

| Addr | Name | Bits | Access | Reset | Range | Description |
|---|---|---|---|---|---|---|
| 0x00 | CTRL | 0 COMMIT | W | 0 | | 1 loads the staged channel and restarts; reads 0 |
| | | 1 RELOCK_EN | RW | 1 | | relock after a loss of lock or of the reference |
| | | 2 PRESET | RW | 0 | | start from the preset registers, without band search or K_DCO measurement |
| | | 3 PRESET_CAL | RW | 0 | | in preset mode, measure k̂ in cal mode instead of taking PRE_KHAT |
| 0x01 | N_INT | 4:0 | RW | 23 | 16 to 24 | integer part of N |
| 0x02 | FRAC | 19:0 | RW | 786432 | | fractional part of N, 2⁻²⁰ (238 Hz) |
| 0x03 | STATUS | 0 LOCK | R | 0 | | lock flag |
| | | 1 OUT_EN | R | 0 | | output buffer enable |
| | | 2 LOL | R/W1C | 0 | | sticky: loss of lock |
| | | 3 REF_LOST | R/W1C | 0 | | sticky: reference lost |
| | | 4 CAL_FAIL | R/W1C | 0 | | sticky: converter step or K_DCO outside the corners' range |
| | | 5 ACQ_FAIL | R/W1C | 0 | | sticky: no lock within 4 µs of the MMD's release |
| | | 6 WR_ERR | R/W1C | 0 | | sticky: a write was refused |
| | | 11:8 STATE | R | 1 | | sequencer state (the register map, section 4) |
| 0x04 | PRE_BAND | 4:0 | RW | 16 | | preset band |
| 0x05 | PRE_FINE | 7:0 | RW | 128 | | preset fine word while the loop is open |
| 0x06 | PRE_INTEG | 7:0 | RW | 128 | | preset integrator at loop close, fine LSB |
| 0x07 | PRE_KHAT | 15:0 | RW | 4669 | 1 to 65535 | preset k̂, UI per converter step, Q0.16 |
| 0x08 | KP | 15:0 | RW | 5120 | | proportional gain at K_DCO,nominal, fine LSB per UI, Q8.8 (20.0) |
| 0x09 | KI | 15:0 | RW | 154 | | integral gain at K_DCO,nominal, fine LSB per UI, Q8.8 (0.60) |
| 0x0A | PHI_SET | 15:0 | RW | 6554 | | locked interval ref to div_rt as a share of T_ref, Q0.16 (400 ps) |
| 0x0B | KDCO_NOM | 15:0 | RW | 8389 | 1 to 65535 | K_DCO,nominal / f_ref per fine LSB, Q0.20 (2 MHz at 250 MHz) |
| 0x0C | PRE_TRIM | 3:0 VALUE | RW | 4 | 0 to 7 | preset range trim: taken by a preset start, and by a search start with EN |
| | | 4 EN | RW | 0 | | 1: a search start (commit, relock) takes VALUE instead of picking the trim |
| 0x10 | KHAT | 15:0 | R | 0 | | k̂ in use, Q0.16 |
| 0x11 | GDCO | 15:0 | R | 4096 | | g_dco = K_DCO,nominal / K_DCO,measured, Q4.12 |
| 0x12 | TUNE | 4:0 BAND | R | 16 | | DCO band |
| | | 15:8 FINE | R | 128 | | DCO fine word |
| | | 18:16 TRIM | R | 4 | | DCO range trim in use (picked or preset) |
| 0x13 | PHI | 31:0 | R | | | phase error, UI, Q.16, signed |
| 0x14 | INTEG | 31:0 | R | | | integrator, fine LSB, Q.16, signed |

The table below gives the sequencer's states as the STATE field reads them.

| Code | State | What runs |
|---|---|---|
| 0 | IDLE | waiting for a commit (only with the bring-up option of no start after reset) |
| 1 | BAND | range trim pick (the register map, section 2), then band search on div_cnt: windows of 8, 8, 8, 16 and 16 cycles, then the two nearest bands at 32 |
| 2 | FEST | fine word from the last count (frequency lock) |
| 3 | CAL | converter in cal mode; k̂ = N / cal_steps |
| 4 | KDIV | k̂ division |
| 5 | KREL | MMD released; loop open at fine + 64 to centre the phase |
| 6 | KLEG | loop open 16 cycles at fine − 64, then 16 at fine + 64; phase ramps read |
| 7 | GDIV | g_dco and the fine word for zero frequency error |
| 8 | REL | MMD held and released aligned to ref, MASH and ε_acc pipeline cleared |
| 9 | ACQ | loop closed, acquisition gains, LMS on |
| 10 | TRACK | locked; every 1,024 cycles at an integer channel, one cal-mode refresh of k̂; band re-centring (the register map, section 3) |
| 11 | FAULT | loss of lock or of the reference with RELOCK_EN low: fine word frozen, OUT_EN low |
| 12 | FAIL | CAL_FAIL, or ACQ_FAIL after its one retry: stopped until a commit |
| 13 | REFRESH | the cal-mode refresh: fine word held for 9 cycles |
<!-- generated by doc/gen_datasheet.py: registers (end) -->

## 8 Plots

<!-- generated by doc/gen_datasheet.py: plots (begin) -->
The table below lists the plots, each with its generator.

| Plot | What it shows | Made by |
|---|---|---|
| `plots/dco_tuning.png` | DCO tuning curves, every band at fine codes 0 and 255 | `benches/plot_dco.py` from the dco bench's tuning table |
| `plots/loop_lock_tt.png` | lock transient of the whole transistor loop at tt, wire = 1 | `benches/plot_loop.py` from the loop bench's logic trace |
| `plots/phase_noise_tt.png` | output phase noise by source at tt, wire = 1 | `model/plots.py` from the model bench's measured parameters |
| `plots/dco_pn_by_source_tt.png` | the DCO's free-running phase noise by source at tt, wire = 1 | `model/plots.py` from the model bench's measured parameters |
| `plots/supply_ripple_tt.png` | output phase deviation against supply ripple frequency at tt, wire = 1 | `model/plots.py` from the model bench's measured parameters |
| `plots/logic_routed.png` | the logic after the kit's OpenROAD flow routes it | the logic's flow |

![DCO tuning curves, every band at fine codes 0 and 255](plots/dco_tuning.png)

![lock transient of the whole transistor loop at tt, wire = 1](plots/loop_lock_tt.png)

![output phase noise by source at tt, wire = 1](plots/phase_noise_tt.png)

![the DCO's free-running phase noise by source at tt, wire = 1](plots/dco_pn_by_source_tt.png)

![output phase deviation against supply ripple frequency at tt, wire = 1](plots/supply_ripple_tt.png)

![the logic after the kit's OpenROAD flow routes it](plots/logic_routed.png)
<!-- generated by doc/gen_datasheet.py: plots (end) -->

## 9 Margins at doubled wire loads

A drawn block lands near wire = 2, where every local net carries 0.30 fF and every net between blocks 2 fF.
The same figures, with the rows of no wire load and the rows not measured, are in `doc/margins.md`, which
`benches/margins.py` writes from the same run.

<!-- generated by doc/gen_datasheet.py: margins (begin) -->
The table below gives each row's margin at each corner at wire = 1 and wire = 2, and its movement. The 2 lines whose margin falls by more than half come first. Rows with no wire load and rows not measured are in section 5.

| Row | Corner | Limit | Worst, wire = 1 | Margin, wire = 1 | Worst, wire = 2 | Margin, wire = 2 | Movement |
|---|---|---|---|---|---|---|---|
| dco_lsb_mm | ff_cold | ≤ 2 MHz | 1.881 (worst of several) | 0.1189 (5.9 %) | 2.072 (worst of several) | −0.0722 (−3.6 %) | −0.1911 (−160.7 %) **falls by more than half** |
| frac_spur | ss_hot | ≤ −35 dBc | −45.74 (worst of several) | 10.74 (30.7 %) | −38.73 (worst of several) | 3.726 (10.6 %) | −7.016 (−65.3 %) **falls by more than half** |
| dco_fmin | tt | ≤ 4 GHz | 2.6 | 1.4 (35.0 %) | 2.596 | 1.404 (35.1 %) | +0.0043 (0.3 %) |
| dco_fmin | ss_hot | ≤ 4 GHz | 2.349 | 1.651 (41.3 %) | 2.346 | 1.654 (41.4 %) | +0.0033 (0.2 %) |
| dco_fmin | ff_cold | ≤ 4 GHz | 2.681 | 1.319 (33.0 %) | 2.676 | 1.324 (33.1 %) | +0.0052 (0.4 %) |
| dco_fmax | tt | ≥ 6 GHz | 9.366 | 3.366 (56.1 %) | 9.308 | 3.308 (55.1 %) | −0.0571 (−1.7 %) |
| dco_fmax | ss_hot | ≥ 6 GHz | 8.621 | 2.621 (43.7 %) | 8.571 | 2.571 (42.9 %) | −0.0494 (−1.9 %) |
| dco_fmax | ff_cold | ≥ 6 GHz | 8.56 | 2.56 (42.7 %) | 9.592 | 3.592 (59.9 %) | +1.032 (40.3 %) |
| dco_overlap | tt | ≥ 20 % | 62.95 (worst of several) | 42.95 (214.8 %) | 61.53 (worst of several) | 41.53 (207.7 %) | −1.42 (−3.3 %) |
| dco_overlap | ss_hot | ≥ 20 % | 53.65 (worst of several) | 33.65 (168.2 %) | 54.01 (worst of several) | 34.01 (170.0 %) | +0.36 (1.1 %) |
| dco_overlap | ff_cold | ≥ 20 % | 67.94 (worst of several) | 47.94 (239.7 %) | 68.57 (worst of several) | 48.57 (242.8 %) | +0.63 (1.3 %) |
| bandwidth | tt | 5 to 15 MHz | 10.34 (worst of several) | 4.657 (31.0 %) | 10.34 (worst of several) | 4.657 (31.0 %) | −0.0002 (−0.0 %) |
| bandwidth | ss_hot | 5 to 15 MHz | 10.34 (worst of several) | 4.659 (31.1 %) | 10.34 (worst of several) | 4.658 (31.1 %) | −0.0007 (−0.0 %) |
| bandwidth | ff_cold | 5 to 15 MHz | 10.34 (worst of several) | 4.656 (31.0 %) | 10.34 (worst of several) | 4.655 (31.0 %) | −0.0011 (−0.0 %) |
| peaking | tt | ≤ 2.5 dB | 1.17 (worst of several) | 1.33 (53.2 %) | 1.169 (worst of several) | 1.331 (53.2 %) | +0.0006 (0.0 %) |
| peaking | ss_hot | ≤ 2.5 dB | 1.17 (worst of several) | 1.33 (53.2 %) | 1.17 (worst of several) | 1.33 (53.2 %) | −0.0002 (−0.0 %) |
| peaking | ff_cold | ≤ 2.5 dB | 1.169 (worst of several) | 1.331 (53.2 %) | 1.171 (worst of several) | 1.329 (53.2 %) | −0.002 (−0.2 %) |
| lock_time | tt | ≤ 3 us | 2.288 (worst of several) | 0.712 (23.7 %) | 2.288 (worst of several) | 0.712 (23.7 %) | 0 (0.0 %) |
| lock_time | ss_hot | ≤ 3 us | 2.284 (worst of several) | 0.716 (23.9 %) | 2.284 (worst of several) | 0.716 (23.9 %) | 0 (0.0 %) |
| lock_time | ff_cold | ≤ 3 us | 2.292 (worst of several) | 0.708 (23.6 %) | 2.288 (worst of several) | 0.712 (23.7 %) | +0.004 (0.6 %) |
| jitter | tt | ≤ 4 ps | 0.9999 (worst of several) | 3 (75.0 %) | 1.004 (worst of several) | 2.996 (74.9 %) | −0.0037 (−0.1 %) |
| jitter | ss_hot | ≤ 4 ps | 1.077 (worst of several) | 2.923 (73.1 %) | 1.294 (worst of several) | 2.706 (67.7 %) | −0.2165 (−7.4 %) |
| jitter | ff_cold | ≤ 4 ps | 1.09 (worst of several) | 2.91 (72.8 %) | 1.157 (worst of several) | 2.843 (71.1 %) | −0.0675 (−2.3 %) |
| frac_spur | tt | ≤ −35 dBc | −44.94 (worst of several) | 9.942 (28.4 %) | −50.79 (worst of several) | 15.79 (45.1 %) | +5.853 (58.9 %) |
| frac_spur | ff_cold | ≤ −35 dBc | −49.1 (worst of several) | 14.1 (40.3 %) | −42.85 (worst of several) | 7.848 (22.4 %) | −6.252 (−44.3 %) |
| supply_ripple | tt | ≤ 60 ps | 8.929 (worst of several) | 51.07 (85.1 %) | 8.331 (worst of several) | 51.67 (86.1 %) | +0.5979 (1.2 %) |
| supply_ripple | ss_hot | ≤ 60 ps | 11.64 (worst of several) | 48.36 (80.6 %) | 12.71 (worst of several) | 47.29 (78.8 %) | −1.067 (−2.2 %) |
| supply_ripple | ff_cold | ≤ 60 ps | 9.004 (worst of several) | 51 (85.0 %) | 8.554 (worst of several) | 51.45 (85.7 %) | +0.4495 (0.9 %) |
| power | tt | ≤ 50 mW | 4.967 | 45.03 (90.1 %) | 4.994 | 45.01 (90.0 %) | −0.027 (−0.1 %) |
| lock_tt | tt | ≥ 1 flag | 1 | 0 (0.0 %) | 1 | 0 (0.0 %) | 0 |
| lock_corners | tt | ≥ 1 flag | 1 | 0 (0.0 %) | 1 | 0 (0.0 %) | 0 |
| lock_corners | ss_hot | ≥ 1 flag | 1 | 0 (0.0 %) | 1 | 0 (0.0 %) | 0 |
| lock_corners | ff_cold | ≥ 1 flag | 1 | 0 (0.0 %) | 1 | 0 (0.0 %) | 0 |
| ref_duty | tt | 45 to 55 % | 49.87 (worst of several) | 4.868 (10.8 %) | 49.87 (worst of several) | 4.866 (10.8 %) | −0.002 (−0.0 %) |
| ref_duty | ss_hot | 45 to 55 % | 49.79 (worst of several) | 4.788 (10.6 %) | 49.78 (worst of several) | 4.784 (10.6 %) | −0.004 (−0.1 %) |
| ref_duty | ff_cold | 45 to 55 % | 50.09 (worst of several) | 4.91 (8.9 %) | 50.09 (worst of several) | 4.91 (8.9 %) | 0 (0.0 %) |
| ref_push | tt | ≤ 0.3 ps/mV | 0.0453 (worst of several) | 0.2547 (84.9 %) | 0.0498 (worst of several) | 0.2502 (83.4 %) | −0.0045 (−1.8 %) |
| ref_push | ss_hot | ≤ 0.3 ps/mV | 0.059 (worst of several) | 0.241 (80.3 %) | 0.0657 (worst of several) | 0.2343 (78.1 %) | −0.0067 (−2.8 %) |
| ref_push | ff_cold | ≤ 0.3 ps/mV | 0.0593 (worst of several) | 0.2407 (80.2 %) | 0.0623 (worst of several) | 0.2377 (79.2 %) | −0.003 (−1.2 %) |
| ref_power | tt | ≤ 0.3 mW | 0.0977 (worst of several) | 0.2023 (67.4 %) | 0.098 (worst of several) | 0.202 (67.3 %) | −0.0003 (−0.1 %) |
| out_slew | tt | ≤ 25 % | 13.48 | 11.52 (46.1 %) | 13.51 | 11.49 (46.0 %) | −0.028 (−0.2 %) |
| out_slew | ss_hot | ≤ 25 % | 22.41 | 2.589 (10.4 %) | 22.45 | 2.549 (10.2 %) | −0.04 (−1.5 %) |
| out_slew | ff_cold | ≤ 25 % | 8.318 | 16.68 (66.7 %) | 8.339 | 16.66 (66.6 %) | −0.021 (−0.1 %) |
| out_runt | tt | ≤ 0 pulses | 0 | 0 (—) | 0 | 0 (—) | 0 |
| out_runt | ss_hot | ≤ 0 pulses | 0 | 0 (—) | 0 | 0 (—) | 0 |
| out_runt | ff_cold | ≤ 0 pulses | 0 | 0 (—) | 0 | 0 (—) | 0 |
| out_power | tt | ≤ 4 mW | 1.82 | 2.18 (54.5 %) | 1.825 | 2.175 (54.4 %) | −0.0054 (−0.2 %) |
| tdc_settle | tt | ≤ 1.4 ns | 0.8018 | 0.5982 (42.7 %) | 0.8288 | 0.5712 (40.8 %) | −0.027 (−4.5 %) |
| tdc_settle | ss_hot | ≤ 1.4 ns | 0.8586 | 0.5414 (38.7 %) | 0.9773 | 0.4227 (30.2 %) | −0.1187 (−21.9 %) |
| tdc_settle | ff_cold | ≤ 1.4 ns | 0.7023 | 0.6977 (49.8 %) | 0.7758 | 0.6242 (44.6 %) | −0.0735 (−10.5 %) |
| div_errors | tt | ≤ 0 periods | 0 | 0 (—) | 0 | 0 (—) | 0 |
| div_errors | ss_hot | ≤ 0 periods | 0 | 0 (—) | 0 | 0 (—) | 0 |
| div_errors | ff_cold | ≤ 0 periods | 0 | 0 (—) | 0 | 0 (—) | 0 |
| div_retime_margin | tt | ≥ 25 % | 36.2 | 11.2 (44.8 %) | 35.33 | 10.33 (41.3 %) | −0.87 (−7.8 %) |
| div_retime_margin | ss_hot | ≥ 25 % | 33.76 | 8.76 (35.0 %) | 32.83 | 7.83 (31.3 %) | −0.93 (−10.6 %) |
| div_retime_margin | ff_cold | ≥ 25 % | 40.01 | 15.01 (60.0 %) | 37.81 | 12.81 (51.2 %) | −2.2 (−14.7 %) |
| div_power | tt | ≤ 2 mW | 0.0435 | 1.956 (97.8 %) | 0.0631 | 1.937 (96.8 %) | −0.0196 (−1.0 %) |
| div_cnt_err | tt | ≤ 1 counts | 0 | 1 (100.0 %) | 0 | 1 (100.0 %) | 0 (0.0 %) |
| div_cnt_err | ss_hot | ≤ 1 counts | 0 | 1 (100.0 %) | 0 | 1 (100.0 %) | 0 (0.0 %) |
| div_cnt_err | ff_cold | ≤ 1 counts | 0 | 1 (100.0 %) | 0 | 1 (100.0 %) | 0 (0.0 %) |
| div_latency | tt | ≤ 0 edges | 0 | 0 (—) | 0 | 0 (—) | 0 |
| div_latency | ss_hot | ≤ 0 edges | 0 | 0 (—) | 0 | 0 (—) | 0 |
| div_latency | ff_cold | ≤ 0 edges | 0 | 0 (—) | 0 | 0 (—) | 0 |
| dco_push | tt | ≤ 0.37 /V | 0.0524 (worst of several) | 0.3176 (85.8 %) | 0.0491 (worst of several) | 0.3209 (86.7 %) | +0.0033 (1.0 %) |
| dco_push | ss_hot | ≤ 0.37 /V | 0.0776 (worst of several) | 0.2924 (79.0 %) | 0.0784 (worst of several) | 0.2916 (78.8 %) | −0.0008 (−0.3 %) |
| dco_push | ff_cold | ≤ 0.37 /V | 0.0661 (worst of several) | 0.3039 (82.1 %) | 0.0678 (worst of several) | 0.3022 (81.7 %) | −0.0017 (−0.6 %) |
| dco_lsb | tt | ≤ 2 MHz | 1.679 | 0.3211 (16.1 %) | 1.716 | 0.2837 (14.2 %) | −0.0374 (−11.6 %) |
| dco_lsb | ss_hot | ≤ 2 MHz | 1.516 | 0.4839 (24.2 %) | 1.511 | 0.4889 (24.4 %) | +0.005 (1.0 %) |
| dco_lsb | ff_cold | ≤ 2 MHz | 1.904 | 0.0956 (4.8 %) | 1.897 | 0.1034 (5.2 %) | +0.0078 (8.2 %) |
| dco_dnl | tt | ≤ 1 LSB | 0.1221 | 0.8779 (87.8 %) | 0.1245 | 0.8755 (87.5 %) | −0.0024 (−0.3 %) |
| dco_dnl | ss_hot | ≤ 1 LSB | 0.2951 | 0.7049 (70.5 %) | 0.2961 | 0.7039 (70.4 %) | −0.001 (−0.1 %) |
| dco_dnl | ff_cold | ≤ 1 LSB | 0.0911 | 0.9089 (90.9 %) | 0.118 | 0.882 (88.2 %) | −0.0269 (−3.0 %) |
| dco_dnl_mm | tt | ≤ 1 LSB | 0.437 (worst of several) | 0.563 (56.3 %) | 0.4951 (worst of several) | 0.5049 (50.5 %) | −0.0581 (−10.3 %) |
| dco_dnl_mm | ss_hot | ≤ 1 LSB | 0.4327 (worst of several) | 0.5673 (56.7 %) | 0.4934 (worst of several) | 0.5066 (50.7 %) | −0.0607 (−10.7 %) |
| dco_dnl_mm | ff_cold | ≤ 1 LSB | 0.9845 (worst of several) | 0.0155 (1.5 %) | 0.4671 (worst of several) | 0.5329 (53.3 %) | +0.5174 (3338.1 %) |
| dco_lsb_mm | tt | ≤ 2 MHz | 1.792 (worst of several) | 0.2078 (10.4 %) | 1.721 (worst of several) | 0.2791 (14.0 %) | +0.0713 (34.3 %) |
| dco_lsb_mm | ss_hot | ≤ 2 MHz | 1.622 (worst of several) | 0.3778 (18.9 %) | 1.56 (worst of several) | 0.4403 (22.0 %) | +0.0625 (16.5 %) |
| dco_tap_delay | tt | ≤ 15 ps | 8.906 | 6.094 (40.6 %) | 9.424 | 5.576 (37.2 %) | −0.518 (−8.5 %) |
| dco_tap_delay | ss_hot | ≤ 15 ps | 12.84 | 2.158 (14.4 %) | 13.52 | 1.48 (9.9 %) | −0.678 (−31.4 %) |
| dco_tap_delay | ff_cold | ≤ 15 ps | 5.446 | 9.554 (63.7 %) | 5.814 | 9.186 (61.2 %) | −0.368 (−3.9 %) |
| dco_power | tt | ≤ 5 mW | 3.003 | 1.997 (39.9 %) | 3.006 | 1.994 (39.9 %) | −0.0029 (−0.1 %) |
| dco_filter_precharge | tt | ≤ 50 uV | 0.05 | 49.95 (99.9 %) | 0.05 | 49.95 (99.9 %) | 0 (0.0 %) |
| dco_filter_precharge | ss_hot | ≤ 50 uV | 4.462 | 45.54 (91.1 %) | 4.462 | 45.54 (91.1 %) | 0 (0.0 %) |
| dco_filter_precharge | ff_cold | ≤ 50 uV | 0.034 | 49.97 (99.9 %) | 0.034 | 49.97 (99.9 %) | 0 (0.0 %) |
| dco_filter_release | tt | −1 to 1 % | −0.3408 | 0.6592 (65.9 %) | −0.3408 | 0.6592 (65.9 %) | 0 (0.0 %) |
| dco_filter_release | ss_hot | −1 to 1 % | −0.7687 | 0.2313 (23.1 %) | −0.7687 | 0.2313 (23.1 %) | 0 (0.0 %) |
| dco_filter_release | ff_cold | −1 to 1 % | −0.1173 | 0.8827 (88.3 %) | −0.1173 | 0.8827 (88.3 %) | 0 (0.0 %) |
| dco_pn | tt | ≤ −86 dBc/Hz | −88.39 | 2.386 (2.8 %) | −88.35 | 2.349 (2.7 %) | −0.037 (−1.6 %) |
| dco_pn | ss_hot | ≤ −86 dBc/Hz | −88.45 | 2.45 (2.8 %) | −88.43 | 2.428 (2.8 %) | −0.0214 (−0.9 %) |
| dco_pn | ff_cold | ≤ −86 dBc/Hz | −86.23 | 0.2279 (0.3 %) | −86.25 | 0.2519 (0.3 %) | +0.024 (10.5 %) |
| loop_cost | tt | ≤ 250 M evaluations | 210.4 | 39.62 (15.8 %) | 204 | 45.98 (18.4 %) | +6.355 (16.0 %) |
| loop_phi_rms | tt | ≤ 0.15 UI | 0.0388 | 0.1112 (74.1 %) | 0.0456 | 0.1044 (69.6 %) | −0.0068 (−6.1 %) |

The table below gives the stretch rows in the same form.

| Row | Corner | Limit | Worst, wire = 1 | Margin, wire = 1 | Worst, wire = 2 | Margin, wire = 2 | Movement |
|---|---|---|---|---|---|---|---|
| jitter_stretch | tt | ≤ 3 ps | 0.9999 (worst of several) | 2 (66.7 %) | 1.004 (worst of several) | 1.996 (66.5 %) | −0.0037 (−0.2 %) |
| jitter_stretch | ss_hot | ≤ 3 ps | 1.077 (worst of several) | 1.923 (64.1 %) | 1.294 (worst of several) | 1.706 (56.9 %) | −0.2165 (−11.3 %) |
| jitter_stretch | ff_cold | ≤ 3 ps | 1.09 (worst of several) | 1.91 (63.7 %) | 1.157 (worst of several) | 1.843 (61.4 %) | −0.0675 (−3.5 %) |
| supply_ripple_stretch | tt | ≤ 30 ps | 8.929 (worst of several) | 21.07 (70.2 %) | 8.331 (worst of several) | 21.67 (72.2 %) | +0.5979 (2.8 %) |
| supply_ripple_stretch | ss_hot | ≤ 30 ps | 11.64 (worst of several) | 18.36 (61.2 %) | 12.71 (worst of several) | 17.29 (57.6 %) | −1.067 (−5.8 %) |
| supply_ripple_stretch | ff_cold | ≤ 30 ps | 9.004 (worst of several) | 21 (70.0 %) | 8.554 (worst of several) | 21.45 (71.5 %) | +0.4495 (2.1 %) |
| model_agreement | tt | ≤ 20 % | 9.41 | 10.59 (52.9 %) | 8.83 | 11.17 (55.9 %) | +0.58 (5.5 %) |
| dco_push_stretch | tt | ≤ 0.25 /V | 0.0524 (worst of several) | 0.1976 (79.0 %) | 0.0491 (worst of several) | 0.2009 (80.4 %) | +0.0033 (1.7 %) |
| dco_push_stretch | ss_hot | ≤ 0.25 /V | 0.0776 (worst of several) | 0.1724 (69.0 %) | 0.0784 (worst of several) | 0.1716 (68.6 %) | −0.0008 (−0.5 %) |
| dco_push_stretch | ff_cold | ≤ 0.25 /V | 0.0661 (worst of several) | 0.1839 (73.6 %) | 0.0678 (worst of several) | 0.1822 (72.9 %) | −0.0017 (−0.9 %) |
<!-- generated by doc/gen_datasheet.py: margins (end) -->

## 10 Open rows

A row or part that is not yet met or not yet built stands in `signoff/pending`, from which this section is
generated. No release is cut while a binding row stands there.

Two listed misses stand in the unit tests as strict expected failures, each with its note. The bring-up
program's read-back of g_dco at N = 20.5 + 2⁻⁶, plant seed 25, lies 1.49 % from the plant's against 1 %,
since the K_DCO legs resolve one converter step in about 160 (item gdco_resolution below;
`tests/test_bringup.py`, scan of seeds 1 to 40 on the merge of 2026-12-21 23:45;
doc/notes/sw-gdco-resolution.md). The peak deviation after a supply step that the Conrill architecture
estimates in its section "Budgets", 1.3·S·A/(2π·BW), was worked out for a latency of 0.9 cycles; at
1.4 cycles the model gives about 1.84·S·A/(2π·BW) (`tests/test_model_supply.py`, pytest on main of
2026-12-22 00:30; doc/notes/model-supply-latency.md).

<!-- generated by doc/gen_datasheet.py: open (begin) -->
The table below lists the rows that stand open, with their best figures and the reasons.

| Row | Best figure and reason |
|---|---|
| tdc_inband | not measured in CI: the 1,024-cycle read costs about 1,300 M device evaluations a point at the bench's step setting (1.24 M a cycle at tt, 420 devices, plus the tighter read) against the architecture's 200 M; the cheapest setting tried (0.53 M a cycle) disagrees with a tighter one (doc/notes/tdc-step-agreement.md); CI reads 40 cycles (stage 1 counts every edge, error 0.41 to 0.71 step rms); outside CI one 256-cycle segment at tt ran over the bench's 28-minute time-out at 734 of 1,058 ns |
| tdc_slope | not measured in CI, as tdc_inband; the decode reads stage 1 alone (first order, about 20 dB/dec expected), because stage 2 does not measure stage 1's error: en2's width changes window to window by 0.64 (tt, wire = 1) and 0.84 (ss_hot, wire = 2) of minus stage 1's error with 9.9 and 22.8 ps rms left over, where the MASH needs 1 and well under a step (1.05 and 3.9 ps at ff_cold, wire = 1); C1 differs by the last edge's direction by 6.9, 13.8 and 4.3 ps (40-cycle reads, signoff sim at commit 2769ef8; doc/notes/tdc-second-order.md, tdc-residue.md) |
| flow_violations | not run in CI (logic_flow): 0 violations (router DRC, antenna, unrouted) in the flow's last run (signoff sim on commit 70041a1) |
| flow_power | not run in CI (logic_flow): 1.96 mW at the typical library, every net at 0.2 transitions a ckl period, in the flow's last run (commit 70041a1) |
| flow_slack_slow | unmet and not run in CI (logic_flow): -3.787 ns setup at the slow library with 5 % derate, routed (hold +0.049 ns; signoff sim on commit 70041a1); the half-period path from the converter word through k_hat*y and the PI products to the fine word, which no bit-exact change closes; three attempts recorded, the best netlist (no full-adder extraction) -2.635 ns after the floorplan's repair (doc/notes/flow-half-period.md) |
| flow_slack_fast | unmet and not run in CI (logic_flow): -0.663 ns setup at the fast library with 5 % derate, routed (hold +0.012 ns; signoff sim on commit 70041a1); the same half-period path; three attempts recorded, without full-adder extraction -0.219 ns after the floorplan's repair, not routed (doc/notes/flow-half-period.md) |
| dco_lsb_mm | design failure, open: one mismatch draw at ff_cold, wire = 2 reads a fine LSB of 2.072 MHz against 2 MHz (draws 1.524 to 1.881 MHz at the other points and 1.825 to 1.847 MHz for the other two draws there; nominal 1.904 MHz at ff_cold, wire 1; clean-clone rehearsal of .ci/run on commit 2144482); the fine bias copies 20 base cells (20 fins, about 3.4 mV of threshold sigma) into its replica, the largest mismatch term of the LSB, and the nominal LSB at ff_cold leaves 5 % to the row; the fix the plan names, a larger or degenerated copy, is not yet made (doc/notes/dco-lsb-mismatch.md) |

The table below lists the parts and design items that stand open.

| Item | Best figure and reason |
|---|---|
| lock_cost | over the architecture's 120 M at four of six points: 148.5 M at ff_cold, wire 1 (its transistor run taken again after 'timestep too small'), 130.6 M at ff_cold, wire 2, 127.7 and 123.4 M at tt; 122.1 and 112.4 M at ss_hot (clean-clone rehearsal of .ci/run on commit 2144482): the trim pick's three decks and the DCO decks at the picked trim come on top of the 76.6 ns transistor run (doc/notes/lock-two-run.md, lock-two-run-trim.md) |
| tdc_cost | design failure, out of reach for this converter: 0.89 to 1.87 M device evaluations a cycle at the six points (1.23 M at tt, wire = 1; 0.89 M at ss_hot, wire = 2, signoff sim at commit 2769ef8) against the architecture's 0.2 M; the tried pseudo-differential ring (565 devices) took 1.83 and 1.31 M at those points (16-cycle scratch reads); long idle steps take 22 % off but stop at ff_cold, the cheapest setting tried (0.53 M) disagrees with a tighter one, and the active spans alone cost 0.3 to 0.4 M (doc/notes/tdc-step-agreement.md, tdc-full-run.md) |
| tdc_second_order | tried, not landed: the pseudo-differential stage 1 with a falling-edge detector on each true and complement phase gave C1 the same for both directions (45.6 to 46.1 ps, tt, nominal, scratch deck), but stage 2 still did not follow stage 1's error (slope 0.07 to 0.23 against 1) because the ring runs on after en1 falls (stop_spread_ps 4.54 at tt, wire = 1 and 8.53 at ss_hot, wire = 2 on the landed ring, against 2.5 and 4.2 for a ring that stops at once); with the enable devices next to the output it followed (0.77) but the step was 18.8 ps at ss_hot, wire = 2 against 15, and the landed ring with them stops at once (3.89 against 3.43, tt) but keeps its 8.4 ps direction term (doc/notes/tdc-second-order.md) |
| tdc_stage1_excess | design failure, open: stage-1 error 0.41 to 0.71 step rms in the 40-cycle reads at the six points against 0.41 for a uniform quantizer, and 0.67 step at a tighter step setting (16 cycles, tt): not separated from the step setting (doc/notes/tdc-step-agreement.md) |
| tdc_held_drift | design failure, open: ring 1's held phase moves 0.37 ps rms over the idle span at ss_hot, wire = 2 (40 cycles, draw4, signoff sim at commit 2769ef8) against the architecture's 0.1 ps; 0.11 to 0.40 ps at the six points (0.11 at ff_cold, wire = 1, commit 2769ef8; doc/notes/tdc-held-drift.md); 0.58 ps with the tried pseudo-differential ring (16 cycles; doc/notes/tdc-second-order.md) |
| div_cost | over the architecture's budget: div, divlat and divcnt together 95.6 M (ss_hot, wire 2) to 113.0 M (ff_cold, wire 1) device evaluations a point against 60 M (clean-clone rehearsal of .ci/run on commit 2144482); the div bench now reads the divider at 1.1 x band 31's top at the trim picked for 6.0 GHz (9.5 to 10.4 GHz) and runs the trim pick first; the ratio walk's 315 DCO periods, the two latency runs and div_cnt's 32 reference periods (doc/notes/div-bench-cost.md, div-step-collapse.md) |
| dco_cost | over the architecture's budgets at some points: dco 30.9 and 32.0 M at ff_cold and 30.4 M at tt against 30 M, supply 31.7 to 34.4 M and dnl 32.1 to 33.0 M at every point against 30 M, model 62.3 to 72.9 M at tt and ff_cold against 60 M (clean-clone rehearsal of .ci/run on commit 2144482): every DCO bench now runs the logic's trim pick first (three to five short decks), every DCO deck runs at 3 ps or less, and the header has 126 devices (doc/notes/dco-bench-trim-pick.md, dco-decks-fine-gate-start.md) |
| crossings_cost | over its budget: the crossings' range and push benches take 20.2 to 23.9 M device evaluations a point together against 20 M (clean-clone rehearsal of .ci/run on commit 2144482): each runs its own trim pick (doc/notes/crossings-run.md) |
| logic_flow | not run in CI: the flow takes 59 minutes and 98 core-minutes on 2 cores for 26,086 cells, 34 minutes in the detailed router and about 25 before its passes (signoff sim of the bench on commit 70041a1, a loaded machine), against the 20 minutes in which it fits CI; no stock synthesis setting gives fewer cells and a lower placement density takes nothing off the router's time, so the logic's area comes first (sequencer 30 %, four products in the core, doc/notes/flow-size.md) |
| fine_quant_jitter | 0.28 to 0.36 ps over the six points against the jitter table's 0.3 ps (0.35 and 0.36 ps at ff_cold; model bench, clean-clone rehearsal of .ci/run on commit 61d5781; review R9): the fine word's rounding is shaped to first order at f_ref by error feedback, not dithered at a DCO-derived clock (doc/notes/model-fine-quantisation.md) |
| model_tdc_noise | partly measured: the converter's noise is its front's first stage (24.5 fs at tt); the ring's jitter over the window is not measured |
| layout_fault | shown caught outside CI, not listed while the flow bench stays outside CI (logic_flow): tests/faults/flow_route_one_pass.patch (the detailed router stopped after two passes) run to the end in a scratch clone of commit ae27745 (signoff sim signoff/conrill.toml flow): violations 313 against 0, flow_violations missed, power and slack within 2 ps and 0.1 uW of the clean run; 48 minutes and 84 core-minutes on 2 cores, the clean run 59 (doc/notes/flow-layout-fault.md) |
| gdco_resolution | design failure, open: with the trim pick 9 of 120 read-backs of g_dco over plant seeds 1 to 40 lie outside 1 % of the plant (worst +1.63 % at N = 20.5 + 2^-6, seed 17; +1.17 % at 16 + 2^-6), 5 of 120 before it: a lower trim lowers K_DCO, and the K_DCO legs resolve one converter step in about 160 (doc/notes/sw-gdco-resolution.md); a strict expected failure in tests/test_bringup.py (seed 17) |
<!-- generated by doc/gen_datasheet.py: open (end) -->
