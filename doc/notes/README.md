# Design notes

Each note records one design failure or one design decision with what was seen, its cause and its fix,
and names the runs its figures came from. The table below lists them by block; it is kept by hand, a line
for each note.

| Note | Block | Subject |
|---|---|---|
| [bufs-design.md](bufs-design.md) | ref_buf, out_buf | ref_buf and out_buf: first cut, what was run |
| [bufs-op-singular.md](bufs-op-singular.md) | ref_buf, out_buf | bufs bench: singular matrix at the operating point |
| [bufs-real-drive.md](bufs-real-drive.md) | ref_buf, out_buf | bufs bench: a real clock drive took the bench over its budget |
| [bufs-ref-push.md](bufs-ref-push.md) | ref_buf, out_buf | ref_buf: delay push of the first cut near the limit |
| [bufs-square-settle.md](bufs-square-settle.md) | ref_buf, out_buf | bufs bench: false push of 40 ps/mV with the square in at ff_cold |
| [crossings-run.md](crossings-run.md) | DCO (crossings) | Corner crossings: the DCO's range, push and drift with the trimmed header |
| [dco-bench-trim-pick.md](dco-bench-trim-pick.md) | DCO | DCO benches at the picked trim: a time-step stop, and the cost of the pick |
| [dco-bias-filter-decks.md](dco-bias-filter-decks.md) | DCO | DCO decks with the bias filters: starting state, time-step stops, the detail read |
| [dco-bias-filter-leakage.md](dco-bias-filter-leakage.md) | DCO | DCO header: leakage across the filter resistors |
| [dco-bias-filter.md](dco-bias-filter.md) | DCO | DCO header: the bias reference's noise, and the filters that remove it |
| [dco-bias-replica-push.md](dco-bias-replica-push.md) | DCO | DCO header: a bias replica on vn carried vdd's ripple into the fine and cascode bias |
| [dco-bias-settling.md](dco-bias-settling.md) | DCO | DCO header: the bias settled for tens of ns, and the DNL read a drift |
| [dco-bias-spread.md](dco-bias-spread.md) | DCO | DCO header: a strong-inversion reference spread the ring current 0.68x to 1.46x |
| [dco-bias-startup.md](dco-bias-startup.md) | DCO | DCO header: the bias loop's start-up device stayed on |
| [dco-decks-fine-gate-start.md](dco-decks-fine-gate-start.md) | DCO | DCO decks: the fine cells' gate started at its level, and a time step that collapsed |
| [dco-design.md](dco-design.md) | DCO | DCO: first cut (header, ring, bank, tap) |
| [dco-dnl-mismatch.md](dco-dnl-mismatch.md) | DCO | DCO DNL over mismatch draws |
| [dco-dnl-timestep.md](dco-dnl-timestep.md) | DCO | DCO DNL: step grid and carry settling |
| [dco-header-unary.md](dco-header-unary.md) | DCO | DCO header: unary upper bits and degenerated fine cells |
| [dco-lsb-mismatch.md](dco-lsb-mismatch.md) | DCO | Design failure: one draw's fine LSB over 2 MHz and the unit carries' DNL at ff_cold; the larger copy and 64-fin cells |
| [dco-op-convergence.md](dco-op-convergence.md) | DCO | DCO benches: no clean operating point |
| [dco-ports.md](dco-ports.md) | DCO | DCO leaves: two port lists differ from the architecture's table |
| [dco-reference-vgs.md](dco-reference-vgs.md) | DCO | DCO header: a V_gs reference and a range trim in place of the beta multiplier |
| [dco-supply-band-cost.md](dco-supply-band-cost.md) | DCO | Supply bench: 1 % over its 30 M at ff_cold |
| [dco-supply-push-codes.md](dco-supply-push-codes.md) | DCO | DCO supply push at three codes: the sinusoids did not fit the budget, and one edge read low |
| [dco-supply-push.md](dco-supply-push.md) | DCO | DCO header: the fast supply push was 0.45 /V at 100 MHz |
| [dco-tap-delay.md](dco-tap-delay.md) | DCO | DCO tap: 20 ps at ss_hot against a 15 ps budget |
| [dco-trim-pick-step.md](dco-trim-pick-step.md) | DCO (trim pick) | Design failure: the trim pick's deck stopped at enb in the power-up at tt |
| [div-bench-cost.md](div-bench-cost.md) | divider | Divider benches: over the architecture's 60 M a point |
| [div-cnt-charge-sharing.md](div-cnt-charge-sharing.md) | divider | div_cnt: bit 0 counted a third too many (charge sharing in a TSPC stage 1) |
| [div-dco-measure.md](div-dco-measure.md) | divider | div bench: measuring the DCO's top and lowest frequency |
| [div-design.md](div-design.md) | divider | Divider: design summary and first figures |
| [div-latency-timestep.md](div-latency-timestep.md) | divider | div bench: "timestep too small" in a latency deck at ff_cold |
| [div-lowfreq-timestep.md](div-lowfreq-timestep.md) | divider | Divider decks: "timestep too small" at the lowest band |
| [div-ratio-latency.md](div-ratio-latency.md) | divider | Divider: a ratio took effect one edge late at ss_hot |
| [div-retime-margin.md](div-retime-margin.md) | divider | Divider: no fixed DCO edge gives the retimer 25 % over the DCO's range |
| [div-ratio-window.md](div-ratio-window.md) | divider, logic | Design failure: the ratio reached the divider with tens of ps to spare, and no constraint held it |
| [div-sine-drive-timestep.md](div-sine-drive-timestep.md) | divider | Divider decks: a sinusoidal ckv stops on "timestep too small" |
| [div-step-collapse.md](div-step-collapse.md) | divider | Divider decks: a largest step over T/50 stops on "timestep too small" |
| [div-walk-late-ratio.md](div-walk-late-ratio.md) | divider | Design failure (open): the ratio walk at 1.1 x the top band missed at tt and ss_hot, wire = 2 |
| [div-swallow-placement.md](div-swallow-placement.md) | divider | Divider: a swallow just after the divider edge moved div_rt by one DCO period |
| [div-uic-start.md](div-uic-start.md) | divider | Divider decks: no operating point, then a time step too small at start-up |
| [flow-ci.md](flow-ci.md) | logic flow | Flow: the logic's flow in CI, its first routed run and its fault |
| [flow-gate.md](flow-gate.md) | logic flow | Flow: the slack gate stopped the first milestone netlist |
| [flow-half-period.md](flow-half-period.md) | logic flow | Flow: the fine word's half-period path misses timing |
| [flow-layout-fault.md](flow-layout-fault.md) | logic flow | Flow: the layout fault and its run |
| [flow-nested-make.md](flow-nested-make.md) | logic flow | Flow bench failed at once under `make test` |
| [flow-power-activity.md](flow-power-activity.md) | logic flow | Flow: vectorless power of 157 mW |
| [flow-size.md](flow-size.md) | logic flow | Flow: what makes the logic large |
| [flow-synth-abc.md](flow-synth-abc.md) | logic flow | Flow: synthesis stalled in the generic mapping |
| [lock-dco-fit.md](lock-dco-fit.md) | lock bench | Design failure: the lock bench's DCO fit read the frequency during a code step's tail |
| [lock-ff-cold-stop.md](lock-ff-cold-stop.md) | lock bench | Design failure: the transistor run stops on 'timestep too small' at ff_cold, wire = 1 |
| [lock-phase-set-gain.md](lock-phase-set-gain.md) | lock bench | Design failure: the phase set missed its target at ss_hot, wire = 2 |
| [lock-phi-set-overflow.md](lock-phi-set-overflow.md) | lock bench | Design failure: the logic holds the interval at 63 ps, not at phi_set = 400 ps |
| [lock-ss-hot-response.md](lock-ss-hot-response.md) | lock bench | Design failure: the response check missed at ss_hot |
| [lock-two-run-steer-edge.md](lock-two-run-steer-edge.md) | lock bench | Two-run lock form: the phase set straddled the last open sample once the fine word moved to ckl rising |
| [lock-two-run.md](lock-two-run.md) | lock bench | Lock on transistors in the two-run form |
| [lock-two-run-trim.md](lock-two-run-trim.md) | lock bench | Lock and loop benches at the picked trim: figures and cost |
| [logic-commit-mode-bits.md](logic-commit-mode-bits.md) | logic | Design failure: a preset commit started the band search |
| [logic-cosim-lost-edge.md](logic-cosim-lost-edge.md) | logic | Design failure: d_cosim lost a DCO edge with a 1 ps output delay (and other d_cosim limits) |
| [logic-datapath.md](logic-datapath.md) | logic | The fine word in a whole period, the serial gain unit, the words' widths and the size; timing at the slow library |
| [logic-failure-exits.md](logic-failure-exits.md) | logic | Logic: the sequencer's failure exits, their status and their cases |
| [logic-first-cut.md](logic-first-cut.md) | logic | Logic, first cut: what is there, its interface and how it was checked |
| [logic-integrator-freeze.md](logic-integrator-freeze.md) | logic | Design failure: the integrator freeze on |phi| > 0.5 UI deadlocked an off-frequency start |
| [logic-kdco-order.md](logic-kdco-order.md) | logic | Logic: the order of the K_DCO legs against the architecture's |
| [logic-kdco-reread.md](logic-kdco-reread.md) | logic | Logic: K_DCO ramps called saturated at 1.0 ns at ff_cold, and the start ended in cal_fail |
| [logic-kdco-release-latency.md](logic-kdco-release-latency.md) | logic | Design failure: the K_DCO legs left the converter's range with the divider's release latency |
| [logic-lock-abs-overflow.md](logic-lock-abs-overflow.md) | logic | Design failure: the lock detector read \|phi\| at its clamp's negative end as zero |
| [logic-lock-running-sums.md](logic-lock-running-sums.md) | logic | Design failure: lock declared on converter noise with disjoint 16-cycle windows |
| [logic-lost-reference-status.md](logic-lost-reference-status.md) | logic | Design failure: a lost reference left LOCK at 1 and set REF_LOST only on its return |
| [logic-loop-gains.md](logic-loop-gains.md) | logic | Loop gains of the first closed loop (Kp, Ki) and their L(z) |
| [logic-phi-set-width.md](logic-phi-set-width.md) | logic | phi_set product wrapped: the loop held 63 ps instead of 400 ps |
| [logic-preset-band-step.md](logic-preset-band-step.md) | logic | Design failure: a preset start could not re-centre its band, and PRE_KHAT took a k̂ whose clamp overflows |
| [logic-refmon-delay.md](logic-refmon-delay.md) | logic | Design failure: the reference monitor took three periods |
| [logic-refmon-false-loss.md](logic-refmon-false-loss.md) | logic | Design failure: the reference monitor called a frequency jump a lost reference |
| [logic-stage1-decode-24.md](logic-stage1-decode-24.md) | logic | Behavioural loop: lock lost at N = 24 − 2⁻⁶ with the stage-1 decode (open) |
| [logic-startup.md](logic-startup.md) | logic | Logic: start-up, calibration and supervision, as built and as measured |
| [logic-supply-step.md](logic-supply-step.md) | logic | Supply step in lock: the behavioural loop recovers with the present integrator rule |
| [logic-trim-pick.md](logic-trim-pick.md) | logic | The range trim pick before the band search: rule, cycles, cases |
| [loop-behav-preset-gain-round.md](loop-behav-preset-gain-round.md) | loop (behavioural) | Behavioural loop: a preset start locks 125 to 129 cycles after the MMD's release (budget 120) (open) |
| [loop-cost.md](loop-cost.md) | loop bench | loop bench: Newton iterations, not steps, set the cost |
| [loop-operating-point.md](loop-operating-point.md) | loop bench | loop bench: no operating point for the whole transistor loop |
| [loop-wire2-lock.md](loop-wire2-lock.md) | loop bench | loop: no lock flag at tt with doubled wire loads |
| [margins-unmeasured-rows.md](margins-unmeasured-rows.md) | margin report | Margin report: rows the sign-off kept no values for |
| [mismatch-run.md](mismatch-run.md) | mismatch run | Mismatch run: the DCO's DNL over 20 named draws |
| [model-bench-name.md](model-bench-name.md) | model | Model bench: a bench script named `model.py` hid the `model` package |
| [model-cost.md](model-cost.md) | model | Model bench: cost against the architecture's 60 M device evaluations |
| [model-dco-pn-reading.md](model-dco-pn-reading.md) | model | Model bench: the DCO's thermal noise read at 1 GHz missed the bias reference by 12 dB |
| [model-design.md](model-design.md) | model | Phase-domain model: equations, assumptions and first figures |
| [model-fault-no-lock.md](model-fault-no-lock.md) | model | Model bench: a loop that never locks stopped the bench, so the header fault went uncaught |
| [model-fine-quantisation.md](model-fine-quantisation.md) | model | Model: the fine word's rounding costs 0.64 ps, against 0.3 ps in the jitter table |
| [model-frac-spur.md](model-frac-spur.md) | model | Model: fractional spur at 2⁻¹⁰ near −38 dBc, against −45 dBc planned |
| [model-known-answers.md](model-known-answers.md) | model | Model: three readings that were off until their known-answer tests |
| [model-latency-from-rtl.md](model-latency-from-rtl.md) | model | Model: the latency and loop gain read on the logic, with the fine word on ckl rising |
| [model-measure-dco-flicker.md](model-measure-dco-flicker.md) | model | DCO phase noise: 9 dB over the budget at 1 MHz, from the header's bias reference |
| [model-measure-noise-op.md](model-measure-noise-op.md) | model | Model bench: operating points of the .noise decks |
| [model-measure-push.md](model-measure-push.md) | model | Model bench: the DCO's supply push read up to 25 % low at ss_hot |
| [model-measure-retime-ff-cold.md](model-measure-retime-ff-cold.md) | model | Model bench: retime_ff's noise deck found no operating point at ff_cold |
| [model-measure-tdc-cal.md](model-measure-tdc-cal.md) | model | Model bench: converter cal counts disagreed by three steps |
| [model-measure-tdc-sign.md](model-measure-tdc-sign.md) | model | Model bench: the converter's sign sticks at ss_hot, wire = 2 (mended in the converter's front) |
| [model-supply-latency.md](model-supply-latency.md) | model | Model: the supply estimate's coefficient with the 1.4-cycle latency (a listed miss) |
| [model-tdc-err-curve.md](model-tdc-err-curve.md) | model | Model: the converter's error curve was set by read scatter |
| [model-temp-ramp.md](model-temp-ramp.md) | model | Model: temperature ramp after lock on an assumed drift (superseded) |
| [model-temp-ramp-measured.md](model-temp-ramp-measured.md) | model | Model: temperature ramp on tables measured at -40 and 125 C, at the picked trim and its window's edges |
| [model-trim-pick.md](model-trim-pick.md) | model | Model bench at the picked trim: figures, and its cost over the 60 M budget |
| [model-wire2-gain.md](model-wire2-gain.md) | model | Model: the DCO's gain, the loop and the supply push at wire = 2 |
| [sim-cost.md](sim-cost.md) | all benches | Simulation cost of each bench (reviews R11, L8, P1) |
| [sw-fail-reason-lag.md](sw-fail-reason-lag.md) | bring-up | Bring-up: STATUS showed FAIL with no reason bit |
| [sw-gdco-resolution.md](sw-gdco-resolution.md) | bring-up | Bring-up: g_dco read back up to 1.33 % from the plant's value |
| [sw-regmap-keyword.md](sw-regmap-keyword.md) | bring-up | Register map: a helper function named `within` did not compile |
| [tdc-counter.md](tdc-counter.md) | converter | tdc: the edge counter lost counts |
| [tdc-design.md](tdc-design.md) | converter | tdc: design of the 1-1 MASH gated-ring converter (what was built, what was run) |
| [tdc-front-reset.md](tdc-front-reset.md) | converter | Converter front: the dn latch's reset had no margin at ss_hot, wire = 2 (fixed) |
| [tdc-full-run.md](tdc-full-run.md) | converter | tdc: the 1,024-cycle read does not fit its budget or this session |
| [tdc-held-drift.md](tdc-held-drift.md) | converter | tdc: a held ring node creeps across its buffer's threshold between windows |
| [tdc-residue.md](tdc-residue.md) | converter | tdc: the residue path does not measure stage 1's error (the MASH is not working yet) |
| [tdc-second-order.md](tdc-second-order.md) | converter | tdc: the pseudo-differential stage 1 with one-path last-edge detection (tried, not landed) |
| [tdc-sim-steps.md](tdc-sim-steps.md) | converter | tdc: transient runs that stopped on "timestep too small", and a step control that saw nothing |
| [tdc-step-agreement.md](tdc-step-agreement.md) | converter | tdc: cheaper step settings, and the words' agreement with a tighter one |
| [tdc-wire2.md](tdc-wire2.md) | converter | tdc: the converter did not count at wire = 2 |
