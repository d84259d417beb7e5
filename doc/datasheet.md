# Conrill fractional-N ADPLL datasheet

## 1 Description

Conrill is a fractional-N all-digital PLL that clocks a system on chip. It takes one 250 MHz reference and
delivers 4.0 to 6.0 GHz in 238 Hz steps into the root of a clock tree (0.5 pF). It is designed in ASAP7
FinFETs (predictive models, pre-layout) for 0.7 V ±5 % and −40 to 125 °C, next to cores that dump their
switching current into its supply.

The oscillator is a three-inverter ring fed through a binary-weighted PMOS current header, which sets the
fine frequency and isolates the ring from the supply. A five-bit switched-capacitor bank on the ring's nodes
selects one of 32 bands. A time-to-digital converter of gated ring oscillators measures the interval from
each reference edge to the divider's edge, and the loop's logic turns that interval into the fine word
through a proportional-integral filter. A MASH 1-1 modulator dithers the divider's ratio for the fractional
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
| DCO | `analog/dco_header.sp`, `dco_ring.sp`, `dco_bank.sp`, `dco_tap.sp` | current header with an 8-bit fine word, three-inverter ring, 5-bit band bank, tap buffer |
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
The tables of sections 4, 5 and 9 are generated by `doc/gen_datasheet.py` from the whole sign-off run of commit 4632cbf of 2026-12-21, verdict SIGNOFF FAIL, at the three corners and both wire loads. Those of sections 7, 8 and 10 are generated from `doc/registers.md`, `doc/plots/` and `signoff/pending` as they stand in this tree.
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
| dco_fmin | ≤ 4 GHz | 3.713 (ff_cold) | 3.706 (ff_cold) | 0.2874 (7.2 %) | transistors (schematic) | met |
| dco_fmax | ≥ 6 GHz | 6.268 (ss_hot) | 6.246 (ss_hot) | 0.2457 (4.1 %) | transistors (schematic) | met |
| dco_overlap | ≥ 20 % | 53.75 (ss_hot) | 54.51 (ss_hot) | 33.75 (168.8 %) | transistors (schematic) | met |
| tdc_inband | ≤ 1 ps | not measured | not measured | — | transistors | not measured, open (section 10) |
| tdc_slope | 30 to 50 dB/dec | not measured | not measured | — | transistors | not measured, open (section 10) |
| bandwidth | 5 to 15 MHz | 10.34 (ss_hot) | 10.34 (ff_cold) | 4.656 (31.0 %) | model (schematic) | met |
| peaking | ≤ 2.5 dB | 1.171 (ff_cold) | 1.171 (ff_cold) | 1.329 (53.2 %) | model (schematic) | met |
| lock_time | ≤ 3 us | 1.692 (tt) | 1.696 (ss_hot) | 1.304 (43.5 %) | model (schematic) | met |
| jitter | ≤ 4 ps | 2.69 (ff_cold) | 2.766 (ff_cold) | 1.234 (30.8 %) | model (schematic) | met |
| frac_spur | ≤ −35 dBc | −35.13 (ff_cold) | −36.36 (ff_cold) | 0.1251 (0.4 %) | model (schematic) | met |
| supply_ripple | ≤ 60 ps | 36.83 (ff_cold) | 36.89 (ff_cold) | 23.11 (38.5 %) | model (schematic) | met |
| power | ≤ 50 mW | 3.818 (tt) | 3.843 (tt) | 46.16 (92.3 %) | transistors, whole loop (schematic) | met |
| lock_tt | ≥ 1 flag | 1 (tt) | 1 (tt) | 0 (0.0 %) | transistors, whole loop (schematic) | met |
| lock_corners | ≥ 1 flag | not measured | not measured | — | transistors with a behavioural settling run | not measured, open (section 10) |
| logic_failures | ≤ 0 checks | 0 (tt, no wire load) | — | 0 (—) | logic on its cycle plant | met |
| logic_cases | ≥ 6 cases | 18 (tt, no wire load) | — | 12 (200.0 %) | logic on its cycle plant | met |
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
| behav_phi_rms | ≤ 0.15 UI | 0.0362 (tt, no wire load) | — | 0.1138 (75.9 %) | behavioural blocks with the logic | met |
| behav_band_step | ≥ 2 starts | 2 (tt, no wire load) | — | 0 (0.0 %) | behavioural blocks with the logic | met |
| behav_supply_step | ≥ 1 flag | 1 (tt, no wire load) | — | 0 (0.0 %) | behavioural blocks with the logic | met |
| behav_supply_up | ≥ 1 flag | 1 (tt, no wire load) | — | 0 (0.0 %) | behavioural blocks with the logic | met |
| behav_step_error | ≤ 20 % | 3.78 (tt, no wire load) | — | 16.22 (81.1 %) | behavioural blocks with the logic | met |
| tdc_settle | ≤ 1.4 ns | 0.8586 (ss_hot) | 0.9773 (ss_hot) | 0.4227 (30.2 %) | transistors (schematic) | met |
| div_errors | ≤ 0 periods | 0 (tt) | 0 (tt) | 0 (—) | transistors (schematic) | met |
| div_retime_margin | ≥ 25 % | 38.45 (ss_hot) | 37.49 (ss_hot) | 12.49 (50.0 %) | transistors (schematic) | met |
| div_power | ≤ 2 mW | 0.0437 (tt) | 0.0631 (tt) | 1.937 (96.8 %) | transistors (schematic) | met |
| div_cnt_err | ≤ 1 counts | 0 (tt) | 0 (tt) | 1 (100.0 %) | transistors (schematic) | met |
| div_latency | ≤ 0 edges | 0 (tt) | 0 (tt) | 0 (—) | transistors (schematic) | met |
| dco_push | ≤ 0.37 /V | 0.3603 (ff_cold) | 0.364 (ff_cold) | 0.006 (1.6 %) | transistors (schematic) | met |
| dco_lsb | ≤ 2 MHz | 1.783 (ff_cold) | 1.773 (ff_cold) | 0.2172 (10.9 %) | transistors (schematic) | met |
| dco_dnl | ≤ 1 LSB | 0.4806 (ff_cold) | 0.7273 (ff_cold) | 0.2727 (27.3 %) | transistors (schematic) | met |
| dco_dnl_mm | ≤ 1 LSB | 7.204 (ff_cold) | 7.47 (ff_cold) | −6.47 (−647.0 %) | transistors (schematic) | missed, open (section 10) |
| dco_tap_delay | ≤ 15 ps | 12.6 (ss_hot) | 13.14 (ss_hot) | 1.863 (12.4 %) | transistors (schematic) | met |
| dco_power | ≤ 5 mW | 1.855 (tt) | 1.856 (tt) | 3.144 (62.9 %) | transistors (schematic) | met |
| loop_cost | ≤ 250 M evaluations | 206.4 (tt) | 200.7 (tt) | 43.59 (17.4 %) | transistors, whole loop (schematic) | met |
| loop_phi_rms | ≤ 0.15 UI | 0.0348 (tt) | 0.0662 (tt) | 0.0838 (55.9 %) | transistors, whole loop (schematic) | met |
| flow_power | ≤ 3 mW | not measured | not measured | — | routed logic | not measured, open (section 10) |

