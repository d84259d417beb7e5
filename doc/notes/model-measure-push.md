# Model bench: the DCO's supply push read up to 25 % low at ss_hot

**Seen.** The first form of the push measure (band holding 5.9375 GHz, fine code 128) put a 10 mV ramp
over 67 ns and two 5 mV tones (30 and 100 MHz) on vdd in one record and fitted them together. At tt,
wire = 1 it read 0.219, 0.229 and 0.278 /V (quasi-static, 30 MHz, 100 MHz) against the supply bench's
0.225, 0.234 and 0.283 (doc/notes/dco-supply-push.md), but at ss_hot, wire = 1 it read 0.182, 0.207 and
0.264 against 0.217, 0.227 and 0.275. Trials at ss_hot moved with the record's vdd: the same ramp with a
20 ns lead-in read 0.164, 0.193 and 0.256; a 4 mV ramp 0.220, 0.217 and 0.266; a 1 mV ramp with 2.5 mV
tones 0.309, 0.225 and 0.268; a ramp followed by the tones on top of its 10 mV 0.176, 0.189 and 0.253.

**Cause.** At ss_hot the push falls as vdd rises (the header's cascode gains headroom), so every record
that sat above vdd read low: the ramp lifted vdd by up to 13 mV. In the joint fit the ramp's curvature, a
few ps over the record, also took up part of the tones' start-up, so a small ramp read high.

**Fix.** The quasi-static point comes from one 40 ns triangle about vdd (peaks of ±5 mV, mean zero):
the edge times are fitted to the triangle's integral with a quadratic that takes any slow drift. The tones
follow, about vdd, read after 10 ns. `python3 benches/model_measure.py tt 1` and `ss_hot 1` (working tree
of 2026-12-20 17:28) read 0.235, 0.234 and 0.283 /V at tt and 0.224, 0.233 and 0.275 /V at ss_hot,
within 4 % of the supply bench at every frequency.
