# Divider: a swallow just after the divider edge moved div_rt by one DCO period

**Seen.** Found by working the first plan through on paper, before any simulation. The first plan
raised mc (divide by 3) in the ckp period during which t (the MMD output) is high, i.e. the period that
starts at the divider edge.

**Cause.** retime_ff's first stage samples t on the next ckp edge. With the stretch in that very ckp
period, the retimed edge came 3 DCO periods after t rose when S = r0 = 1 and 2 when S = 0: every change
of S between consecutive ratios (the MASH changes it nearly every cycle) would have moved div_rt by one
T_DCO, so div_rt periods would read r + S_new - S_old instead of r, an error the converter and the LMS
would see as phase.

**Fix.** The stretch moved to the last ckp period before t rises (counter state c = 2): mc is a registered
copy of sw AND (c = 3), glitch-free, and the period that starts at the divider edge is always two DCO
periods. The swallow bit sw is loaded from the ratio copy on the same edge as M, so a period's M and S
always come from one ratio (a copy that changed between the two loads would have mixed old M with new S).
Checked by the div bench's ratio walk (every ratio 14..28, odd and even neighbours) at tt: errors = 0.
