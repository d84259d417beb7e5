.. ----------------------------------------------------------------------------------------------------
.. design_review.rst  Design review findings and the tests that cover them
.. ----------------------------------------------------------------------------------------------------

=============================
Conrill design review results
=============================

1 Scope
=======

The plan was reviewed before design work (findings R1 to R13), read again after the plan was amended
(cases 1 to 3 of the second review), and the first closed loop was reviewed as built (L1 to L13) together
with the amended plan (P1 to P7). Each row below gives the failing case in short, its severity, the fix or
the reason for none, the test or run that covers it, and whether that test stands today. "Stands" means
that the named test or row is in the project and passed in the run named in the README's results table;
"open" means that it is on ``signoff/pending`` with its reason. Severity is *critical* (the loop fails to
lock or a binding row cannot be met), *major* (a binding row's margin or a figure's truth is at risk) or
*minor* (style, cost or evidence).

2 Review of the plan (R1 to R13)
================================

The table below lists the first review's findings.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 30 8

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Stands
   * - R1
     - One-sided converter and an unaligned loop close: a divider edge just before ref reads as 3.9 ns
       late and acquisition runs away.
     - critical
     - ``tdc_front`` records which edge came first; the MMD is held and released on the first DCO edge
       after ref with the MASH and ε_acc pipeline cleared; integrator frozen on saturation and in the first
       pull-in; the fine word saturates.
     - ``loop_behav`` rows ``behav_phases_locked`` (16 phases) and ``behav_band_step``; ``loop`` bench
       from a random phase (``lock_tt``).
     - partly: behavioural rows yes; ``lock_tt`` as in the README
   * - R2
     - The band search cannot count the divider on the 250 MHz logic clock.
     - critical
     - ``div_cnt``, a transistor ripple counter of ckp gated by a ref-retimed window, read on ckl.
     - ``divcnt`` bench, row ``div_cnt_err`` at every corner and wire load.
     - yes
   * - R3
     - The band search can end on a band whose fine range cannot reach the channel.
     - critical
     - Count ckp against the fractional target W·N.f/P, lengthen windows as the search narrows, end on
       the band nearest mid-code, then set the fine word by counting.
     - ``logic`` bench start-up cases (fine word in the middle half of its range).
     - yes (on the cycle plant)
   * - R4
     - The lock flag's threshold sits inside the converter's shaped noise.
     - major
     - Lock, gear shift and loss of lock judge the 16-cycle mean of φ.
     - ``logic`` bench 10⁴-cycle case with the worst step; ``lock_time`` (model).
     - yes (on the cycle plant); ``lock_time`` as in the README
   * - R5
     - k̂ cannot be preset from the band count, is never excited at integer channels and diverges while
       saturated.
     - major
     - Cal mode measures the step (k̂ = N / cal_steps); the LMS freezes on saturation and on
       \|φ\| > 0.5 UI; k̂ clamped to [0.5, 2] of its preset; a cal cycle every 1,024 at integer channels.
     - ``logic`` bench cases at N = 16.0, 23.75, 24 − 2⁻⁶ (k̂ after cal and after convergence).
     - yes (on the cycle plant)
   * - R6
     - The DCO gain's spread uses up the bandwidth window.
     - major
     - K_DCO measured through the converter; Kp and Ki scaled by g_dco.
     - ``bandwidth`` and ``peaking`` rows over the channel set (model).
     - partly: model rows as in the README
   * - R7
     - The loop's latency is missing from L(z).
     - major
     - L(z) carries the 0.9-cycle fine-word latency; ε_acc subtracted two cycles late.
     - ``behav_step_error``; ``model_agreement`` (stretch, loop bench).
     - partly: ``model_agreement`` not built
   * - R8
     - A header in triode cannot isolate the ring from the supply.
     - critical
     - Saturated PMOS current-source cells at 2× minimum length, gate from a vdd-referenced replica.
     - ``supply`` bench, row ``dco_push`` at every corner, wire load and three fine codes.
     - yes
   * - R9
     - Whole-fin binary bits cannot give the planned fine LSB.
     - major
     - Small stacked-fin current cells.
     - ``dco`` rows ``dco_lsb`` and ``dco_dnl`` (nominal devices); DNL over mismatch draws.
     - yes: the header's fine cells are degenerated lvt cells with three unary units of 64 LSB
       (``dco_dnl_mm``, W2)
   * - R10
     - No range left to track temperature after lock; a relock sprays the clock tree.
     - major
     - out_buf enable retimed on the DCO clock, low until lock; loss of lock sticky, relock only if
       enabled; temperature ramp after lock.
     - ``bufs`` row ``out_runt``; ``logic`` bench loss-of-lock case; model temperature ramp (make target).
     - partly: the temperature ramp is open
   * - R11
     - The simulation budget was not credible.
     - minor
     - Budgets counted in device evaluations; every bench prints its cost.
     - Every bench's cost lines; ``doc/notes/sim-cost.md``; the CI run's time in the README.
     - yes
   * - R12
     - Two timing windows without margin (converter settle, retiming).
     - major
     - Words settle ≤ 1.4 ns after ref; retiming first on ckp, then on the DCO edge.
     - ``tdc_settle``; ``div_retime_margin``.
     - yes (``tdc_settle`` on 40-cycle reads)
   * - R13
     - The jitter table missed the converter's shaped noise.
     - minor
     - The out-of-band term is in the budget.
     - ``jitter`` row with phase noise by source (model).
     - partly: ``jitter`` as in the README

