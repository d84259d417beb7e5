# Design failure: a preset start could not re-centre its band, and PRE_KHAT took a k̂ whose clamp overflows

**Seen.** A preset start (band, fine, integrator, k̂ and trim from the preset registers) followed by the
temperature ramp of the bench's tracking case (−0.07 %/°C, 25 to 125 to −40 °C) lost lock: 12,949 of
16,000 cycles unlocked, the band never moved, the fine word ran from 0 to 255, and after LOL the relock
from the MMD release ended in ACQ_FAIL and FAIL (WHY NO_LOCK). Separately, PRE_KHAT accepted any value
from 1 to 65535.

**Cause.** The band step in fine LSB that re-centring needs came only from a band search's count (REL
computed it only when the start was not a preset), so a preset start ran with an unknown step and never
re-centred. The LMS clamps k̂ to twice its preset, so a preset above half the k̂ word's range gives an upper
clamp that the word cannot hold (32767 with the 16-bit k̂ of commit 6a4304c; 8191 since k̂ has 14 bits,
logic-datapath.md).

**Fix.** PRE_BSTEP (0x0D, 0 to 200, 0 meaning no re-centring) carries the step into a preset start, and
TUNE.BSTEP (bits 31:24) reads the step in use, so bring-up software copies it from a search start with
the other presets. PRE_KHAT's range is 1 to 8191 (1 to 32767 at commit 6a4304c); a value outside is refused with WR_ERR and the preset
and the running k̂ are kept. The logic bench has a case for each: preset_start_band_recentring_over_
temperature (search start, presets read back, preset start, the same ramp: lock held, bands 13 to 18 from
15, fine word 46 to 211) and preset_khat_overflow_refused (now 8192, 32768, 65535, 0 and bit 16 refused,
8191 taken, lock kept). With PRE_BSTEP ignored in a scratch copy of the RTL the first case misses as above;
with PRE_KHAT's limit at 65535 the second misses its refusals. Bench `logic` on commit 6a4304c.

The added register is read by the bring-up program's power-up check, which moves every bring-up run by
one cycle (sw-gdco-resolution.md).
