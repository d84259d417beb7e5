# DCO benches: no clean operating point

**Seen.** Bench decks stopped on "Warning: singular matrix" (nodes of the start-up and bit inverters, the
tap's bias node) and "Dynamic gmin stepping failed" / "True gmin stepping failed" before source stepping
found the operating point, at some of tt, ss_hot, ff_cold, fine code 0/128/255 and vdd +-5 mV. The bench
runner rightly treats those lines as a failed run.

**Cause.** The DCO's DC problem is awkward by nature: a ring held at its balanced point, a bias loop with a
second (zero-current) solution, and stacks of 1300 to 2600 fins whose internal nodes sit millivolts apart.
A four-high base cell made it fail at most points.

**Tried.** (1) A guess of the operating point (.nodeset of the bias nodes, vv, the ring at vv/2, the tap's
bias) per corner, with ngspice's first plain Newton pass skipped (`.option noopiter`): 3 of 81 scratch
points still failed (3 corners x bands 0/24/31 x codes 0/128/255 x vdd -5/0/+5 mV), and the dco bench's
detail run failed at ss_hot. (2) `.ic v(n1)=0` to hold the ring off its balanced point: 47 of 81 failed.

**Fix.** No operating point: every DCO bench deck starts with a power-up (`uic`, vdd and en ramped from
0 V in 100 ps). The header's start-up circuit then brings the bias up by itself, which the benches thereby
exercise at every run. Hand-run power-ups (band 26, code 128): f within 0.1 % of its final value by about
11 ns (tt), 21 ns (ss_hot), 5 ns (ff_cold); within 0.01 % by about 17, 29 and 7 ns. The benches wait
20 ns (dco sweep), 30 ns (dco detail, supply) before their first window.
