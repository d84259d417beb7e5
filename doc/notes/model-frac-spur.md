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

**Fix (first order, landed).** The redrawn DCO header (doc/notes/dco-header-unary.md) moved the fine
LSB by a few per cent and with it the worst line of the spur set at N = 20 + 2⁻¹⁰: −34.89 dBc at ff_cold,
wire = 2 and −34.98 dBc at ss_hot, wire = 1 against the row's −35 (`signoff sim signoff/conrill.toml model`
on the merge of the header, 2026-12-21 06:30 to 06:50), where the binary header had read −36.36 and
−35.13 at the same channel's worst points. Smaller LSBs did not help (a 376-fin fine replica, LSB −5 %,
read −34.86 at ff_cold, wire = 2, and at ff_cold, wire = 1 its K_DCO legs saturated the converter, so it
was not kept). The fine word is now rounded with the last rounding's remainder added (error feedback,
rtl/conrill_pi.sv; model/spur.py bit-exact to it, round half up), which shapes the fine word's rounding
error by 1 − z⁻¹ in frequency and breaks the pattern that the two quantisers folded into band. On the
same measured parameters offline (spur set, 32,768 cycles) the line at N = 20 + 2⁻¹⁰ fell from −34.1 to
−44.7 dBc at ff_cold, wire = 2; the model bench on the change (commit bdf0b5e, 2026-12-21 06:42 to 06:52)
read the worst spur of the set at −45.60 dBc (ff_cold, wire = 1), −41.47 (ff_cold, wire = 2) and −38.79
(ss_hot, wire = 2). The architecture's ΣΔ dither at a DCO-derived clock would go further; it is not built.
