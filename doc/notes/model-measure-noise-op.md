# Model bench: operating points of the .noise decks

**Seen.** The DCO's noise deck (`benches/model_measure.py`, tt, wire = 1, band 29, code 128) holds the
ring nodes n1 to n3 and vv with voltage sources at 30 phases of the cycle and runs one `.noise` a phase.
With `.option sparse` alone ngspice printed `singular matrix: check nodes xtap.a and xhdr.vb` and
`check nodes xbank.bb1 and vb1#branch`; with `noopiter` (gmin stepping from the start)
`check node n.xhdr.nc0c#di`, and with `rshunt=1e12` added, `Dynamic gmin stepping failed` at one phase,
after which source stepping found the point. Each run went on, but the runner rightly refuses a log with
those lines. The buffer decks met the same: out_buf's operating point with its input at the trip point
failed in gmin and source stepping (`trouble with node xo.ckb`), retime_ff's DC sweep of ckv stopped at
0.338 V (`trouble with node xt.p1`), and the converter front's latch failed source stepping.

**Cause.** Two. The bank's switched capacitors leave their switch nodes floating at DC while a switch is
off, and the header's stacked one-fin cells and idle devices carry nodes (internal drain `#di`,
self-heating `#t`) with next to no conductance: the Jacobian is near singular at some iterates. In the
buffers, a chain of inverters with every stage at its trip point has a DC gain of thousands: Newton meets
a cliff.

**Fix.** The DCO deck takes every operating point from source stepping (`noopiter gminsteps=0`) with
`rshunt=1e9`, which defines the floating switch nodes (4kT/R of 1 Gohm is about 1.7e-29 A²/Hz, far below
any device). Each buffer's first stage is held where its output has fallen to 0.6 vdd, found on a slow
10 ns ramp, so the stages behind it sit in a plain logic state; its noise is referred to its input through
its gain at 250 MHz. ref_buf keeps its whole chain: it is AC-coupled and self-biased at its trip points,
and its operating point converged. The operating point of each buffer deck starts from gmin stepping, and
retime_ff's from source stepping, the only way that ran clean for it; where the first way fails the others
are tried in turn. All decks ran with no warning at tt and ss_hot, wire = 1 (working tree of 2026-12-20
17:28). retime_ff's deck still fails at ff_cold (doc/notes/model-measure-retime-ff-cold.md).
