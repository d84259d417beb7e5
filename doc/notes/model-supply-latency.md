# Model: the supply estimate's coefficient with the 1.4-cycle latency

**Seen.** `tests/test_model_supply.py::test_architecture_estimate` compares the model's peak deviation for a
5 mV supply step with the architecture's estimate 1.3·S·A/(2π·BW) within 35 %. After the fine word moved
to ckl rising (latency 0.9 -> 1.4 cycles, logic-datapath.md, model-latency-from-rtl.md) the model gives
about 1.84·S·A/(2π·BW): 5.44 ps where the estimate gives 3.8 ps at S = 0.37 /V and the test's bandwidth
(pytest on main after the merge of the loop branch, 2026-12-22 00:30).

**Cause.** A longer loop delay lets the phase run further before the loop answers, so the same step
leaves a larger peak; the 1.3 was worked out for the first loop's 0.9 cycles.

**What it means.** At the specification's push bound (0.37 /V) and the lowest bandwidth (8.5 MHz) the
estimate becomes about 64 ps against the 60 ps row; the measured pushes (at most 0.09 /V, supply bench)
keep supply_ripple at 8.6 to 13.1 ps on the model bench (runs named in model-latency-from-rtl.md). The
test stays as a listed miss (strict expected failure) until the architecture's estimate is restated.