3 Second review of the plan
===========================

The three cases below were read from the amended plan.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 30 8

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Stands
   * - S1
     - Freezing the integrator above 0.5 UI turns a recoverable supply step into a loss of lock
       (φ settled near ±1.6 UI after a −1.1 % step).
     - critical
     - The integrator holds only on saturation and during the first pull-in.
     - ``behav_supply_step``, ``behav_supply_up``; ``logic`` bench supply-step case.
     - yes
   * - S2
     - Programming a channel starts no band search and leaves the old lock flag set.
     - major
     - A commit write loads N_int and frac together, clears lock and out_en and restarts from the band
       search.
     - ``logic`` bench channel-commit case.
     - yes (on the cycle plant)
   * - S3
     - The spur row models the converter as step plus noise.
     - major
     - The model applies the converter's measured error against interval (150 to 650 ps).
     - ``frac_spur`` (model).
     - partly: the curve is ten single reads

4 Review of the first loop (L1 to L13)
======================================

The first landed loop was read as a design review; its findings follow.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 30 8

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Stands
   * - L1
     - No locked rows for lock on transistors, the logic's bench or its flow.
     - major
     - The locked limits are copied exactly; the project's ``locked`` row gave way to ``lock_tt``.
     - ``signoff lock``; the rows themselves (pending until built).
     - yes (the copy); rows as listed
   * - L2
     - A broken loop can read as locked, and power passed on an unlocked loop.
     - critical
     - The loop bench judges lock also from the measured ref→div_rt interval and the DCO edge count;
       power only when locked with out_en high; the run lasts until the flag has held for the power window.
     - ``lock_tt``, ``power`` (loop bench); the two-run form's count and response checks (``lock`` and
       ``loop`` benches).
     - yes at tt (two-run form, count and response checks)
   * - L3
     - The converter's second stage adds error instead of cancelling the first's (C1 differs by 10 ps
       with the direction of the last edge).
     - critical
     - Last-edge detection with one path for both directions; identical phase loads; sharp enables;
       C1 chains of at least 4 fins.
     - ``tdc`` bench: stage 2 against en2's width, C1 by direction; ``tdc_inband``, ``tdc_slope``.
     - open (``tdc_second_order``): C1 differs by 4.3 to 13.8 ps with the direction; a pseudo-
       differential stage 1 with one-path detection was built in scratch decks and removed the direction
       term, but stage 2 still did not follow stage 1's error because the ring runs on after en1 falls
       (doc/notes/tdc-second-order.md)
   * - L4
     - One-fin state buffers drive the nets between blocks, so the converter fails at wire = 2.
     - critical
     - Taper to about 4 fins before every net leaving ``tdc_gro``; p1_0 out through its own buffer.
     - ``tdc`` rows at wire = 2 and ss_hot.
     - yes (stage 1 on 40-cycle reads)
   * - L5
     - The settle figure cannot see a late crossing.
     - major
     - Search to the next ref edge; fail on any crossing after capture minus setup.
     - ``tdc_settle``.
     - yes
   * - L6
     - Supply push is measured at fine code 128 only.
     - major
     - The supply bench measures at codes near 32, 128 and 224.
     - ``dco_push``.
     - yes
   * - L7
     - The divider's two-edge ratio latency is arithmetic, not simulated.
     - major
     - The divider bench checks which edge each ratio change shapes at 4 and 6 GHz, 45 % and 55 % duty.
     - ``div_latency`` (``div.latency_errors`` = 0).
     - yes (after the capture fix in ``div_mmd``)
   * - L8
     - CI does not fit its time as the rows grow.
     - critical
     - Budgets per bench in device evaluations; held nodes with a weak path; the loop within 250 M a
       wire load; figures shown to hold at a tighter step.
     - Every bench's cost; the CI run's wall time and core-minutes in the README.
     - partly: the whole ``.ci/run`` took 57.5 minutes and about 383 core-minutes (rehearsal of commit
       189ac2d), within the 75 and 420; the loop, dco, dnl, supply, bufs and model benches are within
       their budgets; converter (``tdc_cost``, three recorded attempts), divider (``div_cost``, 90 to
       107 M against 60) and lock at ff_cold (``lock_cost``) over
   * - L9
     - k̂ is preset from the tt, wire = 1 step in every run.
     - major
     - Cal-mode step and the LMS.
     - ``logic`` bench k̂ checks; ``frac_spur``; ``lock_tt`` at wire = 2.
     - partly: the loop bench presets k̂ from a cal read at its corner
   * - L10
     - Rows of a bench with no corners run at every corner.
     - minor
     - ``corners = ["tt"]`` with the reason on such rows.
     - The sign-off report.
     - yes
   * - L11
     - The files do not follow the house style.
     - minor
     - One ruled banner a file; reasons beside the devices; longer reasoning in the notes.
     - Read at the next review.
     - partly: the files touched in this round
   * - L12
     - The landed main does not pass its own CI reliably (the loop bench ran past its time-out).
     - critical
     - As L8; every bench run far inside its time-out; faults on short benches.
     - The clean-clone CI run in the README (wall time, longest run against its time-out).
     - partly: the landed CI of commit d268b42 took 99 minutes; the loop's longest run is now about
       35 minutes against its 75-minute time-out
   * - L13
     - Some benches feed clocks from ideal sources.
     - minor
     - Clocks reach each block through kit inverters or the real upstream block.
     - ``tdc`` and ``bufs`` benches.
     - yes

