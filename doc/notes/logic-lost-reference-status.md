# Design failure: a lost reference left LOCK at 1 and set REF_LOST only on its return

**Seen.** In the logic bench's lost-reference case (N = 23.75, reference stopped for 12 periods in lock)
OUT_EN fell 8 ns after the first missing edge, but LOCK read 1 throughout the outage, and LOL and
REF_LOST were set only three ckl edges after the reference came back (review V12). The case's check
"fine word held while the reference is lost" ran with ckl stopped, so nothing could have moved the word.

**Cause.** `lock` was `lock_flag` in TRACK, both ckl-domain flops, and the sticky bits are set by the
sequencer's pulses on ckl, which is the reference inverted and stops with it. Only OUT_EN took the
monitor's div_rt-domain flag directly.

**Fix.** The monitor's flag `lost` (div_rt domain, held until the ckl domain acknowledges it) now enters
without a ckl edge: `lock` is ANDed with its inverse in conrill_seq, the `lol` pin is the sticky LOL or
REF_LOST bit ORed with it, and STATUS.REF_LOST reads the sticky bit ORed with it. STATUS.LOCK reads
`lock`. The bus read path was already combinational (rdata follows addr with no ckl edge), so a STATUS
read with ckl stopped returns LOCK 0, OUT_EN 0, REF_LOST 1. Writes still need ckl; a write-1-to-clear of
REF_LOST during the outage cannot act, and the bit stays 1 while `lost` does. When the reference returns,
the sequencer's pulse sets the sticky bit before the acknowledge can clear `lost`, so REF_LOST never
drops between the two.

**Checks.** The case now reads, in every period from OUT_EN's fall to the reference's return, the `lock`
pin (0), the `lol` pin (1) and STATUS (REF_LOST 1, LOCK 0, OUT_EN 0), with the harness running div_rt from
the plant's DCO and ckl held. The frozen-word check moved to the cycles after the return: the fine word
must equal its value before the outage from the first ckl edge back until the loop closes again after
the MMD's release, since the sequencer sees the loss only two ckl edges after the return and until then
only the monitor's flag holds the PI. Each was run against a broken copy of the RTL in a scratch folder
(never committed): without `!ref_lost_now` in `lock` the lock pin read 1 in all 11 periods; without
`lost` in `lol` the lol pin read 0; without it in STATUS REF_LOST read 0; without `ref_lost_now` in
`pi_freeze` the fine word went from 123 to 122 and then 0 on the first edges back, and the relock started
from 0. Bench `logic` on commit 6a4304c: all checks of the case pass, relock 0.24 µs after the return.
