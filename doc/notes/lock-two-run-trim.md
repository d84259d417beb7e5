# Lock and loop benches at the picked trim: figures and cost

**What changed.** The two-run form (`benches/lib/tworun.py`, used by the lock and loop benches) picks the
range trim for 5.9375 GHz on transistors before its DCO fit (`benches/lib/dcotrim.py`), then fits the
DCO (band sweep and fine fit, `benches/loop.py` dco_run), starts the filters and runs the transistor
loop at that trim. The behavioural DCO of the settling run is fitted from those decks, so it stands at
the same trim. Until the logic drives t0..t2, the decks hold the trim with dcobias' sources. The loop
bench's whole-loop form (`make loop-full`) picks the same way.

**Run.** `signoff sim signoff/conrill.toml lock --corner tt --at wire=1 --out build/x_lock`, working tree
of commit "Trim pick decks: step sized by ..." (s6-model), 21 December, about 20 minutes beside one
other run.

The pick read trim 4 at 5.1237 GHz, trim 6 at 7.0139 GHz and trim 5 at 6.0969 GHz (band 18, code 128)
and kept trim 5. At trim 5 the channel falls in band 17, fine code 126, K_DCO 1.694 MHz a code. The
figures: locked = 1, count 16 of 16 intervals with no error, resp_err_pct 7.05, offset 0.320 UI,
latency 0.891 cycles, converter step 9.05 ps, settling run locked in 59 cycles, no transistor rerun.

**Failure: cost.** The bench took 135.7 M device evaluations against the architecture's 120 M: the
transistor run 99.4 M (96.9 M at trim 4, commit de9b418), the converter's cal 13.6 M, the DCO decks
12.7 M, the pick's three decks 8.4 M and their filter runs 1.6 M. It was 0.8 M over before the pick.

**Open.** Not fixed: the pick's three decks are the new cost (see doc/notes/model-trim-pick.md for the
candidates). Once the logic presets its own trim, the pick decks stay: the bench still has to know which
trim to preset.

**Loop bench.** `signoff sim signoff/conrill.toml loop --corner tt --at wire=1 --out build/x_loop` (same
working tree, about 26 minutes) picked trim 5 the same way and gave: locked = 1, step_error_pct 7.05,
32 intervals counted with no error, phi 0.0355 UI rms and -0.0235 UI mean over the power window,
interval error -8.99 ps mean and 9.66 ps rms (tolerances 27.0 and 34.3 ps), power 5.017 mW,
218.1 M device evaluations (row loop_cost at most 250 M; 200 to 206 M at trim 4).
