# Model: the fine word's rounding costs 0.64 ps, against 0.3 ps in the jitter table

**Seen.** Model bench, tt, wire 1 (working tree of 2026-12-20 17:07), every channel: the DCO's fine
quantisation integrates to 0.63 to 0.64 ps rms from 10 kHz to 100 MHz, the second source after the DCO
itself (1.93 ps); the test dict gives 0.64 to 0.65 ps. Review R9 asked for at most 0.3 ps. The totals
(2.09 to 2.19 ps) still meet the 4 ps row and the 3 ps stretch.

**Cause.** The fine word is an 8-bit code registered once a reference cycle with no dither. At an LSB of
1.63 MHz one rounding is 6.5 mUI of phase a cycle (1.1 ps at 5.94 GHz), 0.32 ps rms as a uniform error,
and above the bandwidth E(z) passes it whole.

**Fix.** Not in the model's hands. The architecture's own way (review R9) is to ΣΔ-dither the lower fine
bits at a DCO-derived clock of at least 600 MHz, which moves the rounding noise far above 100 MHz. Until
the logic does so the model keeps the term as it is.

**Since (2026-12-21).** The fine word is rounded with its remainder fed back (rtl/conrill_pi.sv), so
the rounding error reaches the frequency shaped by 1 − z⁻¹ and the phase white; the model's term follows
(model/noise.py). Model bench at ff_cold, wire = 1 (commit bdf0b5e): 0.33 to 0.37 ps over the channel
set, against 0.72 to 0.76 ps on the same header without it. Still above the jitter table's 0.3 ps: first-
order shaping at f_ref leaves the noise white in phase up to f_ref / 2, most of it inside 100 MHz; the
ΣΔ dither at a DCO-derived clock of the architecture would move it above 100 MHz.
