# DCO header: the bias settled for tens of ns, and the DNL read a drift

**Seen.** The first dco bench at tt printed dnl_lsb = 4.0 and kdco_mhz_per_lsb = -0.31: over the codes
120..136 the period rose and then fell smoothly, with no step at the codes. A 60 ns run at one code showed
the header's gate bias vb still moving 1 mV and the frequency 1 % after 50 ns.

**Cause.** The bias node had a 20 kohm, 1 pF filter behind a beta-multiplier whose output resistance is
raised by its own positive feedback: a time constant of about 20 ns. Starting from the operating point
(ring balanced, not oscillating) kicks the bias, and every code edge kicked it again through the cells'
gate charge, so each measured code carried a piece of the recovery.

**Fix.** (1) The fine cells steer their current between vv and vss instead of stopping it, so a code edge
moves little gate charge. (2) No series filter (1 kohm left), 250 fF to vdd, and the reference current
raised to about 36 uA: the bias settles within 0.01 % in about 7 ns at tt (hand-run 60 ns deck). (3) The
benches wait before their first window (doc/notes/dco-op-convergence.md for the power-up times) and time
the mid codes first, the fine ends last. (4) The detail run fits each code's period by least
squares over 21 edges, which averages the edges' interpolation error (about 0.08 ps here). The nominal
DNL then read 0.5 LSB at tt, from the cells' own weights (bit 0 is a four-high stack and reads about 0.9 of
its share).
