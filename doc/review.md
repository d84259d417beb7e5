# Conrill review table

Each finding of the design review of the plan (R1 to R13) and each case of the second review of the plan,
with the test or run that shows it and whether it stands yet. "Stands" means the named test or row is in
the project and was run; figures are in the README's results table and the sign-off report. A part that is
not built yet is on `signoff/pending`.

## Design review of the plan (R1 to R13)

| finding | what the project has | test or run | stands |
|---|---|---|---|
| R1 one-sided converter, unaligned close | `tdc_front` records which edge came first (`sgn`; an early divider reads negative); `div_mmd` holds the MMD and releases it on the DCO edges after ref; the fine word and integrator saturate (`conrill_pi`); the integrator is held while the converter saturates and, during the first pull-in only, while \|φ\| > 0.5 UI (note logic-integrator-freeze) | `loop_behav` rows `behav_phases_locked` (16 initial phases) and `behav_band_step` (±60 MHz starts), behavioural blocks with the RTL; `loop` bench: the transistor loop from a random initial phase (row `locked`, tt) | partly: the transistor loop locks at tt with wire = 1, not with wire = 2 (pending `conrill:spec:locked`); starts at every corner (model and transistors) wait for the model (pending `model`) |
| R2 band search cannot count the divider on ckl | `div_cnt`: transistor ripple counter of ckp, gated by a ref-retimed `cnt_en`, read on ckl | `div` bench `cnt_err` (windows of 8, 16, 32 reference cycles at a known frequency), row `div_cnt_err`, every corner and wire load | yes (the counter); the band search that reads it is pending |
| R3 band search ends on an unreachable band | not built | band-search run over the channel set at every corner | no: pending `band_search` |
| R4 lock threshold inside the shaped noise | `conrill_lock` judges the 16-cycle mean of φ; lock after 32 cycles below 0.1 UI | `loop_behav` rows (lock on all 16 starts, φ rms after lock); lock-time row at every corner and the 10⁴-cycle cocotb case wait for the model | partly: pending `model`, `cocotb` |
| R5 k̂ preset, excitation, divergence | cal mode in `tdc_front` (stage 1 over one whole reference period); k̂ held in a register (`k_hat` preset from the converter step at tt) | cocotb cases at N = 16.0, 23.75, 24.0 | no: pending `lms`, `cocotb` |
| R6 DCO gain spread | the loop bench measures K_DCO at its operating point and sets Kp, Ki from it (`benches/behav/loop_lz.py`); the RTL's g_dco normalisation is not built | bandwidth and peaking rows over the channel set (model) | no: pending `model`, `g_dco` |
| R7 latency missing from L(z) | L(z) with the 0.9-cycle fine-word latency (doc/notes/logic-loop-gains.md); ε_acc subtracted two cycles late | `loop_behav` row `behav_step_error` (φ against L(z) for a 2 UI step); the model's phase step against the transistors (stretch row `model_agreement`) | partly: pending `model` |
| R8 header cannot isolate the ring | header of saturated PMOS current-source cells, 2× minimum length, gate from a vdd-referenced replica decoupled to vdd | `supply` bench: S at 1, 10, 30, 100 MHz of ripple, row `dco_push` (≤ 0.37 /V) at every corner and wire load | yes (figures in the results table) |
| R9 fine LSB | binary current cells with stacked fins for the small bits | `dco` bench `lsb_mhz`, `dnl_lsb` at the codes the loop toggles, rows `dco_lsb` and `dco_dnl`, every corner (nominal devices; mismatch draws pending `dco_dnl_mismatch`) | partly: LSB 1.78 MHz and DNL 0.73 LSB worst, nominal devices |
| R10 temperature tracking, relock sprays the clock tree | `out_buf` enable retimed on the DCO clock, low until lock (`out_en` = lock) | `bufs` row `out_runt` (enable and disable at random phases), every corner; the temperature ramp waits for the model | partly: pending `model`, `lock_loss` |
| R11 simulation budget | budgets counted in device evaluations; the loop run starts from the measured band, fine word and integrator | every bench prints `devices`, `newton_iters`, `device_evals_m`; costs in doc/notes/sim-cost.md; `.ci/run` time in the closing note | yes |
| R12 timing windows | converter words settle ≤ 1.4 ns after ref; retiming first on ckp, then on the DCO edge | `tdc` row `tdc_settle`; `div` row `div_retime_margin` (≥ 25 % of T_DCO), every corner | partly: the retiming margin holds (36.5 % worst); the converter settles in 1.58 ns at ss_hot with wire = 2 (pending `conrill:spec:tdc_settle`) |
| R13 jitter table | — | jitter row with phase noise by source (model) | no: pending `model` |

## Second review of the plan (cases read from the plan; each run as named)

1. **Freezing the integrator above 0.5 UI turns a recoverable supply step into loss of lock.** The case
   held: with the integrator frozen while |φ| > 0.5 UI, the behavioural loop after a −1.1 % DCO step
   (0.695 to 0.665 V at 0.37 /V) settled near ±1.6 UI and never came back (a scratch copy of the RTL;
   doc/notes/logic-supply-step.md). Fixed in `conrill_core`: the integrator is held only while the
   converter saturates and during the first pull-in; the LMS (not built yet) is to freeze on |φ| > 0.5 UI.
   Rows `behav_supply_step` and `behav_supply_up` (loop_behav bench) keep the case.
2. **Programming a channel starts no band search and leaves the old lock flag set.** The register block and
   sequencer are not built yet. Rule for them: a commit write loads N_int and the fraction together, clears
   lock and out_en at once and restarts the sequence from the band search; the automatic start from reset
   stays. On the pending list as `review2_channel_commit`.
3. **The spur row models the converter as step plus noise.** The model is not built yet. Rule for it: the
   converter bench measures the error against interval over 150 to 650 ps for each mismatch draw and
   corner, and the model applies that curve when it computes the spur row. On the pending list as
   `review2_spur_nonlinearity`.
