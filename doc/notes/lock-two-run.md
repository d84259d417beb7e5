# Lock on transistors in the two-run form

The whole transistor loop from preset codes to a held lock flag costs 400 to 550 M device evaluations
and 65 to 72 minutes a wire load (doc/notes/loop-cost.md), over the 30 minutes a run that the
specification allows before the two-run form may serve. The `lock` bench (every corner and wire load)
and the `loop` bench (tt) therefore run the two-run form, one implementation in `benches/lib/tworun.py`.
Both print `form = 2`.

## 1 Fit

The bench measures at its own corner and wire load what the behavioural blocks need. The first is the
converter's step in cal mode (ref_buf and the converter, eight reference periods: three held readings).
The second is the DCO: bands 16 to 31 at fine code 128, then, at the band nearest 5.9375 GHz, the start
code held from power-up and timed at 40 ns, and the code 16 above it timed 8 ns after its step
(doc/notes/lock-dco-fit.md). The behavioural DCO takes the line through those two codes, which are the
codes the closed cycles visit. The
behavioural converter takes the fitted step (`+tdcstep`). The divider delay is not fitted: the
behavioural divider's edge carries no delay, and the transistor run sets its phase from the converter's
reading instead (section 3), which a separate DCO and divider deck would have cost about 15 M
evaluations to replace.

## 2 Settling run

The behavioural loop (`benches/behav`, the RTL through d_cosim) starts as the transistor loop would: the
preset band, fine word and integrator at the fitted code, k_hat from the cal step, Kp and Ki from the
fitted K_DCO (`benches/behav/loop_lz.py`). It runs 0.7 us, past the lock flag. The d_cosim wrapper logs
the core's state on every ckl rising edge (`+logstate`): band, fine word, integrator, the LMS
accumulator and its clamp centre, g_dco, the MASH accumulators and ratio, the eps_acc pipeline and the
lock detector's window and counters. The last line, with the flag high, is the settled state. The bench
also prints the DCO's phase against ref there, from the behavioural converter's last interval.

## 3 Transistor run

`analog/conrill_analog.sp` runs with the logic loaded from that line (`+loadstate`, bench-side code in
`benches/cosim/conrill_cosim.sv` only). The static part is deposited when reset is released at 0.2 ns,
so the DCO starts at the settled band and fine word. The MASH state and ratio pipeline are deposited
before the MMD's release on the third ckl rising edge. The loop then stays open for seven reference
cycles. On the seventh ckl edge the wrapper reads the mean phase of the last two words and moves the
DCO to the target of 0.3 UI with a one-cycle ratio offset (whole UI) and a one-cycle fine-word offset
(the rest, through the fitted K_DCO). The loop closes on the tenth edge in TRACK, with the settled
integrator, LMS and lock detector, and runs ten closed cycles (the loop bench runs 16 more for its power
window).

The settled phase cannot be carried over directly, because the MMD's release re-aligns the divider to
the first DCO edge after ref. The open cycles give the converter a valid history and give the bench the
offset S; with the closed cycles they give the offset c between the logic's phase and the phase from
the measured interval.

## 4 Judgement

Every interval between divider edges from the release on must hold exactly the ratio that the logic sent
for it (`count_errors`). The converter's offset c is the mean of phi - psi over every word from the first
after the ratio step to the last closed one (13 words): phi and psi move together, open or closed. The
bench prints the words' scatter (`tdc_offset_rms_ui`) and the mean's standard error (`tdc_offset_se_ui`),
against the 0.06 UI that 20 % of a 0.3 UI offset allows. The physical phase psi_k, from the measured ref
to div_rt interval, must follow L(z)'s response to S with the gains and the latency measured in the run,
within 20 % of S (`resp_err_pct`), and S must lie within 0.15 to 0.5 UI. The known-answer tests are in
`tests/test_lock_bench.py`: an open loop reads 91 % off the model, twice or half the loop gain 42 % and
33 %.

## 5 Results

The table below lists each run, `signoff sim signoff/conrill.toml BENCH --corner C --at wire=W`, with the
commit it ran on (791dc13 and 5c5eb14 set the phase in one step from a two-word mean, d90e06d in two
steps, doc/notes/lock-phase-set-gain.md; from 8c1bf84 on, c over every word and the DCO fit of
doc/notes/lock-dco-fit.md, the start code timed at 32 ns, and from de9b418 at 40 ns; the rerun after
'timestep too small' works from 3e70cca on, doc/notes/lock-ff-cold-stop.md). Wall times are from a
machine shared with other simulations.

