# DCO header: a strong-inversion reference spread the ring current 0.68x to 1.46x

**Seen.** First reference (8:1 nmos_lvt pair with 2 and 16 fins, 3.5 kohm, about 47 uA): ring current at
fine code 128 was 5.3 mA at tt, 3.6 mA at ss_hot and 7.8 mA at ff_cold (scratch runs, fixed 200 fF ring
load), a spread as wide as a bare kit ring's.

**Cause.** At 6 to 23 uA a fin the pair ran in strong inversion, where a beta-multiplier's current goes as
1/(R^2 mu), and R follows rscale (x1.2 at ss_hot, x0.8 at ff_cold).

**Fix.** The pair runs in weak inversion (64 and 512 fins, 0.6 uA a fin), where the current is
n (kT/q) ln 8 / R: temperature and rscale almost cancel at both extremes. In the final design the dco
bench's supply current at the band nearest 6 GHz, code 128 (ring, reference and tap) is 2.65 mA at tt,
2.93 mA at ss_hot, 2.66 mA at ff_cold (power_mw / vdd, wire = 1). The ring's own corner spread at a fixed
current is small (0.91x to 1.07x at 150 fF a node, scratch runs), so the band plan is set by the
capacitors' +-20 %: the bands span 3.21 to 6.54 GHz at tt, 3.03 to 6.27 at ss_hot, 3.71 to 7.29 at
ff_cold, not the 2.3 to 9 GHz at tt the plan assumed for a voltage-fed ring. The steps are smaller, which
is what lets a fine range of 6.4 to 7.9 % keep the LSB at 1.4 to 1.8 MHz with 8 bits.
