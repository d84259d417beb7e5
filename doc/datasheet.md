# Conrill fractional-N ADPLL datasheet

## 1 Description

Conrill is a fractional-N all-digital PLL that clocks a system on chip. It takes one 250 MHz reference and
delivers 4.0 to 6.0 GHz in 238 Hz steps into the root of a clock tree (0.5 pF). It is designed in ASAP7
FinFETs (predictive models, pre-layout) for 0.7 V ±5 % and −40 to 125 °C, next to cores that dump their
switching current into its supply.

The oscillator is a three-inverter ring fed through a PMOS current header, which sets the fine frequency
and isolates the ring from the supply: a cascoded base source, and a fine part of six binary cells and
three unary units of 64 LSB, so that no carry swaps more than one unit. Its bias is V_gs-referenced, so that
the frequency at fixed codes holds within about 8 % from −40 to 125 °C, and a three-bit range trim scales
the base and fine currents together by about 1.2 a step (the frequency by 2.7 over the eight steps) to
absorb the passives' and the process's spread. A five-bit switched-capacitor bank on the ring's nodes
selects one of 32 bands. A time-to-digital converter of gated ring oscillators measures the interval from
each reference edge to the divider's edge, and the loop's logic turns that interval into the fine word
through a proportional-integral filter, whose fine word is rounded with the last rounding's remainder fed
back. A MASH 1-1 modulator dithers the divider's ratio for the fractional
part, and its accumulated error is subtracted from the converter's word, scaled by a gain that an LMS loop
learns. The same learned gain, with the oscillator's gain measured at start-up, normalizes the filter's
coefficients, so that the bandwidth is designed for 10 MHz over bands, channels and corners. The logic starts the loop by itself after reset, with a band search, a calibration of
the converter and a measurement of the oscillator's gain.

Every analog block is a hand-written SPICE subcircuit on the kit's transistors, and the logic is
synthesisable SystemVerilog. A phase-domain model in Python, whose parameters come from block simulations
at every corner and wire load, judges the loop's noise, spur, bandwidth and supply rows.

## 2 Block diagram

The diagram below shows the blocks and the signals between them.