The table below gives the stretch rows, which gate nothing.

| Row | Limit | Worst, wire = 1 | Worst, wire = 2 | Least margin | Source | Status |
|---|---|---|---|---|---|---|
| jitter_stretch | ≤ 3 ps | 2.69 (ff_cold) | 2.766 (ff_cold) | 0.2338 (7.8 %) | model (schematic) | met |
| supply_ripple_stretch | ≤ 30 ps | 36.83 (ff_cold) | 36.89 (ff_cold) | −6.886 (−23.0 %) | model (schematic) | missed |
| model_agreement | ≤ 20 % | 4.51 (tt) | 7.66 (tt) | 12.34 (61.7 %) | transistors, whole loop (schematic) | met |
| dco_push_stretch | ≤ 0.25 /V | 0.3603 (ff_cold) | 0.364 (ff_cold) | −0.114 (−45.6 %) | transistors (schematic) | missed |

The table below gives the sign-off's record for each row that has no value in this run. Where some of a row's runs gave no value, the sign-off keeps none of that row's values, so the row has no figure here even at the points that ran.

| Row | The sign-off's record |
|---|---|
| tdc_inband | 6 of 6 runs gave no value: at tt wire=1, no line 'inband_err_ps = number' was printed (only: draw, settle_ns, late_crossings, en_glitches, step_ps, err_rms_ps, stage1_step_ps, stage1_err_ps and 18 more) |
| tdc_slope | 6 of 6 runs gave no value: at tt wire=1, no line 'slope_db_per_dec = number' was printed (only: draw, settle_ns, late_crossings, en_glitches, step_ps, err_rms_ps, stage1_step_ps, stage1_err_ps and 18 more) |
| lock_corners | 1 of 6 runs gave no value: at ff_cold wire=1, the command of bench lock exited with 2: bench error: ngspice exited 1 on /work/ci-clone/build/signoff/conrill/spec/lock/ff_cold_wire_1/tran/tran.sp; see /work/ci-clone/build/signoff/conrill/spec/lock/ff_cold_wire_1/tran/tran.log |
| flow_violations | 1 of 1 runs gave no value: at tt, the command of bench flow exited with 1: flow: make finish failed (exit 2); log in /work/ci-clone/build/signoff/conrill/spec/flow/tt/flow/make_finish.log |
| flow_slack_slow | 1 of 1 runs gave no value: at tt, the command of bench flow exited with 1: flow: make finish failed (exit 2); log in /work/ci-clone/build/signoff/conrill/spec/flow/tt/flow/make_finish.log |
| flow_slack_fast | 1 of 1 runs gave no value: at tt, the command of bench flow exited with 1: flow: make finish failed (exit 2); log in /work/ci-clone/build/signoff/conrill/spec/flow/tt/flow/make_finish.log |
| flow_power | 1 of 1 runs gave no value: at tt, the command of bench flow exited with 1: flow: make finish failed (exit 2); log in /work/ci-clone/build/signoff/conrill/spec/flow/tt/flow/make_finish.log |
<!-- generated by doc/gen_datasheet.py: characteristics (end) -->

