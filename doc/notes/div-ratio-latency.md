# Divider: a ratio took effect one edge late at ss_hot

**Seen.** The loop subtracts ε_acc two cycles late, so the ratio registered on ckl k must shape divider
edge k+2. The div bench now checks that in simulation (`latency_errors`). Two runs, at 3.9375 and
5.9375 GHz (N.f = 15.75 and 23.75, just below 4 GHz and the channel near 6 GHz), each with 55 % reference
duty for ckl 1 to 3 and 45 % after. The ratios are a MASH 1-1 sequence: ratios N−1 to N+2, a change at
every ckl. The ref edge after the release is moved once so that the divider edges sit at 400 ps ± 7/8
T_DCO after ref, as in lock. The bench prints the offsets it reached (`latency_eps_*`, in T_DCO). The
ratio bits come from a logic flop's output inverter, 60 ps after the falling ref. ckv and ref come
through kit inverters of the tap's and ref_buf's sizes.

At tt, wire = 1, there were no errors. At ss_hot, wire = 2, 3.9375 GHz, the ratio registered on ckl 2
(17, after 15) shaped edge 5, not edge 4: "edge 4 closes 15 DCO cycles, registered on ckl 2: 17" and
"edge 5 closes 17 ... registered on ckl 3: 15". That cycle had 55 % duty, and edge 3 came about 7/8
T_DCO early. This is the review's predicted case.

**Cause.** div_mmd copied the ratio on the third ckp edge after the first sample of ref low (u1, u2, u3,
then en = NOR(u2, u3)). At 4 GHz a ckp period is 0.5 ns, so the copy came up to about 1.7 ns after ckl.
The reload that opens the period ending on edge k+2 comes about T/2 + 60 ps before edge k+1: at 55 % duty
and ε_acc near −1 it came first.

**Fix.** en = u1 AND u2 (enb = NAND(u1, u2), then an inverter). The copy comes on the edge after the
first sample of ref low, one ckp period earlier, and the u3 flop is gone (nine devices fewer).
- The new ratio is on the pins well before that edge. It changes about 60 ps after ckl, and the copy
  edge comes at least one ckp period (270 ps at 1.1 × the top at ff_cold) after the falling ref.
- u1 now has one ckp period, less the NAND, inverter and mux, to resolve before the copy edge.
- The ratio registered on ckl k still cannot shape edge k+1: that reload comes near the ref rising
  edge, before ckl k.

Checked with the div bench after the change (below; costs in doc/notes/sim-cost.md).

| corner, wire | latency errors | lowest / highest offset reached, T_DCO (3.9375 GHz; 5.9375 GHz) | errors | retime margin % | power mW | bench version |
|---|---|---|---|---|---|---|
| tt, 1 | 0 | −0.875 / 0.875; −0.875 / 0.874 | 0 | 40.64 | 0.0429 | b |
| tt, 2 | 0 | −0.875 / 0.875; −0.875 / 0.875 | 0 | 39.79 | 0.0625 | b |
| ss_hot, 2 | 0 | −0.875 / 0.874; −0.875 / 0.875 | 0 | 37.49 | 0.0572 | a |
| ss_hot, 1 | 0 | −0.875 / 0.875; −0.875 / 0.875 | 0 | 38.45 | 0.0387 | b |
| ff_cold, 1 | 0 | −0.876 / 0.874; −0.876 / 0.876 | 0 | 41.65 | 0.0507 | b |
| ff_cold, 2 | 0 | −0.877 / 0.875; −0.875 / 0.875 | 0 | 40.94 | 0.0719 | a |

(a) The bench before its latency decks took chgtol = 1e-16 (div-latency-timestep). (b) The final bench.
The lowest offset is reached in a 55 % duty cycle and the highest in a 45 % one, at both frequencies.
Every run was `signoff sim signoff/conrill.toml div --corner C --at wire=W` on a copy of the working tree
of 2026-12-20 with the changed div_mmd.
