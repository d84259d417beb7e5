# DCO phase noise: 9 dB over the budget at 1 MHz, from the header's bias reference

**Seen.** The model bench's phase-noise estimate of the free-running DCO (band 29, fine code 128, 5.988
GHz; tt, wire = 1; `python3 benches/model_measure.py tt 1` on the working tree of 2026-12-20 17:54) reads
−77.0 dBc/Hz at 1 MHz against the architecture's −86 dBc/Hz at 1 MHz from 6 GHz (ss_hot, wire = 1, same
tree: −78.4 dBc/Hz at 5.913 GHz). The slope is 30 dB/dec below 300 kHz and 20 dB/dec above 30 MHz (−122.3
dBc/Hz at 100 MHz): a flicker corner of about 3 MHz. The thermal part alone gives −82.5 dBc/Hz at 1 MHz
(tt, run of 16:47).

**Cause.** At 1 MHz (tt, run of 16:47) the 1/f noise of six devices of the header's bias reference makes
up 98 % of the flicker term: the replica pair nr1a and nr1b (65 %), the NMOS diode nn1 (13 %), the mirror
leg nr2a and nr2b (16 %) and the cascode-bias diode npc (5 %). The replica's gate voltage vb drives every
header cell, 1,300 unit cells of the base cell against the replica's 20, so its noise current reaches vv
about 65 times larger. Rf and Cf (1 kohm, 250 fF) filter vb only above about 640 MHz. The charge kicks
show that a charge on vv moves the edges by −0.32 ps/fC at every phase of the cycle, so the header's low-
frequency current noise turns whole into frequency noise. The ring's own devices and the cells' own 1/f
noise are small beside it.

**Fix, not made here.** The filter on the cell gates must reach well below 1 MHz, or the reference's
flicker must fall: a larger Rf (kohm to Mohm) with Cf, which slows the bias's settling after a fine-code
or supply step (doc/notes/dco-bias-settling.md), or a replica and mirror of much larger area (flicker
falls as 1/(W L)). Either is a change to `analog/dco_header.sp`, to be checked on the supply and dco
benches and this one. Until then the model's jitter row carries this DCO term.

**Method.** 24 kicks of 5 fC on n1 and 6 on vv give the sensitivity h(x) (edge delay over injected
charge); n2 and n3 take n1's, shifted by their measured lags (0.666 and 0.334 of a period). At 24 phases
the ring nodes and vv are held at their transient values and one `.noise` reads u = Σ h_k i_k, the
injected currents weighted by their sensitivities, with each device's thermal and 1/f parts apart: L(Δf)
= f0² (⟨S_u,thermal⟩/2 + Σ_devices ⟨A_u,1/f(Δf)⟩²/2) / Δf², where A is a device's 1/f amplitude at u.
Each device's 1/f part is taken coherent over the cycle, exact for the header's steady devices and an
upper bound for the ring's.

**Later.** The figures above took the thermal density at one high frequency. Read at each offset, the
same oscillator gives −66.0 dBc/Hz at 1 MHz, and the reference's thermal noise dominates its 1/f noise
(doc/notes/model-dco-pn-reading.md).
