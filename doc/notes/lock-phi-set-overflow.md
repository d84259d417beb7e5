# Design failure: the logic holds the interval at 63 ps, not at phi_set = 400 ps

**Seen.** The lock bench's first run (`signoff sim signoff/conrill.toml lock --corner tt --at wire=1`,
working tree of 2026-12-20 23:16) measured the ref to div_rt interval of the closed transistor cycles at
about 100 ps on average (latency 0.975 of a reference cycle, against 0.9 planned), and the logic's phase
read 2.04 UI (343 ps) above the phase computed from the measured interval with phi_set = 400 ps. The
converter's own words agreed with the measured interval (y = -2 to 27 steps of 9.05 ps).

**Cause.** In `rtl/conrill_core.sv` the phase set-point is `phi_set_full = 36'(n_q20) * 36'(phi_set_fr)`.
The product of a 25-bit channel word (23.75 x 2^20 = 24,903,680) and the 16-bit interval fraction
(0.1 x 2^16 = 6,554) needs 38 bits. The 36-bit product wraps, so `phi_set` is 24,585 (0.375 UI, 63 ps)
instead of 155,655 (2.375 UI, 400 ps). A short Icarus run of the d_cosim wrapper with the tt state
printed these values. The bus-loaded start of the behavioural loop and of the whole transistor loop
compute the same product, so every loop run so far has held the interval near 63 ps plus eps_acc T_DCO
(-105 to +231 ps), and the converter reads negative intervals on part of the cycles. The loop bench's
earlier interval check compared the interval with the converter's own reading, so it could not see this.

**Fix.** Widen the product in `rtl/conrill_core.sv` to 41 bits (`41'(n_q20) * 41'(phi_set_fr)`). That file
belongs to the logic and is not changed here. The two-run lock form is unaffected by it, because it
takes the offset between the logic's phase and the measured phase (c, printed as tdc_offset_ui) from the
open cycles and judges the response after it; with the fix, tdc_offset_ui should fall from 2.04 UI to
the converter's own offset (a few hundredths of a UI).
