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
model judges the loop at that latency and 0.05 cycles either side. The MASH steps on ckl's rising edge,
but its ratio for edge k is registered on the falling edge before it (the reference's rising edge), the
logic's only falling-edge register. div_mmd copies the ratio one to two ckp periods after the reference
falls, so the ratio for ckl k shapes divider edge k + 2, and ε_acc is subtracted two cycles late; its
product with the loop gain is registered a cycle ahead of the fine word's sum. r must be settled at the
divider before that copy, which came 386 ps or more after the reference's fall at every corner and wire
load (divlat in the clean-clone run of `.ci/run` on commit bdc7ed6). The logic's SDC holds r within 1.2 ns
of ckl's falling edge, so r settles at the divider within 1.27 ns of the reference's rising edge, 0.53 ns
before the reference falls at 45 % duty.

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
The tables of sections 4, 5 and 9 are generated by `doc/gen_datasheet.py` from the whole sign-off run of commit bdc7ed6 of 2026-12-22, verdict SIGNOFF OPEN, at the three corners and both wire loads. Those of sections 7, 8 and 10 are generated from `doc/registers.md`, `doc/plots/` and `signoff/pending` as they stand in this tree.
<!-- generated by doc/gen_datasheet.py: run (end) -->

A margin is the distance from the worst figure to the limit, in the row's unit and as a share of the limit,
positive when met; for a row with two bounds it is taken to the nearer one. Where a point has several values
(channels, band pairs, fine codes, draws), its worst counts. The source says whether a figure comes from
transistors on the schematic, from the model (whose parameters are measured on the schematic), or from the
logic. The model's figures are estimates from simulated sensitivities and device noise, since ngspice has
no periodic noise analysis and its devices are silent in a transient.

The DCO's supply push (dco_push) is the push from 1 to 100 MHz: (df/f)/dV at 1, 10 and 30 MHz from a 10 mV
step's response and at 100 MHz from a 5 mV sinusoid. The static push is several times larger, because the
header's bias is V_gs-referenced and its filters sit at a few kHz, and at ff_cold's 4.0 GHz point it
exceeds 0.37 /V. No row reads it, since the loop tracks slow supply changes and the supply-ripple row holds.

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
| dco_fmax | ≥ 6 GHz | 8.576 (ss_hot) | 8.528 (ss_hot) | 2.528 (42.1 %) | transistors (schematic) | met |
| dco_overlap | ≥ 20 % | 49.49 (ss_hot) | 50.01 (ss_hot) | 29.49 (147.5 %) | transistors (schematic) | met |
| tdc_inband | ≤ 1 ps | not measured | not measured | — | transistors | not measured, open (section 10) |
| tdc_slope | 30 to 50 dB/dec | not measured | not measured | — | transistors | not measured, open (section 10) |
| bandwidth | 5 to 15 MHz | 9.037 (ss_hot) | 10.56 (tt) | 4.037 (80.7 %) | model (schematic) | met |
| peaking | ≤ 2.5 dB | 1.489 (ss_hot) | 1.417 (ss_hot) | 1.011 (40.5 %) | model (schematic) | met |
| lock_time | ≤ 3 us | 2.148 (ss_hot) | 2.144 (tt) | 0.852 (28.4 %) | model (schematic) | met |
| jitter | ≤ 4 ps | 1.008 (ff_cold) | 1.178 (ss_hot) | 2.822 (70.6 %) | model (schematic) | met |
| frac_spur | ≤ −35 dBc | −44.71 (tt) | −38.46 (ss_hot) | 3.46 (9.9 %) | model (schematic) | met |
| supply_ripple | ≤ 60 ps | 13 (ss_hot) | 13.59 (ss_hot) | 46.41 (77.3 %) | model (schematic) | met |
| power | ≤ 50 mW | 5.219 (tt) | 5.246 (tt) | 44.75 (89.5 %) | transistors, whole loop (schematic) | met |
| lock_tt | ≥ 1 flag | 1 (tt) | 1 (tt) | 0 (0.0 %) | transistors, whole loop (schematic) | met |
| lock_corners | ≥ 1 flag | 1 (tt) | 1 (tt) | 0 (0.0 %) | transistors with a behavioural settling run (schematic) | met |
| logic_failures | ≤ 0 checks | 0 (tt, no wire load) | — | 0 (—) | logic on its cycle plant | met |
| logic_cases | ≥ 6 cases | 38 (tt, no wire load) | — | 32 (533.3 %) | logic on its cycle plant | met |
| logic_reset | ≤ 0 outputs | 0 (tt, no wire load) | — | 0 (—) | logic on its cycle plant | met |
| flow_violations | ≤ 0 violations | 0 (tt, no wire load) | — | 0 (—) | routed logic | met |
| flow_slack_slow | ≥ 0 ns | 0.0627 (tt, no wire load) | — | 0.0627 (—) | routed logic | met |
| flow_slack_fast | ≥ 0 ns | 0.016 (tt, no wire load) | — | 0.016 (—) | routed logic | met |

The table below gives the project's own rows, from the architecture's budgets and the design review's findings.

| Row | Limit | Worst, wire = 1 | Worst, wire = 2 | Least margin | Source | Status |
|---|---|---|---|---|---|---|
| ref_duty | 45 to 55 % | 49.79 (ss_hot) | 49.78 (ss_hot) | 4.784 (10.6 %) | transistors (schematic) | met |
| ref_push | ≤ 0.3 ps/mV | 0.0593 (ff_cold) | 0.0657 (ss_hot) | 0.2343 (78.1 %) | transistors (schematic) | met |
| ref_power | ≤ 0.3 mW | 0.0977 (tt) | 0.098 (tt) | 0.202 (67.3 %) | transistors (schematic) | met |
| out_slew | ≤ 25 % | 22.41 (ss_hot) | 22.45 (ss_hot) | 2.549 (10.2 %) | transistors (schematic) | met |
| out_runt | ≤ 0 pulses | 0 (tt) | 0 (tt) | 0 (—) | transistors (schematic) | met |
| out_power | ≤ 4 mW | 1.82 (tt) | 1.825 (tt) | 2.175 (54.4 %) | transistors (schematic) | met |
| logic_cells | ≤ 8000 cells | 1.429e+04 (tt, no wire load) | — | −6289 (−78.6 %) | logic on its cycle plant | missed, open (section 10) |
| behav_phases_locked | ≥ 16 starts | 16 (tt, no wire load) | — | 0 (0.0 %) | behavioural blocks with the logic | met |
| behav_lock_cycles | ≤ 120 cycles | 79 (tt, no wire load) | — | 41 (34.2 %) | behavioural blocks with the logic | met |
| behav_phi_rms | ≤ 0.15 UI | 0.0322 (tt, no wire load) | — | 0.1178 (78.5 %) | behavioural blocks with the logic | met |
| behav_band_step | ≥ 2 starts | 2 (tt, no wire load) | — | 0 (0.0 %) | behavioural blocks with the logic | met |
| behav_supply_step | ≥ 1 flag | 1 (tt, no wire load) | — | 0 (0.0 %) | behavioural blocks with the logic | met |
| behav_supply_up | ≥ 1 flag | 1 (tt, no wire load) | — | 0 (0.0 %) | behavioural blocks with the logic | met |
| behav_step_error | ≤ 20 % | 2.98 (tt, no wire load) | — | 17.02 (85.1 %) | behavioural blocks with the logic | met |
| tdc_settle | ≤ 1.4 ns | 0.8586 (ss_hot) | 0.9773 (ss_hot) | 0.4227 (30.2 %) | transistors (schematic) | met |
| div_errors | ≤ 0 periods | 0 (tt) | 4 (tt) | −4 (—) | transistors (schematic) | missed, open (section 10) |
| div_retime_margin | ≥ 25 % | 33.87 (ss_hot) | 33.04 (ss_hot) | 8.04 (32.2 %) | transistors (schematic) | met |
| div_power | ≤ 2 mW | 0.0435 (tt) | 0.0631 (tt) | 1.937 (96.8 %) | transistors (schematic) | met |
| div_cnt_err | ≤ 1 counts | 0 (tt) | 0 (tt) | 1 (100.0 %) | transistors (schematic) | met |
| div_latency | ≤ 0 edges | 0 (tt) | 0 (tt) | 0 (—) | transistors (schematic) | met |
| ratio_setup | ≥ 100 ps | 1088 (ss_hot) | 1063 (ss_hot) | 963.4 (963.4 %) | transistors (schematic) | met |
| ratio_hold | ≥ 100 ps | 1281 (ff_cold) | 647.6 (ss_hot) | 547.6 (547.6 %) | transistors (schematic) | met |
| dco_push (push from 1 to 100 MHz) | ≤ 0.37 /V | 0.0888 (ff_cold) | 0.0897 (ff_cold) | 0.2803 (75.8 %) | transistors (schematic) | met |
| dco_lsb | ≤ 2 MHz | 1.769 (ff_cold) | 1.764 (ff_cold) | 0.2308 (11.5 %) | transistors (schematic) | met |
| dco_dnl | ≤ 1 LSB | 0.3155 (ss_hot) | 0.4433 (ss_hot) | 0.5567 (55.7 %) | transistors (schematic) | met |
| dco_dnl_mm | ≤ 1 LSB | 0.59 (ff_cold) | 0.2795 (tt) | 0.41 (41.0 %) | transistors (schematic) | met |
| dco_lsb_mm | ≤ 2 MHz | 1.741 (ff_cold) | 1.889 (ff_cold) | 0.1115 (5.6 %) | transistors (schematic) | met |
| dco_lsb_mm_6g | ≤ 2 MHz | 1.818 (ff_cold) | 1.921 (ff_cold) | 0.0788 (3.9 %) | transistors (schematic) | met |
| dco_tap_delay | ≤ 15 ps | 12.83 (ss_hot) | 13.47 (ss_hot) | 1.529 (10.2 %) | transistors (schematic) | met |
| dco_power | ≤ 5 mW | 3.258 (tt) | 3.258 (tt) | 1.742 (34.8 %) | transistors (schematic) | met |
| dco_filter_precharge | ≤ 50 uV | 4.475 (ss_hot) | 4.475 (ss_hot) | 45.52 (91.0 %) | transistors (schematic) | met |
| dco_filter_release | −1 to 1 % | −0.8104 (ss_hot) | −0.8104 (ss_hot) | 0.1896 (19.0 %) | transistors (schematic) | met |
| dco_pn | ≤ −86 dBc/Hz | −87.29 (ff_cold) | −87.16 (ff_cold) | 1.165 (1.4 %) | model (schematic) | met |
| lock_time_range | ≤ 3 us | 2.232 (tt) | 2.196 (ss_hot) | 0.768 (25.6 %) | model (schematic) | met |
| loop_cost | ≤ 250 M evaluations | 209.9 (tt) | 204 (tt) | 40.06 (16.0 %) | transistors, whole loop (schematic) | met |
| loop_phi_rms | ≤ 0.15 UI | 0.0522 (tt) | 0.0471 (tt) | 0.0978 (65.2 %) | transistors, whole loop (schematic) | met |
| flow_power | ≤ 3 mW | 1.379 (tt, no wire load) | — | 1.621 (54.0 %) | routed logic | met |

The table below gives the stretch rows, which gate nothing.

| Row | Limit | Worst, wire = 1 | Worst, wire = 2 | Least margin | Source | Status |
|---|---|---|---|---|---|---|
| jitter_stretch | ≤ 3 ps | 1.008 (ff_cold) | 1.178 (ss_hot) | 1.822 (60.7 %) | model (schematic) | met |
| supply_ripple_stretch | ≤ 30 ps | 13 (ss_hot) | 13.59 (ss_hot) | 16.41 (54.7 %) | model (schematic) | met |
| model_agreement | ≤ 20 % | 6.16 (tt) | 5.81 (tt) | 13.84 (69.2 %) | transistors, whole loop (schematic) | met |
| dco_push_stretch (push from 1 to 100 MHz) | ≤ 0.25 /V | 0.0888 (ff_cold) | 0.0897 (ff_cold) | 0.1603 (64.1 %) | transistors (schematic) | met |

The table below gives the sign-off's record for each row that has no value in this run. Where some of a row's runs gave no value, the sign-off keeps none of that row's values, so the row has no figure here even at the points that ran.

| Row | The sign-off's record |
|---|---|
| tdc_inband | 6 of 6 runs gave no value: at tt wire=1, no line 'inband_err_ps = number' was printed (only: draw, settle_ns, late_crossings, en_glitches, step_ps, err_rms_ps, stage1_step_ps, stage1_err_ps and 21 more) |
| tdc_slope | 6 of 6 runs gave no value: at tt wire=1, no line 'slope_db_per_dec = number' was printed (only: draw, settle_ns, late_crossings, en_glitches, step_ps, err_rms_ps, stage1_step_ps, stage1_err_ps and 21 more) |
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
each of two fine codes 64 apart on each side of the counted code, and sets g_dco. The divider is released
at the upper code, and the lower code's leg starts after at least 7 cycles, once φ shows the divider edge
0.125 ns or more before the reference, because the divider's first edge comes 3 or 4 DCO periods and a
further 45 to 110 ps after its release. A ramp with a saturated sample is read again from a new
release, at most twice, before CAL_FAIL. The divider is then released aligned to the reference, the MASH
and ε_acc pipeline are cleared, and the loop closes with acquisition gains and the LMS on, once the serial
gain unit has finished a whole round on the new k̂ and g_dco. The lock detector forms the 16-cycle mean of
φ from four 4-cycle running sums and judges it every four cycles. Normal gains follow once that mean has
stayed below 0.1 UI for eight cycles, the lock flag once it has stayed there for a whole window and 32
cycles more (nine judgements in a row), and the output buffer is enabled with the lock flag. The
specification allows 3 µs from reset to the lock flag. On the cycle plant with the divider's release
latency read at the same corner and wire load, the lock flag came within 2.232 µs at N = 16.0 to 24.0 in
steps of 0.25, three plant seeds a channel, at every corner and wire load (row lock_time_range, worst at
tt, wire = 1, in the clean-clone run of `.ci/run` on commit bdc7ed6).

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
| 0x03 | STATUS | 0 LOCK | R | 0 | | lock flag; 0 while the reference monitor sees the reference lost |
| | | 1 OUT_EN | R | 0 | | output buffer enable |
| | | 2 LOL | R/W1C | 0 | | sticky: loss of lock |
| | | 3 REF_LOST | R/W1C | 0 | | sticky: reference lost; reads 1 from the monitor's own domain while it is lost |
| | | 4 CAL_FAIL | R/W1C | 0 | | sticky: converter step or K_DCO outside the corners' range |
| | | 5 ACQ_FAIL | R/W1C | 0 | | sticky: no lock within 4 µs of the MMD's release |
| | | 6 WR_ERR | R/W1C | 0 | | sticky: a write was refused |
| | | 11:8 STATE | R | 1 | | sequencer state (the register map, section 4) |
| | | 14:12 WHY | R | 0 | | last failure exit, cleared by a commit |
| 0x04 | PRE_BAND | 4:0 | RW | 16 | | preset band |
| 0x05 | PRE_FINE | 7:0 | RW | 128 | | preset fine word while the loop is open |
| 0x06 | PRE_INTEG | 7:0 | RW | 128 | | preset integrator at loop close, fine LSB |
| 0x07 | PRE_KHAT | 15:0 | RW | 4669 | 1 to 8191 | preset k̂, UI per converter step, Q0.16; at most 8191, since the LMS clamps k̂ to twice the preset and k̂ has 14 bits |
| 0x08 | KP | 15:0 | RW | 4608 | | proportional gain at K_DCO,nominal, fine LSB per UI, Q8.8 (18.0: a = Kp K_DCO,nominal / f_ref = 0.144); the gain unit takes a write within 32 cycles |
| 0x09 | KI | 15:0 | R | 144 | | integral gain at K_DCO,nominal, fine LSB per UI, Q8.8: KP / 32, read-only (0.5625, b = a / 32) |
| 0x0A | PHI_SET | 15:0 | RW | 6554 | | locked interval ref to div_rt as a share of T_ref, Q0.16 (400 ps) |
| 0x0B | KDCO_NOM | 15:0 | RW | 8389 | 1 to 65535 | K_DCO,nominal / f_ref per fine LSB, Q0.20 (2 MHz at 250 MHz) |
| 0x0C | PRE_TRIM | 3:0 VALUE | RW | 4 | 0 to 7 | preset range trim: taken by a preset start, and by a search start with EN |
| | | 4 EN | RW | 0 | | 1: a search start (commit, relock) takes VALUE instead of picking the trim |
| 0x0D | PRE_BSTEP | 7:0 | RW | 0 | 0 to 200 | fine LSB in one band step for a preset start's band re-centring (TUNE.BSTEP of a search start); 0: no re-centring |
| 0x10 | KHAT | 15:0 | R | 0 | | k̂ in use, Q0.16 |
| 0x11 | GDCO | 15:0 | R | 4096 | | g_dco = K_DCO,nominal / K_DCO,measured, Q4.12 |
| 0x12 | TUNE | 4:0 BAND | R | 16 | | DCO band |
| | | 15:8 FINE | R | 128 | | DCO fine word |
| | | 18:16 TRIM | R | 4 | | DCO range trim in use (picked or preset) |
| | | 31:24 BSTEP | R | 0 | | fine LSB in one band step, used by the band re-centring; 0 unknown |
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
The table below gives each row's margin at each corner at wire = 1 and wire = 2, and its movement. The 6 lines whose margin falls by more than half come first. Rows with no wire load and rows not measured are in section 5.

| Row | Corner | Limit | Worst, wire = 1 | Margin, wire = 1 | Worst, wire = 2 | Margin, wire = 2 | Movement |
|---|---|---|---|---|---|---|---|
| div_errors | tt | ≤ 0 periods | 0 | 0 (—) | 4 | −4 (—) | −4 **falls by more than half** |
| div_errors | ss_hot | ≤ 0 periods | 0 | 0 (—) | 4 | −4 (—) | −4 **falls by more than half** |
| frac_spur | ss_hot | ≤ −35 dBc | −45.63 (worst of several) | 10.63 (30.4 %) | −38.46 (worst of several) | 3.46 (9.9 %) | −7.166 (−67.4 %) **falls by more than half** |
| dco_lsb_mm | ff_cold | ≤ 2 MHz | 1.741 (worst of several) | 0.2586 (12.9 %) | 1.889 (worst of several) | 0.1115 (5.6 %) | −0.1471 (−56.9 %) **falls by more than half** |
| dco_lsb_mm_6g | ff_cold | ≤ 2 MHz | 1.818 (worst of several) | 0.1824 (9.1 %) | 1.921 (worst of several) | 0.0788 (3.9 %) | −0.1036 (−56.8 %) **falls by more than half** |
| ratio_hold | ss_hot | ≥ 100 ps | 1300 | 1200 (1199.8 %) | 647.6 | 547.6 (547.6 %) | −652.2 (−54.4 %) **falls by more than half** |
| dco_fmin | tt | ≤ 4 GHz | 2.6 | 1.4 (35.0 %) | 2.596 | 1.404 (35.1 %) | +0.0039 (0.3 %) |
| dco_fmin | ss_hot | ≤ 4 GHz | 2.349 | 1.651 (41.3 %) | 2.345 | 1.655 (41.4 %) | +0.0034 (0.2 %) |
| dco_fmin | ff_cold | ≤ 4 GHz | 2.681 | 1.319 (33.0 %) | 2.676 | 1.324 (33.1 %) | +0.0052 (0.4 %) |
| dco_fmax | tt | ≥ 6 GHz | 9.305 | 3.305 (55.1 %) | 9.247 | 3.247 (54.1 %) | −0.0578 (−1.7 %) |
| dco_fmax | ss_hot | ≥ 6 GHz | 8.576 | 2.576 (42.9 %) | 8.528 | 2.528 (42.1 %) | −0.048 (−1.9 %) |
| dco_fmax | ff_cold | ≥ 6 GHz | 9.585 | 3.585 (59.7 %) | 9.524 | 3.524 (58.7 %) | −0.0612 (−1.7 %) |
| dco_overlap | tt | ≥ 20 % | 58.61 (worst of several) | 38.61 (193.0 %) | 59.11 (worst of several) | 39.11 (195.6 %) | +0.5 (1.3 %) |
| dco_overlap | ss_hot | ≥ 20 % | 49.49 (worst of several) | 29.49 (147.5 %) | 50.01 (worst of several) | 30.01 (150.0 %) | +0.52 (1.8 %) |
| dco_overlap | ff_cold | ≥ 20 % | 65.14 (worst of several) | 45.14 (225.7 %) | 65.83 (worst of several) | 45.83 (229.2 %) | +0.69 (1.5 %) |
| bandwidth | tt | 5 to 15 MHz | 10.36 (worst of several) | 4.64 (30.9 %) | 10.56 (worst of several) | 4.442 (29.6 %) | −0.1977 (−4.3 %) |
| bandwidth | ss_hot | 5 to 15 MHz | 9.037 (worst of several) | 4.037 (80.7 %) | 10.46 (worst of several) | 4.544 (30.3 %) | +0.5072 (12.6 %) |
| bandwidth | ff_cold | 5 to 15 MHz | 10.42 (worst of several) | 4.578 (30.5 %) | 10.41 (worst of several) | 4.587 (30.6 %) | +0.0091 (0.2 %) |
| peaking | tt | ≤ 2.5 dB | 1.403 (worst of several) | 1.097 (43.9 %) | 1.412 (worst of several) | 1.088 (43.5 %) | −0.0094 (−0.9 %) |
| peaking | ss_hot | ≤ 2.5 dB | 1.489 (worst of several) | 1.011 (40.5 %) | 1.417 (worst of several) | 1.083 (43.3 %) | +0.0712 (7.0 %) |
| peaking | ff_cold | ≤ 2.5 dB | 1.396 (worst of several) | 1.104 (44.2 %) | 1.415 (worst of several) | 1.085 (43.4 %) | −0.0198 (−1.8 %) |
| lock_time | tt | ≤ 3 us | 2.128 (worst of several) | 0.872 (29.1 %) | 2.144 (worst of several) | 0.856 (28.5 %) | −0.016 (−1.8 %) |
| lock_time | ss_hot | ≤ 3 us | 2.148 (worst of several) | 0.852 (28.4 %) | 2.14 (worst of several) | 0.86 (28.7 %) | +0.008 (0.9 %) |
| lock_time | ff_cold | ≤ 3 us | 2.104 (worst of several) | 0.896 (29.9 %) | 2.104 (worst of several) | 0.896 (29.9 %) | 0 (0.0 %) |
| jitter | tt | ≤ 4 ps | 0.9047 (worst of several) | 3.095 (77.4 %) | 0.9004 (worst of several) | 3.1 (77.5 %) | +0.0043 (0.1 %) |
| jitter | ss_hot | ≤ 4 ps | 0.9798 (worst of several) | 3.02 (75.5 %) | 1.178 (worst of several) | 2.822 (70.6 %) | −0.1979 (−6.6 %) |
| jitter | ff_cold | ≤ 4 ps | 1.008 (worst of several) | 2.992 (74.8 %) | 1.085 (worst of several) | 2.915 (72.9 %) | −0.0774 (−2.6 %) |
| frac_spur | tt | ≤ −35 dBc | −44.71 (worst of several) | 9.708 (27.7 %) | −50.55 (worst of several) | 15.55 (44.4 %) | +5.837 (60.1 %) |
| frac_spur | ff_cold | ≤ −35 dBc | −48.9 (worst of several) | 13.9 (39.7 %) | −42.57 (worst of several) | 7.575 (21.6 %) | −6.322 (−45.5 %) |
| supply_ripple | tt | ≤ 60 ps | 9.284 (worst of several) | 50.72 (84.5 %) | 8.855 (worst of several) | 51.14 (85.2 %) | +0.4284 (0.8 %) |
| supply_ripple | ss_hot | ≤ 60 ps | 13 (worst of several) | 47 (78.3 %) | 13.59 (worst of several) | 46.41 (77.3 %) | −0.5955 (−1.3 %) |
| supply_ripple | ff_cold | ≤ 60 ps | 9.78 (worst of several) | 50.22 (83.7 %) | 9.284 (worst of several) | 50.72 (84.5 %) | +0.4968 (1.0 %) |
| power | tt | ≤ 50 mW | 5.219 | 44.78 (89.6 %) | 5.246 | 44.75 (89.5 %) | −0.027 (−0.1 %) |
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
| div_errors | ff_cold | ≤ 0 periods | 0 | 0 (—) | 0 | 0 (—) | 0 |
| div_retime_margin | tt | ≥ 25 % | 36.31 | 11.31 (45.2 %) | 35.43 | 10.43 (41.7 %) | −0.88 (−7.8 %) |
| div_retime_margin | ss_hot | ≥ 25 % | 33.87 | 8.87 (35.5 %) | 33.04 | 8.04 (32.2 %) | −0.83 (−9.4 %) |
| div_retime_margin | ff_cold | ≥ 25 % | 38.62 | 13.62 (54.5 %) | 37.89 | 12.89 (51.6 %) | −0.73 (−5.4 %) |
| div_power | tt | ≤ 2 mW | 0.0435 | 1.956 (97.8 %) | 0.0631 | 1.937 (96.8 %) | −0.0196 (−1.0 %) |
| div_cnt_err | tt | ≤ 1 counts | 0 | 1 (100.0 %) | 0 | 1 (100.0 %) | 0 (0.0 %) |
| div_cnt_err | ss_hot | ≤ 1 counts | 0 | 1 (100.0 %) | 0 | 1 (100.0 %) | 0 (0.0 %) |
| div_cnt_err | ff_cold | ≤ 1 counts | 0 | 1 (100.0 %) | 0 | 1 (100.0 %) | 0 (0.0 %) |
| div_latency | tt | ≤ 0 edges | 0 | 0 (—) | 0 | 0 (—) | 0 |
| div_latency | ss_hot | ≤ 0 edges | 0 | 0 (—) | 0 | 0 (—) | 0 |
| div_latency | ff_cold | ≤ 0 edges | 0 | 0 (—) | 0 | 0 (—) | 0 |
| ratio_setup | tt | ≥ 100 ps | 1101 | 1001 (1000.6 %) | 1083 | 983.3 (983.3 %) | −17.3 (−1.7 %) |
| ratio_setup | ss_hot | ≥ 100 ps | 1088 | 987.9 (987.9 %) | 1063 | 963.4 (963.4 %) | −24.5 (−2.5 %) |
| ratio_setup | ff_cold | ≥ 100 ps | 1109 | 1009 (1009.3 %) | 1097 | 997.3 (997.3 %) | −12 (−1.2 %) |
| ratio_hold | tt | ≥ 100 ps | 1289 | 1189 (1188.6 %) | 1305 | 1205 (1205.0 %) | +16.4 (1.4 %) |
| ratio_hold | ff_cold | ≥ 100 ps | 1281 | 1181 (1181.2 %) | 1293 | 1193 (1193.0 %) | +11.8 (1.0 %) |
| dco_push | tt | ≤ 0.37 /V | 0.063 (worst of several) | 0.307 (83.0 %) | 0.0673 (worst of several) | 0.3027 (81.8 %) | −0.0043 (−1.4 %) |
| dco_push | ss_hot | ≤ 0.37 /V | 0.0836 (worst of several) | 0.2864 (77.4 %) | 0.0839 (worst of several) | 0.2861 (77.3 %) | −0.0003 (−0.1 %) |
| dco_push | ff_cold | ≤ 0.37 /V | 0.0888 (worst of several) | 0.2812 (76.0 %) | 0.0897 (worst of several) | 0.2803 (75.8 %) | −0.0009 (−0.3 %) |
| dco_lsb | tt | ≤ 2 MHz | 1.58 | 0.4198 (21.0 %) | 1.576 | 0.4241 (21.2 %) | +0.0043 (1.0 %) |
| dco_lsb | ss_hot | ≤ 2 MHz | 1.396 | 0.6039 (30.2 %) | 1.391 | 0.6089 (30.4 %) | +0.005 (0.8 %) |
| dco_lsb | ff_cold | ≤ 2 MHz | 1.769 | 0.2308 (11.5 %) | 1.764 | 0.2363 (11.8 %) | +0.0055 (2.4 %) |
| dco_dnl | tt | ≤ 1 LSB | 0.1178 | 0.8822 (88.2 %) | 0.1341 | 0.8659 (86.6 %) | −0.0163 (−1.8 %) |
| dco_dnl | ss_hot | ≤ 1 LSB | 0.3155 | 0.6845 (68.5 %) | 0.4433 | 0.5567 (55.7 %) | −0.1278 (−18.7 %) |
| dco_dnl | ff_cold | ≤ 1 LSB | 0.105 | 0.895 (89.5 %) | 0.0934 | 0.9066 (90.7 %) | +0.0116 (1.3 %) |
| dco_dnl_mm | tt | ≤ 1 LSB | 0.2638 (worst of several) | 0.7362 (73.6 %) | 0.2795 (worst of several) | 0.7205 (72.0 %) | −0.0157 (−2.1 %) |
| dco_dnl_mm | ss_hot | ≤ 1 LSB | 0.2292 (worst of several) | 0.7708 (77.1 %) | 0.2302 (worst of several) | 0.7698 (77.0 %) | −0.001 (−0.1 %) |
| dco_dnl_mm | ff_cold | ≤ 1 LSB | 0.59 (worst of several) | 0.41 (41.0 %) | 0.2561 (worst of several) | 0.7439 (74.4 %) | +0.3339 (81.4 %) |
| dco_lsb_mm | tt | ≤ 2 MHz | 1.671 (worst of several) | 0.329 (16.4 %) | 1.544 (worst of several) | 0.4558 (22.8 %) | +0.1268 (38.5 %) |
| dco_lsb_mm | ss_hot | ≤ 2 MHz | 1.482 (worst of several) | 0.5185 (25.9 %) | 1.436 (worst of several) | 0.5636 (28.2 %) | +0.0451 (8.7 %) |
| dco_lsb_mm_6g | tt | ≤ 2 MHz | 1.605 (worst of several) | 0.3945 (19.7 %) | 1.643 (worst of several) | 0.3569 (17.8 %) | −0.0376 (−9.5 %) |
| dco_lsb_mm_6g | ss_hot | ≤ 2 MHz | 1.434 (worst of several) | 0.5662 (28.3 %) | 1.437 (worst of several) | 0.5632 (28.2 %) | −0.003 (−0.5 %) |
| dco_tap_delay | tt | ≤ 15 ps | 8.984 | 6.016 (40.1 %) | 9.342 | 5.658 (37.7 %) | −0.358 (−6.0 %) |
| dco_tap_delay | ss_hot | ≤ 15 ps | 12.83 | 2.173 (14.5 %) | 13.47 | 1.529 (10.2 %) | −0.644 (−29.6 %) |
| dco_tap_delay | ff_cold | ≤ 15 ps | 5.385 | 9.615 (64.1 %) | 5.671 | 9.329 (62.2 %) | −0.286 (−3.0 %) |
| dco_power | tt | ≤ 5 mW | 3.258 | 1.742 (34.8 %) | 3.258 | 1.742 (34.8 %) | −0.0004 (−0.0 %) |
| dco_filter_precharge | tt | ≤ 50 uV | 0.039 | 49.96 (99.9 %) | 0.039 | 49.96 (99.9 %) | 0 (0.0 %) |
| dco_filter_precharge | ss_hot | ≤ 50 uV | 4.475 | 45.52 (91.0 %) | 4.475 | 45.52 (91.0 %) | 0 (0.0 %) |
| dco_filter_precharge | ff_cold | ≤ 50 uV | 0.027 | 49.97 (99.9 %) | 0.027 | 49.97 (99.9 %) | 0 (0.0 %) |
| dco_filter_release | tt | −1 to 1 % | −0.3647 | 0.6353 (63.5 %) | −0.3647 | 0.6353 (63.5 %) | 0 (0.0 %) |
| dco_filter_release | ss_hot | −1 to 1 % | −0.8104 | 0.1896 (19.0 %) | −0.8104 | 0.1896 (19.0 %) | 0 (0.0 %) |
| dco_filter_release | ff_cold | −1 to 1 % | −0.1283 | 0.8717 (87.2 %) | −0.1283 | 0.8717 (87.2 %) | 0 (0.0 %) |
| dco_pn | tt | ≤ −86 dBc/Hz | −89.53 | 3.535 (4.1 %) | −89.3 | 3.299 (3.8 %) | −0.2354 (−6.7 %) |
| dco_pn | ss_hot | ≤ −86 dBc/Hz | −89.12 | 3.116 (3.6 %) | −89.16 | 3.157 (3.7 %) | +0.0408 (1.3 %) |
| dco_pn | ff_cold | ≤ −86 dBc/Hz | −87.29 | 1.288 (1.5 %) | −87.16 | 1.165 (1.4 %) | −0.1234 (−9.6 %) |
| lock_time_range | tt | ≤ 3 us | 2.232 (worst of several) | 0.768 (25.6 %) | 2.148 (worst of several) | 0.852 (28.4 %) | +0.084 (10.9 %) |
| lock_time_range | ss_hot | ≤ 3 us | 2.172 (worst of several) | 0.828 (27.6 %) | 2.196 (worst of several) | 0.804 (26.8 %) | −0.024 (−2.9 %) |
| lock_time_range | ff_cold | ≤ 3 us | 2.14 (worst of several) | 0.86 (28.7 %) | 2.144 (worst of several) | 0.856 (28.5 %) | −0.004 (−0.5 %) |
| loop_cost | tt | ≤ 250 M evaluations | 209.9 | 40.06 (16.0 %) | 204 | 46.01 (18.4 %) | +5.951 (14.9 %) |
| loop_phi_rms | tt | ≤ 0.15 UI | 0.0522 | 0.0978 (65.2 %) | 0.0471 | 0.1029 (68.6 %) | +0.0051 (5.2 %) |

The table below gives the stretch rows in the same form.

| Row | Corner | Limit | Worst, wire = 1 | Margin, wire = 1 | Worst, wire = 2 | Margin, wire = 2 | Movement |
|---|---|---|---|---|---|---|---|
| jitter_stretch | tt | ≤ 3 ps | 0.9047 (worst of several) | 2.095 (69.8 %) | 0.9004 (worst of several) | 2.1 (70.0 %) | +0.0043 (0.2 %) |
| jitter_stretch | ss_hot | ≤ 3 ps | 0.9798 (worst of several) | 2.02 (67.3 %) | 1.178 (worst of several) | 1.822 (60.7 %) | −0.1979 (−9.8 %) |
| jitter_stretch | ff_cold | ≤ 3 ps | 1.008 (worst of several) | 1.992 (66.4 %) | 1.085 (worst of several) | 1.915 (63.8 %) | −0.0774 (−3.9 %) |
| supply_ripple_stretch | tt | ≤ 30 ps | 9.284 (worst of several) | 20.72 (69.1 %) | 8.855 (worst of several) | 21.14 (70.5 %) | +0.4284 (2.1 %) |
| supply_ripple_stretch | ss_hot | ≤ 30 ps | 13 (worst of several) | 17 (56.7 %) | 13.59 (worst of several) | 16.41 (54.7 %) | −0.5955 (−3.5 %) |
| supply_ripple_stretch | ff_cold | ≤ 30 ps | 9.78 (worst of several) | 20.22 (67.4 %) | 9.284 (worst of several) | 20.72 (69.1 %) | +0.4968 (2.5 %) |
| model_agreement | tt | ≤ 20 % | 6.16 | 13.84 (69.2 %) | 5.81 | 14.19 (71.0 %) | +0.35 (2.5 %) |
| dco_push_stretch | tt | ≤ 0.25 /V | 0.063 (worst of several) | 0.187 (74.8 %) | 0.0673 (worst of several) | 0.1827 (73.1 %) | −0.0043 (−2.3 %) |
| dco_push_stretch | ss_hot | ≤ 0.25 /V | 0.0836 (worst of several) | 0.1664 (66.6 %) | 0.0839 (worst of several) | 0.1661 (66.4 %) | −0.0003 (−0.2 %) |
| dco_push_stretch | ff_cold | ≤ 0.25 /V | 0.0888 (worst of several) | 0.1612 (64.5 %) | 0.0897 (worst of several) | 0.1603 (64.1 %) | −0.0009 (−0.6 %) |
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
| logic_cells | design failure, three attempts recorded: 14,289 cells from make rtl-synth (logic bench, clean-clone .ci/run on commit bdc7ed6; 13,984 before the K_DCO legs' phase start and the ratio's falling-edge register, 213 and 92 cells) against the row's 8,000; words narrowed to the amended Loop section (27,456 -> 12,218), the PI's sums merged (12,037), and phi into the PI (11,134 on a scratch copy, not landed: two products in series before the fine word, 0.75 ns more on the slow library's worst path); the slow library's setup then took the PI's sums built with and without the hold and the decode's parts (+2,060 cells, -0.433 -> +0.024 ns mapped); five products take about 4,500 cells and about 1,150 flops stand (doc/notes/logic-datapath.md) |
| div_errors | design failure, open: 4 error periods at tt, wire = 2 (10.194 GHz) and at ss_hot, wire = 2 (9.394 GHz), 0 at the other points (clean-clone .ci/run on commit 864769c): the walk's plan assumes 680 ps from the release to the first divider edge, 589 ps measured at tt, so changes fell near a reload; with the measured delay the walk reads 0 at tt, wire = 2 (scratch signoff sim); at ss_hot two changes took the old ratio once more (allowed), at tt one gave a 31-cycle period, which a change at any instant must not (doc/notes/div-walk-late-ratio.md) |

The table below lists the parts and design items that stand open.

| Item | Best figure and reason |
|---|---|
| lock_cost | over the architecture's 120 M at four of six points: 148.5 M at ff_cold, wire 1 (its transistor run taken again after 'timestep too small'), 130.6 M at ff_cold, wire 2, 127.7 and 123.4 M at tt; 122.1 and 112.4 M at ss_hot (clean-clone rehearsal of .ci/run on commit 2144482): the trim pick's three decks and the DCO decks at the picked trim come on top of the 76.6 ns transistor run (doc/notes/lock-two-run.md, lock-two-run-trim.md) |
| tdc_cost | design failure, out of reach for this converter: 0.89 to 1.87 M device evaluations a cycle at the six points (1.23 M at tt, wire = 1; 0.89 M at ss_hot, wire = 2, signoff sim at commit 2769ef8) against the architecture's 0.2 M; the tried pseudo-differential ring (565 devices) took 1.83 and 1.31 M at those points (16-cycle scratch reads); long idle steps take 22 % off but stop at ff_cold, the cheapest setting tried (0.53 M) disagrees with a tighter one, and the active spans alone cost 0.3 to 0.4 M (doc/notes/tdc-step-agreement.md, tdc-full-run.md) |
| tdc_second_order | tried, not landed: the pseudo-differential stage 1 with a falling-edge detector on each true and complement phase gave C1 the same for both directions (45.6 to 46.1 ps, tt, nominal, scratch deck), but stage 2 still did not follow stage 1's error (slope 0.07 to 0.23 against 1) because the ring runs on after en1 falls (stop_spread_ps 4.54 at tt, wire = 1 and 8.53 at ss_hot, wire = 2 on the landed ring, against 2.5 and 4.2 for a ring that stops at once); with the enable devices next to the output it followed (0.77) but the step was 18.8 ps at ss_hot, wire = 2 against 15, and the landed ring with them stops at once (3.89 against 3.43, tt) but keeps its 8.4 ps direction term (doc/notes/tdc-second-order.md) |
| tdc_stage1_excess | design failure, open: stage-1 error 0.41 to 0.71 step rms in the 40-cycle reads at the six points against 0.41 for a uniform quantizer, and 0.67 step at a tighter step setting (16 cycles, tt): not separated from the step setting (doc/notes/tdc-step-agreement.md) |
| tdc_held_drift | design failure, open: ring 1's held phase moves 0.37 ps rms over the idle span at ss_hot, wire = 2 (40 cycles, draw4, signoff sim at commit 2769ef8) against the architecture's 0.1 ps; 0.11 to 0.40 ps at the six points (0.11 at ff_cold, wire = 1, commit 2769ef8; doc/notes/tdc-held-drift.md); 0.58 ps with the tried pseudo-differential ring (16 cycles; doc/notes/tdc-second-order.md) |
| div_cost | over the architecture's budget: div, divlat and divcnt together 95.6 M (ss_hot, wire 2) to 113.0 M (ff_cold, wire 1) device evaluations a point against 60 M (clean-clone rehearsal of .ci/run on commit 2144482); the div bench now reads the divider at 1.1 x band 31's top at the trim picked for 6.0 GHz (9.5 to 10.4 GHz) and runs the trim pick first; the ratio walk's 315 DCO periods, the two latency runs and div_cnt's 32 reference periods (doc/notes/div-bench-cost.md, div-step-collapse.md) |
| dco_cost | over the architecture's budgets at some points: dco 30.9 and 32.0 M at ff_cold and 30.4 M at tt against 30 M, supply 31.7 to 34.4 M and dnl 32.1 to 33.0 M at every point against 30 M, model 62.3 to 72.9 M at tt and ff_cold against 60 M (clean-clone rehearsal of .ci/run on commit 2144482), now 67.2 to 86.0 M at every point with the divider's release decks (4 to 5 of about 3.2 M; signoff sim model on the working tree of that change, doc/notes/logic-kdco-release-latency.md): every DCO bench now runs the logic's trim pick first (three to five short decks), every DCO deck runs at 3 ps or less, and the header has 126 devices (doc/notes/dco-bench-trim-pick.md, dco-decks-fine-gate-start.md) |
| crossings_cost | over its budget: the crossings' range and push benches take 20.2 to 23.9 M device evaluations a point together against 20 M (clean-clone rehearsal of .ci/run on commit 2144482): each runs its own trim pick (doc/notes/crossings-run.md) |
| fine_quant_jitter | 0.28 to 0.36 ps over the six points against the jitter table's 0.3 ps (0.35 and 0.36 ps at ff_cold; model bench, clean-clone rehearsal of .ci/run on commit 61d5781; review R9): the fine word's rounding is shaped to first order at f_ref by error feedback, not dithered at a DCO-derived clock (doc/notes/model-fine-quantisation.md) |
| model_tdc_noise | partly measured: the converter's noise is its front's first stage (24.5 fs at tt); the ring's jitter over the window is not measured |
| gdco_resolution | design failure, open: 10 of 120 read-backs of g_dco over plant seeds 1 to 40 lie outside 1 % of the plant (worst +1.99 % at N = 16 + 2^-6, seed 26, the legs centred about 16 codes above the lock code; +1.49 % at 20.5 + 2^-6, seed 25), 8 of 120 before the legs started from a measured phase (doc/notes/logic-kdco-release-latency.md): the K_DCO legs resolve one converter step in about 160 (doc/notes/sw-gdco-resolution.md); a strict expected failure in tests/test_bringup.py (seed 25) |
<!-- generated by doc/gen_datasheet.py: open (end) -->
