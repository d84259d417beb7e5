# Design failure: the integrator freeze on |phi| > 0.5 UI deadlocked an off-frequency start

**Seen.** The first cut froze the PI integrator whenever the converter saturated or |phi| > 0.5 UI, as the
architecture's start-up text says ("integrator and LMS frozen while the converter saturates or
|phi| > 0.5 UI"). In the behavioural loop (benches/loop_behav.sp, phase 90 deg) a start with the fine word
preset 15 LSB low (fine 113, 30 MHz) never locked: phi sat at 0.69 to 0.83 UI for the whole 0.6 us run
with the fine word at 127 to 129, and so did starts at fine 98 and 140. Starts within 10 LSB (fine 118,
136) locked in 103 to 109 cycles.

**Cause.** With the integrator frozen the loop is type I: a frequency error df leaves a static phase error
phi = df / (Kp K_DCO) = df / 40 MHz per UI at Kp = 20 and 2 MHz/LSB. Above 20 MHz, phi stays beyond
0.5 UI, so the integrator never thaws. The band search and frequency lock are planned to 0.3 % of f
(18 MHz at 6 GHz), inside that limit by little, and review R1's test asks for starts a whole band step
(60 MHz) off. Freezing on |phi| only while saturated (R1's own text) locked every start, but the
integrator then winds up on the start's phase error (about phi_set, -2.4 UI) and the exact start
needed 91 cycles instead of 58.

**Fix.** conrill_core holds the integrator while the converter saturates, and while |phi| > 0.5 UI only
during the first pull-in after the loop closes: until phi first comes within 0.5 UI, or 32 cycles at
most. Results (benches/loop_behav.py, with rtl/conrill_tdc_decode.sv): exact
starts 57 to 60 cycles (16 phases); fine 98 and 158 (-60 / +60 MHz) 133 and 154 cycles; fine 113 117
cycles, fine 140 130 cycles (phase 90 deg, 0.8 us runs).

**Open in the plan.** The architecture's "Logic" section still says the integrator is frozen for
|phi| > 0.5 UI; that freeze should stay for the LMS (review R5) and, for the integrator, be limited to the
first pull-in as above, or the architecture should carry acquisition gains large enough that
0.5 UI Kp K_DCO exceeds the frequency-lock error.