```
REF_IN ─► ref_buf ─► ref ──────────────────┬──────────────────────────► ckl = ref inverted (logic clock)
                       │ start             │ gate, MMD release
                       ▼                   ▼
          tdc: front (sign) ─► gro1 ─► cnt1 ─┐        logic (SystemVerilog)
                  ▲    resid ─► gro2 ────────┼──────► decode: converter word y
                  │ stop                     │        lms: φ = k̂·y − ε_acc(z⁻²) − φ_set, k̂ learned
   div_rt ◄─ retime_ff ◄─ div_mmd ◄─ div_presc ◄──┤    pi: (Kp + Ki/(1−z⁻¹))·g_dco·φ ─► fine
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
| DCO | `analog/dco_header.sp`, `dco_ring.sp`, `dco_bank.sp`, `dco_tap.sp` | current header with an 8-bit fine word, its base and cascode gates filtered at 4 and 16 kHz with a fast-start bypass, three-inverter ring, 5-bit band bank, tap buffer |
| Divider | `analog/div_presc.sp`, `div_mmd.sp`, `retime_ff.sp`, `div_cnt.sp` | TSPC 2/3 prescaler, pulse-swallow counter 14 to 28 with aligned release, two-step retiming, ripple counter for the band search |
| Converter | `analog/tdc_front.sp`, `tdc_gro.sp`, `tdc_cnt.sp`, `tdc_resid.sp` | sign front, two five-stage gated rings, residue passed as a time interval, transistor edge counter |
| Output buffer | `analog/out_buf.sp` | tapered inverters into 0.5 pF, enable retimed on the DCO clock |
| Logic | `rtl/conrill_core.sv` and its modules | sequencer, band search, decode, MASH 1-1, LMS, PI filter, lock and loss of lock, reference monitor, registers |
| Model | `model/` | loop transfer with the measured latency, noise by source, spur loop, supply ripple, cycle plant |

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
captured on ckl, the reference inverted. The fine word is registered on the next rising edge of the
reference, and a ratio registered on ckl shapes the divider edge two cycles later, so ε_acc is subtracted
two cycles late.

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
The tables of sections 4, 5 and 9 are generated by `doc/gen_datasheet.py` from the whole sign-off run of commit 61d5781 of 2026-12-21, verdict SIGNOFF FAIL, at the three corners and both wire loads. Those of sections 7, 8 and 10 are generated from `doc/registers.md`, `doc/plots/` and `signoff/pending` as they stand in this tree. The design has changed since that run, so its figures are superseded; they stand here until the next whole run regenerates them.
<!-- generated by doc/gen_datasheet.py: run (end) -->

A margin is the distance from the worst figure to the limit, in the row's unit and as a share of the limit,
positive when met; for a row with two bounds it is taken to the nearer one. Where a point has several values
(channels, band pairs, fine codes, draws), its worst counts. The source says whether a figure comes from
transistors on the schematic, from the model (whose parameters are measured on the schematic), or from the
logic. The model's figures are estimates from simulated sensitivities and device noise, since ngspice has
no periodic noise analysis and its devices are silent in a transient.

<!-- generated by doc/gen_datasheet.py: characteristics (begin) -->
The table below gives every row of the specification with its worst figure at each wire load (the corner in parentheses) and its least margin over both.

| Row | Limit | Worst, wire = 1 | Worst, wire = 2 | Least margin | Source | Status |
|---|---|---|---|---|---|---|
| dco_fmin | ≤ 4 GHz | 3.704 (ff_cold) | 3.697 (ff_cold) | 0.296 (7.4 %) | transistors (schematic) | met |
| dco_fmax | ≥ 6 GHz | 6.248 (ss_hot) | 6.223 (ss_hot) | 0.2229 (3.7 %) | transistors (schematic) | met |
| dco_overlap | ≥ 20 % | 55.55 (ss_hot) | 56.16 (ss_hot) | 35.55 (177.8 %) | transistors (schematic) | met |
| tdc_inband | ≤ 1 ps | not measured | not measured | — | transistors | not measured, open (section 10) |
| tdc_slope | 30 to 50 dB/dec | not measured | not measured | — | transistors | not measured, open (section 10) |
| bandwidth | 5 to 15 MHz | 10.34 (ss_hot) | 10.35 (tt) | 4.655 (31.0 %) | model (schematic) | met |
| peaking | ≤ 2.5 dB | 1.175 (ff_cold) | 1.171 (ss_hot) | 1.325 (53.0 %) | model (schematic) | met |
| lock_time | ≤ 3 us | 6 (ff_cold) | 1.7 (ff_cold) | −3 (−100.0 %) | model (schematic) | missed |
| jitter | ≤ 4 ps | 1.056 (ss_hot) | 1.271 (ss_hot) | 2.729 (68.2 %) | model (schematic) | met |
| frac_spur | ≤ −35 dBc | −44.89 (tt) | −38.75 (ss_hot) | 3.751 (10.7 %) | model (schematic) | met |
| supply_ripple | ≤ 60 ps | 15.67 (ss_hot) | 16.87 (ss_hot) | 43.13 (71.9 %) | model (schematic) | met |
| power | ≤ 50 mW | 4.773 (tt) | 4.799 (tt) | 45.2 (90.4 %) | transistors, whole loop (schematic) | met |
| lock_tt | ≥ 1 flag | 1 (tt) | 1 (tt) | 0 (0.0 %) | transistors, whole loop (schematic) | met |
| lock_corners | ≥ 1 flag | 0 (ss_hot) | 1 (tt) | −1 (−100.0 %) | transistors with a behavioural settling run (schematic) | missed, open (section 10) |
| logic_failures | ≤ 0 checks | 0 (tt, no wire load) | — | 0 (—) | logic on its cycle plant | met |
| logic_cases | ≥ 6 cases | 23 (tt, no wire load) | — | 17 (283.3 %) | logic on its cycle plant | met |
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
| div_retime_margin | ≥ 25 % | 38.2 (ss_hot) | 37.2 (ss_hot) | 12.2 (48.8 %) | transistors (schematic) | met |
| div_power | ≤ 2 mW | 0.0435 (tt) | 0.0631 (tt) | 1.937 (96.8 %) | transistors (schematic) | met |
| div_cnt_err | ≤ 1 counts | 0 (tt) | 0 (tt) | 1 (100.0 %) | transistors (schematic) | met |
| div_latency | ≤ 0 edges | 0 (tt) | 0 (tt) | 0 (—) | transistors (schematic) | met |
| dco_push | ≤ 0.37 /V | 0.1074 (ss_hot) | 0.1121 (ss_hot) | 0.2579 (69.7 %) | transistors (schematic) | met |
| dco_lsb | ≤ 2 MHz | 1.857 (ff_cold) | 1.849 (ff_cold) | 0.1435 (7.2 %) | transistors (schematic) | met |
| dco_dnl | ≤ 1 LSB | 0.5606 (ff_cold) | 0.1518 (ff_cold) | 0.4394 (43.9 %) | transistors (schematic) | met |
| dco_dnl_mm | ≤ 1 LSB | not measured | not measured | — | transistors | not measured |
| dco_tap_delay | ≤ 15 ps | 12.57 (ss_hot) | 13.29 (ss_hot) | 1.714 (11.4 %) | transistors (schematic) | met |
| dco_power | ≤ 5 mW | 2.809 (tt) | 2.812 (tt) | 2.188 (43.8 %) | transistors (schematic) | met |
| dco_filter_precharge | ≤ 50 uV | 0.817 (ss_hot) | 0.817 (ss_hot) | 49.18 (98.4 %) | transistors (schematic) | met |
| dco_filter_release | −1 to 1 % | −0.643 (ss_hot) | −0.643 (ss_hot) | 0.357 (35.7 %) | transistors (schematic) | met |
| dco_pn | ≤ −86 dBc/Hz | −86.42 (ff_cold) | −86.9 (ff_cold) | 0.4237 (0.5 %) | model (schematic) | met |
| loop_cost | ≤ 250 M evaluations | 205.6 (tt) | 200.4 (tt) | 44.39 (17.8 %) | transistors, whole loop (schematic) | met |
| loop_phi_rms | ≤ 0.15 UI | 0.0422 (tt) | 0.0464 (tt) | 0.1036 (69.1 %) | transistors, whole loop (schematic) | met |
| flow_power | ≤ 3 mW | not measured | not measured | — | routed logic | not measured, open (section 10) |

The table below gives the stretch rows, which gate nothing.

| Row | Limit | Worst, wire = 1 | Worst, wire = 2 | Least margin | Source | Status |
|---|---|---|---|---|---|---|
| jitter_stretch | ≤ 3 ps | 1.056 (ss_hot) | 1.271 (ss_hot) | 1.729 (57.6 %) | model (schematic) | met |
| supply_ripple_stretch | ≤ 30 ps | 15.67 (ss_hot) | 16.87 (ss_hot) | 13.13 (43.8 %) | model (schematic) | met |
| model_agreement | ≤ 20 % | 3.29 (tt) | 5.56 (tt) | 14.44 (72.2 %) | transistors, whole loop (schematic) | met |
| dco_push_stretch | ≤ 0.25 /V | 0.1074 (ss_hot) | 0.1121 (ss_hot) | 0.1379 (55.2 %) | transistors (schematic) | met |

The table below gives the sign-off's record for each row that has no value in this run. Where some of a row's runs gave no value, the sign-off keeps none of that row's values, so the row has no figure here even at the points that ran.

| Row | The sign-off's record |
|---|---|
| tdc_inband | 6 of 6 runs gave no value: at tt wire=1, no line 'inband_err_ps = number' was printed (only: draw, settle_ns, late_crossings, en_glitches, step_ps, err_rms_ps, stage1_step_ps, stage1_err_ps and 21 more) |
| tdc_slope | 6 of 6 runs gave no value: at tt wire=1, no line 'slope_db_per_dec = number' was printed (only: draw, settle_ns, late_crossings, en_glitches, step_ps, err_rms_ps, stage1_step_ps, stage1_err_ps and 21 more) |
| flow_violations | there is no [[bench]] named flow yet |
| flow_slack_slow | there is no [[bench]] named flow yet |
| flow_slack_fast | there is no [[bench]] named flow yet |
| dco_dnl_mm | 2 of 6 runs gave no value: at ff_cold wire=1, the command of bench dnl exited with 2: bench error: ngspice exited 1 on /work/ci-clone/build/signoff/conrill/spec/dnl/ff_cold_wire_1/draw501/dcobias/level.sp; see /work/ci-clone/build/signoff/conrill/spec/dnl/ff_cold_wire_1/draw501/dcobias/level.log |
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
release, at most twice, before cal_fail. The divider is then released aligned to the reference, the MASH and
ε_acc pipeline are cleared, and the loop closes with acquisition gains and the LMS on. Normal gains follow
once the 16-cycle mean of φ stays below 0.1 UI, the lock flag follows 32 such cycles later, and the output
buffer is enabled with it. The specification allows 3 µs from reset to the lock flag.

A channel is programmed in three writes, after which the loop restarts from the band search:

1. Write N_INT (16 to 24).
2. Write FRAC (0 to 2²⁰ − 1).
3. Write CTRL with COMMIT set. LOCK and OUT_EN drop on the same edge.

Bring-up software then polls STATUS until LOCK is set and reads the learned gain from KHAT. A write outside
a field's range, or a commit of a channel outside 16.0 to 24.0, is refused and sets WR_ERR, and the running
channel is kept.

Every sequence ends. A converter step or oscillator gain outside the corners' range sets CAL_FAIL and stops
the sequence. No lock within 4 µs of the divider's release sets ACQ_FAIL, and the sequence stops after one
retry. Loss of lock (the 16-cycle mean of |φ| above 0.5 UI in eight windows in a row, or the fine word within
2 % of an end for 128 cycles) sets LOL, and a reference edge missing for two periods sets REF_LOST. Either drops OUT_EN and freezes the fine word, and the loop relocks
only while RELOCK_EN is set. In lock the band follows temperature, moving one step when the integrator
leaves codes 48 to 207.

## 7 Register map

The register block sits on ckl. A write takes one rising edge of ckl with `we` high and `addr[4:0]` and
`wdata[31:0]` set up before it, and `rdata[31:0]` follows `addr`. Addresses are word addresses, and writing
1 to a sticky bit clears it.

<!-- The register tables below are copied from doc/registers.md by doc/gen_datasheet.py (--registers);
     point that option at the register map's single source once it is generated. -->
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
The table below gives each row's margin at each corner at wire = 1 and wire = 2, and its movement. The 1 lines whose margin falls by more than half come first. Rows with no wire load and rows not measured are in section 5.

| Row | Corner | Limit | Worst, wire = 1 | Margin, wire = 1 | Worst, wire = 2 | Margin, wire = 2 | Movement |
|---|---|---|---|---|---|---|---|
| frac_spur | ss_hot | ≤ −35 dBc | −45.79 (worst of several) | 10.79 (30.8 %) | −38.75 (worst of several) | 3.751 (10.7 %) | −7.037 (−65.2 %) **falls by more than half** |
| dco_fmin | tt | ≤ 4 GHz | 3.195 | 0.8049 (20.1 %) | 3.191 | 0.809 (20.2 %) | +0.0041 (0.5 %) |
| dco_fmin | ss_hot | ≤ 4 GHz | 3.025 | 0.9747 (24.4 %) | 3.022 | 0.9785 (24.5 %) | +0.0038 (0.4 %) |
| dco_fmin | ff_cold | ≤ 4 GHz | 3.704 | 0.296 (7.4 %) | 3.697 | 0.3025 (7.6 %) | +0.0065 (2.2 %) |
| dco_fmax | tt | ≥ 6 GHz | 6.517 | 0.5166 (8.6 %) | 6.491 | 0.4906 (8.2 %) | −0.026 (−5.0 %) |
| dco_fmax | ss_hot | ≥ 6 GHz | 6.248 | 0.2478 (4.1 %) | 6.223 | 0.2229 (3.7 %) | −0.0249 (−10.0 %) |
| dco_fmax | ff_cold | ≥ 6 GHz | 7.292 | 1.292 (21.5 %) | 7.255 | 1.255 (20.9 %) | −0.0368 (−2.8 %) |
| dco_overlap | tt | ≥ 20 % | 62.77 (worst of several) | 42.77 (213.8 %) | 62.99 (worst of several) | 42.99 (215.0 %) | +0.22 (0.5 %) |
| dco_overlap | ss_hot | ≥ 20 % | 55.55 (worst of several) | 35.55 (177.8 %) | 56.16 (worst of several) | 36.16 (180.8 %) | +0.61 (1.7 %) |
| dco_overlap | ff_cold | ≥ 20 % | 71.93 (worst of several) | 51.93 (259.7 %) | 71.16 (worst of several) | 51.16 (255.8 %) | −0.77 (−1.5 %) |
| bandwidth | tt | 5 to 15 MHz | 10.34 (worst of several) | 4.657 (31.0 %) | 10.35 (worst of several) | 4.655 (31.0 %) | −0.0024 (−0.1 %) |
| bandwidth | ss_hot | 5 to 15 MHz | 10.34 (worst of several) | 4.655 (31.0 %) | 10.34 (worst of several) | 4.657 (31.0 %) | +0.0017 (0.0 %) |
| bandwidth | ff_cold | 5 to 15 MHz | 10.34 (worst of several) | 4.656 (31.0 %) | 10.34 (worst of several) | 4.662 (31.1 %) | +0.0059 (0.1 %) |
| peaking | tt | ≤ 2.5 dB | 1.175 (worst of several) | 1.325 (53.0 %) | 1.171 (worst of several) | 1.329 (53.2 %) | +0.004 (0.3 %) |
| peaking | ss_hot | ≤ 2.5 dB | 1.171 (worst of several) | 1.329 (53.2 %) | 1.171 (worst of several) | 1.329 (53.2 %) | −0.0005 (−0.0 %) |
| peaking | ff_cold | ≤ 2.5 dB | 1.175 (worst of several) | 1.325 (53.0 %) | 1.17 (worst of several) | 1.33 (53.2 %) | +0.0049 (0.4 %) |
| lock_time | tt | ≤ 3 us | 1.7 (worst of several) | 1.3 (43.3 %) | 1.696 (worst of several) | 1.304 (43.5 %) | +0.004 (0.3 %) |
| lock_time | ss_hot | ≤ 3 us | 1.692 (worst of several) | 1.308 (43.6 %) | 1.692 (worst of several) | 1.308 (43.6 %) | 0 (0.0 %) |
| lock_time | ff_cold | ≤ 3 us | 6 (worst of several) | −3 (−100.0 %) | 1.7 (worst of several) | 1.3 (43.3 %) | +4.3 (143.3 %) |
| jitter | tt | ≤ 4 ps | 1.007 (worst of several) | 2.993 (74.8 %) | 1.02 (worst of several) | 2.98 (74.5 %) | −0.0134 (−0.4 %) |
| jitter | ss_hot | ≤ 4 ps | 1.056 (worst of several) | 2.944 (73.6 %) | 1.271 (worst of several) | 2.729 (68.2 %) | −0.2152 (−7.3 %) |
| jitter | ff_cold | ≤ 4 ps | 1.056 (worst of several) | 2.944 (73.6 %) | 1.089 (worst of several) | 2.911 (72.8 %) | −0.0332 (−1.1 %) |
| frac_spur | tt | ≤ −35 dBc | −44.89 (worst of several) | 9.89 (28.3 %) | −50.88 (worst of several) | 15.88 (45.4 %) | +5.992 (60.6 %) |
| frac_spur | ff_cold | ≤ −35 dBc | −49.09 (worst of several) | 14.09 (40.2 %) | −42.93 (worst of several) | 7.929 (22.7 %) | −6.158 (−43.7 %) |
| supply_ripple | tt | ≤ 60 ps | 9.653 (worst of several) | 50.35 (83.9 %) | 9.209 (worst of several) | 50.79 (84.7 %) | +0.4443 (0.9 %) |
| supply_ripple | ss_hot | ≤ 60 ps | 15.67 (worst of several) | 44.33 (73.9 %) | 16.87 (worst of several) | 43.13 (71.9 %) | −1.197 (−2.7 %) |
| supply_ripple | ff_cold | ≤ 60 ps | 8.95 (worst of several) | 51.05 (85.1 %) | 8.689 (worst of several) | 51.31 (85.5 %) | +0.2616 (0.5 %) |
| power | tt | ≤ 50 mW | 4.773 | 45.23 (90.5 %) | 4.799 | 45.2 (90.4 %) | −0.026 (−0.1 %) |
| lock_tt | tt | ≥ 1 flag | 1 | 0 (0.0 %) | 1 | 0 (0.0 %) | 0 |
| lock_corners | tt | ≥ 1 flag | 1 | 0 (0.0 %) | 1 | 0 (0.0 %) | 0 |
| lock_corners | ss_hot | ≥ 1 flag | 0 | −1 (−100.0 %) | 1 | 0 (0.0 %) | +1 (100.0 %) |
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
| div_retime_margin | tt | ≥ 25 % | 40.65 | 15.65 (62.6 %) | 39.8 | 14.8 (59.2 %) | −0.85 (−5.4 %) |
| div_retime_margin | ss_hot | ≥ 25 % | 38.2 | 13.2 (52.8 %) | 37.2 | 12.2 (48.8 %) | −1 (−7.6 %) |
| div_retime_margin | ff_cold | ≥ 25 % | 41.64 | 16.64 (66.6 %) | 40.92 | 15.92 (63.7 %) | −0.72 (−4.3 %) |
| div_power | tt | ≤ 2 mW | 0.0435 | 1.956 (97.8 %) | 0.0631 | 1.937 (96.8 %) | −0.0196 (−1.0 %) |
| div_cnt_err | tt | ≤ 1 counts | 0 | 1 (100.0 %) | 0 | 1 (100.0 %) | 0 (0.0 %) |
| div_cnt_err | ss_hot | ≤ 1 counts | 0 | 1 (100.0 %) | 0 | 1 (100.0 %) | 0 (0.0 %) |
| div_cnt_err | ff_cold | ≤ 1 counts | 0 | 1 (100.0 %) | 0 | 1 (100.0 %) | 0 (0.0 %) |
| div_latency | tt | ≤ 0 edges | 0 | 0 (—) | 0 | 0 (—) | 0 |
| div_latency | ss_hot | ≤ 0 edges | 0 | 0 (—) | 0 | 0 (—) | 0 |
| div_latency | ff_cold | ≤ 0 edges | 0 | 0 (—) | 0 | 0 (—) | 0 |
| dco_push | tt | ≤ 0.37 /V | 0.0552 (worst of several) | 0.3148 (85.1 %) | 0.0532 (worst of several) | 0.3168 (85.6 %) | +0.002 (0.6 %) |
| dco_push | ss_hot | ≤ 0.37 /V | 0.1074 (worst of several) | 0.2626 (71.0 %) | 0.1121 (worst of several) | 0.2579 (69.7 %) | −0.0047 (−1.8 %) |
| dco_push | ff_cold | ≤ 0.37 /V | 0.0607 (worst of several) | 0.3093 (83.6 %) | 0.06 (worst of several) | 0.31 (83.8 %) | +0.0007 (0.2 %) |
| dco_lsb | tt | ≤ 2 MHz | 1.694 | 0.306 (15.3 %) | 1.687 | 0.3126 (15.6 %) | +0.0066 (2.2 %) |
| dco_lsb | ss_hot | ≤ 2 MHz | 1.449 | 0.5506 (27.5 %) | 1.445 | 0.5554 (27.8 %) | +0.0048 (0.9 %) |
| dco_lsb | ff_cold | ≤ 2 MHz | 1.857 | 0.1435 (7.2 %) | 1.849 | 0.1507 (7.5 %) | +0.0072 (5.0 %) |
| dco_dnl | tt | ≤ 1 LSB | 0.3454 | 0.6546 (65.5 %) | 0.081 | 0.919 (91.9 %) | +0.2644 (40.4 %) |
| dco_dnl | ss_hot | ≤ 1 LSB | 0.1881 | 0.8119 (81.2 %) | 0.1186 | 0.8814 (88.1 %) | +0.0695 (8.6 %) |
| dco_dnl | ff_cold | ≤ 1 LSB | 0.5606 | 0.4394 (43.9 %) | 0.1518 | 0.8482 (84.8 %) | +0.4088 (93.0 %) |
| dco_tap_delay | tt | ≤ 15 ps | 8.936 | 6.064 (40.4 %) | 9.434 | 5.566 (37.1 %) | −0.498 (−8.2 %) |
| dco_tap_delay | ss_hot | ≤ 15 ps | 12.57 | 2.428 (16.2 %) | 13.29 | 1.714 (11.4 %) | −0.714 (−29.4 %) |
| dco_tap_delay | ff_cold | ≤ 15 ps | 5.513 | 9.487 (63.2 %) | 5.825 | 9.175 (61.2 %) | −0.312 (−3.3 %) |
| dco_power | tt | ≤ 5 mW | 2.809 | 2.191 (43.8 %) | 2.812 | 2.188 (43.8 %) | −0.003 (−0.1 %) |
| dco_filter_precharge | tt | ≤ 50 uV | 0.036 | 49.96 (99.9 %) | 0.036 | 49.96 (99.9 %) | 0 (0.0 %) |
| dco_filter_precharge | ss_hot | ≤ 50 uV | 0.817 | 49.18 (98.4 %) | 0.817 | 49.18 (98.4 %) | 0 (0.0 %) |
| dco_filter_precharge | ff_cold | ≤ 50 uV | 0.04 | 49.96 (99.9 %) | 0.04 | 49.96 (99.9 %) | 0 (0.0 %) |
| dco_filter_release | tt | −1 to 1 % | −0.2969 | 0.7031 (70.3 %) | −0.2969 | 0.7031 (70.3 %) | 0 (0.0 %) |
| dco_filter_release | ss_hot | −1 to 1 % | −0.643 | 0.357 (35.7 %) | −0.643 | 0.357 (35.7 %) | 0 (0.0 %) |
| dco_filter_release | ff_cold | −1 to 1 % | −0.1376 | 0.8624 (86.2 %) | −0.1376 | 0.8624 (86.2 %) | 0 (0.0 %) |
| dco_pn | tt | ≤ −86 dBc/Hz | −88.23 | 2.23 (2.6 %) | −88.09 | 2.094 (2.4 %) | −0.1361 (−6.1 %) |
| dco_pn | ss_hot | ≤ −86 dBc/Hz | −88.8 | 2.796 (3.3 %) | −88.84 | 2.842 (3.3 %) | +0.0459 (1.6 %) |
| dco_pn | ff_cold | ≤ −86 dBc/Hz | −86.42 | 0.4237 (0.5 %) | −86.9 | 0.9045 (1.1 %) | +0.4808 (113.5 %) |
| loop_cost | tt | ≤ 250 M evaluations | 205.6 | 44.39 (17.8 %) | 200.4 | 49.62 (19.8 %) | +5.231 (11.8 %) |
| loop_phi_rms | tt | ≤ 0.15 UI | 0.0422 | 0.1078 (71.9 %) | 0.0464 | 0.1036 (69.1 %) | −0.0042 (−3.9 %) |

The table below gives the stretch rows in the same form.

| Row | Corner | Limit | Worst, wire = 1 | Margin, wire = 1 | Worst, wire = 2 | Margin, wire = 2 | Movement |
|---|---|---|---|---|---|---|---|
| jitter_stretch | tt | ≤ 3 ps | 1.007 (worst of several) | 1.993 (66.4 %) | 1.02 (worst of several) | 1.98 (66.0 %) | −0.0134 (−0.7 %) |
| jitter_stretch | ss_hot | ≤ 3 ps | 1.056 (worst of several) | 1.944 (64.8 %) | 1.271 (worst of several) | 1.729 (57.6 %) | −0.2152 (−11.1 %) |
| jitter_stretch | ff_cold | ≤ 3 ps | 1.056 (worst of several) | 1.944 (64.8 %) | 1.089 (worst of several) | 1.911 (63.7 %) | −0.0332 (−1.7 %) |
| supply_ripple_stretch | tt | ≤ 30 ps | 9.653 (worst of several) | 20.35 (67.8 %) | 9.209 (worst of several) | 20.79 (69.3 %) | +0.4443 (2.2 %) |
| supply_ripple_stretch | ss_hot | ≤ 30 ps | 15.67 (worst of several) | 14.33 (47.8 %) | 16.87 (worst of several) | 13.13 (43.8 %) | −1.197 (−8.4 %) |
| supply_ripple_stretch | ff_cold | ≤ 30 ps | 8.95 (worst of several) | 21.05 (70.2 %) | 8.689 (worst of several) | 21.31 (71.0 %) | +0.2616 (1.2 %) |
| model_agreement | tt | ≤ 20 % | 3.29 | 16.71 (83.5 %) | 5.56 | 14.44 (72.2 %) | −2.27 (−13.6 %) |
| dco_push_stretch | tt | ≤ 0.25 /V | 0.0552 (worst of several) | 0.1948 (77.9 %) | 0.0532 (worst of several) | 0.1968 (78.7 %) | +0.002 (1.0 %) |
| dco_push_stretch | ss_hot | ≤ 0.25 /V | 0.1074 (worst of several) | 0.1426 (57.0 %) | 0.1121 (worst of several) | 0.1379 (55.2 %) | −0.0047 (−3.3 %) |
| dco_push_stretch | ff_cold | ≤ 0.25 /V | 0.0607 (worst of several) | 0.1893 (75.7 %) | 0.06 (worst of several) | 0.19 (76.0 %) | +0.0007 (0.4 %) |
<!-- generated by doc/gen_datasheet.py: margins (end) -->

## 10 Open rows

A row or part that is not yet met or not yet built stands in `signoff/pending`, from which this section is
generated. No release is cut while a binding row stands there.

<!-- generated by doc/gen_datasheet.py: open (begin) -->
The table below lists the rows that stand open, with their best figures and the reasons.

| Row | Best figure and reason |
|---|---|
| lock_corners | missed at ss_hot, wire = 1: resp_err_pct 23.15 against 20 % (offset 0.190 UI, divider counts right 16 of 16; the measured interval drifts from the model by -0.004 UI a cycle, a frequency error that the two-run form leaves at the close, review V14, not separated from the bias filters' start levels in the deck); locked at the other five points: tt 3.29 and 5.56 %, ss_hot, wire = 2 19.15 %, ff_cold 13.67 % (one rerun at a 3.0 ps step) and 18.46 % (clean-clone rehearsal of .ci/run on commit 61d5781, the filtered header; 12.76 % at ss_hot, wire = 1 on commit 47369d8, whose header had a 16x replica and 100 pF; doc/notes/lock-ss-hot-response.md) |
| tdc_inband | not measured in CI: the 1,024-cycle read costs about 1,300 M device evaluations a point at the bench's step setting (1.24 M a cycle at tt, 420 devices, plus the tighter read) against the architecture's 200 M; the cheapest setting tried (0.53 M a cycle) disagrees with a tighter one (doc/notes/tdc-step-agreement.md); CI reads 40 cycles (stage 1 counts every edge, error 0.41 to 0.71 step rms); outside CI one 256-cycle segment at tt ran over the bench's 28-minute time-out at 734 of 1,058 ns |
| tdc_slope | not measured in CI, as tdc_inband; the decode reads stage 1 alone (first order, about 20 dB/dec expected), because stage 2 does not measure stage 1's error: en2's width changes window to window by 0.64 (tt, wire = 1) and 0.84 (ss_hot, wire = 2) of minus stage 1's error with 9.9 and 22.8 ps rms left over, where the MASH needs 1 and well under a step (1.05 and 3.9 ps at ff_cold, wire = 1); C1 differs by the last edge's direction by 6.9, 13.8 and 4.3 ps (40-cycle reads, signoff sim at commit 2769ef8; doc/notes/tdc-second-order.md, tdc-residue.md) |
| flow_violations | not run in CI (logic_flow): 0 violations (router DRC, antenna, unrouted) in the flow's last run (signoff sim on commit 70041a1) |
| flow_power | not run in CI (logic_flow): 1.96 mW at the typical library, every net at 0.2 transitions a ckl period, in the flow's last run (commit 70041a1) |
| flow_slack_slow | unmet and not run in CI (logic_flow): -3.787 ns setup at the slow library with 5 % derate, routed (hold +0.049 ns; signoff sim on commit 70041a1); the half-period path from the converter word through k_hat*y and the PI products to the fine word, which no bit-exact change closes; three attempts recorded, the best netlist (no full-adder extraction) -2.635 ns after the floorplan's repair (doc/notes/flow-half-period.md) |
| flow_slack_fast | unmet and not run in CI (logic_flow): -0.663 ns setup at the fast library with 5 % derate, routed (hold +0.012 ns; signoff sim on commit 70041a1); the same half-period path; three attempts recorded, without full-adder extraction -0.219 ns after the floorplan's repair, not routed (doc/notes/flow-half-period.md) |

The table below lists the parts and design items that stand open.

| Item | Best figure and reason |
|---|---|
| lock_cost | over the architecture's budget at four of six points: 141.1 M at ff_cold, wire 1, whose transistor run stops on 'timestep too small' and runs again at a 3.0 ps step (doc/notes/lock-ff-cold-stop.md), 126.2 M at ff_cold, wire 2, 123.7 M and 120.3 M at tt against 120 M; 109.1 and 118.9 M at ss_hot (clean-clone rehearsal of .ci/run on commit 61d5781; the filtered header's 15 more devices in the DCO decks; doc/notes/lock-two-run.md) |
| tdc_cost | design failure, out of reach for this converter: 0.89 to 1.87 M device evaluations a cycle at the six points (1.23 M at tt, wire = 1; 0.89 M at ss_hot, wire = 2, signoff sim at commit 2769ef8) against the architecture's 0.2 M; the tried pseudo-differential ring (565 devices) took 1.83 and 1.31 M at those points (16-cycle scratch reads); long idle steps take 22 % off but stop at ff_cold, the cheapest setting tried (0.53 M) disagrees with a tighter one, and the active spans alone cost 0.3 to 0.4 M (doc/notes/tdc-step-agreement.md, tdc-full-run.md) |
| tdc_second_order | tried, not landed: the pseudo-differential stage 1 with a falling-edge detector on each true and complement phase gave C1 the same for both directions (45.6 to 46.1 ps, tt, nominal, scratch deck), but stage 2 still did not follow stage 1's error (slope 0.07 to 0.23 against 1) because the ring runs on after en1 falls (stop_spread_ps 4.54 at tt, wire = 1 and 8.53 at ss_hot, wire = 2 on the landed ring, against 2.5 and 4.2 for a ring that stops at once); with the enable devices next to the output it followed (0.77) but the step was 18.8 ps at ss_hot, wire = 2 against 15, and the landed ring with them stops at once (3.89 against 3.43, tt) but keeps its 8.4 ps direction term (doc/notes/tdc-second-order.md) |
| tdc_stage1_excess | design failure, open: stage-1 error 0.41 to 0.71 step rms in the 40-cycle reads at the six points against 0.41 for a uniform quantizer, and 0.67 step at a tighter step setting (16 cycles, tt): not separated from the step setting (doc/notes/tdc-step-agreement.md) |
| tdc_held_drift | design failure, open: ring 1's held phase moves 0.37 ps rms over the idle span at ss_hot, wire = 2 (40 cycles, draw4, signoff sim at commit 2769ef8) against the architecture's 0.1 ps; 0.11 to 0.40 ps at the six points (0.11 at ff_cold, wire = 1, commit 2769ef8; doc/notes/tdc-held-drift.md); 0.58 ps with the tried pseudo-differential ring (16 cycles; doc/notes/tdc-second-order.md) |
| div_cost | over the architecture's budget: div, divlat and divcnt together 89.9 M (ss_hot, wire 2) to 106.5 M (ff_cold, wire 1) device evaluations a point against 60 M (clean-clone rehearsal of .ci/run on commit 189ac2d; 119 to 147 M before this round); the ratio walk's 315 DCO periods at 1.1 x top, the two latency runs and div_cnt's 32 reference periods, the divider decks at 0.45 to 0.65 M a simulated nanosecond; a longer time step stops on 'timestep too small' (doc/notes/div-bench-cost.md, div-step-collapse.md) |
| dco_cost | over the architecture's 30 M at some points: dco 31.4 and 31.2 M at ff_cold, dnl 35.8 M at ss_hot and 30.6 M at tt, supply 31.2 and 31.0 M at ff_cold (clean-clone rehearsal of .ci/run on commit 61d5781; 24 to 29 M before): the header's bias filters added 15 devices to every DCO deck (100 to 115) and the filters' start levels about 0.5 M a deck setting (doc/notes/dco-bias-filter-decks.md) |
| logic_flow | not run in CI: the flow takes 59 minutes and 98 core-minutes on 2 cores for 26,086 cells, 34 minutes in the detailed router and about 25 before its passes (signoff sim of the bench on commit 70041a1, a loaded machine), against the 20 minutes in which it fits CI; no stock synthesis setting gives fewer cells and a lower placement density takes nothing off the router's time, so the logic's area comes first (sequencer 30 %, four products in the core, doc/notes/flow-size.md) |
| fine_quant_jitter | 0.28 to 0.36 ps over the six points against the jitter table's 0.3 ps (0.35 and 0.36 ps at ff_cold; model bench, clean-clone rehearsal of .ci/run on commit 61d5781; review R9): the fine word's rounding is shaped to first order at f_ref by error feedback, not dithered at a DCO-derived clock (doc/notes/model-fine-quantisation.md) |
| model_tdc_noise | partly measured: the converter's noise is its front's first stage (24.5 fs at tt); the ring's jitter over the window is not measured |
| layout_fault | shown caught outside CI, not listed while the flow bench stays outside CI (logic_flow): tests/faults/flow_route_one_pass.patch (the detailed router stopped after two passes) run to the end in a scratch clone of commit ae27745 (signoff sim signoff/conrill.toml flow): violations 313 against 0, flow_violations missed, power and slack within 2 ps and 0.1 uW of the clean run; 48 minutes and 84 core-minutes on 2 cores, the clean run 59 (doc/notes/flow-layout-fault.md) |
| crossings_dco_range | design failure, open: at the corner crossings (make crossings, wire = 1) the DCO's range leaves 4.0 to 6.0 GHz: fmax 3.68 GHz at ss_cold (SS, 0.665 V, -40 C, R and C x1.2), fmin 6.47 GHz at ff_hot_low and 5.63 GHz at ss_rc_fast; the header's reference current follows T/R, which the locked corners pair so that they cancel (doc/notes/crossings-run.md; run on the binary header before its redraw, not rerun) |
| crossings_supply_push | design failure, open: DCO push 0.61 to 0.70 /V at ss_rc_fast against the 0.37 /V row, and no band near the channel at ss_cold and ff_rc_slow (make crossings, wire = 1; doc/notes/crossings-run.md; run on the binary header before its redraw, not rerun) |
| crossings_dco_stop | open: the dco bench at ff_rc_slow stops on ngspice's time step at 33.6 ns (node xd.xhdr.enb) and gives no figure (make crossings; doc/notes/crossings-run.md; run on the binary header before its redraw, not rerun) |
| gdco_resolution | design failure, open: g_dco after lock read back within 1 % of the plant at seed 1 (worst +0.78 %), but 5 of 120 read-backs over plant seeds 1 to 40 exceed 1 % (worst +1.33 % at N = 20.5 + 2^-6); the K_DCO legs resolve one converter step in about 180 (doc/notes/sw-gdco-resolution.md); a strict expected failure in tests/test_bringup.py |
<!-- generated by doc/gen_datasheet.py: open (end) -->
