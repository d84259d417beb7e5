# Design failure: the lock bench's DCO fit read the frequency during a code step's tail

**Seen.** In the rehearsal of commit 4632cbf the transistor cycles at ss_hot ran faster than the settled
state asked for. The DCO's frequency, from a least-squares period of its own edges in each reference
cycle of the transistor run, read 3.2 to 4.4 LSB above the channel at the open code 147 (wire = 1), where
the behavioural fit put the channel at code 146.2. After the close the loop had to take up that offset
through its integrator, and the phase fell about 0.09 UI below L(z)'s response to the offset alone
(resp_err_pct 37.9 at wire = 1, 36.6 at wire = 2). At tt, wire = 1 the same reading was 0.2 LSB.

**Cause.** The fit deck held code 96 from power-up, then stepped to 128 and 160 and timed each code 0.3 ns
after its step. The DCO's frequency answers a fine step with a slow part. The DCO alone at ss_hot,
wire = 1 (band 30, code 147 from power-up, 100 ns; a hand-run deck of this working tree, 21 December
04:43) settled within 0.3 LSB of its final frequency by 32 ns. After a one-cycle step of +41 LSB at 60 ns,
1.5 LSB of the step was left in the next 4 ns and 0.3 LSB in the 4 ns after. So the codes 128 and 160
each read about 1 to 1.5 LSB low, and code 96, timed at 30 ns, about 0.5 LSB low. The fit put the channel
about 2 LSB too high. The DCO alone reads +2.9 LSB at code 147, the same as inside the loop, so the
clock-tree and divider loads are not the cause.

**Fix.** `benches/loop.py` (dco_run, used by the lock and loop benches) now holds the start code from
power-up and times it at 40 ns, when the closed cycles run: the DCO alone rises 0.3 LSB from 32 to
40 ns and then holds within 0.15 LSB. It then steps 16 codes up and times that code 8 ns after the step.
The start code comes from the band sweep's frequency at code 128. K_DCO comes from those two codes, which
are the codes the closed cycles visit (about 0 to 10 above the start). The fine word for the channel is
read from the start code's frequency. The fit deck runs 57 ns instead of 43 ns. The band sweep now
covers bands 16 to 31: band 15 at code 128 reads 4.96 GHz at ff_cold, far below the channel.

**After the fix.** `signoff sim signoff/conrill.toml lock --corner ss_hot --at wire=1`: with the start
code timed at 32 ns (commit 8c1bf84, 04:54 to 05:11) resp_err_pct fell from 37.9 to 21.27. The closed
cycles' own frequencies, fitted against the fine word in force, put the channel at code 143.73 against
the settled integrator's 144.57, 0.84 LSB fast. Timed at 40 ns (commit de9b418, 05:16 to 05:34) the
point locks: resp_err_pct 14.53, with the channel at code 143.78 against 144.22, 0.44 LSB fast. At this
point one LSB of frequency error at the close costs about 10 % of the check.

**Also seen, for the DCO.** A fine-word step leaves about 4 % of itself in the next reference cycle and
1 % in the one after (ss_hot); at tt, 5.5 % and 1.5 % after the phase set's +65 LSB step. The header
cells are steered, so the charge kick on vb is gone, but a slower part remains. In lock the word moves a
few LSB a cycle, so the tail is a tenth of an LSB. The phase set's one-cycle step sits two cycles before
the close.
