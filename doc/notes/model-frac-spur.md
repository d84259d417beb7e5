# Model: fractional spur at 2⁻¹⁰ near −38 dBc, against −45 dBc planned

**Seen.** Model, test dict (tt, wire 1), seed 1, 65,536 cycles, N = 20 + 2⁻¹⁰: the largest line is
at 5.615 MHz (23 × f_ref/1,024), −38.3 dBc with k̂ 1 % low (−39.8 dBc 1 % high). The row (−35 dBc) is
met, the architecture's plan (−45 dBc) is not. With the converter's quantiser ideal the largest line is
−52.7 dBc, with the fine word unrounded −58.1 dBc (both near the noise's own lines); with both ideal and
no noise, −73.5 dBc. With both quantisers and no noise the 5.615 MHz line is −37.9 dBc.

**Cause.** Both quantisers (the fine word's rounding and the converter's steps) see the MASH's pattern,
which repeats every 1,024 cycles at this fraction, and neither is dithered: together they fold the pattern
into lines inside the loop's bandwidth. Either alone leaves no line above the noise.

On the measured tt, wire 1 dict (model bench, working tree of 2026-12-20 17:07) the same channel gives
−43.5 dBc at 0.244 MHz: the DCO's measured noise, 9 dB above the test dict's, dithers the pattern more.

**Fix.** Open. Dithering the fine word (review R9's ΣΔ at a DCO-derived clock) breaks the pattern on the
DCO side; the model will show it once the logic has it.