| Bench | Corner | Wire | Commit | locked | S (UI) | resp_err_pct | Count errors | M evaluations | Wall time |
|---|---|---|---|---|---|---|---|---|---|
| lock | tt | 1 | 791dc13 | 1 | 0.348 | 3.84 | 0 of 16 | 124.8 | 23 min |
| lock | tt | 1 | d90e06d | 1 | 0.303 | 4.85 | 0 of 16 | 124.6 | 18 min |
| lock | ss_hot | 2 | 791dc13 | 0 | 0.087 | 188 | 0 of 16 | 110.1 | 20 min |
| lock | ss_hot | 2 | d90e06d | 0 | 0.205 | 110 | 0 of 16 | 110.1 | 16 min |
| lock | ff_cold | 1 | f90f4bd | no figure | | | | not printed (transistor run 13.5 M to its stop) | about 18 min |
| lock | ss_hot | 1 | 8c1bf84 | 0 | 0.264 | 21.27 | 0 of 16 | 114.6 | 18 min |
| lock | ff_cold | 1 | 3e70cca | 1 | 0.330 | 13.37 | 0 of 16 | 144.2 (stopped run 10.7, rerun at 3.0 ps 110.0) | 22 min |
| lock | ss_hot | 1 | de9b418 | 1 | 0.273 | 14.53 | 0 of 16 | 115.5 | 18 min |
| lock | ss_hot | 2 | de9b418 | 1 | 0.217 | 16.47 | 0 of 16 | 106.1 | 14 min |
| lock | tt | 1 | de9b418 | 1 | 0.356 | 3.40 | 0 of 16 | 120.8 | 16 min |
| lock | ff_cold | 1 | de9b418 | 1 | 0.335 | 17.22 | 0 of 16 | 145.0 (stopped run 10.7, rerun at 3.0 ps 109.9) | 19 min |
| lock | tt | 2 | de9b418 | 1 | 0.263 | 9.70 | 0 of 16 | 116.8 | 15 min |
| lock | ff_cold | 2 | de9b418 | 1 | 0.380 | 18.73 | 0 of 16 | 122.7 | 16 min |
| loop | tt | 1 | de9b418 | 1 | 0.356 | 3.40 | 0 of 32 | 201.9 | 27 min |
| loop | tt | 2 | de9b418 | 1 | 0.263 | 9.70 | 0 of 32 | 196.4 | 26 min |
| loop | tt | 1 | d90e06d | 1 | 0.303 | 4.85 | 0 of 32 | 205.3 | 34 min |
| loop | tt | 2 | 5c5eb14 | 1 | 0.238 | 8.58 | 0 of 32 | 200.4 | 31 min |

The loop run at tt, wire = 1 on commit d90e06d gave 3.800 mW over its 16-cycle power window (four periods
of the MASH pattern at N = 23.75), phi 0.0573 UI rms and an interval error of -6.4 ps mean and 6.6 ps rms
against the converter's reading (`doc/plots/loop_lock_tt.png`, from `benches/plot_loop.py`). The run at
wire = 2 (5c5eb14) gave 3.825 mW, phi 0.0795 UI rms and an interval error of -9.8 ps mean and 9.9 ps rms
against the converter's reading. The loop run at tt, wire = 1 on commit de9b418 gave 3.818 mW, phi 0.045
UI rms and an interval error of -9.8 ps mean and 10.3 ps rms against the converter's reading. At wire = 2 the same commit gave 3.844 mW,
phi 0.045 UI rms, -11.7 ps mean and 12.1 ps rms. The ss_hot
miss and its fix are described in doc/notes/lock-ss-hot-response.md, the stop at ff_cold, wire = 1 in
doc/notes/lock-ff-cold-stop.md.

The lock bench cost 124.6 to 126.7 M evaluations at tt and ff_cold before this round (cal deck 16.7 M,
DCO decks 11.5 M). The cal deck now runs eight periods (three held readings; at all six points of the
rehearsal the first three readings gave the step of all four within 0.05 %) and the band sweep covers
bands 16 to 31, while the DCO fit runs 57 ns. At tt, wire = 1 (de9b418) that is cal 13.6 M, DCO decks
10.2 M and the transistor run 96.9 M: 120.8 M, still 0.8 M over the architecture's 120 M; ff_cold,
wire = 2 takes 122.7 M, ss_hot and tt, wire = 2 106.1 to 116.8 M. A point whose transistor run stops and
runs again costs about 145 M (ff_cold, wire = 1).
Releasing the MMD one reference cycle earlier would save about 4.5 M, but it moves the phase set into the
DCO's power-up settling at ss_hot (still 20 LSB slow at 16 ns); it was not run.
