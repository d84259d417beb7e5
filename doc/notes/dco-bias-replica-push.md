# DCO header: a bias replica on vn carried vdd's ripple into the fine and cascode bias

**Seen.** supply bench, tt, wire = 1, with the first replica (the reference's vr branch copied 32 times,
its NMOS gate on vn itself): s_per_v 0.07, 0.12, 0.28 and 0.75 /V at 1, 10, 30 and 100 MHz against the
row's 0.37. The header before the filter read 0.22 to 0.29 /V.

**Cause.** The 16,384-fin NMOS of that copy hangs its gate-drain capacitance between vp, which moves with
vdd, and vn, which feeds the cascode's bias (nn3) and the fine cells' (nn4). vdd's ripple reached both
gates through it, and neither is filtered at 100 MHz.

**Fix.** The replica's NMOS takes its gate from its own copy of vn (vq: a copy of the mirror leg on vr
into a copy of nn1), so nothing of the replica touches vn, and the copy is 32x (enough to precharge Cfl's
200 pF within 512 ns at ss_hot). supply bench, tt, wire = 1, with the copy on vq and the filters released: 0.11
to 0.18 /V over 1 to 100 MHz and codes 32, 128, 224 (worst 0.184 /V at code 224, 100 MHz), before the
cascode's gate was filtered; with it, 0.02 to 0.11 /V over the six points (clean-clone rehearsal of .ci/run
on commit 61d5781).