## 6 Start-up and bring-up

After reset the sequencer starts by itself on the reset channel (N = 23.75, 5.9375 GHz). The DCO starts at
mid fine code, and the band search counts the prescaler's output against the reference in windows that
lengthen as it narrows, ending on the band nearest mid-code. The fine word is then set by counting
(frequency lock). The converter runs in cal mode for one whole reference period to measure its step, which
gives k̂. The oscillator's gain is measured through the converter, with the loop held open for 16 cycles at
each of two fine codes, and sets g_dco. The divider is then released aligned to the reference, the MASH and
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
| 0x10 | KHAT | 15:0 | R | 0 | | k̂ in use, Q0.16 |
| 0x11 | GDCO | 15:0 | R | 4096 | | g_dco = K_DCO,nominal / K_DCO,measured, Q4.12 |
| 0x12 | TUNE | 4:0 BAND | R | 16 | | DCO band |
| | | 15:8 FINE | R | 128 | | DCO fine word |
| 0x13 | PHI | 31:0 | R | | | phase error, UI, Q.16, signed |
| 0x14 | INTEG | 31:0 | R | | | integrator, fine LSB, Q.16, signed |

The table below gives the sequencer's states as the STATE field reads them.

| Code | State | What runs |
|---|---|---|
| 0 | IDLE | waiting for a commit (only with the bring-up option of no start after reset) |
| 1 | BAND | band search on div_cnt: windows of 8, 8, 8, 16 and 16 cycles, then the two nearest bands at 32 |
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
| `plots/supply_ripple_tt.png` | output phase deviation against supply ripple frequency at tt, wire = 1 | `model/plots.py` from the model bench's measured parameters |
| `plots/logic_routed.png` | the logic after the kit's OpenROAD flow routes it | the logic's flow |

![DCO tuning curves, every band at fine codes 0 and 255](plots/dco_tuning.png)

![lock transient of the whole transistor loop at tt, wire = 1](plots/loop_lock_tt.png)

![output phase noise by source at tt, wire = 1](plots/phase_noise_tt.png)

![output phase deviation against supply ripple frequency at tt, wire = 1](plots/supply_ripple_tt.png)

