# DCO header: leakage across the filter resistors

**Seen.** With Rfl = 200 kohm, an operating point of the header alone (ring replaced by 107 ohm, code 128)
put vb 25.8 mV above vp at ss_hot once released, against 1.4 mV at tt and 0.2 mV at ff_cold: the base
cell's current fell by 10 % at the release, more than the fine word's 8.6 % span.

**Cause.** The off-state pull-up of vb (Noffb, pmos_slvt, 4 fins) leaks from vdd into vb at 125 C, and
that current flows in Rfl. Without Noffb, 1.15 mV remained at ss_hot: the base cell's own gate leakage
(igcmod = 1 in the kit's cards).

**Fix.** Noffb (and Noffc on the cascode's gate) are pmos_rvt, one fin; the rest is the base cell's gate
leakage, which no resistor filter avoids. Rfl stays at 200 kohm and the filter corner is set by Cfl (200
pF) rather than by a larger resistor. The remaining step in the header's current at the release
(`filter_release_pct`, dco bench, the header alone) is -0.14 % at ff_cold, -0.30 % at tt and -0.64 % at
ss_hot (operating points of the header alone on commit 61d5781); the cascode's own filter adds to it
(its 500 kohm carries the cascode's gate leakage). It settles over Rfl Cfl (40 us at tt). The logic's bench runs the loop with a step of +1 % and -1 % at the
release at N = 16.0 and 23.75 (lock within 3 us, held for 2 us after), and the model's lock-time runs use
the step measured at the point. The row `dco_filter_release` holds it within 1 %.
