# tdc: the converter does not count at wire = 2

**Seen.** The tdc bench's short form (32 analysed cycles, draw1) in the clean-clone CI run of this
session's first commit (e8e8f33), per corner and wire load:

| corner | wire | step_ps (fit) | err_rms_ps | settle_ns |
|---|---|---|---|---|
| tt | 1 | 8.697 | 9.15 | 1.187 |
| tt | 2 | 0.115 | 77.4 | 1.274 |
| ss_hot | 1 | 8.481 | 47.0 | 1.120 |
| ss_hot | 2 | -0.046 | 78.7 | 1.584 |
| ff_cold | 1 | 6.537 | 7.75 | 0.846 |
| ff_cold | 2 | 4.913 | 56.4 | 1.090 |

A fitted step near zero means the decoded word does not follow the interval at all.

**Cause.** Not found yet. The wire load doubles the 0.15 fF on every local net and the 1 fF on the nets
between the leaves (the ring's state bits, which also clock the edge counter and feed the residue block):
the first suspects are the counter's first stage and the state buffers, which already lost counts at
ss_hot with wire = 1 (doc/notes/tdc-counter.md).

**Fix.** Open: on the pending list (`tdc_wire2`, and the settle row at ss_hot wire = 2). The next step is
the words' waveforms of one wire = 2 window at tt against the wire = 1 run.