![the logic after the kit's OpenROAD flow routes it](plots/logic_routed.png)
<!-- generated by doc/gen_datasheet.py: plots (end) -->

## 9 Margins at doubled wire loads

A drawn block lands near wire = 2, where every local net carries 0.30 fF and every net between blocks 2 fF.
The same figures, with the rows of no wire load and the rows not measured, are in `doc/margins.md`, which
`benches/margins.py` writes from the same run.

<!-- generated by doc/gen_datasheet.py: margins (begin) -->
The table below gives each row's margin at each corner at wire = 1 and wire = 2, and its movement. No margin falls by more than half. Rows with no wire load and rows not measured are in section 5.

| Row | Corner | Limit | Worst, wire = 1 | Margin, wire = 1 | Worst, wire = 2 | Margin, wire = 2 | Movement |
|---|---|---|---|---|---|---|---|
| dco_fmin | tt | ≤ 4 GHz | 3.206 | 0.7936 (19.8 %) | 3.202 | 0.798 (20.0 %) | +0.0044 (0.6 %) |
| dco_fmin | ss_hot | ≤ 4 GHz | 3.03 | 0.9703 (24.3 %) | 3.026 | 0.9738 (24.3 %) | +0.0035 (0.4 %) |
| dco_fmin | ff_cold | ≤ 4 GHz | 3.713 | 0.2874 (7.2 %) | 3.706 | 0.294 (7.4 %) | +0.0066 (2.3 %) |
| dco_fmax | tt | ≥ 6 GHz | 6.542 | 0.5416 (9.0 %) | 6.514 | 0.5136 (8.6 %) | −0.028 (−5.2 %) |
| dco_fmax | ss_hot | ≥ 6 GHz | 6.268 | 0.2683 (4.5 %) | 6.246 | 0.2457 (4.1 %) | −0.0226 (−8.4 %) |
| dco_fmax | ff_cold | ≥ 6 GHz | 7.289 | 1.289 (21.5 %) | 7.255 | 1.255 (20.9 %) | −0.0341 (−2.6 %) |
| dco_overlap | tt | ≥ 20 % | 60.88 (worst of several) | 40.88 (204.4 %) | 61.25 (worst of several) | 41.25 (206.2 %) | +0.37 (0.9 %) |
| dco_overlap | ss_hot | ≥ 20 % | 53.75 (worst of several) | 33.75 (168.8 %) | 54.51 (worst of several) | 34.51 (172.5 %) | +0.76 (2.3 %) |
| dco_overlap | ff_cold | ≥ 20 % | 68.96 (worst of several) | 48.96 (244.8 %) | 68.29 (worst of several) | 48.29 (241.5 %) | −0.67 (−1.4 %) |
| bandwidth | tt | 5 to 15 MHz | 10.34 (worst of several) | 4.657 (31.0 %) | 10.34 (worst of several) | 4.659 (31.1 %) | +0.002 (0.0 %) |
| bandwidth | ss_hot | 5 to 15 MHz | 10.34 (worst of several) | 4.656 (31.0 %) | 10.34 (worst of several) | 4.657 (31.0 %) | +0.0012 (0.0 %) |
| bandwidth | ff_cold | 5 to 15 MHz | 10.34 (worst of several) | 4.659 (31.1 %) | 10.34 (worst of several) | 4.656 (31.0 %) | −0.0026 (−0.1 %) |
| peaking | tt | ≤ 2.5 dB | 1.169 (worst of several) | 1.331 (53.2 %) | 1.17 (worst of several) | 1.33 (53.2 %) | −0.0009 (−0.1 %) |
| peaking | ss_hot | ≤ 2.5 dB | 1.17 (worst of several) | 1.33 (53.2 %) | 1.171 (worst of several) | 1.329 (53.2 %) | −0.0007 (−0.1 %) |
| peaking | ff_cold | ≤ 2.5 dB | 1.171 (worst of several) | 1.329 (53.2 %) | 1.171 (worst of several) | 1.329 (53.2 %) | +0.0002 (0.0 %) |
| lock_time | tt | ≤ 3 us | 1.692 (worst of several) | 1.308 (43.6 %) | 1.692 (worst of several) | 1.308 (43.6 %) | 0 (0.0 %) |
| lock_time | ss_hot | ≤ 3 us | 1.692 (worst of several) | 1.308 (43.6 %) | 1.696 (worst of several) | 1.304 (43.5 %) | −0.004 (−0.3 %) |
| lock_time | ff_cold | ≤ 3 us | 1.692 (worst of several) | 1.308 (43.6 %) | 1.692 (worst of several) | 1.308 (43.6 %) | 0 (0.0 %) |
| jitter | tt | ≤ 4 ps | 2.095 (worst of several) | 1.905 (47.6 %) | 2.127 (worst of several) | 1.873 (46.8 %) | −0.0319 (−1.7 %) |
| jitter | ss_hot | ≤ 4 ps | 1.811 (worst of several) | 2.189 (54.7 %) | 1.888 (worst of several) | 2.112 (52.8 %) | −0.0763 (−3.5 %) |
| jitter | ff_cold | ≤ 4 ps | 2.69 (worst of several) | 1.31 (32.8 %) | 2.766 (worst of several) | 1.234 (30.8 %) | −0.0762 (−5.8 %) |
| frac_spur | tt | ≤ −35 dBc | −40.73 (worst of several) | 5.728 (16.4 %) | −47.56 (worst of several) | 12.56 (35.9 %) | +6.831 (119.3 %) |
| frac_spur | ss_hot | ≤ −35 dBc | −35.73 (worst of several) | 0.7282 (2.1 %) | −38.74 (worst of several) | 3.744 (10.7 %) | +3.015 (414.1 %) |
| frac_spur | ff_cold | ≤ −35 dBc | −35.13 (worst of several) | 0.1251 (0.4 %) | −36.36 (worst of several) | 1.356 (3.9 %) | +1.231 (983.8 %) |
| supply_ripple | tt | ≤ 60 ps | 35.7 (worst of several) | 24.3 (40.5 %) | 35.27 (worst of several) | 24.73 (41.2 %) | +0.4304 (1.8 %) |
| supply_ripple | ss_hot | ≤ 60 ps | 34.29 (worst of several) | 25.71 (42.8 %) | 35.43 (worst of several) | 24.57 (41.0 %) | −1.132 (−4.4 %) |
| supply_ripple | ff_cold | ≤ 60 ps | 36.83 (worst of several) | 23.17 (38.6 %) | 36.89 (worst of several) | 23.11 (38.5 %) | −0.0517 (−0.2 %) |
| power | tt | ≤ 50 mW | 3.818 | 46.18 (92.4 %) | 3.843 | 46.16 (92.3 %) | −0.025 (−0.1 %) |
| lock_tt | tt | ≥ 1 flag | 1 | 0 (0.0 %) | 1 | 0 (0.0 %) | 0 |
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
| div_retime_margin | tt | ≥ 25 % | 40.64 | 15.64 (62.6 %) | 39.79 | 14.79 (59.2 %) | −0.85 (−5.4 %) |
| div_retime_margin | ss_hot | ≥ 25 % | 38.45 | 13.45 (53.8 %) | 37.49 | 12.49 (50.0 %) | −0.96 (−7.1 %) |
| div_retime_margin | ff_cold | ≥ 25 % | 41.65 | 16.65 (66.6 %) | 40.94 | 15.94 (63.8 %) | −0.71 (−4.3 %) |
| div_power | tt | ≤ 2 mW | 0.0437 | 1.956 (97.8 %) | 0.0631 | 1.937 (96.8 %) | −0.0194 (−1.0 %) |
| div_cnt_err | tt | ≤ 1 counts | 0 | 1 (100.0 %) | 0 | 1 (100.0 %) | 0 (0.0 %) |
| div_cnt_err | ss_hot | ≤ 1 counts | 0 | 1 (100.0 %) | 0 | 1 (100.0 %) | 0 (0.0 %) |
| div_cnt_err | ff_cold | ≤ 1 counts | 0 | 1 (100.0 %) | 0 | 1 (100.0 %) | 0 (0.0 %) |
| div_latency | tt | ≤ 0 edges | 0 | 0 (—) | 0 | 0 (—) | 0 |
| div_latency | ss_hot | ≤ 0 edges | 0 | 0 (—) | 0 | 0 (—) | 0 |
| div_latency | ff_cold | ≤ 0 edges | 0 | 0 (—) | 0 | 0 (—) | 0 |
| dco_push | tt | ≤ 0.37 /V | 0.2991 (worst of several) | 0.0709 (19.2 %) | 0.3024 (worst of several) | 0.0676 (18.3 %) | −0.0033 (−4.7 %) |
| dco_push | ss_hot | ≤ 0.37 /V | 0.3116 (worst of several) | 0.0584 (15.8 %) | 0.311 (worst of several) | 0.059 (15.9 %) | +0.0006 (1.0 %) |
| dco_push | ff_cold | ≤ 0.37 /V | 0.3603 (worst of several) | 0.0097 (2.6 %) | 0.364 (worst of several) | 0.006 (1.6 %) | −0.0037 (−38.1 %) |
| dco_lsb | tt | ≤ 2 MHz | 1.664 | 0.3357 (16.8 %) | 1.659 | 0.341 (17.0 %) | +0.0053 (1.6 %) |
| dco_lsb | ss_hot | ≤ 2 MHz | 1.433 | 0.5674 (28.4 %) | 1.427 | 0.5734 (28.7 %) | +0.006 (1.1 %) |
| dco_lsb | ff_cold | ≤ 2 MHz | 1.783 | 0.2172 (10.9 %) | 1.773 | 0.2272 (11.4 %) | +0.01 (4.6 %) |
| dco_dnl | tt | ≤ 1 LSB | 0.3607 | 0.6393 (63.9 %) | 0.2925 | 0.7075 (70.8 %) | +0.0682 (10.7 %) |
| dco_dnl | ss_hot | ≤ 1 LSB | 0.2789 | 0.7211 (72.1 %) | 0.2382 | 0.7618 (76.2 %) | +0.0407 (5.6 %) |
| dco_dnl | ff_cold | ≤ 1 LSB | 0.4806 | 0.5194 (51.9 %) | 0.7273 | 0.2727 (27.3 %) | −0.2467 (−47.5 %) |
| dco_dnl_mm | tt | ≤ 1 LSB | 2.974 (worst of several) | −1.974 (−197.4 %) | 3.112 (worst of several) | −2.112 (−211.2 %) | −0.1384 (−7.0 %) |
| dco_dnl_mm | ss_hot | ≤ 1 LSB | 2.618 (worst of several) | −1.618 (−161.8 %) | 1.196 (worst of several) | −0.1964 (−19.6 %) | +1.421 (87.9 %) |
| dco_dnl_mm | ff_cold | ≤ 1 LSB | 7.204 (worst of several) | −6.204 (−620.4 %) | 7.47 (worst of several) | −6.47 (−647.0 %) | −0.2666 (−4.3 %) |
| dco_tap_delay | tt | ≤ 15 ps | 8.949 | 6.051 (40.3 %) | 9.39 | 5.61 (37.4 %) | −0.441 (−7.3 %) |
| dco_tap_delay | ss_hot | ≤ 15 ps | 12.6 | 2.402 (16.0 %) | 13.14 | 1.863 (12.4 %) | −0.539 (−22.4 %) |
| dco_tap_delay | ff_cold | ≤ 15 ps | 5.474 | 9.526 (63.5 %) | 5.9 | 9.1 (60.7 %) | −0.426 (−4.5 %) |
| dco_power | tt | ≤ 5 mW | 1.855 | 3.145 (62.9 %) | 1.856 | 3.144 (62.9 %) | −0.0014 (−0.0 %) |
| loop_cost | tt | ≤ 250 M evaluations | 206.4 | 43.59 (17.4 %) | 200.7 | 49.34 (19.7 %) | +5.757 (13.2 %) |
| loop_phi_rms | tt | ≤ 0.15 UI | 0.0348 | 0.1152 (76.8 %) | 0.0662 | 0.0838 (55.9 %) | −0.0314 (−27.3 %) |

The table below gives the stretch rows in the same form.

| Row | Corner | Limit | Worst, wire = 1 | Margin, wire = 1 | Worst, wire = 2 | Margin, wire = 2 | Movement |
|---|---|---|---|---|---|---|---|
| jitter_stretch | tt | ≤ 3 ps | 2.095 (worst of several) | 0.9046 (30.2 %) | 2.127 (worst of several) | 0.8727 (29.1 %) | −0.0319 (−3.5 %) |
| jitter_stretch | ss_hot | ≤ 3 ps | 1.811 (worst of several) | 1.189 (39.6 %) | 1.888 (worst of several) | 1.112 (37.1 %) | −0.0763 (−6.4 %) |
| jitter_stretch | ff_cold | ≤ 3 ps | 2.69 (worst of several) | 0.31 (10.3 %) | 2.766 (worst of several) | 0.2338 (7.8 %) | −0.0762 (−24.6 %) |
| supply_ripple_stretch | tt | ≤ 30 ps | 35.7 (worst of several) | −5.698 (−19.0 %) | 35.27 (worst of several) | −5.268 (−17.6 %) | +0.4304 (7.6 %) |
| supply_ripple_stretch | ss_hot | ≤ 30 ps | 34.29 (worst of several) | −4.294 (−14.3 %) | 35.43 (worst of several) | −5.426 (−18.1 %) | −1.132 (−26.4 %) |
| supply_ripple_stretch | ff_cold | ≤ 30 ps | 36.83 (worst of several) | −6.835 (−22.8 %) | 36.89 (worst of several) | −6.886 (−23.0 %) | −0.0517 (−0.8 %) |
| model_agreement | tt | ≤ 20 % | 4.51 | 15.49 (77.5 %) | 7.66 | 12.34 (61.7 %) | −3.15 (−20.3 %) |
| dco_push_stretch | tt | ≤ 0.25 /V | 0.2991 (worst of several) | −0.0491 (−19.6 %) | 0.3024 (worst of several) | −0.0524 (−21.0 %) | −0.0033 (−6.7 %) |
| dco_push_stretch | ss_hot | ≤ 0.25 /V | 0.3116 (worst of several) | −0.0616 (−24.6 %) | 0.311 (worst of several) | −0.061 (−24.4 %) | +0.0006 (1.0 %) |
| dco_push_stretch | ff_cold | ≤ 0.25 /V | 0.3603 (worst of several) | −0.1103 (−44.1 %) | 0.364 (worst of several) | −0.114 (−45.6 %) | −0.0037 (−3.4 %) |
<!-- generated by doc/gen_datasheet.py: margins (end) -->

## 10 Open rows

A row or part that is not yet met or not yet built stands in `signoff/pending`, from which this section is
generated. No release is cut while a binding row stands there.

<!-- generated by doc/gen_datasheet.py: open (begin) -->
The table below lists the rows that stand open, with their best figures and the reasons.

| Row | Best figure and reason |
|---|---|
| dco_dnl_mm | unmet: 1.15 to 2.97 LSB at tt, wire = 1 (draws 101 to 103) and 2.30 to 7.47 LSB at ff_cold, wire = 2 (draws 601 to 603); 16 of 20 draws miss at tt, wire = 2 (make mismatch, best 0.34 LSB); the carry into bit 7 of the binary header cells is 2.9 LSB rms (review R9; doc/notes/dco-dnl-mismatch.md) |
| lock_corners | missed at ss_hot: resp_err_pct 37.9 (wire 1, offset 0.242 UI) and 36.6 (wire 2, offset 0.290 UI) against 20 %, divider counts right 16 of 16; no figure at ff_cold, wire = 1 (the transistor run stops on 'timestep too small' before the MMD's release, cause not yet found); locked at tt (4.5 and 7.7 %) and ff_cold, wire = 2 (13.0 %) (clean-clone rehearsal of .ci/run on commit 4632cbf; the converter offset from three open words scatters at ss_hot's 15.6 ps step: doc/notes/lock-ss-hot-response.md) |
| tdc_inband | not measured in CI: the 1,024-cycle read costs about 1,300 M device evaluations a point at the bench's step setting (1.24 M a cycle at tt, 420 devices, plus the tighter read) against the architecture's 200 M; the cheapest setting tried (0.53 M a cycle) disagrees with a tighter one (doc/notes/tdc-step-agreement.md); CI reads 40 cycles (stage 1 counts every edge, error 0.41 to 0.71 step rms); outside CI one 256-cycle segment at tt ran over the bench's 28-minute time-out at 734 of 1,058 ns |
| tdc_slope | not measured in CI, as tdc_inband; the decode reads stage 1 alone (first order, about 20 dB/dec expected), because the residue path adds error: C1 differs by the last edge's direction by 4.5 to 15.3 ps where 1 ps is needed, and en2's width follows the true residue within 3.0 to 14.6 ps rms (40-cycle reads at the six points; doc/notes/tdc-residue.md) |
| flow_violations | not run in CI (logic_flow): 0 violations (router DRC, antenna, unrouted) in the flow's last run (signoff sim on commit 8894b62) |
| flow_power | not run in CI (logic_flow): 1.90 mW at the typical library, every net at 0.2 transitions a ckl period, in the flow's last run (commit 8894b62) |
| flow_slack_slow | unmet and not run in CI (logic_flow): -3.938 ns setup at the slow library with 5 % derate, routed (hold +0.047 ns); the half-period path from the converter word through k_hat*y and the PI products to the fine word, which no bit-exact change closes (doc/notes/flow-half-period.md) |
| flow_slack_fast | unmet and not run in CI (logic_flow): -0.734 ns setup at the fast library with 5 % derate, routed (hold +0.012 ns); the same half-period path (doc/notes/flow-half-period.md) |

The table below lists the parts and design items that stand open.

| Item | Best figure and reason |
|---|---|
| dnl_cost | over the architecture's budget: the dnl bench takes 44.1 (ff_cold, wire = 2) to 49.2 (tt, wire = 1) M device evaluations a point for three draws at 126 steps a period, against the 30 M the architecture gives the dco bench (doc/notes/dco-dnl-timestep.md) |
| lock_cost | over the architecture's budget: the lock bench takes 125.1 (tt, wire 1), 121.2 (tt, wire 2) and 126.7 M (ff_cold, wire 2) device evaluations against 120 M (110.1 to 119.9 M at ss_hot; rehearsal of commit 4632cbf; doc/notes/lock-two-run.md) |
| tdc_cost | design failure, out of reach for this converter: 0.89 to 1.87 M device evaluations a cycle at the six points (1.23 M at tt, wire = 1) against the architecture's 0.2 M; long idle steps take 22 % off but stop at ff_cold, the cheapest setting tried (0.53 M) disagrees with a tighter one, and the active spans alone cost 0.3 to 0.4 M (doc/notes/tdc-step-agreement.md, tdc-full-run.md) |
| tdc_second_order | not built: last-edge detection with one path for both directions (pseudo-differential stage-1 ring with XOR edge detection, or the cal-mode parity correction; reviews L3, P4); the bench now prints C1 by direction: 4.5 to 15.3 ps at the six points (tt, wire = 1: 6.9; ss_hot, wire = 2: 15.3) against 1 ps (doc/notes/tdc-residue.md) |
| tdc_stage1_excess | design failure, open: stage-1 error 0.41 to 0.71 step rms in the 40-cycle reads at the six points against 0.41 for a uniform quantizer, and 0.67 step at a tighter step setting (16 cycles, tt): not separated from the step setting (doc/notes/tdc-step-agreement.md) |
| tdc_held_drift | design failure, open: ring 1's held phase moves 0.40 ps rms over the idle span at ss_hot, wire = 2 (40 cycles, draw4) against the architecture's 0.1 ps; 0.13 to 0.40 ps at the six points (doc/notes/tdc-held-drift.md) |
| div_cost | over the architecture's budget: div, divlat and divcnt together 119.0 M (ss_hot, wire 2), 133.0 M (tt, wire 1) and 147.1 M (ff_cold, wire 1) device evaluations against 60 M; the ratio walk and the two latency runs need about 200 ns of the 376-device divider at 0.4 to 0.7 M a nanosecond (doc/notes/div-bench-cost.md) |
| logic_flow | not run in CI: the flow (make flow) takes about 54 minutes on 2 cores for 25,508 cells (signoff sim of the bench on commit 8894b62, a loaded machine; 36 minutes in the detailed router), which would bring CI near its 120-minute limit; the logic's area comes first (sequencer 30 %, four products in the core, doc/notes/flow-size.md) |
| dco_phase_noise | design failure, open: -77.0 dBc/Hz at 1 MHz from 5.99 GHz (model bench estimate, tt, wire 1) against the architecture's -86; flicker of the header's bias reference (doc/notes/model-measure-dco-flicker.md) |
| fine_quant_jitter | 0.63 to 0.68 ps against the jitter table's 0.3 ps (review R9; model bench at tt and ff_cold, wire = 1, commit 90c764c): the fine word is not dithered (doc/notes/model-fine-quantisation.md) |
| model_tdc_noise | partly measured: the converter's noise is its front's first stage (24.5 fs at tt); the ring's jitter over the window is not measured |
| loop_tighter_step | open: the loop's figures at a tighter step setting were compared over the first nine captures only, on the first-cut logic (doc/notes/loop-cost.md) |
| layout_fault | not yet shown caught: tests/faults/flow_route_one_pass.patch (the detailed router's passes cut) is written but not listed as a [[fault]]; its run from the unpatched global route was stopped before the end, after the router's first pass had left 4,518 violations and its second had begun |
| fault_model_row | open: the circuit fault (dco_cascode_gate_vv) is caught in CI by dco_push, not by the model row supply_ripple, whose bench rerun at six points would add about half an hour to CI; outside signoff its push read 0.815 to 1.006 /V against 0.234 to 0.283 (tt, wire 1, benches/model_measure.py), about 100 ps of deviation by the architecture's formula against the row's 60 ps |
| gdco_resolution | design failure, open: g_dco after lock read back within 1 % of the plant at seed 1 (worst +0.78 %), but 5 of 120 read-backs over plant seeds 1 to 40 exceed 1 % (worst +1.33 % at N = 20.5 + 2^-6); the K_DCO legs resolve one converter step in about 180 (doc/notes/sw-gdco-resolution.md); a strict expected failure in tests/test_bringup.py |
| crossings_dco_range | design failure, open: at the corner crossings (make crossings, wire = 1) the DCO's range leaves 4.0 to 6.0 GHz: fmax 3.68 GHz at ss_cold (SS, 0.665 V, -40 C, R and C x1.2), fmin 6.47 GHz at ff_hot_low and 5.63 GHz at ss_rc_fast; the header's reference current follows T/R, which the locked corners pair so that they cancel (doc/notes/crossings-run.md) |
| crossings_supply_push | design failure, open: DCO push 0.61 to 0.70 /V at ss_rc_fast against the 0.37 /V row, and no band near the channel at ss_cold and ff_rc_slow (make crossings, wire = 1; doc/notes/crossings-run.md) |
| crossings_dco_stop | open: the dco bench at ff_rc_slow stops on ngspice's time step at 33.6 ns (node xd.xhdr.enb) and gives no figure (make crossings; doc/notes/crossings-run.md) |
<!-- generated by doc/gen_datasheet.py: open (end) -->