5 Review of the amended plan (P1 to P7)
=======================================

The amended plan was read against the first loop's measured costs; its findings follow.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 30 8

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Stands
   * - P1
     - The first budgets did not fit CI at the measured rates.
     - critical
     - Budgets rebased; converter cost a cycle cut about four times; no ngspice run over 30 minutes.
     - Every bench's cost; the CI run's time.
     - open (``tdc_cost``, ``div_cost``, ``lock_cost``, ``dnl_cost``); the loop's cost is met
   * - P2
     - The two-run lock form passed a loop that never locks and failed one that does.
     - major
     - Settling run at the same corner and wire load with the converter fitted; ten transistor cycles
       from its state with a 0.3 UI offset, the measured interval following the loop's response within
       20 %.
     - ``lock_corners`` (lock bench).
     - yes: locked at all six points (signoff sim on commit de9b418: response within 3.4 to 18.7 %,
       counts 16 of 16), after the DCO fit was timed where the closed cycles run and the converter's
       offset taken over every word (doc/notes/lock-ss-hot-response.md, lock-ff-cold-stop.md)
   * - P3
     - The lock status froze on a lost reference, and some sequences had no end.
     - major
     - Reference monitor clocked by div_rt; cal_fail; acq_fail with one retry.
     - ``logic`` bench cases: reference lost, calibration that cannot succeed.
     - yes (on the cycle plant)
   * - P4
     - A held phase that moves between windows escapes noise shaping.
     - major
     - Held-phase drift ≤ 0.1 ps rms at ss_hot, wire = 2; coupling gated with the ring.
     - ``tdc`` bench drift figure; ``tdc_slope``.
     - open (``tdc_held_drift``): 0.11 to 0.40 ps rms, 0.37 at ss_hot, wire = 2
   * - P5
     - K_DCO from div_cnt counts is too coarse to hold the bandwidth.
     - major
     - K_DCO read through the converter with the loop open at two codes; a cal cycle every 1,024 at
       integer channels.
     - ``bandwidth`` rows; the model's temperature ramp.
     - partly: bandwidth rows as in the README
   * - P6
     - The supply row had a source only for the DCO.
     - minor
     - The model bench measures the delay push of ref_buf, the converter, retime_ff and out_buf.
     - ``supply_ripple`` (model).
     - yes: the converter's push now comes from its reads at two supplies
   * - P7
     - The jitter table's reference and buffer term had no bench source.
     - minor
     - ``.noise`` of ref_buf, retime_ff and out_buf in the model bench.
     - ``jitter`` with phase noise by source.
     - yes (first stages only)

