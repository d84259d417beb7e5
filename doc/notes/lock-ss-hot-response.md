# Design failure: the response check misses at ss_hot, wire = 2

**Seen.** `signoff sim signoff/conrill.toml lock --corner ss_hot --at wire=2` on commit d90e06d (00:01 to
00:17, 110.1 M evaluations): every divider interval carried the ratio sent (16 of 16), the offset was
0.205 UI, and the physical phase fell from -1.71 to -2.14 UI over the ten closed cycles, the way the
loop's response goes. The model, started from the converter offset c = 1.94 UI of the three open
words, predicts a settling point of -1.94 UI, so resp_err_pct = 110 and locked = 0.

**Cause.** The words' offset from the measured phase (phi - psi) scatters by 0.13 UI rms from word to
word at this point's 15.6 ps step (1.4 steps), where the first-order shaped quantization alone gives
about half a step. Three open words do not pin c within the 0.06 UI that 20 % of a 0.3 UI offset
allows. The closed words average 2.09 UI, and the loop settles the physical phase at about -2.14 UI.
A re-analysis of the same waveforms with c from every word after the ratio step (13 words) gives
48 %: the phase also falls about 0.1 UI further than L(z) between the fourth and sixth closed cycle,
while the fine word runs from 157 to 175, partly above the 128 to 160 segment whose slope sets the
model's gain. That re-analysis is not a bench figure.

**Fix (open).** Pin c over more words at the target offset (about 4.5 M evaluations a reference cycle),
and fit K_DCO over the codes the closed cycles visit. Neither was run in this round; the point stays a
listed miss.
