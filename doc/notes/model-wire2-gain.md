# Model: the DCO's gain, the loop and the supply push at wire = 2

## 1 Result

Doubling the wire loads moves every channel 7 to 17 fine codes up within the same band (the ring is
slower), but the DCO's gain K_DCO at the lock code changes by −1.2 to +1.0 % at tt and ff_cold and by
−1.0 to +0.4 % at ss_hot, except where the band search lands on another band: at ss_hot, N = 24 − 2⁻⁶
goes from band 30, code 184 to band 31, code 82, and K_DCO rises 3.9 %. The wire loads (1f·wire on each
ring node, 0.15f·wire on local nets) are small beside the ring's own capacitance and the bank, so they
shift the frequency more than its slope.

The loop is designed from the gain the logic measures at each point (g_dco = K_DCO,nominal/K_DCO,measured,
the secant over the lock code ±64), never from a planned one, so the shift is absorbed: bandwidth and
peaking are the same at both loads to within 0.01 MHz and 0.01 dB. Run at wire = 2 with the gain measured
at wire = 1, the bandwidth would move to 9.82 to 10.71 MHz; that is the part that g_dco takes out, and
it stays inside the architecture's 8.5 to 12 MHz even without it. The converter's step moves far more
(tt: 9.23 to 10.79 ps, +17 %, since the converter's ring nodes carry the same loads); k̂ from the cal
mode and the LMS normalise it, and the model's rows already take k̂ within ±1 %.

The DCO's supply push S moves by at most +2.3 % (ff_cold, 100 MHz: 0.348 to 0.356 /V, within the 0.37 /V
budget), and the model's supply deviation by at most 0.1 ps.

## 2 Figures

The table below gives, for each corner and channel, the band and lock code, K_DCO, and the loop's worst
bandwidth and largest peaking over k̂ −1, 0 and +1 % (with K_DCO as measured): at wire = 1, at wire = 2,
and at wire = 2 with Kp and Ki set from the wire-1 gain. It is printed by
`python3 -m model.wire_compare W1.json W2.json ...` from the dicts named below.

| corner | N | band w1/w2 | code w1/w2 | K_DCO MHz/LSB w1/w2 | change | bw MHz w1/w2/w2 on w1's gain | peaking dB w1/w2/w2 on w1's gain |
|---|---|---|---|---|---|---|---|
| tt | 16.0 | 11/11 | 114/122 | 1.121/1.116 | −0.4 % | 10.21/10.21/10.16 | 1.16/1.16/1.16 |
| tt | 16 + 2⁻⁶ | 11/11 | 118/126 | 1.121/1.116 | −0.5 % | 10.21/10.21/10.16 | 1.16/1.16/1.16 |
| tt | 20.5 + 2⁻⁶ | 23/23 | 115/124 | 1.403/1.417 | +1.0 % | 10.21/10.21/10.34 | 1.16/1.16/1.15 |
| tt | 23.75 | 29/29 | 96/111 | 1.631/1.632 | +0.0 % | 10.21/10.21/10.21 | 1.16/1.16/1.16 |
| tt | 24 − 2⁻⁶ | 29/29 | 132/147 | 1.626/1.633 | +0.4 % | 10.21/10.21/10.27 | 1.16/1.16/1.16 |
| tt | 24.0 | 29/29 | 134/150 | 1.626/1.633 | +0.4 % | 10.21/10.21/10.27 | 1.16/1.16/1.16 |
| ff_cold | 16.0 | 2/2 | 136/143 | 1.169/1.167 | −0.2 % | 10.21/10.21/10.19 | 1.16/1.16/1.16 |
| ff_cold | 16 + 2⁻⁶ | 2/2 | 140/146 | 1.170/1.169 | −0.2 % | 10.21/10.21/10.19 | 1.16/1.16/1.16 |
| ff_cold | 20.5 + 2⁻⁶ | 17/17 | 112/123 | 1.509/1.491 | −1.2 % | 10.21/10.21/9.82 | 1.16/1.16/1.17 |
| ff_cold | 23.75 | 24/24 | 117/126 | 1.681/1.681 | +0.0 % | 10.21/10.21/10.22 | 1.16/1.16/1.16 |
| ff_cold | 24 − 2⁻⁶ | 24/24 | 152/160 | 1.703/1.693 | −0.6 % | 10.21/10.21/10.14 | 1.16/1.16/1.16 |
| ff_cold | 24.0 | 24/24 | 154/163 | 1.704/1.694 | −0.6 % | 10.21/10.21/10.14 | 1.16/1.16/1.16 |
| ss_hot | 16.0 | 14/14 | 93/104 | 1.011/1.001 | −1.0 % | 10.21/10.21/9.84 | 1.16/1.16/1.17 |
| ss_hot | 16 + 2⁻⁶ | 14/14 | 97/108 | 1.011/1.001 | −1.0 % | 10.21/10.21/9.85 | 1.16/1.16/1.17 |
| ss_hot | 20.5 + 2⁻⁶ | 25/25 | 92/104 | 1.269/1.265 | −0.3 % | 10.21/10.22/10.18 | 1.16/1.16/1.16 |
| ss_hot | 23.75 | 30/30 | 142/159 | 1.419/1.424 | +0.4 % | 10.21/10.22/10.26 | 1.16/1.16/1.16 |
| ss_hot | 24 − 2⁻⁶ | 30/31 | 184/82 | 1.410/1.465 | +3.9 % | 10.21/10.22/10.71 | 1.16/1.16/1.13 |
| ss_hot | 24.0 | 31/31 | 69/85 | 1.472/1.465 | −0.5 % | 10.22/10.22/10.16 | 1.16/1.16/1.17 |

These bandwidths take k̂'s residual alone; the bandwidth row also takes K_DCO's ±1 % and prints
10.34 MHz at every point that runs. The supply push S (/V at 1, 30 and 100 MHz) is, wire 1 then wire 2:
tt 0.234, 0.234, 0.283 and 0.234, 0.237, 0.288; ff_cold 0.247, 0.255, 0.348 and 0.247, 0.256, 0.356;
ss_hot 0.225, 0.233, 0.273 and 0.225, 0.234, 0.277. The model bench's supply deviation (commit 90c764c)
is 35.7 and 35.3 ps at tt, 37.1 and 37.0 ps at ff_cold, and 34.0 ps at ss_hot, wire 1.

## 3 Sources

The tuning tables and pushes come from the model bench's own decks, which are the same in these runs:

- tt, wire 1 and 2, and ff_cold, wire 2: the parameter dicts of the clean-clone rehearsal of `.ci/run` on
  commit abe9dfc (the analog netlists and the tuning and push decks are unchanged since), with the
  converter steps above.
- ss_hot, wire 1: the dict of `signoff sim signoff/conrill.toml model --corner ss_hot --at wire=1`,
  commit 90c764c (2026-12-21 00:18).
- ff_cold, wire 1 and ss_hot, wire 2: `python3 benches/model_measure.py ff_cold 1 --blocks` and
  `ss_hot 2 --blocks` (commit 90c764c, 32.5 M and 29.3 M device evaluations), the tuning table and push read
  from their run folders; the rest of each dict, which these columns do not use, is that of the other
  load at the same corner. At ss_hot, wire 2 the model bench itself stops at its converter
  (doc/notes/model-measure-tdc-sign.md), so these are its only loop figures there.