6 Findings of the wire-load, mismatch and logic work
====================================================

The work on doubled wire loads, mismatch, the two-run lock form and the logic's flow found the cases
below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 30 8

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Stands
   * - W1
     - The logic held the ref to div_rt interval at 63 ps, not 400 ps: the product N x interval wrapped
       in 36 bits.
     - critical
     - The product is 41 bits wide.
     - ``lock_tt``, ``lock_corners`` (the converter's offset read in the two-run form);
       ``logic`` bench.
     - yes (doc/notes/logic-phi-set-width.md)
   * - W2
     - The DCO's fine DNL over mismatch draws reaches 7.5 LSB: the carry into the header's top binary
       cell is 2.9 LSB rms.
     - major
     - Three unary units of 64 LSB over six binary cells, degenerated lvt fine cells at 8 fins an LSB
       on their own replica (doc/notes/dco-header-unary.md).
     - ``dco_dnl_mm`` (``dnl`` bench, the three unit carries, three draws a point).
     - yes: 0.14 to 0.84 LSB over 18 draws at the six points (signoff sim of the dnl bench,
       doc/notes/dco-dnl-mismatch.md); the 20-draw ``make mismatch`` not rerun on this header
   * - W3
     - At the corner crossings the DCO's range leaves 4.0 to 6.0 GHz: the header's reference current
       follows T/R, which the locked corners pair so that the two cancel.
     - major
     - None yet: a reference current that does not follow T/R.
     - ``make crossings``.
     - open (``crossings_dco_range``, ``crossings_supply_push``)
   * - W4
     - The converter front's reset pulse reaches only 0.5 V at ss_hot, wire = 2 with nominal devices, so
       the sign sets on every late edge; the tdc bench's one draw hid it.
     - critical
     - The front's reset (doc/notes/tdc-front-reset.md, where it is mended).
     - ``model`` bench's converter deck at ss_hot, wire = 2; ``tdc`` bench.
     - yes: the model rows have figures at all six points (rehearsal of commit 4632cbf)
   * - W5
     - The register map was kept by hand in the RTL and in the document.
     - minor
     - One source (rtl/regmap.toml) and a generator for the RTL's constants, the C++ header and the
       document's table; the RTL shown equal before and after with Yosys.
     - ``tests/test_regmap.py``; the bring-up test.
     - yes
   * - W7
     - The flow bench stopped at once under ``make test``: the parent make's jobs reached the flow's make,
       whose two-file steps fail in parallel.
     - major
     - The flow's make runs without the parent's MAKEFLAGS; the flow runs outside CI until its area and
       time fit (about 54 minutes on 2 cores).
     - ``make flow``; ``flow_violations``, ``flow_slack_*`` (pending ``logic_flow``).
     - open (``logic_flow``)
   * - W6
     - g_dco from the K_DCO legs misses 1 % on 5 of 120 bring-ups over 40 plant seeds (one converter
       step is about 1/180 of the legs' phase difference).
     - minor
     - None landed: four reads at each end of each leg brought the 120 bring-ups within 1 %, but a read
       late in a leg saturates the converter at ff_cold, wire = 2 and calibration failed there
       (doc/notes/sw-gdco-resolution.md, attempt 1).
     - ``tests/test_bringup.py`` (a strict expected failure at seed 19).
     - open (``gdco_resolution``)
   * - W8
     - STATUS read FAIL with no reason bit for one reference cycle: the sticky bit was set on the edge
       after the sequencer entered FAIL.
     - minor
     - Each reason bit reads as the sticky bit or the sequencer's set pulse; the driver reads STATUS once
       (doc/notes/sw-fail-reason-lag.md).
     - ``tests/test_bringup.py`` (cal_fail, acq_fail).
     - stands
   * - W9
     - The header's circuit fault was caught by the project's push row, not by a row of the model as the
       specification asks.
     - minor
     - The fault names ``supply_ripple``; the model bench with the slip reads 112 to 150 ps against 60
       at tt and ss_hot. At ff_cold the slipped DCO did not lock in the logic's lock-time run and the
       bench stopped, which signoff counts as no catch (rehearsal of commit 189ac2d); the bench now prints
       the lock-time search's bound as a lower bound there, and reads 72 to 73 ps at ff_cold (both wires).
     - ``[[fault]]`` ``dco_cascode_gate_vv`` in ``signoff/conrill.toml``; ``tests/test_model_bench_lock.py``.
     - stands at four points in the rehearsal; ff_cold shown by two patched runs
   * - W10
     - With the redrawn header the worst fractional spur read −34.9 to −35.0 dBc at ff_cold, wire = 2
       and ss_hot, wire = 1 against −35: the fine word's rounding and the converter's steps fold the
       MASH's pattern into band, and the margin rested on the LSB.
     - major
     - The fine word is rounded with its remainder fed back (first-order shaping at f_ref), the model's
       spur loop bit-exact to it (doc/notes/model-frac-spur.md).
     - ``frac_spur`` (model bench, spur set); ``tests/test_rtl_pi.py`` (remainder fed back).
     - yes: worst −44.3 dBc (wire = 1, tt) and −38.8 dBc (wire = 2, ss_hot) over the six points
       (rehearsal of commit 189ac2d)
   * - W11
     - At ff_cold the decode called a window saturated at a fixed 150 steps (1.0 ns at 6.8 ps), so a K_DCO
       ramp that reached 1.1 ns at 4.0 GHz ended the start in cal_fail: no lock within 6 µs at N = 16.0
       (rehearsal of commit 61d5781), after a 0.2 % move of the tuning table.
     - critical
     - Saturation judged against 3/8 of the measured cal count (1.5 ns at the measured step); a saturated
       ramp read again from a new release, at most twice (doc/notes/logic-kdco-reread.md).
     - ``lock_time`` (model bench, six channels at every point); the logic bench's cases
       ``kdco_ramp_saturated_read_again`` and ``kdco_ramp_always_saturated_cal_fail``.
     - yes: 1.684 to 1.764 µs at every point with the final commit (lock-time runs recomputed from the
       rehearsal's parameters, and the model bench at six points)
   * - W12
     - The plant lacked the divider's 0.6 to 1.2 ns release latency; with it, starts ended in CAL_FAIL
       at 13 to 18 of 33 channels.
     - critical
     - Legs start once φ reaches −0.125 ns, after at least 7 cycles.
     - ``lock_time_range``; ``startup_release_latency``.
     - yes
   * - W13
     - r reached div_mmd's copy 0 to 40 ps early at the slow library; the SDC allowed 3.2 ns.
     - major
     - r registered on ckl's falling edge, held within 1.2 ns of it by the SDC.
     - ``ratio_setup``, ``ratio_hold``, ``div_latency``.
     - yes

7 Review of the third cut (V1 to V20) and of the plan amended after it (Q1 to Q5)
=================================================================================

The third cut was read cell by cell and bench by bench, and the amended plan was reviewed again. The
table below lists the findings taken up so far; the others stay open with the work that they name.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 30 8

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Stands
   * - V1
     - The DCO's phase noise was read at 1 GHz; below the bias nodes' corner the reference's thermal
       noise is a hundred times higher, so read at each offset L(1 MHz) was about −66 dBc/Hz and the
       loop's jitter about 10 ps, and the jitter row passed on an artefact.
     - critical
     - The model bench reads each device's ``.noise`` density at each offset, thermal and 1/f alike, and
       splits it by source (doc/notes/model-dco-pn-reading.md). The header filters the base cell's gate
       (4 kHz, 200 pF) and the cascode's (16 kHz), and feeds the fine bias from the filtered gate
       (doc/notes/dco-bias-filter.md).
     - ``tests/test_model_dco_pn.py`` (a density that steps at a known frequency, coherent and
       incoherent parts, garbled and short files); ``jitter`` and the project row ``dco_pn`` (model
       bench, L at 1 MHz from 6 GHz and its split by source at every point).
     - yes (see the README's run)
   * - V2
     - The header's weak-inversion beta multiplier made the ring current follow T/R: off the locked
       pairings the bands spanned 1.71 to 3.68 GHz (SS, 0.665 V, −40 °C, R and C ×1.2) and 6.47 to
       12.16 GHz (FF, 125 °C, R and C ×0.8).
     - critical
     - A V_gs-referenced source (I = V_gs/R, the V_gs device tracking the ring's swing over process and
       temperature) and a three-bit range trim r0..r2 (about ×1.2 in current a step, ×2.7 in f over the
       eight), picked by the logic before the band search at the band array's logarithmic centre (band
       18); the bank's fixed capacitor 170 fF (doc/notes/dco-reference-vgs.md, logic-trim-pick.md).
     - ``dco_fmin``, ``dco_fmax``, ``dco_overlap`` at the three corners (dco bench, at the trims the pick
       gives 4.0 and 6.0 GHz) and at the four crossings in ``signoff/crossings.toml`` (range mode), both
       wire loads.
     - yes: at the crossings fmin 2.32 to 2.87 GHz, fmax 9.21 to 9.60 GHz, top overlap ≥ 41.4 %
       (rehearsal of commit e46af69, doc/notes/crossings-run.md); at the corners fmin ≤ 2.681 GHz,
       fmax ≥ 8.560 GHz, overlap ≥ 53.7 % (rehearsal of commit 2144482)
   * - V3
     - The temperature ramp ran on an assumed drift of −0.07 %/°C; the crossings showed +0.32 to
       +0.35 %/°C.
     - major
     - Drift at fixed codes held within 10 % by the reference; the ramp runs on tuning tables measured at
       tt at −40 and 125 °C (``make temp-tables``, ``make temp-ramp``; doc/notes/model-temp-ramp-measured.md).
     - ``dco_drift`` at tt in ``signoff/crossings.toml`` (drift bench); ``make temp-ramp`` (N = 16.0 and
       24.0, both directions, at both edges of the trim's window).
     - yes: drift 3.2 % (rehearsal of commit e46af69); no loss of lock in the 12 ramps with re-centring,
       3 of 12 run into an end on the fine range alone (doc/notes/model-temp-ramp-measured.md)
   * - V4
     - Supply push 0.61 to 0.70 /V at SS, 0.665 V, 125 °C, R and C ×0.8: 1.7 times tt's current left
       the cascode no headroom.
     - major
     - The trim takes the current down there (the channel is reached at trim 2 with the smaller fixed
       capacitor), and the cascode's bias follows the trim (fed from the fine-bias diode).
     - ``dco_push`` at the four crossings (push mode) and at the three corners (supply bench), both wire
       loads.
     - yes: 0.049 /V at SS, 0.665 V, 125 °C, R and C ×0.8, 0.068 /V at worst over the crossings (rehearsal
       of commit e46af69); 0.078 /V at worst over the corners (rehearsal of commit 2144482)
   * - V5
     - Range and LSB were judged on nominal devices only: three draws moved band 24's low end by ×0.93
       to ×1.12, and one draw's LSB read 2.07 MHz at tt.
     - major
     - The trim, picked on the part itself, absorbs the range error; the LSB is read on every mismatch
       draw of the dnl bench; the fine bias's copy of the base cell enlarged from 20 to 80 cells and the
       nominal LSB lowered by about 6 % (doc/notes/dco-lsb-mismatch.md).
     - Project rows ``dco_lsb_mm`` (dnl bench, ≤ 2 MHz, three named draws a point) and ``dco_lsb_mm_6g``
       (the same draws' LSB scaled to 6.0 GHz by their own LSB / f).
     - yes at ff_cold, wire = 2, the point that missed: 1.898 and 1.927 MHz at worst (signoff sim of the
       dnl bench on the fix's working tree); the other points in the final CI run
   * - V20
     - ``signoff/crossings.toml`` held no row and CI did not run it.
     - minor
     - The crossings carry the range, overlap and push rows with the specification's limits and the
       drift row; ``make test`` runs both configurations whole and prints both reports.
     - ``.ci/run`` (``make test``): the crossings configuration's report in its output.
     - yes: SIGNOFF PASS crossings in the rehearsals of commits e46af69 and 2144482
   * - Q1
     - A trim picked at a middle band left the lowest code 0.2 to 2.3 % below 4.0 GHz, so a 10 % drift
       pinned the fine word and every relock repeated it.
     - major
     - The pick puts the channel nearest band 18, the array's logarithmic centre (5.9375 GHz at 48 % of
       the array's logarithmic span at tt, trim 5; the pick's quantization moves a channel by at most
       about 8 % of the span), and a commit or relock restarts from the pick; band re-centring follows
       the drift in lock.
     - The logic bench's trim cases (both ends of the trim range at N = 16.0 and 24.0, presets, refused
       presets, restarts); ``make temp-ramp`` at the worst quantization of the pick.
     - see the notes
   * - Q3
     - The bias filter brings its own noise and settling: 4kT/(ω²τC) gives 3.6 ps of jitter at 1 pF, and a
       bypass that leaves C on the reference node takes 0.35 to 1.15 µs to settle.
     - major
     - Cfl 200 pF, its resistor's noise in the split (``filter``); Cfl charged from a 32x replica of the
       reference branch (vp), never from vr; both filters bypassed while the logic's ``dco_rel`` is low
       (reset, every band search, at least 128 cycles) and released at the search's end. The gate
       leakage across Rfl leaves a step of −0.14 to −0.64 % at the release
       (doc/notes/dco-bias-filter-leakage.md).
     - Project rows ``dco_filter_precharge`` (≤ 50 µV after 512 ns) and ``dco_filter_release`` (within
       1 %), dco bench; ``lock_time`` with the measured release step (model bench); the logic bench's
       release cases (±1 % step, bypass on every band search, preset start after 128 cycles);
       ``dco_push`` and ``supply_ripple`` with the filters released.
     - yes (see the README's run)
   * - V9
     - The fine and band words were registered on ckl falling, 2.0 ns after the converter word, for a chain
       that arrived 5.84 ns after launch at the slow library (−3.787 ns).
     - critical
     - Fine and band on ckl rising (1.4 reference cycles); one product and one sum in the path, with
       k̂·Kp·g_dco one registered gain from the serial unit (``rtl/conrill_gain.sv``), Ki = Kp/32, a = 0.144
       and b = a/32; φ for the LMS, the lock detector and the saturation flag on a branch beside it, and
       registered into the LMS's update (doc/notes/logic-datapath.md, flow-ci.md).
     - ``flow_slack_slow`` and ``flow_slack_fast`` (flow bench, in CI); ``bandwidth`` and ``peaking`` with
       the latency read from the RTL (model bench, d = 1.40 at every channel and point,
       doc/notes/model-latency-from-rtl.md).
     - yes: setup +0.205 and +0.435 ns, hold +0.061 and +0.016 ns at the slow and fast libraries, routed, 0
       violations (signoff sim of the flow bench on main, 2026-12-22 00:47); see the README's run
   * - V10
     - 26,086 cells, about 1,490 flip-flops and eight multipliers side by side kept the flow at 59 minutes
       and out of CI.
     - major
     - Words of the amended Loop section, lock windows as running sums, one 24 by 16 divider, five
       products (27,456 to 12,011 cells from ``make rtl-synth``, 13,984 once the slow library's setup
       was met); the flow in CI on 4 cores with its layout fault.
     - Project row ``logic_cells`` (≤ 8,000, logic bench); the flow bench's stage times (``stage_total_min``)
       against the architecture's 20 minutes.
     - no: 13,984 cells, three attempts recorded (pending ``logic_cells``, doc/notes/logic-datapath.md);
       the flow took 13.6 minutes and 38.9 core-minutes on 4 cores, within the 20 (signoff sim of the
       flow bench on main, 2026-12-22 00:47)
   * - V11
     - The timing constraints assumed a 50 % reference duty: a ckl rise-to-fall path gets 1.8 ns at 55 %,
       the converter word's input 0.4 ns at 45 %.
     - major
     - The duty's ±10 % of a half period (200 ps) as uncertainty on ckl's rise-to-fall and fall-to-rise
       paths only (``flow/conrill_core.sdc``); the flow's path report gives each edge class's worst path
       with its uncertainty (doc/notes/flow-ci.md).
     - ``flow_slack_slow`` and ``flow_slack_fast``; the flow bench's ``uncertainty_half_ps`` and
       ``slack_slow_fall_rise_ns`` lines.
     - yes: the converter word's input path (fall to rise) +0.46 ns with 220 ps at the slow library (same
       run as V10); no register is on ckl's falling edge
   * - V12
     - A lost reference left ``lock`` at 1 while ckl stopped; ``lol`` and the lost-reference bit were set
       only three ckl edges after the reference returned.
     - major
     - ``lock`` gated by the monitor's own flag (div_rt domain), ``lol`` and STATUS.REF_LOST from it
       while ckl is stopped; the bus's status read does not need ckl (doc/notes/logic-lost-reference-status.md).
     - The logic bench's lost-reference case: every period of the outage checks lock 0, lol 1 and REF_LOST
       1, div_rt running; the fine word's freeze from the return until the loop closes again.
     - yes (logic bench, 0 failures of 37 cases on main after the merges; see the README's run)
   * - V13
     - Some logic checks could not fail: forced saturation passed with the saturation flag removed from the
       LMS freeze and never read the integrator; the fine word's hold was checked with ckl stopped; five
       failure exits were never reached.
     - major
     - The forced-saturation case reads the integrator (held while the converter saturates); the fine word's
       freeze is checked while ckl runs again; a case reaches each exit and reads STATUS.WHY (cal step out
       of range, unstable count, saturated ramps, dead or reversed fine tuning, g_dco out of range, no lock).
       Each new check was run against a broken copy of the RTL (doc/notes/logic-failure-exits.md). The
       saturation flag's part of the LMS freeze cannot be shown alone: a saturated word already means
       |φ| > 0.5 UI, which freezes the LMS. The logic fault stays one patch; four faults are listed in CI
       (divider, logic, DCO header, layout).
     - ``logic_failures`` and ``logic_cases`` (38 cases); the faults.
     - yes (see the README's run)
   * - Q2
     - K_DCO was read before the divider was aligned and the MASH cleared; a fixed ratio with ε_acc not
       subtracted erred by about 40 % at N = 23.75.
     - major
     - K_DCO is read after the MMD's aligned release, with ε_acc subtracted and k̂ from cal; a ramp with a
       saturated read is read again from a new release (at most twice). The legs run lower code first,
       after at least 7 cycles at the upper code that move the phase to the far side of the window: from the
       release itself every lower leg reached the converter's 1.5 ns end at 20 plant points
       (doc/notes/logic-kdco-order.md).
     - The logic bench's start-ups at N = 16.0, 20.5 + 2⁻⁶, 23.75 and 24 − 2⁻⁶ with g_dco read back within
       1 % and the legs within ±1.2 ns; the saturated-ramp case; ``tests/test_bringup.py`` over plant seeds.
     - partly: the logic bench's start-ups read g_dco within 1 %; over plant seeds 1 to 40, 8 of 120
       bring-up read-backs lie outside 1 % (pending ``gdco_resolution``)
