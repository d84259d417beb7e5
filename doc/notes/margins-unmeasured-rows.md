# Margin report: rows the sign-off kept no values for

The margin report (`benches/margins.py`) and the datasheet's tables (`doc/gen_datasheet.py`) read one whole
run's table of values, `build/signoff/conrill/spec/values.csv`. The table of the whole run of commit abe9dfc
of 2026-12-20 has no line for 19 of the 50 rows, bandwidth among them, so a report that stops on every
missing row could not be made from that run at all.

Cause: where some of a row's runs give no value, the sign-off keeps none of that row's values. In that run
the model bench stopped at ff_cold, wire = 1 and ss_hot, wire = 2, so the six model rows and both model
stretch rows have no value at the four points that ran; the loop bench stopped at its wire = 2 cal read, so
power, lock_tt, loop_cost and loop_phi_rms have no value at wire = 1 either. The table also keeps one line
for equal values at a point (dco_push at tt, wire = 1 has 11 lines for the 12 values its bench printed).

Fix: a row with no line at all is accepted only when the run's report says it gave no value (a spec item
that is not passed and says "gave no value" or "there is no [[bench]]", or a stretch note "not measured"),
and it is listed with the sign-off's words. A row with lines must have every corner and wire load that the
limits expect, and any other gap, an unknown row or point, a unit that differs from the limits, or an
unparsed value stops the report with a message and exit 2, leaving the earlier output in place. A point
with several values shows its worst, marked "worst of several" rather than with a count.
