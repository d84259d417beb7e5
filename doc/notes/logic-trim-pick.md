# Logic: the range trim pick before the band search

**Rule.** Before every band search (after reset, on a commit and on a relock or an acquisition retry) the
band search block (`rtl/conrill_band.sv`) sets band 18 with the fine word at 128 and the base filter
bypassed (the sequencer is in BAND, dco_rel low), then runs three steps of successive approximation over
the trim: 4, then 6 or 2, then the odd neighbour. Each step waits 24 reference cycles for the bias (the
bypassed replica node settles with about 13 ns at tt: 7.4 time constants, and 1 % of a 20 % trim step
for a time constant up to 21 ns), then counts div_cnt over 16 cycles (128 counts at N = 16, 0.8 % a count)
against the band search's own target W·N/2 scaled by 1 + 1/16 + 1/128. A trim whose count lies below
it is kept. The result is the largest trim kept, or 0. When the last step drops its trim, the band search
waits 24 cycles more before its first count. PRE_TRIM.EN skips the pick (the search runs on
PRE_TRIM.VALUE); a preset start takes PRE_TRIM.VALUE on the commit's edge, as it takes PRE_BAND and
PRE_FINE. A PRE_TRIM write with VALUE above 7 is refused with WR_ERR and changes nothing.

**Cost.** 126 reference cycles (3 × (24 + 16 + 2)), 150 when the last step drops the trim: 0.50 to
0.60 µs. Start-up from reset to the lock flag went from 1.69 µs to 2.19 µs (N = 16.0) and 2.29 µs
(N = 23.75 and 24 − 2⁻⁶) in the logic bench; the band search itself still takes 0.56 µs after the pick.
The pick adds eight flops (the trim, its partial result, a phase and a settle flag) and a threshold
adder to the band search block; the counter, the gate and the target are the search's own. `make
rtl-synth` reads 27,456 cells for the whole logic with the pick, against 26,817 for the RTL of commit
8214836 through the same yosys command (+639, 2.4 %; generic cells, not the flow's ASAP7 mapping).

**Plant.** `model/plant.py` scales its tuning table (measured at `trim_ref`, default 4) by
`trim_ratio[trim] / trim_ratio[trim_ref]`, with `trim_ratio` defaulting to the header's ratios at 5 kΩ
(1, 1.197, 1.383, 1.560, 1.746, 2.081, 2.396, 2.685), and lets the ratio settle first-order with
`trim_tau_s` (default 13 ns) from where it stands at each change; the DCO's phase is integrated in 0.25 ns
pieces while it settles.

**Cases** (`python3 benches/logic.py`, cocotb on Icarus with the tt plant set, seed 1, on the tree
committed with this note: failures = 1, cases = 30). Four start-ups on plants scaled in speed so that the rule puts the pick at each end:
N = 16.0 at speed 1.48 (trim 0) and 0.54 (trim 7), N = 24.0 at 2.22 (trim 0) and 0.80 (trim 7); they
locked in 2.284, 2.192, 2.288 and 2.200 µs. The measured corners span 0.79 (ss_hot) to 1.36 (ff_cold)
of tt, so trim 7 at N = 24 is the ss_hot case; the other three speeds lie outside the measured corners
and only exercise the ends. Also: the pick at the three start-up channels (trim 3 at 16.0, 6 at 23.75
and 24 − 2⁻⁶, each the rule's; 126, 150 and 150 cycles), a preset trim with no pick (search start on trim 5, lock in 1.79 µs; a
preset start on trim 2, no search), PRE_TRIM values 8, 15, 8 with EN and a bit above the field refused
with WR_ERR while the running trim and the lock are kept, a commit from 16.0 to 24.0 that picks again
(trim 3 to 6, relock in 2.27 µs) and the relock after a loss of lock, which picks again.

**Misses.** Two existing expectations were written for the sequence without the pick. The cal-fail case
expects CAL_FAIL within 1 µs of reset; it now comes at 1.38 µs, and stays in as a listed miss. The
acq-fail case took the MMD's release at a fixed 1.5 µs from reset and judged "within 4 µs of the
release" against 5.6 µs; it now reads the release from the run (about 2.0 µs) and keeps the 4 µs.
